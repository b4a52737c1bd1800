#!/usr/bin/env python3
"""Start bench: settling from each of the eight forced flip-flop states, one ngspice process per state."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import make_decks                                          # noqa: E402
from netlist import ROOT, NetlistError, environment, levels_above       # noqa: E402
from prescaler_meas.post import STATES, start_state, worst_start  # noqa: E402
from prescaler_meas.waveform import MeasurementError       # noqa: E402

FREQUENCY, AMPLITUDE = make_decks.START
DECK = "start.sp"
RESULTS = "start.txt"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error",
                   re.IGNORECASE)


def run_state(state, folder, cells, stop):
    """Simulates one forced state in its own folder; returns its settling and the CPU seconds taken."""
    work = folder / f"start_{state}"
    work.mkdir(parents=True, exist_ok=True)
    (work / RESULTS).unlink(missing_ok=True)
    (work / DECK).write_text(make_decks.start_deck(state, cells, RESULTS, FREQUENCY, AMPLITUDE))
    with open(work / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    if code != 0:
        raise MeasurementError(f"state {state}: ngspice exited with {code}, see {work / 'run.log'}")
    errors = [line for line in (work / "run.log").read_text(errors="replace").splitlines() if ERROR.search(line)]
    if errors:
        raise MeasurementError(f"state {state}: {errors[0].strip()}")
    pins, core = start_state(work / RESULTS, FREQUENCY, AMPLITUDE, stop)
    return pins, core, seconds


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_text = Path(environment("SIGNOFF_NETLIST")).read_text()
    cells = (f".include {header}\n{netlist_text}\n"
             f"{levels_above(netlist_text, ROOT / 'spice' / 'prescaler.spice')}\n")
    _, stop = make_decks.timing(FREQUENCY)

    def attempt(state):
        try:
            return run_state(state, folder, cells, stop)
        except MeasurementError as error:
            return error

    # EIGHT STATES IN PARALLEL
    with ThreadPoolExecutor(len(STATES)) as pool:
        outcomes = dict(zip(STATES, pool.map(attempt, STATES)))

    failed = {state: outcome for state, outcome in outcomes.items() if isinstance(outcome, MeasurementError)}
    for state, outcome in outcomes.items():
        if state not in failed:
            pins, core, seconds = outcome
            print(f"state {state} settles after {pins:.2f} input cycles at the pins, {core:.2f} in the core "
                  f"({seconds:.1f} s CPU)")
    for error in failed.values():
        print(f"start failed: {error}", file=sys.stderr)
    if failed:
        return 1

    print(f"ngspice CPU time {sum(outcome[2] for outcome in outcomes.values()):.1f} s over {len(STATES)} states")
    for figure, cycles in worst_start({state: outcome[:2] for state, outcome in outcomes.items()}).items():
        print(f"{figure} = {cycles:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, NetlistError) as error:
        print(f"start failed: {error}", file=sys.stderr)
        sys.exit(1)
