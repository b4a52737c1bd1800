"""Division figures: period error, duty cycle, amplitude, settle cycles and power.

The source is the judge. Output edges are counted with a fixed hysteresis of a
few millivolts, and every zero crossing of the output must belong to a counted
edge. The output is locked when its rising edges keep their phase to the source
within 0.1 input periods peak to peak over at least ten output periods, so a
ring free-running a fraction of a percent off f_in / 6 drifts out of the band.
Only then is each output period counted as round(T_out / T_in), which must be
six. An output that is not locked scores 100 % period error.
"""

from dataclasses import dataclass, field

import numpy as np

from .edges import crossings, find_edges
from .waveform import MeasurementError

RATIO = 6
PHASE_BAND = 0.1               # input periods, peak to peak
LOCK_PERIODS = 10              # whole output periods that must show lock
JUDGED_CYCLES = RATIO * (LOCK_PERIODS + 1) + 1   # input cycles, so ten whole periods fit at any phase
OUTPUT_HYSTERESIS = 0.005      # V
SOURCE_HYSTERESIS_SHARE = 0.2
SOURCE_PERIOD_TOLERANCE = 1e-3


@dataclass
class DivisionResult:
    period_err_pct: float
    duty_pct: float
    vout_mv: float
    periods: int
    reason: str = ""
    duties: list = field(default_factory=list)


@dataclass
class Source:
    """Rising crossings of the source and a straight-line fit through them."""
    edges: np.ndarray
    origin: float
    period: float

    def phase(self, times):
        """Position of each time in source periods from the fitted origin."""
        return (np.asarray(times, dtype=float) - self.origin) / self.period


def read_source(time, source, frequency):
    """Source crossings, checked against the stated frequency."""
    amplitude = 0.5 * (np.max(source) - np.min(source))
    if amplitude <= 0:
        raise MeasurementError("source is flat")
    edges = crossings(time, source, SOURCE_HYSTERESIS_SHARE * amplitude)
    if len(edges) < 3:
        raise MeasurementError(f"source has {len(edges)} rising crossings")
    measured = float(np.median(np.diff(edges)))
    if abs(measured * frequency - 1) > SOURCE_PERIOD_TOLERANCE:
        raise MeasurementError(f"source period {measured:.6g} s does not match {frequency:.6g} Hz")
    count = np.rint((edges - edges[0]) / measured)
    if np.any(np.diff(count) != 1):
        raise MeasurementError("source crossings are not one period apart")

    # The source is an ideal sine, so a fit through its crossings gives its phase
    # before the first crossing too.
    period, origin = np.polyfit(count, edges, 1)
    if abs(period * frequency - 1) > SOURCE_PERIOD_TOLERANCE:
        raise MeasurementError(f"source period {period:.6g} s does not match {frequency:.6g} Hz")
    return Source(edges, origin, period)


def phase_spread(phases):
    """Peak-to-peak spread of phases on the unit circle, in periods."""
    wrapped = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if len(wrapped) < 2:
        return 0.0
    gaps = np.diff(np.concatenate([wrapped, [wrapped[0] + 1.0]]))
    return float(1.0 - np.max(gaps))


def check_lock(rising, stray, source, start, end):
    """Empty string if the rising edges show lock from start to end; else the reason."""
    period = source.period
    if len(rising) == 0:
        return "no output edge"
    inside = stray[(stray >= start) & (stray <= end)]
    if len(inside):
        return f"zero crossing at {inside[0] * 1e12:.1f} ps belongs to no counted edge"
    limit = (RATIO + PHASE_BAND) * period
    if rising[0] - start > limit:
        return f"gap of {(rising[0] - start) / period:.2f} input periods before the first edge"
    if end - rising[-1] > limit:
        return f"gap of {(end - rising[-1]) / period:.2f} input periods after the last edge"
    if len(rising) - 1 < LOCK_PERIODS:
        return f"only {len(rising) - 1} whole output periods"
    spread = phase_spread(source.phase(rising))
    if spread > PHASE_BAND:
        return f"edge phase spreads over {spread:.3f} input periods"
    counts = np.rint(np.diff(rising) / period)
    wrong = np.flatnonzero(counts != RATIO)
    if len(wrong):
        return f"period at {rising[wrong[0]] * 1e12:.1f} ps counts {counts[wrong[0]]:.0f} input periods"
    return ""


def check_stop(time, stop, name="run"):
    """The run must reach the deck's stop time to within one of its own steps."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2:
        raise MeasurementError(f"{name} has {len(time)} time points")
    step = float(np.median(np.diff(time)))
    if time[-1] < stop - step:
        raise MeasurementError(f"{name} ends at {time[-1] * 1e9:.4f} ns, short of the deck's stop at "
                               f"{stop * 1e9:.4f} ns")


def judge_division(time, source, output, frequency, stop=None):
    """Period error, worst duty cycle and amplitude over the last JUDGED_CYCLES input cycles.

    With stop, the deck's stop time, a run that falls short of it fails, and the window ends there.
    """
    time = np.asarray(time, dtype=float)
    end = time[-1]
    if stop is not None:
        check_stop(time, stop)
        end = min(end, stop)
    start = end - JUDGED_CYCLES / frequency
    if start < time[0]:
        raise MeasurementError(f"run is shorter than {JUDGED_CYCLES} input cycles")
    reference = read_source(time, source, frequency)
    period = reference.period

    window = (time >= start) & (time <= end)
    vout_mv = 1e3 * 0.5 * (np.max(output[window]) - np.min(output[window]))
    edges = find_edges(time, output, OUTPUT_HYSTERESIS)
    rising = edges.rising()
    rising = rising[(rising >= start) & (rising <= end)]
    falling = edges.falling()

    duties = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) == 1:
            duties.append(100.0 * (inside[0] - first) / (second - first))
    duty_pct = max(duties, key=lambda duty: abs(duty - 50.0)) if duties else 0.0

    periods = max(len(rising) - 1, 0)
    reason = check_lock(rising, edges.stray, reference, start, end)
    if reason:
        return DivisionResult(100.0, duty_pct, vout_mv, periods, reason, duties)
    errors = np.abs(np.diff(rising) - RATIO * period) / (RATIO * period)
    return DivisionResult(float(100.0 * np.max(errors)), duty_pct, vout_mv, periods, "", duties)


def settle_cycles(time, source, output, frequency):
    """Input cycles from t = 0 to the first output rising edge after which the output is locked.

    A run that never settles scores its own length in input cycles plus one.
    """
    time = np.asarray(time, dtype=float)
    reference = read_source(time, source, frequency)
    never = float(np.floor((time[-1] - time[0]) * frequency + 1e-9) + 1)
    edges = find_edges(time, output, OUTPUT_HYSTERESIS)
    rising = edges.rising()
    for index, edge in enumerate(rising):
        if len(rising) - 1 - index < LOCK_PERIODS:
            break
        if not check_lock(rising[index:], edges.stray, reference, edge, time[-1]):
            return float((edge - time[0]) * frequency)
    return never


def supply_power(time, supply_current, reference_current, vcc, start, end):
    """VCC times the mean supply current plus VCC times the reference current, over [start, end]."""
    if end <= start:
        raise MeasurementError("empty window for supply power")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few points in the power window")
    span = time[inside][-1] - time[inside][0]
    mean_supply = np.trapezoid(supply_current[inside], time[inside]) / span
    mean_reference = np.trapezoid(reference_current[inside], time[inside]) / span
    return vcc * (mean_supply + mean_reference)
