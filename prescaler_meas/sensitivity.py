"""Minimum input amplitude by bisection in dB."""

import math


class BisectionError(Exception):
    """The bracket does not hold a threshold."""


def minimum_amplitude(divides, low, high, resolution_db=0.25, max_steps=40):
    """Smallest amplitude in [low, high] at which divides(amplitude) holds, to resolution_db.

    divides must fail at low and hold at high; the answer is the passing end of
    the last bracket, so it never understates the amplitude needed.
    """
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    if not divides(high):
        raise BisectionError(f"no division at the upper bound {high:g}")
    if divides(low):
        raise BisectionError(f"division already at the lower bound {low:g}")
    low_db, high_db = 20 * math.log10(low), 20 * math.log10(high)
    for _ in range(max_steps):
        if high_db - low_db <= resolution_db:
            return 10 ** (high_db / 20)
        middle_db = 0.5 * (low_db + high_db)
        if divides(10 ** (middle_db / 20)):
            high_db = middle_db
        else:
            low_db = middle_db
    raise BisectionError(f"no convergence to {resolution_db} dB in {max_steps} steps")


def minimum_amplitude_batched(divides_all, low, high, resolution_db=0.25, points=4, max_rounds=10):
    """As minimum_amplitude, with `points` amplitudes tried at once in each round.

    divides_all takes a list of amplitudes and returns one bool each, so the runs of a round can
    go in parallel. The first round also tries both ends. Each round keeps the highest failing
    amplitude and the lowest passing one above it, so a pass below a failure is not taken.
    """
    if not 0 < low < high:
        raise ValueError("need 0 < low < high")
    if points < 1:
        raise ValueError("need at least one point per round")
    low_db, high_db = 20 * math.log10(low), 20 * math.log10(high)
    tried = {}
    for round_index in range(max_rounds):
        if round_index and high_db - low_db <= resolution_db:
            return 10 ** (high_db / 20)
        step = (high_db - low_db) / (points + 1)
        levels = [low_db + step * index for index in range(1, points + 1)]
        if round_index == 0:
            levels = [low_db, *levels, high_db]
        results = list(divides_all([10 ** (level / 20) for level in levels]))
        if len(results) != len(levels):
            raise BisectionError(f"{len(results)} results for {len(levels)} amplitudes")
        tried.update(zip(levels, map(bool, results)))
        if round_index == 0:
            if not tried[high_db]:
                raise BisectionError(f"no division at the upper bound {high:g}")
            if tried[low_db]:
                raise BisectionError(f"division already at the lower bound {low:g}")
        failing = max(level for level, passed in tried.items() if not passed)
        above = [level for level, passed in tried.items() if passed and level > failing]
        if not above:
            raise BisectionError(f"no division above {10 ** (failing / 20):g}")
        low_db, high_db = failing, min(above)
    if high_db - low_db <= resolution_db:
        return 10 ** (high_db / 20)
    raise BisectionError(f"no convergence to {resolution_db} dB in {max_rounds} rounds")
