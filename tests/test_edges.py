import numpy as np
import pytest

from prescaler_meas.edges import FALLING, RISING, crossings, find_edges, transition_times, zero_crossings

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


def test_glitch_leaves_its_other_crossings_stray():
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 1.5, 1.6, 1.7, 3, 4], [-1, -0.1, 0.05, -0.05, 0.05, 1, 1])
    edges = find_edges(time, signal, 0.5)
    assert edges.rising() == pytest.approx([1.65], abs=0.02)
    assert edges.stray == pytest.approx([1.333, 1.55], abs=0.02)


def test_runt_inside_hysteresis_is_stray():
    # high, dips just below zero, high again
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 1.5, 2, 4], [1, 1, -0.02, 1, 1])
    edges = find_edges(time, signal, 0.05)
    assert len(edges.times) == 0
    assert len(edges.stray) == 2


def test_runt_beyond_hysteresis_counts_as_two_edges():
    time = np.linspace(0, 4, 401)
    signal = np.interp(time, [0, 1, 1.5, 2, 4], [1, 1, -0.2, 1, 1])
    edges = find_edges(time, signal, 0.05)
    assert list(edges.directions) == [FALLING, RISING]
    assert len(edges.stray) == 0


def test_last_crossing_on_its_way_is_not_stray():
    # the record ends just after a fall crosses zero, before it reaches the hysteresis
    time = np.linspace(0, 2, 201)
    signal = np.interp(time, [0, 1, 2], [-1, 1, -0.01])
    edges = find_edges(time, signal, 0.05)
    assert list(edges.directions) == [RISING]
    assert len(edges.stray) == 0


def test_stray_crossings_before_the_last_one_on_its_way_count():
    time = np.linspace(0, 3, 301)
    signal = np.interp(time, [0, 1, 1.5, 2, 2.5, 3], [-1, 1, -0.02, 0.02, 0.03, -0.01])
    edges = find_edges(time, signal, 0.05)
    assert list(edges.directions) == [RISING]
    assert len(edges.stray) == 2


def test_edges_alternate_and_use_their_zero_crossings():
    time = np.linspace(0, 10 / FREQUENCY, 4001)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    edges = find_edges(time, signal, 0.01)
    assert np.all(edges.directions[1:] == -edges.directions[:-1])
    zeros, directions = zero_crossings(time, signal)
    assert np.all(np.isin(edges.times, zeros))
    assert len(edges.stray) == 0


def test_hysteresis_must_be_positive():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0)


# TRANSITION TIMES

def trapezoid(edge, period=200e-12, step=0.1e-12, periods=5):
    """Square wave between -1 and 1 with linear edges `edge` long from -1 to 1."""
    time = np.arange(0.0, periods * period, step)
    phase = np.mod(time, period)
    half = period / 2
    value = np.where(phase < edge, -1 + 2 * phase / edge,
                     np.where(phase < half, 1.0,
                              np.where(phase < half + edge, 1 - 2 * (phase - half) / edge, -1.0)))
    return time, value


def test_transition_times_of_linear_edges():
    time, value = trapezoid(20e-12)
    rises, falls = transition_times(time, value)
    assert len(rises) >= 4 and len(falls) >= 4
    assert np.allclose(rises, 16e-12, atol=0.05e-12)   # 10 to 90 % of a 20 ps edge
    assert np.allclose(falls, 16e-12, atol=0.05e-12)


def test_transition_times_tell_slow_from_fast_edges():
    time, value = trapezoid(20e-12)
    slow_time, slow = trapezoid(40e-12)
    assert np.mean(transition_times(slow_time, slow)[0]) == pytest.approx(2 * np.mean(transition_times(time, value)[0]), rel=1e-3)


def test_transition_times_keep_rise_and_fall_apart():
    # rises 10 ps, falls 30 ps, so swapped edges would show
    time = np.arange(0.0, 1e-9, 0.1e-12)
    phase = np.mod(time, 200e-12)
    value = np.where(phase < 10e-12, -1 + 2 * phase / 10e-12,
                     np.where(phase < 100e-12, 1.0,
                              np.where(phase < 130e-12, 1 - 2 * (phase - 100e-12) / 30e-12, -1.0)))
    rises, falls = transition_times(time, value)
    assert np.allclose(rises, 8e-12, atol=0.05e-12)
    assert np.allclose(falls, 24e-12, atol=0.05e-12)


def test_a_runt_is_no_transition():
    time, value = trapezoid(20e-12)
    runt = (time > 450e-12) & (time < 470e-12)
    value = value.copy()
    value[runt] = 0.0        # a dip to mid-swing inside a high half
    rises, falls = transition_times(time, value)
    assert np.allclose(rises, 16e-12, atol=0.05e-12)
    assert np.allclose(falls, 16e-12, atol=0.05e-12)


def test_transition_times_of_a_flat_signal_fail():
    with pytest.raises(ValueError):
        transition_times(np.arange(10.0), np.zeros(10))
