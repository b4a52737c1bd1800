#!/usr/bin/env python3
"""Model bench: block benches at this corner, the real-number model in Icarus, and at tt the
transistors' own minimum input amplitude at 24 and 30 GHz. With --curve it stops after the
model's own curve."""

import argparse
import heapq
import itertools
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import make_decks                                                          # noqa: E402
from netlist import ROOT, NetlistError, environment, levels_above                                     # noqa: E402
from prescaler_meas.chirp import chirp_slips_from_file                     # noqa: E402
from prescaler_meas.division import judge_division                         # noqa: E402
from prescaler_meas.edges import transition_times                         # noqa: E402
from prescaler_meas.sensitivity import (BisectionError, minimum_amplitude,  # noqa: E402
                                        minimum_amplitude_batched)
from prescaler_meas.waveform import MeasurementError, read_wrdata          # noqa: E402

BLOCKS = ["core_free", "core_edge", "limiter_gain", "limiter_limit", "latch_gain", "outbuf_gain"]
MODEL_SOURCES = [ROOT / "model" / "prescaler.sv", ROOT / "model" / "prescaler_tb.sv"]

CURVE = [(4 + 2 * index) * 1e9 for index in range(15)]      # 4 to 32 GHz
SEARCH = (0.2e-3, 1.4)          # V, bracket of the model's search
RESOLUTION_DB = 0.25
LIMIT = 5.0                     # % period error, the division rows' limit
CURVE_AMPLITUDE = 0.1           # V, output amplitude against frequency
CHIRP = (22e9, 26e9, 100e-9, 0.1)   # start, stop, duration, amplitude
CHIRP_SETTLE = make_decks.SETTLE_CYCLES
SEARCHED = [24e9, 30e9]         # the transistors' own minimum amplitude, at tt
TRANSISTOR_SPAN_DB = 8.0        # first bracket about the model's figure
TRANSISTOR_POINTS = 4           # transistor runs in parallel in each round after the first
PROCESSES = int(os.environ.get("MODEL_PROCESSES", "4"))   # simulator runs at once, whatever the pools ask
TAU_START = 10e-12
PLAIN_LATCHES = ["vs1", "vm2", "vs2", "vm3", "vs3"]
EDGE_WINDOW = (1.0e-9, 2.5e-9)     # s, where core_edge and its model run read the edges
STEERING_RANGE = (1.0, 6.0)     # the clock pair's DC steering slope times this factor
STEERING_STEPS = 8
TAU_RANGE = (1e-12, 30e-12)      # s, for a core that does not free-run
FIX_CLOCK_RATIO = 2 / 3         # latch_fix: two hold clock devices against three track devices
TRACK_DATA = 0.19               # V, differential data at which latch_gain reads the swing
BUFFER_DATA = 0.6               # V, the same for outbuf_gain's fully switched swing

# Simulator runs wait for a free slot in rank order, so the long transistor runs start first and
# the model's short curve points fill the gaps.
TRANSISTOR_RANK, FIRST_RANK, CURVE_RANK = 0, 1, 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error",
                   re.IGNORECASE)


class Slots:
    """At most `count` holders at once; waiting holders are served lowest rank first, then in order."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    @contextmanager
    def held(self, rank):
        ticket = (rank, next(self.order))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


SLOTS = Slots(PROCESSES)
TASK = threading.local()


def ranked(rank, function, *args):
    """Runs function with every simulator run it starts in this thread at this rank."""
    TASK.rank = rank
    return function(*args)


def run_timed(command, folder, rank=None):
    """Runs command in folder; returns its output and the CPU seconds it took."""
    rank = getattr(TASK, "rank", CURVE_RANK) if rank is None else rank
    with SLOTS.held(rank), open(folder / "run.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {process.returncode} in {folder}")
    return output, usage.ru_utime + usage.ru_stime


# BLOCK BENCHES

def block_deck(name, header, netlist_text):
    """A block bench of benches/blocks/ with this corner's header and the cells signoff hands over."""
    path = ROOT / "benches" / "blocks" / f"{name}.sp"
    lines = path.read_text().splitlines()
    body, defined = [], netlist_text
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            defined += levels_above(defined, path.parent / match.group(1))
        else:
            body.append(line)
    return "\n".join([lines[0], f".include {header}", defined, *body]) + "\n"


