"""Cycle slips of the divider through a frequency chirp, counted in source time."""

from dataclasses import dataclass

import numpy as np

from .division import OUTPUT_HYSTERESIS, RATIO, SOURCE_HYSTERESIS_SHARE
from .edges import crossings, find_edges
from .waveform import MeasurementError, read_wrdata


@dataclass
class ChirpResult:
    slips: int
    input_edges: int        # source rising edges in the judged window
    output_edges: int       # output rising edges in the judged window
    worst_span: float       # output period furthest from ratio, in source periods


def chirp_slips(time, source, output, settle_cycles, ratio=RATIO):
    """Output periods that do not span `ratio` source periods, after settle_cycles source periods.

    Each output rising edge is placed on the source's own edge count, so the count follows the
    chirp. A period that spans any other number of source edges counts as many slips as the
    output periods it stands for, at least one. The stretch before the first and after the last
    output edge counts one slip for each whole period in it, so an output that stops or never
    starts scores the rest of the window. Zero crossings that belong to no counted edge count
    one slip per pair.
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
        return ChirpResult(int((last - first) // ratio), len(inputs) - settle_cycles, 0, last - first)
    position = np.interp(rising, inputs, count)
    spans = np.diff(position)
    wrong = spans[np.rint(spans) != ratio]
    slips = int(np.sum(np.maximum(1, np.rint(wrong / ratio))))
    slips += int((position[0] - first) // ratio) + int((last - position[-1]) // ratio)
    slips += (len(stray) + 1) // 2

    worst = float(spans[np.argmax(np.abs(spans - ratio))]) if len(spans) else last - first
    return ChirpResult(slips, len(inputs) - settle_cycles, len(rising), worst)


def chirp_slips_from_file(path, settle_cycles, ratio=RATIO):
    """chirp_slips on a wrdata-style file with columns time, vsrc and vout."""
    data = read_wrdata(path, ["vsrc", "vout"])
    return chirp_slips(data["time"], data["vsrc"], data["vout"], settle_cycles, ratio)
