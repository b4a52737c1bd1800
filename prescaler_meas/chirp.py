"""Cycle slips of the divider through a frequency chirp, counted in source time."""

from dataclasses import dataclass

import numpy as np

from .division import OUTPUT_HYSTERESIS, RATIO, SOURCE_HYSTERESIS_SHARE
from .edges import crossings, find_edges
from .waveform import MeasurementError, read_wrdata


# The divider's delay is fixed in time, so its edges move against the source as the chirp's period
# shrinks. An edge slips only when its phase moves half an input period from its reference.
SLIP_BAND = 0.5         # input periods either side of the reference phase


@dataclass
class ChirpResult:
    slips: int
    input_edges: int        # source rising edges in the judged window
    output_edges: int       # output rising edges in the judged window
    worst_span: float       # output period furthest from ratio, in source periods
    worst_phase: float      # largest phase from the reference in force, in source periods


def chirp_slips(time, source, output, settle_cycles, ratio=RATIO):
    """Cycle slips of the output against the source, after settle_cycles source periods.

    Each output rising edge is placed on the source's own edge count, so the count follows the
    chirp, and its phase is that count since the first judged edge less ratio times the edges
    since then. While the output divides by ratio the phase stays put. Whenever it leaves
    SLIP_BAND about its reference, the edge counts one slip for each whole source period it
    moved (at least one) and the reference moves with it, so an output that wanders or
    free-runs scores every period it drifts. The stretch before the first and after the last
    output edge counts one slip for each whole output period in it, so an output that stops or
    never starts scores the rest of the window. Zero crossings that belong to no counted edge
    count one slip per pair.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    amplitude = 0.5 * (np.max(source) - np.min(source))
    if amplitude <= 0:
        raise MeasurementError("source is flat")
    inputs = crossings(time, source, SOURCE_HYSTERESIS_SHARE * amplitude)
    if len(inputs) < settle_cycles + 2 * ratio:
        raise MeasurementError(f"source has {len(inputs)} rising edges, fewer than the settling "
                               f"{settle_cycles} and two output periods")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("source edges do not rise in time")

    start, end = inputs[settle_cycles], inputs[-1]
    count = np.arange(len(inputs), dtype=float)
    edges = find_edges(time, output, OUTPUT_HYSTERESIS)
    rising = edges.rising()
    rising = rising[(rising >= start) & (rising <= end)]
    stray = edges.stray[(edges.stray >= start) & (edges.stray <= end)]

    # positions in source periods
    first, last = float(settle_cycles), float(len(inputs) - 1)
    if len(rising) == 0:
        return ChirpResult(int((last - first) // ratio), len(inputs) - settle_cycles, 0, last - first, 0.0)
    position = np.interp(rising, inputs, count)
    phase = position - position[0] - ratio * np.arange(len(position))

    # PHASE AGAINST THE SOURCE
    slips, reference, worst_phase = 0, 0.0, 0.0
    for value in phase:
        moved = value - reference
        worst_phase = max(worst_phase, abs(moved))
        if abs(moved) > SLIP_BAND:
            periods = max(1, int(round(abs(moved))))
            slips += periods
            reference += np.sign(moved) * periods

    # GAPS AND STRAY CROSSINGS
    slips += int((position[0] - first) // ratio) + int((last - position[-1]) // ratio)
    slips += (len(stray) + 1) // 2

    spans = np.diff(position)
    worst = float(spans[np.argmax(np.abs(spans - ratio))]) if len(spans) else last - first
    return ChirpResult(slips, len(inputs) - settle_cycles, len(rising), worst, worst_phase)


def chirp_slips_from_file(path, settle_cycles, ratio=RATIO):
    """chirp_slips on a wrdata-style file with columns time, vsrc and vout."""
    data = read_wrdata(path, ["vsrc", "vout"])
    return chirp_slips(data["time"], data["vsrc"], data["vout"], settle_cycles, ratio)
