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
