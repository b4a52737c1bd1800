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
