"""Synthetic bench waveforms with known answers, written as ngspice wrdata files."""

import numpy as np

STEP_PER_CYCLE = 40


def time_axis(frequency, cycles):
    return np.linspace(0.0, cycles / frequency, int(cycles * STEP_PER_CYCLE) + 1)


def sine(time, frequency, amplitude):
    return amplitude * np.sin(2 * np.pi * frequency * time)


def square(time, frequency, amplitude, duty=0.5, delay=0.0, rise=2e-12):
    """A smoothed square that rises at delay + k/frequency and stays high for duty of a period."""
    phase = ((time - delay) * frequency) % 1.0
    period = 1.0 / frequency
    up = np.tanh(phase * period / rise) - np.tanh((phase - duty) * period / rise)
    down = np.tanh((phase - 1.0) * period / rise)
    return amplitude * (up + down)


def divider_output(time, input_frequency, ratio=6, amplitude=0.3, duty=0.5, delay_cycles=0.3):
    return square(time, input_frequency / ratio, amplitude, duty, delay_cycles / input_frequency)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def edge_train(time, rising, falling, amplitude, rise=2e-12):
    """A smoothed square through the given edge times; it starts low if the first edge rises."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    first_rises = len(falling) == 0 or (len(rising) and rising[0] < falling[0])
    level = np.full_like(time, -1.0 if first_rises else 1.0)
    for edge in rising:
        level += 1.0 + np.tanh((time - edge) / rise)
    for edge in falling:
        level -= 1.0 + np.tanh((time - edge) / rise)
    return amplitude * level


def runt(time, centre, depth, amplitude, width=4e-12):
    """A dip from +amplitude down to -depth, to add to a waveform that is high at centre."""
    return -(amplitude + depth) * np.exp(-((time - centre) / width) ** 2)
