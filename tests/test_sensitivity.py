import math

import pytest

from prescaler_meas.sensitivity import BisectionError, minimum_amplitude, minimum_amplitude_batched


@pytest.mark.parametrize("threshold", [0.013, 0.04, 0.21])
def test_bisection_lands_within_resolution_above_the_threshold(threshold):
    calls = []

    def divides(amplitude):
        calls.append(amplitude)
        return amplitude >= threshold

    found = minimum_amplitude(divides, 0.005, 1.0)
    assert found >= threshold
    assert 20 * math.log10(found / threshold) <= 0.25
    assert len(calls) < 20


def test_bisection_is_not_off_by_a_factor_of_two():
    found = minimum_amplitude(lambda amplitude: amplitude >= 0.05, 0.005, 1.0)
    assert 0.045 < found < 0.06


def test_no_division_at_the_top_fails():
    with pytest.raises(BisectionError, match="upper"):
        minimum_amplitude(lambda amplitude: False, 0.005, 1.0)


def test_division_at_the_bottom_fails():
    with pytest.raises(BisectionError, match="lower"):
        minimum_amplitude(lambda amplitude: True, 0.005, 1.0)


def test_bad_bracket_is_refused():
    with pytest.raises(ValueError):
        minimum_amplitude(lambda amplitude: True, 1.0, 0.5)


# BATCHED SEARCH

@pytest.mark.parametrize("threshold", [0.0071, 0.04, 0.21])
@pytest.mark.parametrize("points", [1, 4])
def test_batched_search_lands_within_resolution_above_the_threshold(threshold, points):
    rounds = []

    def divides_all(amplitudes):
        rounds.append(list(amplitudes))
        return [amplitude >= threshold for amplitude in amplitudes]

    found = minimum_amplitude_batched(divides_all, 0.002, 1.0, points=points)
    assert found >= threshold
    assert 20 * math.log10(found / threshold) <= 0.25
    assert len(rounds[0]) == points + 2
    assert all(len(batch) == points for batch in rounds[1:])


def test_batched_search_is_not_off_by_a_factor_of_two():
    found = minimum_amplitude_batched(lambda amplitudes: [a >= 0.05 for a in amplitudes], 0.02, 0.2)
    assert 0.045 < found < 0.06


def test_batched_search_keeps_above_the_highest_failure():
    # The first round tries 25.1, 63.2 and 159 mV inside the bracket, and 25.1 mV passes on
    # its own, as a run that happens to lock can.
    def divides_all(amplitudes):
        return [a >= 0.1 or 0.024 <= a <= 0.026 for a in amplitudes]

    found = minimum_amplitude_batched(divides_all, 0.01, 0.4, points=3)
    assert 0.1 <= found <= 0.1 * 10 ** (0.25 / 20)


def test_batched_search_fails_without_division_at_the_top():
    with pytest.raises(BisectionError, match="upper"):
        minimum_amplitude_batched(lambda amplitudes: [False] * len(amplitudes), 0.005, 1.0)


def test_batched_search_fails_with_division_at_the_bottom():
    with pytest.raises(BisectionError, match="lower"):
        minimum_amplitude_batched(lambda amplitudes: [True] * len(amplitudes), 0.005, 1.0)


def test_batched_search_refuses_a_short_answer():
    with pytest.raises(BisectionError, match="results"):
        minimum_amplitude_batched(lambda amplitudes: [True], 0.005, 1.0)
