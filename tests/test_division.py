import numpy as np
import pytest

from prescaler_meas.division import JUDGED_CYCLES, judge_division, settle_cycles, supply_power
from prescaler_meas.waveform import MeasurementError

import synth

FREQUENCY = 24e9
PERIOD = 1 / FREQUENCY
CYCLES = 90


def run(output_factory, cycles=CYCLES, amplitude=0.1):
    time = synth.time_axis(FREQUENCY, cycles)
    return time, synth.sine(time, FREQUENCY, amplitude), output_factory(time)


def locked_edges(delay_cycles, cycles=CYCLES, jitter=None):
    """Rising and falling edge times of a divide-by-6 output, rising delay_cycles after a source crossing."""
    rising = np.arange(delay_cycles, cycles, 6) * PERIOD
    if jitter is not None:
        rising = rising + jitter[:len(rising)]
    return rising, rising + 3 * PERIOD


# DIVISION

def test_divide_by_six_is_correct():
    time, source, output = run(lambda t: synth.divider_output(t, FREQUENCY))
    result = judge_division(time, source, output, FREQUENCY)
    assert result.reason == ""
    assert result.period_err_pct < 0.1
    assert result.duty_pct == pytest.approx(50.0, abs=0.3)
    assert result.vout_mv == pytest.approx(300.0, rel=0.01)
    assert result.periods >= 10


@pytest.mark.parametrize("ratio", [3, 12, 5, 7, 2])
def test_wrong_ratio_scores_full_error(ratio):
    time, source, output = run(lambda t: synth.divider_output(t, FREQUENCY, ratio=ratio))
    assert judge_division(time, source, output, FREQUENCY).period_err_pct == 100.0


def test_free_running_ring_near_four_gigahertz_scores_full_error():
    # a dead clock path leaves a 4.1 GHz ring, only 2.4 % off in period
    time, source, output = run(lambda t: synth.square(t, 4.1e9, 0.3))
    result = judge_division(time, source, output, FREQUENCY)
    assert result.period_err_pct == 100.0


@pytest.mark.parametrize("phase", [0.0, 0.2, 0.4, 0.6, 0.8])
@pytest.mark.parametrize("frequency", [3.97e9, 3.98e9, 3.99e9, 4.01e9, 4.02e9, 4.03e9])
def test_near_miss_free_running_square_scores_full_error(frequency, phase):
    # 3.99 and 4.01 GHz are 0.25 % off, so their edges drift 0.15 input periods over ten output periods
    time, source, output = run(lambda t: synth.square(t, frequency, 0.2, delay=phase * PERIOD))
    result = judge_division(time, source, output, FREQUENCY)
    assert result.period_err_pct == 100.0
    assert "phase" in result.reason


@pytest.mark.parametrize("phase", [0.0, 0.2, 0.4, 0.6, 0.8])
def test_locked_square_at_any_phase_scores_near_zero(phase):
    time, source, output = run(lambda t: synth.square(t, FREQUENCY / 6, 0.2, delay=phase * PERIOD))
    result = judge_division(time, source, output, FREQUENCY)
    assert result.reason == ""
    assert result.period_err_pct < 0.02


@pytest.mark.parametrize("delay_cycles", [0.0, 1.0])
def test_edges_on_a_source_crossing_with_jitter_score_near_zero(delay_cycles):
    jitter = np.random.default_rng(7).normal(0.0, 0.05e-12, CYCLES)
    rising, falling = locked_edges(delay_cycles, jitter=jitter)
    window = rising > (CYCLES - JUDGED_CYCLES) * PERIOD
    assert np.any(jitter[:len(rising)][window] > 0) and np.any(jitter[:len(rising)][window] < 0)
    time, source, output = run(lambda t: synth.edge_train(t, rising, falling, 0.2))
    result = judge_division(time, source, output, FREQUENCY)
    assert result.reason == ""
    assert result.period_err_pct < 0.1


@pytest.mark.parametrize("depth", [0.2, 0.01])
def test_runt_through_zero_scores_full_error(depth):
    # 0.2 of the amplitude is counted as two extra edges; 0.01 stays inside the hysteresis
    amplitude = 0.2
    rising, falling = locked_edges(0.3)
    centre = rising[10] + 1.5 * PERIOD

    def with_runt(time):
        return synth.edge_train(time, rising, falling, amplitude) + synth.runt(time, centre, depth * amplitude,
                                                                                 amplitude)
    time, source, output = run(with_runt)
    assert np.min(output[np.abs(time - centre) < PERIOD]) == pytest.approx(-depth * amplitude, rel=0.05)
    result = judge_division(time, source, output, FREQUENCY)
    assert result.period_err_pct == 100.0


def test_output_that_stops_scores_full_error():
    def stops(time):
        output = synth.divider_output(time, FREQUENCY)
        output[time > 70 * PERIOD] = -0.3
        return output
    time, source, output = run(stops)
    result = judge_division(time, source, output, FREQUENCY)
    assert result.period_err_pct == 100.0
    assert "after the last edge" in result.reason


def test_flat_output_scores_full_error():
    time, source, output = run(lambda t: 0.004 * np.sin(2 * np.pi * 4e9 * t))
    assert judge_division(time, source, output, FREQUENCY).period_err_pct == 100.0


def test_wandering_phase_scores_full_error():
    # right period count, but the edges step by 0.3 input periods within the window
    def wanders(time):
        delay = 0.3 + 0.3 * (time * FREQUENCY > 60)
        return synth.square(time - delay / FREQUENCY, FREQUENCY / 6, 0.3)
    time, source, output = run(wanders)
    assert judge_division(time, source, output, FREQUENCY).period_err_pct == 100.0


