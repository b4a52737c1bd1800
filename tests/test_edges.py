import numpy as np
import pytest

from prescaler_meas.edges import crossings

FREQUENCY = 24e9


def test_sine_rising_crossings_land_on_whole_periods():
    time = np.linspace(0, 10 / FREQUENCY, 4001)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    edges = crossings(time, signal, 0.2)
    # first rise at t = 0 is not armed yet, so whole periods 1..9
    assert np.allclose(edges, np.arange(1, 10) / FREQUENCY, atol=1e-15)


def test_falling_crossings_are_half_a_period_later():
    time = np.linspace(0, 10 / FREQUENCY, 4001)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    edges = crossings(time, signal, 0.2, rising=False)
    assert np.allclose(edges, (np.arange(0, 10) + 0.5) / FREQUENCY, atol=1e-15)


def test_swapped_sign_swaps_edges():
    time = np.linspace(0, 10 / FREQUENCY, 4001)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    assert np.allclose(crossings(time, -signal, 0.2), crossings(time, signal, 0.2, rising=False))


def test_ripple_inside_hysteresis_is_not_an_edge():
    time = np.linspace(0, 1e-9, 2001)
    ripple = 0.005 * np.sin(2 * np.pi * 50e9 * time)
    assert len(crossings(time, ripple, 0.01)) == 0


def test_glitch_across_zero_counts_once():
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 1.5, 1.6, 1.7, 3, 4], [-1, -0.1, 0.05, -0.05, 0.05, 1, 1])
    edges = crossings(time, signal, 0.5)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(1.65, abs=0.02)


def test_hysteresis_must_be_positive():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0)
