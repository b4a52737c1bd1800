"""Post script of the division benches, and the start bench's judge of one forced state."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .division import JUDGED_CYCLES, check_stop, judge_division, settle_cycles, supply_power
from .waveform import MeasurementError, read_wrdata

DIVISION_FILE = "division.txt"
STATES = ["000", "001", "010", "011", "100", "101", "110", "111"]
MIN_TAIL_LINE = 0.5    # V on vbt at t = 0; a failed operating point starts the transient from zero


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def check_operating_point(data, name):
    if data["vbt"][0] < MIN_TAIL_LINE:
        raise MeasurementError(f"{name}: vbt is {data['vbt'][0]:.3f} V at t = 0, so the operating point failed")


def check_source(data, window, amplitude):
    if amplitude is None:
        raise MeasurementError("the bench needs --amplitude")
    source_mv = 1e3 * 0.5 * (np.max(data["vsrc"][window]) - np.min(data["vsrc"][window]))
    if abs(source_mv - 1e3 * amplitude) > 0.02 * 1e3 * amplitude:
        raise MeasurementError(f"source amplitude {source_mv:.2f} mV, bench states {1e3 * amplitude:g} mV")


def divide(args):
    data = read_wrdata(run_folder() / DIVISION_FILE, ["vsrc", "vpins", "vout", "isupply", "ireference", "vbt"])
    check_operating_point(data, DIVISION_FILE)
    check_stop(data["time"], args.stop, DIVISION_FILE)
    time = data["time"]
    result = judge_division(time, data["vsrc"], data["vout"], args.fin, args.stop)
    end = min(time[-1], args.stop)
    window = (time >= end - JUDGED_CYCLES / args.fin) & (time <= end)
    check_source(data, window, args.amplitude)
    pins_mv = 1e3 * 0.5 * (np.max(data["vpins"][window]) - np.min(data["vpins"][window]))
    power = supply_power(time, data["isupply"], data["ireference"], supply_voltage(),
                         end - JUDGED_CYCLES / args.fin, end)

    if result.reason:
        print(f"division fails: {result.reason}")
    print(f"period_err_pct = {result.period_err_pct:.4f}")
    print(f"duty_pct = {result.duty_pct:.3f}")
    print(f"vout_mv = {result.vout_mv:.2f}")
    print(f"supply_mw = {1e3 * power:.3f}")
    print(f"vin_pins_mv = {pins_mv:.2f}")
    print(f"output_periods = {result.periods}")


def start_state(path, fin, amplitude, stop):
    """Input cycles until one forced state's run divides, at the pins and in the core."""
    path = Path(path)
    data = read_wrdata(path, ["vsrc", "vout", "vcore", "vbt"])
    check_operating_point(data, path.name)
    check_stop(data["time"], stop, path.name)
    check_source(data, slice(None), amplitude)
    pins = settle_cycles(data["time"], data["vsrc"], data["vout"], fin)
    core = settle_cycles(data["time"], data["vsrc"], data["vcore"], fin)
    return pins, core


def worst_start(settling):
    """The start figures, the worst over {state: (pins, core)}."""
    return {"settle_cycles": max(pins for pins, _ in settling.values()),
            "core_settle_cycles": max(core for _, core in settling.values())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prescaler_meas.post")
    parser.add_argument("mode", choices=["divide"])
    parser.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--amplitude", type=float, help="differential source amplitude in V")
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time in s")
    args = parser.parse_args(argv)
    try:
        divide(args)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