@pytest.mark.parametrize("phases, worst", [((0.30, 0.34, 0.32), 0.04 / 6), ((0.30, 0.32, 0.34), 0.04 / 6),
                                           ((0.30, 0.33, 0.32), 0.03 / 6)])
def test_worst_period_error_is_picked_in_either_order(phases, worst):
    count = CYCLES // 6
    rising = (6 * np.arange(count) + np.resize(phases, count)) * PERIOD
    time, source, output = run(lambda t: synth.edge_train(t, rising, rising + 3 * PERIOD, 0.2))
    result = judge_division(time, source, output, FREQUENCY)
    assert result.reason == ""
    assert result.period_err_pct == pytest.approx(100 * worst, rel=0.02)


def test_duty_cycle_and_swapped_outputs():
    time, source, output = run(lambda t: synth.divider_output(t, FREQUENCY, duty=0.42))
    assert judge_division(time, source, output, FREQUENCY).duty_pct == pytest.approx(42.0, abs=0.3)
    assert judge_division(time, source, -output, FREQUENCY).duty_pct == pytest.approx(58.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(0.47, 0.54), (0.54, 0.47)])
def test_worst_duty_is_picked_in_either_order(first, second):
    def alternating(time):
        cycle = np.floor(time * FREQUENCY / 6 - 0.05)
        duty = np.where(cycle % 2 == 0, first, second)
        return synth.square(time, FREQUENCY / 6, 0.3, duty=duty, delay=0.3 / FREQUENCY)
    time, source, output = run(alternating)
    assert judge_division(time, source, output, FREQUENCY).duty_pct == pytest.approx(54.0, abs=0.3)


def test_period_error_is_relative_to_six_input_periods():
    # a slightly slow source read as 24 GHz fails the source check rather than passing quietly
    time = synth.time_axis(FREQUENCY, CYCLES)
    source = synth.sine(time, 0.97 * FREQUENCY, 0.1)
    output = synth.divider_output(time, 0.97 * FREQUENCY)
    with pytest.raises(MeasurementError, match="does not match"):
        judge_division(time, source, output, FREQUENCY)


def test_short_run_cannot_be_judged():
    time, source, output = run(lambda t: synth.divider_output(t, FREQUENCY), cycles=JUDGED_CYCLES - 6)
    with pytest.raises(MeasurementError, match="shorter"):
        judge_division(time, source, output, FREQUENCY)


# SETTLE CYCLES

def test_settles_at_the_first_good_edge():
    # divide by 2 until cycle 12, then by 6 with the edges 0.3 periods after the source
    def late_start(time):
        cycles = time * FREQUENCY
        return np.where(cycles < 12.3, synth.divider_output(time, FREQUENCY, ratio=2),
                        synth.divider_output(time, FREQUENCY))
    time, source, output = run(late_start)
    assert settle_cycles(time, source, output, FREQUENCY) == pytest.approx(12.3, abs=0.05)


@pytest.mark.parametrize("change, settled", [(24.3, 24.3), (36.3, CYCLES + 1)])
def test_settling_needs_ten_locked_periods_after_it(change, settled):
    def late_start(time):
        return np.where(time * FREQUENCY < change, synth.divider_output(time, FREQUENCY, ratio=2),
                        synth.divider_output(time, FREQUENCY))
    time, source, output = run(late_start)
    assert settle_cycles(time, source, output, FREQUENCY) == pytest.approx(settled, abs=0.05)


def test_divide_by_two_never_settles():
    time, source, output = run(lambda t: synth.divider_output(t, FREQUENCY, ratio=2))
    assert settle_cycles(time, source, output, FREQUENCY) == CYCLES + 1


def test_near_miss_free_running_square_never_settles():
    time, source, output = run(lambda t: synth.square(t, 3.99e9, 0.2, delay=0.3 * PERIOD))
    assert settle_cycles(time, source, output, FREQUENCY) == CYCLES + 1


def test_output_that_rises_once_and_sticks_never_settles():
    def sticks(time):
        return np.where(time * FREQUENCY < 5, -0.3, 0.3)
    time, source, output = run(sticks)
    assert settle_cycles(time, source, output, FREQUENCY) == CYCLES + 1


def test_correct_from_the_start_settles_on_the_first_edge():
    # the output starts low, so its first rise at 0.3 cycles counts
    time, source, output = run(lambda t: synth.divider_output(t, FREQUENCY, delay_cycles=0.3))
    assert settle_cycles(time, source, output, FREQUENCY) == pytest.approx(0.3, abs=0.05)


def test_settles_after_a_runt():
    amplitude = 0.2
    rising, falling = locked_edges(0.3)
    centre = rising[2] + 1.5 * PERIOD

    def with_runt(time):
        return synth.edge_train(time, rising, falling, amplitude) + synth.runt(time, centre, 0.01 * amplitude,
                                                                                 amplitude)
    time, source, output = run(with_runt)
    assert settle_cycles(time, source, output, FREQUENCY) == pytest.approx(rising[3] * FREQUENCY, abs=0.05)


# SUPPLY POWER

def test_supply_power_adds_the_reference():
    time = np.linspace(0, 1e-9, 101)
    power = supply_power(time, np.full_like(time, 10e-3), np.full_like(time, 0.2e-3), 3.3, 0, 1e-9)
    assert power == pytest.approx(3.3 * 10.2e-3, rel=1e-9)
    half = supply_power(time, np.full_like(time, 5e-3), np.full_like(time, 0.2e-3), 3.3, 0, 1e-9)
    assert half == pytest.approx(3.3 * 5.2e-3, rel=1e-9)


def test_supply_power_averages_over_its_window_only():
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, 20e-3, 10e-3)
    power = supply_power(time, current, np.zeros_like(time), 3.0, 1e-9, 2e-9)
    assert power == pytest.approx(30e-3, rel=1e-6)
