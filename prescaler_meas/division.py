"""Division figures: period error, duty cycle, amplitude, settle cycles and power.

Input time is the judge. An output period is correct only if it spans exactly
six rising crossings of the source and its rising edge keeps its phase to the
source within 0.1 input periods. A run also fails if any gap between output
edges, or from the window's start to the first edge, or from the last edge to
the window's end, is longer than six input periods plus that tolerance, so an
output that stops can never score as correct.
"""

from dataclasses import dataclass, field

import numpy as np

from .edges import crossings
from .waveform import MeasurementError

RATIO = 6
PHASE_TOLERANCE = 0.1          # input periods
JUDGED_CYCLES = 30             # input cycles: four whole output periods at any phase
MIN_JUDGED_PERIODS = 4
MIN_SETTLED_PERIODS = 2
OUTPUT_HYSTERESIS_FLOOR = 0.010
SOURCE_HYSTERESIS_SHARE = 0.2
OUTPUT_HYSTERESIS_SHARE = 0.2


@dataclass
class DivisionResult:
    period_err_pct: float
    duty_pct: float
    vout_mv: float
    periods: int
    reason: str = ""
    duties: list = field(default_factory=list)


def source_edges(time, source, frequency):
    """Rising crossings of the source, checked against the stated frequency."""
    amplitude = 0.5 * (np.max(source) - np.min(source))
    if amplitude <= 0:
        raise MeasurementError("source is flat")
    edges = crossings(time, source, SOURCE_HYSTERESIS_SHARE * amplitude)
    if len(edges) < 3:
        raise MeasurementError(f"source has {len(edges)} rising crossings")
    measured = float(np.median(np.diff(edges)))
    if abs(measured * frequency - 1) > 0.01:
        raise MeasurementError(f"source period {measured:.4g} s does not match {frequency:.4g} Hz")
    return edges


def output_hysteresis(output):
    return max(OUTPUT_HYSTERESIS_FLOOR, OUTPUT_HYSTERESIS_SHARE * 0.5 * (np.max(output) - np.min(output)))


def _phases(edges, source_rising, period):
    """Each edge's delay after the source crossing before it, in input periods."""
    index = np.searchsorted(source_rising, edges, side="right") - 1
    if np.any(index < 0):
        return None
    return (edges - source_rising[index]) / period


def _circular_spread(phases):
    """Largest distance of a phase from the circular mean, in periods."""
    angle = 2 * np.pi * np.asarray(phases)
    mean = np.angle(np.mean(np.exp(1j * angle)))
    distance = np.angle(np.exp(1j * (angle - mean))) / (2 * np.pi)
    return float(np.max(np.abs(distance)))


def check_periods(edges, source_rising, period, start, end):
    """Empty string if every period between edges, and both ends, is correct; else the reason."""
    limit = (RATIO + PHASE_TOLERANCE) * period
    if len(edges) == 0:
        return "no output edge"
    if edges[0] - start > limit:
        return f"gap of {(edges[0] - start) / period:.2f} input periods before the first edge"
    if end - edges[-1] > limit:
        return f"gap of {(end - edges[-1]) / period:.2f} input periods after the last edge"
    for first, second in zip(edges[:-1], edges[1:]):
        spanned = np.count_nonzero((source_rising >= first) & (source_rising < second))
        if spanned != RATIO:
            return f"period at {first * 1e12:.1f} ps spans {spanned} source periods"
    phases = _phases(edges, source_rising, period)
    if phases is None:
        return "output edge before the first source crossing"
    spread = _circular_spread(phases)
    if spread > PHASE_TOLERANCE:
        return f"edge phase wanders by {spread:.3f} input periods"
    return ""


def judge_division(time, source, output, frequency):
    """Period error, worst duty cycle and amplitude over the last JUDGED_CYCLES input cycles."""
    period = 1.0 / frequency
    end = time[-1]
    start = end - JUDGED_CYCLES * period
    if start < time[0]:
        raise MeasurementError(f"run is shorter than {JUDGED_CYCLES} input cycles")
    source_rising = source_edges(time, source, frequency)

    window = time >= start
    hysteresis = output_hysteresis(output[window])
    rising = crossings(time, output, hysteresis)
    falling = crossings(time, output, hysteresis, rising=False)
    edges = rising[(rising >= start) & (rising <= end)]
    vout_mv = 1e3 * 0.5 * (np.max(output[window]) - np.min(output[window]))

    duties = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) == 1:
            duties.append(100.0 * (inside[0] - first) / (second - first))
    duty_pct = max(duties, key=lambda duty: abs(duty - 50.0)) if duties else 0.0

    reason = check_periods(edges, source_rising, period, start, end)
    if not reason and len(edges) - 1 < MIN_JUDGED_PERIODS:
        reason = f"only {len(edges) - 1} whole output periods in the judged window"
    if reason:
        return DivisionResult(100.0, duty_pct, vout_mv, max(len(edges) - 1, 0), reason, duties)
    errors = np.abs(np.diff(edges) - RATIO * period) / (RATIO * period)
    return DivisionResult(float(100.0 * np.max(errors)), duty_pct, vout_mv, len(edges) - 1, "", duties)


def settle_cycles(time, source, output, frequency):
    """Input cycles from t = 0 to the first output rising edge after which division is correct.

    A run that never settles scores its own length in input cycles plus one.
    """
    period = 1.0 / frequency
    length = time[-1] - time[0]
    never = float(np.floor(length / period + 1e-9) + 1)
    source_rising = source_edges(time, source, frequency)
    settled_window = time >= time[-1] - JUDGED_CYCLES * period
    hysteresis = output_hysteresis(output[settled_window])
    edges = crossings(time, output, hysteresis)
    for index, edge in enumerate(edges):
        tail = edges[index:]
        if len(tail) - 1 < MIN_SETTLED_PERIODS:
            break
        if not check_periods(tail, source_rising, period, edge, time[-1]):
            return float((edge - time[0]) / period)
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