def run_block(name, folder, header, netlist_text):
    work = folder / "blocks" / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(block_deck(name, header, netlist_text))
    output, _ = run_timed(["ngspice", "-b", "deck.sp"], work)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise MeasurementError(f"{name}: {errors[0].strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if name == "core_edge":
        figures["edge_ps"] = 1e12 * latch_edge_time(work / "core_edge.txt")
    return figures


def latch_edge_time(path):
    """Mean 10-90 % rise and fall time of the five plain latches' outputs in the edge window."""
    data = read_wrdata(path, PLAIN_LATCHES)
    window = (data["time"] >= EDGE_WINDOW[0]) & (data["time"] <= EDGE_WINDOW[1])
    times = []
    for name in PLAIN_LATCHES:
        rises, falls = transition_times(data["time"][window], data[name][window])
        if len(rises) < 1 or len(falls) < 1:
            raise MeasurementError(f"{path}: {name} has {len(rises)} rises and {len(falls)} falls in the edge window")
        times.extend([*rises, *falls])
    return float(np.mean(times))


def need(figures, bench, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{bench} printed no {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{bench}: {names} = {values}")
    return values


def saturated_swing(output, gain, data):
    """Swing S with output = S tanh(gain data / S), by fixed-point iteration."""
    swing = output
    for _ in range(100):
        swing = output / math.tanh(gain * data / swing)
    return swing


def parameters(figures):
    """Model parameters from the block benches' figures, all at this corner."""
    (free_ghz,) = need(figures["core_free"], "core_free", "free_ghz")
    if free_ghz < 0:
        raise MeasurementError(f"core_free printed {free_ghz} GHz")
    peak_db, bandwidth_ghz, clock_24g_db, core_24g_db = need(
        figures["limiter_gain"], "limiter_gain", "peak_gain_db", "bw_3db_ghz", "gain_24g_db", "gain_core_24g_db")
    limit_mv, base_limit_mv = need(figures["limiter_limit"], "limiter_limit", "limit_mv", "base_limit_mv")
    share_track, offset_mv, steer_vt_mv, latch_slope, latch_swing_mv, fix_slope, fix_swing_mv = need(
        figures["latch_gain"], "latch_gain", "share_track", "offset_mv", "steer_vt_mv", "latch_slope",
        "latch_swing_mv", "fix_slope", "fix_swing_mv")
    buffer_slope, buffer_limit_mv, buffer_boost, shift_mid_hz, buffer_bw_ghz = need(
        figures["outbuf_gain"], "outbuf_gain", "buffer_gain", "buffer_limit_mv", "buffer_boost", "shift_mid_hz",
        "buffer_bw_ghz")

    # LIMITER AND FOLLOWERS
    # The follower's loss is read at 4 GHz in limiting and its pole from its share of the 24 GHz response.
    loss = base_limit_mv / limit_mv
    follower_24g = 10 ** ((core_24g_db - clock_24g_db) / 20)
    ratio = loss / follower_24g
    follower_tau = math.sqrt(ratio ** 2 - 1) / (2 * math.pi * 24e9) if ratio > 1 else 0.0

    # LATCHES
    # In track the hold pair keeps a little of the tail, so the slope is s g / (1 - (1 - s) g).
    vt = steer_vt_mv / 1e3
    latch_gain = latch_slope / (share_track + latch_slope * (1 - share_track))
    fix_share = 1 / (1 + FIX_CLOCK_RATIO * math.exp(-0.3 / vt))
    fix_gain = fix_slope / (fix_share + fix_slope * (1 - fix_share))

    return {
        "LIMITER_GAIN": 10 ** (peak_db / 20),
        "LIMITER_SWING": limit_mv / 1e3,
        "LIMITER_TAU": 1 / (2 * math.pi * bandwidth_ghz * 1e9),
        "FOLLOWER_LOSS": loss,
        "FOLLOWER_TAU": follower_tau,
        "LATCH_GAIN": latch_gain,
        "LATCH_SWING": saturated_swing(latch_swing_mv / 1e3, latch_gain, TRACK_DATA),
        "FIX_GAIN": fix_gain,
        "FIX_SWING": saturated_swing(fix_swing_mv / 1e3, fix_gain, TRACK_DATA),
        "LATCH_TAU": TAU_START,
        "LATCH_OFFSET": offset_mv / 1e3,
        "FIX_OFFSET": vt * math.log(FIX_CLOCK_RATIO),
        "CLOCK_VT": vt,
        # The level shift's step from buffer_gain up to the peak has its zero and pole a factor
        # of sqrt(boost) either side of shift_mid_hz.
        "BUFFER_GAIN": buffer_slope,
        "BUFFER_BOOST": buffer_boost,
        "BUFFER_SHIFT_TAU": 1 / (2 * math.pi * shift_mid_hz * math.sqrt(buffer_boost)),
        "BUFFER_SWING": saturated_swing(buffer_limit_mv / 1e3, buffer_slope, BUFFER_DATA),
        "BUFFER_TAU": 1 / (2 * math.pi * buffer_bw_ghz * 1e9),
    }, free_ghz * 1e9


# MODEL

class Model:
    def __init__(self, folder):
        self.folder = folder / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0

    def build(self, values):
        lines = [f"localparam real {name} = {value:.9g};" for name, value in values.items()]
        (self.folder / "params.svh").write_text("\n".join(lines) + "\n")
        command = ["iverilog", "-g2012", "-I", str(self.folder), "-o", str(self.folder / "prescaler.vvp"),
                   *map(str, MODEL_SOURCES)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")

    def run(self, name, fin, amplitude, duration, fstop=None, core=False):
        """Runs the model; returns its waveform file and the CPU seconds it took.

        With core set, the source drives ckp - ckn directly, as in the core's own bench.
        """
        work = self.folder / name
        work.mkdir(exist_ok=True)
        command = ["vvp", "-n", str(self.folder / "prescaler.vvp"), f"+fin={fin:.9g}",
                   f"+amplitude={amplitude:.9g}", f"+duration={duration:.9g}", "+out=wave.txt"]
        if fstop is not None:
            command.append(f"+fstop={fstop:.9g}")
        if core:
            command.append("+core")
        _, seconds = run_timed(command, work)
        return work / "wave.txt", seconds

    def divide(self, fin, amplitude):
        """Period error (%), output amplitude (mV) and CPU seconds of one division run."""
        name = f"div_{fin / 1e9:g}g_{amplitude * 1e3:.4g}mv"
        duration = make_decks.CYCLES / fin
        path, seconds = self.run(name, fin, amplitude, duration)
        data = read_wrdata(path, ["vsrc", "vout"])
        result = judge_division(data["time"], data["vsrc"], data["vout"], fin, duration)
        return result.period_err_pct, result.vout_mv, seconds

    def free_running(self):
        path, _ = self.run("free", 24e9, 0.0, 6e-9)
        data = read_wrdata(path, ["vcore"])
        time_axis, core = data["time"], data["vcore"]
        rising = time_axis[1:][(core[1:] >= 0) & (core[:-1] < 0)]
        rising = rising[rising > 2e-9]
        if len(rising) < 3:
            raise MeasurementError("the model's ring does not free-run")
        return (len(rising) - 1) / (rising[-1] - rising[0])

    def calibrate_time_constant(self, values, free):
        """Sets LATCH_TAU so that the ring free-runs at the core's frequency, and builds."""
        values["LATCH_TAU"] = TAU_START
        self.build(values)
        values["LATCH_TAU"] = TAU_START * self.free_running() / free
        self.build(values)

    def core_edge(self, clock):
        """Mean edge time under core_edge's clock (amplitude, frequency), in ps; infinite where a latch
        does not switch both ways in the window, as a trial time constant that is far too long gives."""
        amplitude, frequency = clock
        path, _ = self.run("core_edge", frequency, amplitude, EDGE_WINDOW[1], core=True)
        try:
            return 1e12 * latch_edge_time(path)
        except MeasurementError:
            return math.inf

    def sensitivity(self, fin):
        """Minimum amplitude (V, or None above the search) and the CPU seconds of the search."""
        spent = [0.0]

        def divides(amplitude):
            error, _, seconds = self.divide(fin, amplitude)
            spent[0] += seconds
            return error <= LIMIT

        try:
            found = minimum_amplitude(divides, *SEARCH, resolution_db=RESOLUTION_DB)
        except BisectionError as error:
            if "upper" in str(error):
                return None, spent[0]
            if "lower" in str(error):
                return SEARCH[0], spent[0]
            raise
        return found, spent[0]


# CALIBRATION ON THE DRAWN CORE

def calibrate(model, values, free, clock, core_edge_ps):
    """Steering factor and tau from the core's free-running frequency and its edges under a clock.

    With the clock at rest the ring's equations scale with the latches' time constant alone, so
    the free-running frequency gives tau. The clock pair's slope from latch_gain is a DC figure;
    in the running core the clock steers more softly, which shows in the latches' edges under
    core_edge's clock. The slope and both offsets are scaled by one factor, which keeps the
    shares at rest, until the model's edges under the same clock match.
    """
    steering = {name: values[name] for name in ("CLOCK_VT", "LATCH_OFFSET", "FIX_OFFSET")}

    def edge_at(factor):
        for name, value in steering.items():
            values[name] = value * factor
        model.calibrate_time_constant(values, free)
        return model.core_edge(clock)

    low, high = STEERING_RANGE
    low_edge, high_edge = edge_at(low), edge_at(high)
    if not low_edge <= core_edge_ps <= high_edge:
        raise MeasurementError(f"the core's edges ({core_edge_ps:.1f} ps) lie outside the model's "
                               f"{low_edge:.1f} to {high_edge:.1f} ps over steering factors {low:g} to {high:g}")
    for _ in range(STEERING_STEPS):
        middle = 0.5 * (low + high)
        if edge_at(middle) < core_edge_ps:
            low = middle
        else:
            high = middle
    factor = 0.5 * (low + high)
    return factor, edge_at(factor)


def edge_time_constant(model, values, clock, core_edge_ps):
    """tau from the core's edges alone, for a core that does not free-run, by bisection in log tau."""
    def edge_at(tau):
        values["LATCH_TAU"] = tau
        model.build(values)
        return model.core_edge(clock)

    low, high = TAU_RANGE
    if not edge_at(low) <= core_edge_ps <= edge_at(high):
        raise MeasurementError(f"no time constant between {low:g} and {high:g} s gives the core's edges")
    for _ in range(STEERING_STEPS):
        middle = math.sqrt(low * high)
        if edge_at(middle) < core_edge_ps:
            low = middle
        else:
            high = middle
    return edge_at(math.sqrt(low * high))


# TRANSISTORS

def transistor_deck(header, netlist_text, fin, amplitude):
    step, stop = make_decks.timing(fin)
    middle = (make_decks.HIGH_DROP + make_decks.LOW_DROP) / 2
    ics = make_decks.forced_state(make_decks.FORCED_STATE, middle - make_decks.DIVISION_SPLIT / 2,
                                  middle + make_decks.DIVISION_SPLIT / 2)
    return (f"transistor run at {fin / 1e9:g} GHz, {amplitude * 1e3:.4g} mV\n"
            f".include {header}\n{netlist_text}\n"
            f"{levels_above(netlist_text, ROOT / 'spice' / 'prescaler.spice')}\n"
            + make_decks.CIRCUIT.format(half=amplitude / 2, frequency=fin, iref=make_decks.IREF)
            + make_decks.DIVISION_CONTROL.format(ics=ics, split=1e3 * make_decks.DIVISION_SPLIT,
                                                 step=step, stop=stop))


def transistor_run(folder, header, netlist_text, fin, amplitude):
    work = folder / "transistors" / f"{fin / 1e9:g}g_{amplitude * 1e3:.5g}mv"
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(transistor_deck(header, netlist_text, fin, amplitude))
    output, seconds = run_timed(["ngspice", "-b", "deck.sp"], work, TRANSISTOR_RANK)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise MeasurementError(f"transistor run at {amplitude * 1e3:.4g} mV: {errors[0].strip()}")
    data = read_wrdata(work / "division.txt", ["vsrc", "vout", "vbt"])
    if data["vbt"][0] < 0.5:
        raise MeasurementError(f"transistor run at {amplitude * 1e3:.4g} mV: the operating point failed")
    result = judge_division(data["time"], data["vsrc"], data["vout"], fin, float(make_decks.stop_text(fin)))
    print(f"transistors at {fin / 1e9:g} GHz, {amplitude * 1e3:.3f} mV: period error "
          f"{result.period_err_pct:.4f} % {result.reason}".rstrip(), flush=True)
    return result.period_err_pct <= LIMIT, seconds


def transistor_sensitivity(folder, header, netlist_text, fin, guess):
    """The transistors' minimum amplitude by bisection in dB, a round of runs at a time."""
    seconds = []

    def divides_all(amplitudes):
        with ThreadPoolExecutor(len(amplitudes)) as pool:
            results = list(pool.map(lambda a: transistor_run(folder, header, netlist_text, fin, a), amplitudes))
        seconds.extend(spent for _, spent in results)
        return [passed for passed, _ in results]

    span = 10 ** (TRANSISTOR_SPAN_DB / 20)
    low, high = guess / span, guess * span
    for _ in range(4):
        try:
            found = minimum_amplitude_batched(divides_all, low, high, RESOLUTION_DB, TRANSISTOR_POINTS)
            return found, seconds
        except BisectionError as error:
            if "upper" in str(error):
                low, high = high, high * span ** 2
            elif "lower" in str(error):
                low, high = low / span ** 2, low
            else:
                raise
    raise MeasurementError(f"no transistor threshold between {low:g} and {high:g} V after widening")


# CHIRP

def run_chirp(model):
    start, stop, duration, amplitude = CHIRP
    path, _ = model.run("chirp", start, amplitude, duration, stop)
    return chirp_slips_from_file(path, CHIRP_SETTLE)


# REPORT

def write_curve(folder, rows):
    lines = ["fin_ghz,sens_mv,vout_mv,period_err_pct"]
    for fin, sensitivity, vout, error in rows:
        sens = "" if sensitivity is None else f"{sensitivity * 1e3:.4g}"
        lines.append(f"{fin / 1e9:g},{sens},{vout:.4g},{error:.4g}")
    (folder / "model_curve.csv").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--curve", action="store_true", help="the model's own curve only, no chirp and no transistor search")
    args = parser.parse_args(argv)
    started = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_text = Path(environment("SIGNOFF_NETLIST")).read_text()
    corner = environment("SIGNOFF_CORNER")

    # PARAMETERS FROM THE BLOCK BENCHES
    with ThreadPoolExecutor(len(BLOCKS)) as pool:
        figures = dict(zip(BLOCKS, pool.map(lambda name: run_block(name, folder, header, netlist_text), BLOCKS)))
    values, free = parameters(figures)

    # TIME CONSTANT AND STEERING FROM THE DRAWN CORE
    model = Model(folder)
    clock_mv, clock_ghz, core_edge_ps = need(figures["core_edge"], "core_edge", "clock_mv", "clock_ghz", "edge_ps")
    clock = (clock_mv / 1e3, clock_ghz * 1e9)
    if any(abs(clock[1] / fin - 1) < 0.05 for fin in SEARCHED):
        raise MeasurementError(f"core_edge's clock at {clock_ghz:.2f} GHz lies on a frequency the transistors judge")
    if free > 0:
        factor, model_edge = calibrate(model, values, free, clock, core_edge_ps)
    else:
        print("the core does not free-run with its clock at rest, so the latches' time constant comes from "
              "core_edge's edges at the DC steering slope")
        factor, model_edge = 1.0, edge_time_constant(model, values, clock, core_edge_ps)
    try:
        model_free = model.free_running()
    except MeasurementError:
        model_free = 0.0
    print(f"core_edge_clock_ghz = {clock_ghz:.3f}")
    print(f"core_edge_ps = {core_edge_ps:.2f}")
    print(f"model_core_edge_ps = {model_edge:.2f}")
    print(f"steering_factor = {factor:.3f}")
    for name, value in values.items():
        print(f"parameter {name} = {value:.6g}")
    print(f"free_ghz = {free / 1e9:.4f}")
    print(f"model_free_ghz = {model_free / 1e9:.4f}")
    if free > 0 and abs(model_free / free - 1) > 0.01:
        raise MeasurementError("the model's ring misses the core's free-running frequency by over 1 %")

    # CURVE, CHIRP AND TRANSISTOR SEARCHES TOGETHER
    # A transistor search brackets about the model's own figure, so the model's points at the
    # searched frequencies go first, and the searches wait for them.
    searching = not args.curve and corner == "tt"

    def point(fin):
        found, seconds = model.sensitivity(fin)
        error, vout, _ = model.divide(fin, CURVE_AMPLITUDE)
        return fin, found, vout, error, seconds

    def search(fin, model_point):
        found = model_point.result()[1]
        if found is None:
            raise MeasurementError(f"the model does not divide {fin / 1e9:g} GHz up to 1400 mV, "
                                   "so the transistor search has no first bracket")
        return transistor_sensitivity(folder, header, netlist_text, fin, found)

    ordered = sorted(CURVE, key=lambda fin: fin not in SEARCHED)
    with ThreadPoolExecutor(len(CURVE) + len(SEARCHED) + 1) as pool:
        points = {fin: pool.submit(ranked, FIRST_RANK if fin in SEARCHED else CURVE_RANK, point, fin)
                  for fin in ordered}
        chirp = None if args.curve else pool.submit(ranked, FIRST_RANK, run_chirp, model)
        searches = {fin: pool.submit(search, fin, points[fin]) for fin in SEARCHED} if searching else {}
        points = [points[fin].result() for fin in CURVE]
        chirp = chirp and chirp.result()
        searches = {fin: future.result() for fin, future in searches.items()}

    # THE MODEL'S FIGURES
    write_curve(folder, [row[:4] for row in points])
    for fin, found, vout, error, _ in points:
        sens = "no division up to 1400 mV" if found is None else f"{found * 1e3:.3f} mV"
        if found == SEARCH[0]:
            sens = f"{found * 1e3:.3f} mV or less"
        print(f"model at {fin / 1e9:g} GHz: minimum {sens}, output {vout:.1f} mV at 100 mV in "
              f"(period error {error:.3g} %)")
    by_frequency = {fin: (found, seconds) for fin, found, _, _, seconds in points}
    if chirp is not None:
        start, stop, duration, amplitude = CHIRP
        print(f"chirp {start / 1e9:g} to {stop / 1e9:g} GHz in {duration * 1e9:g} ns at {amplitude * 1e3:g} mV: "
              f"{chirp.output_edges} output edges on {chirp.input_edges} input edges, "
              f"worst phase {chirp.worst_phase:.3f} input periods from its reference")
        print(f"chirp_slips = {chirp.slips}")
    sens30 = by_frequency[30e9][0]
    if sens30 is None:
        print("the model does not divide 30 GHz up to 1400 mV, so sens30_mv is the search's upper bound")
        sens30 = SEARCH[1]
    print(f"sens30_mv = {sens30 * 1e3:.3f}")
    model_seconds = by_frequency[SEARCHED[0]][1]
    print(f"model_point_cpu_s = {model_seconds:.2f}")

    # TRANSISTORS
    # The rows compare model and transistors at tt only, and one search costs about fourteen
    # whole-circuit runs, so the other corners skip it.
    if args.curve:
        print("model curve only: no chirp and no transistor search")
    elif not searching:
        print(f"transistor search skipped at {corner}: the agreement rows are judged at tt")
    all_seconds = []
    for fin, (found, seconds) in searches.items():
        label = f"{fin / 1e9:g}"
        model_fin = by_frequency[fin][0]
        print(f"model_sens{label}_mv = {model_fin * 1e3:.3f}")
        print(f"transistor_sens{label}_mv = {found * 1e3:.3f}")
        print(f"sens{label}_error_db = {abs(20 * math.log10(model_fin / found)):.3f}")
        print(f"transistor_search{label}_runs = {len(seconds)}")
        print(f"transistor_search{label}_cpu_s = {sum(seconds):.1f}")
        all_seconds += seconds
    if all_seconds:
        mean = sum(all_seconds) / len(all_seconds)
        print(f"transistor_run_cpu_s = {mean:.1f}")
        print(f"model_points_per_transistor_run = {mean / model_seconds:.2f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, BisectionError, NetlistError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
