#!/usr/bin/env python3
"""Runs the whole-circuit division deck at tt, 100 mV, from 4 to 32 GHz, and writes doc/data/output_sweep.csv
and doc/output_sweep.md, with the model's output amplitude from the model_curve bench beside it.

signoff sim runs only the benches that a configuration names, so the decks go into a copy of the project in
build/output_sweep/, whose signoff/prescaler.toml gets one [[bench]] for each frequency.
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from make_decks import CYCLES, POINTS_PER_CYCLE, division_deck, stop_text  # noqa: E402
from prescaler_meas.division import JUDGED_CYCLES  # noqa: E402

COPY = ROOT / "build" / "output_sweep"
TABLE = ROOT / "doc" / "data" / "output_sweep.csv"
REPORT = ROOT / "doc" / "output_sweep.md"
COPIED = ["spice", "benches", "signoff", "prescaler_meas", "model", "tests", "layout", "Makefile", "build/gds"]
FREQUENCIES_GHZ = [4, 8, 12, 16, 20, 24, 28, 30, 32]
AMPLITUDE = 0.1
CORNER = "tt"
PARALLEL = 2
MODEL_BENCH = "model_curve"
MODEL_PROCESSES = 1     # beside the two sweep runs
AGREEMENT_DB = 1.0      # model's output amplitude against the transistors'
COLUMNS = ["fin_ghz", "period_err_pct", "duty_pct", "vout_mv", "vin_pins_mv"]


def bench_name(fin_ghz):
    return f"sweep_{fin_ghz:g}g"


def post_command(fin_ghz):
    return (f"python3 -m prescaler_meas.post divide --fin {fin_ghz:g}e9 --amplitude {AMPLITUDE:g} "
            f"--stop {stop_text(fin_ghz * 1e9)}")


def make_copy():
    if COPY.exists():
        shutil.rmtree(COPY)
    for name in COPIED:
        source = ROOT / name
        if not source.exists():
            raise SystemExit(f"{name} is missing; run make layout first")
        if source.is_dir():
            shutil.copytree(source, COPY / name)
        else:
            COPY.joinpath(name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, COPY / name)

    # SWEEP BENCHES
    entries = ["", "# OUTPUT SWEEP"]
    for fin_ghz in FREQUENCIES_GHZ:
        name = bench_name(fin_ghz)
        (COPY / "benches" / f"{name}.sp").write_text(division_deck(name, fin_ghz * 1e9, AMPLITUDE))
        entries += ["[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"', f'post = "{post_command(fin_ghz)}"',
                    ""]
    config = COPY / "signoff" / "prescaler.toml"
    config.write_text(config.read_text() + "\n".join(entries))


def command(fin_ghz):
    name = bench_name(fin_ghz)
    return ["signoff", "sim", "signoff/prescaler.toml", name, "--corner", CORNER, "-j", "1",
            "--out", f"build/signoff/{name}"]


def run(fin_ghz):
    name = bench_name(fin_ghz)
    start = time.monotonic()
    done = subprocess.run(command(fin_ghz), cwd=COPY, capture_output=True, text=True)
    seconds = time.monotonic() - start

    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{name} {CORNER}:")), "")
    figures = {key: float(value) for key, value in re.findall(r"(\w+)=(-?[\d.]+(?:e-?\d+)?)", line)}
    result = {"fin_ghz": fin_ghz, "seconds": seconds, "figures": None, "reason": "", "error": ""}
    if any(column not in figures for column in COLUMNS[1:]):
        result["error"] = (done.stdout + done.stderr).strip()[-400:] or f"signoff exited with {done.returncode}"
        return result
    result["figures"] = figures

    # The post script prints why a run did not divide by 6; signoff passes on only the figures.
    post_log = COPY / "build" / "signoff" / name / "spec" / name / CORNER / "post.log"
    if not post_log.is_file():
        result["error"] = f"no post log at {post_log.relative_to(ROOT)}"
        return result
    reason = re.search(r"^division fails: (.*)$", post_log.read_text(), re.MULTILINE)
    if reason:
        result["reason"] = reason.group(1)
    return result


def run_model():
    """The model's output amplitude at 100 mV in (mV by f_in in GHz) from one model_curve run, and its wall time."""
    out = f"build/signoff/{MODEL_BENCH}"
    command = ["signoff", "sim", "signoff/prescaler.toml", MODEL_BENCH, "--corner", CORNER, "-j", "1", "--out", out]
    start = time.monotonic()
    done = subprocess.run(command, cwd=COPY, capture_output=True, text=True,
                          env={**os.environ, "MODEL_PROCESSES": str(MODEL_PROCESSES)})
    seconds = time.monotonic() - start
    curve = COPY / out / "spec" / MODEL_BENCH / CORNER / "model_curve.csv"
    if done.returncode != 0 or not curve.is_file():
        raise SystemExit(f"{' '.join(command)} failed:\n{(done.stdout + done.stderr).strip()[-800:]}")
    with curve.open(newline="") as handle:
        amplitudes = {float(row["fin_ghz"]): float(row["vout_mv"]) for row in csv.DictReader(handle)}
    missing = [fin_ghz for fin_ghz in FREQUENCIES_GHZ if fin_ghz not in amplitudes]
    if missing:
        raise SystemExit(f"{curve} has no point at {', '.join(f'{fin_ghz:g}' for fin_ghz in missing)} GHz")
    return amplitudes, seconds, " ".join(command)


def model_difference(result, model):
    """Model's output amplitude over the transistors', in dB; infinite without a model run."""
    if model is None:
        return math.inf
    return 20 * math.log10(model[result["fin_ghz"]] / result["figures"]["vout_mv"])


