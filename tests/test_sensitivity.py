import math

import pytest

from prescaler_meas.sensitivity import BisectionError, minimum_amplitude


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
