"""Crossings of a differential signal, with hysteresis."""

from dataclasses import dataclass

import numpy as np

RISING = 1
FALLING = -1


@dataclass
class Edges:
    times: np.ndarray            # counted edges, alternating in direction
    directions: np.ndarray       # RISING or FALLING
    stray: np.ndarray            # zero crossings that belong to no counted edge

    def rising(self):
        return self.times[self.directions == RISING]

    def falling(self):
        return self.times[self.directions == FALLING]


def zero_crossings(time, signal):
    """Every sign change of signal (zero counts as positive), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float)
    positive = value >= 0
    index = np.flatnonzero(positive[1:] != positive[:-1])
    before, after = value[index], value[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)
    directions = np.where(positive[index + 1], RISING, FALLING)
    return times, directions


def find_edges(time, signal, hysteresis):
    """Edges of signal counted with hysteresis, and the zero crossings left over.

    An edge counts once the signal has left one threshold (+/-hysteresis) and
    reaches the other. Its time is the last zero crossing on the way. Every other
    zero crossing in between, and every one in an excursion that returns to the
    threshold it started from, is stray. At the end of the record a last crossing
    towards the far threshold may still become an edge, so only the ones before it
    are stray.
    """
    if hysteresis <= 0:
        raise ValueError("hysteresis must be positive")
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float)
    zero_times, zero_directions = zero_crossings(time, value)

    # threshold hits, in order: +1 at or above +hysteresis, -1 at or below -hysteresis
    level = np.where(value >= hysteresis, 1, np.where(value <= -hysteresis, -1, 0))
    hits = np.flatnonzero(level != 0)

    times, directions, stray = [], [], []
    state = 0
    pending = []                 # crossings since the last threshold hit
    next_zero = 0
    for index in hits:
        while next_zero < len(zero_times) and zero_times[next_zero] <= time[index]:
            pending.append(next_zero)
            next_zero += 1
        if not pending:
            state = level[index]
            continue
        if state != 0 and level[index] != state:
            times.append(zero_times[pending[-1]])
            directions.append(zero_directions[pending[-1]])
            stray.extend(pending[:-1])
        else:
            stray.extend(pending)
        pending = []
        state = level[index]

    # end of record
    pending.extend(range(next_zero, len(zero_times)))
    if pending and state != 0 and zero_directions[pending[-1]] == -state:
        pending = pending[:-1]
    stray.extend(pending)

    return Edges(np.asarray(times, dtype=float), np.asarray(directions, dtype=int),
                 np.sort(zero_times[np.asarray(stray, dtype=int)]))


def crossings(time, signal, hysteresis, rising=True):
    """Times of the counted edges in one direction."""
    edges = find_edges(time, signal, hysteresis)
    return edges.rising() if rising else edges.falling()


def transition_times(time, signal, low_share=0.1, high_share=0.9):
    """Rise times (low_share to high_share of the swing) and fall times (back again).

    The swing is the record's own minimum and maximum. Levels are crossed by linear
    interpolation, and a transition counts only where the signal goes from one level to
    the other without turning back through the first.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float)
    top, bottom = np.max(value), np.min(value)
    if not top > bottom:
        raise ValueError("flat signal")
    low = bottom + low_share * (top - bottom)
    high = bottom + high_share * (top - bottom)
    low_times, low_directions = zero_crossings(time, value - low)
    high_times, high_directions = zero_crossings(time, value - high)
    events = sorted([(t, "low", d) for t, d in zip(low_times, low_directions)]
                    + [(t, "high", d) for t, d in zip(high_times, high_directions)])
    rises, falls = [], []
    for (first_time, first_level, first_direction), (second_time, second_level, second_direction) in zip(events, events[1:]):
        if first_level == "low" and second_level == "high" and first_direction == RISING == second_direction:
            rises.append(second_time - first_time)
        if first_level == "high" and second_level == "low" and first_direction == FALLING == second_direction:
            falls.append(second_time - first_time)
    return np.asarray(rises), np.asarray(falls)