def write_table(results):
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with TABLE.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for result in results:
            if result["figures"]:
                writer.writerow([f"{result['fin_ghz']:g}"] + [f"{result['figures'][column]:g}" for column in COLUMNS[1:]])


def write_report(results, model, model_seconds, model_command):
    out = ["# Output sweep", "",
           "The whole prescaler is run with the division deck of div24 (benches/make_decks.py) at each input frequency,",
           f"{AMPLITUDE * 1e3:g} mV differential from 50 ohm per side, at {CORNER}. The divider core is the drawn core's extraction",
           "(make layout), and the limiter, output buffer and bias are schematics, so every figure here is tagged",
           f"extracted. prescaler_meas.post measures the last {JUDGED_CYCLES} input cycles of each run, and amplitudes are half",
           "the differential peak to peak.", "",
           "This page and doc/data/output_sweep.csv are generated by tools/output_sweep.py (`make output-sweep`).",
           f"Every run is {CYCLES} input cycles long at {POINTS_PER_CYCLE} points per cycle, so the 4 GHz run covers six times the",
           "time of the 24 GHz one. The run time is the wall time of one signoff sim command, which includes the core's",
           "extraction and the post script, with two commands running at a time on a shared machine.", "",
           "| f_in (GHz) | period error (%) | duty cycle (%) | output (mV) | input at the pins (mV) | run time (s) | result "
           "| model output (mV) | model against transistors (dB) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        figures = result["figures"]
        if figures is None:
            cells = ["", "", "", ""]
            verdict = "did not run"
            difference = ""
        else:
            cells = [f"{figures[column]:g}" for column in COLUMNS[1:]]
            verdict = "did not divide by 6" if result["reason"] else "divides by 6"
            difference = f"{model_difference(result, model):+.2f}"
        model_cell = "" if model is None else f"{model[result['fin_ghz']]:g}"
        if model is None:
            difference = ""
        out.append(f"| {result['fin_ghz']:g} | " + " | ".join(cells) + f" | {result['seconds']:.0f} | {verdict} "
                   f"| {model_cell} | {difference} |")

    # MODEL
    compared = [result for result in results if result["figures"] is not None]
    worst = max(compared, key=lambda result: abs(model_difference(result, model)), default=None)
    out += ["", "## Model", "",
            f"The model's output amplitude comes from one run of the {MODEL_BENCH} bench at {CORNER} in the same copy",
            f"(`{model_command}`, {model_seconds:.0f} s), whose parameters are taken from the block benches on the",
            "same drawn core, and is read from that run's model_curve.csv at the same 100 mV in.", ""]
    if model is None:
        out.append("The model_curve run failed, so there is no model amplitude to compare with.")
    elif worst is None:
        out.append("No transistor run gave an amplitude to compare with.")
    else:
        within = abs(model_difference(worst, model)) <= AGREEMENT_DB
        out.append(f"The largest difference is {model_difference(worst, model):+.2f} dB at {worst['fin_ghz']:g} GHz, "
                   f"{'within' if within else 'outside'} the {AGREEMENT_DB:g} dB held for this comparison.")

    misses = [result for result in results if result["figures"] is None or result["reason"]]
    model_misses = [result for result in compared if abs(model_difference(result, model)) > AGREEMENT_DB]
    out += ["", "## Misses", ""]
    if misses:
        out.append("These frequencies did not divide plainly by 6 and stay in the record:")
        out.append("")
        for result in misses:
            if result["figures"] is None:
                out.append(f"- {result['fin_ghz']:g} GHz did not run: {result['error']}")
            else:
                out.append(f"- {result['fin_ghz']:g} GHz did not divide by 6: {result['reason']} "
                           f"(scored as {result['figures']['period_err_pct']:g} % period error)")
    else:
        out.append("Every frequency divides by 6.")
    if model is None:
        out += ["", "- The model_curve run failed."]
    for result in model_misses if model is not None else []:
        out += ["", f"- At {result['fin_ghz']:g} GHz the model's output amplitude is "
                    f"{model_difference(result, model):+.2f} dB from the transistors', outside {AGREEMENT_DB:g} dB."]

    out += ["", "## Commands", "",
            "Each point is run in build/output_sweep/, a copy of the project whose signoff/prescaler.toml carries one",
            "extra bench per frequency. Its deck benches/sweep_NNg.sp is written by division_deck of",
            "benches/make_decks.py, and its post is the division measurement.", "",
            "| f_in (GHz) | command | post |", "|---|---|---|"]
    out += [f"| {fin_ghz:g} | `{' '.join(command(fin_ghz))}` | `{post_command(fin_ghz)}` |" for fin_ghz in FREQUENCIES_GHZ]
    out.append("")
    REPORT.write_text("\n".join(out))
    return len(misses), len(model_misses)


def main():
    make_copy()
    with ThreadPoolExecutor(1) as model_pool, ThreadPoolExecutor(PARALLEL) as pool:
        model_run = model_pool.submit(run_model)
        results = list(pool.map(run, FREQUENCIES_GHZ))
        try:
            model, model_seconds, model_command = model_run.result()
        except SystemExit as failure:
            print(failure, file=sys.stderr)
            model, model_seconds, model_command = None, 0.0, "the model_curve run failed"

    write_table(results)
    misses, model_misses = write_report(results, model, model_seconds, model_command)
    for result in results:
        state = "did not run" if result["figures"] is None else (result["reason"] or "divides by 6")
        print(f"{result['fin_ghz']:g} GHz: {result['seconds']:.0f} s, {state}")
    print(f"wrote {TABLE.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}; {misses} frequencies missed or did not run, "
          f"{model_misses} outside {AGREEMENT_DB:g} dB of the model")
    return 1 if misses or model_misses or model is None else 0


if __name__ == "__main__":
    sys.exit(main())
