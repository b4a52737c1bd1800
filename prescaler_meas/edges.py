"""Crossings of a differential signal, with hysteresis."""

import numpy as np


def crossings(time, signal, hysteresis, rising=True):
    """Times at which signal crosses zero in one direction, counted with hysteresis.

    A crossing counts only once the signal has been beyond -hysteresis and then
    reaches +hysteresis (the other way round for falling ones). Its time is the
    last zero crossing before it reaches the far threshold, linearly interpolated.
    """
    if hysteresis <= 0:
        raise ValueError("hysteresis must be positive")
    value = np.asarray(signal, dtype=float) if rising else -np.asarray(signal, dtype=float)
    time = np.asarray(time, dtype=float)

    times = []
    armed = False
    last_zero = None
    for index in range(1, len(value)):
        before, after = value[index - 1], value[index]
        if before < 0 <= after:
            last_zero = time[index - 1] + (time[index] - time[index - 1]) * (-before) / (after - before)
        if after <= -hysteresis:
            armed = True
            last_zero = None
        elif armed and after >= hysteresis and last_zero is not None:
            times.append(last_zero)
            armed = False
    return np.asarray(times)
