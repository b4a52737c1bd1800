import numpy as np
import pytest

from prescaler_meas.chirp import chirp_slips, chirp_slips_from_file
from prescaler_meas.edges import crossings, find_edges
from prescaler_meas.waveform import MeasurementError

START, STOP, DURATION = 22e9, 26e9, 10e-9
SETTLE = 24
STEP = 0.5e-12


def chirp():
    time = np.arange(0.0, DURATION, STEP)
    phase = 2 * np.pi * (START * time + 0.5 * (STOP - START) * time ** 2 / DURATION)
    return time, np.sin(phase), phase


def divided(phase, shift=0.0):
    return 0.2 * np.tanh(20 * np.sin((phase - shift) / 6 + 0.3))


def cycles():
    time, source, phase = chirp()
    return phase[-1] / (2 * np.pi)


def test_a_correct_divider_scores_no_slip():
    time, source, phase = chirp()
    result = chirp_slips(time, source, divided(phase), SETTLE)
    assert result.slips == 0
    assert abs(result.worst_span - 6) < 0.1
    assert result.worst_phase < 0.05
    assert result.output_edges == pytest.approx(result.input_edges / 6, abs=1)


def test_a_divider_whose_delay_grows_by_a_third_of_a_period_scores_no_slip():
    time, source, phase = chirp()
    delay = 2 * np.pi * 0.35 * time / DURATION
    assert chirp_slips(time, source, divided(phase, delay), SETTLE).slips == 0


def test_an_output_that_wanders_five_input_periods_scores_five_slips():
    # Every output period spans about 6.2 input periods, which rounds to 6 on its own.
    time, source, phase = chirp()
    wander = 2 * np.pi * 5 * np.clip((time - 2e-9) / 6e-9, 0.0, 1.0)
    result = chirp_slips(time, source, divided(phase, wander), SETTLE)
    assert np.all(np.rint(np.diff(result_positions(time, source, divided(phase, wander)))) == 6)
    assert result.slips == 5


def test_a_ring_free_running_at_4_ghz_scores_its_drift():
    # The chirp's mean is 24 GHz, so the ring's periods span 5.5 to 6.5 input periods while its
    # phase drifts 5 input periods away from the source and back.
    time, source, phase = chirp()
    ring = 0.2 * np.tanh(20 * np.sin(2 * np.pi * 4e9 * time + 0.3))
    result = chirp_slips(time, source, ring, SETTLE)
    assert result.slips >= 8
    assert result.worst_phase > 0.5


def test_an_inverted_output_scores_no_slip():
    time, source, phase = chirp()
    assert chirp_slips(time, source, -divided(phase), SETTLE).slips == 0


def result_positions(time, source, output):
    """Output rising edges on the source's edge count, after the settling cycles."""
    inputs = crossings(time, source, 0.2)
    rising = find_edges(time, output, 0.005).rising()
    rising = rising[(rising >= inputs[SETTLE]) & (rising <= inputs[-1])]
    return np.interp(rising, inputs, np.arange(len(inputs), dtype=float))


def test_one_skipped_input_edge_is_one_slip():
    time, source, phase = chirp()
    skipped = np.where(time > 5e-9, 2 * np.pi, 0.0)
    result = chirp_slips(time, source, divided(phase, skipped), SETTLE)
    assert result.slips == 1
    assert round(result.worst_span) == 7


def test_one_extra_input_edge_is_one_slip():
    time, source, phase = chirp()
    extra = np.where(time > 5e-9, -2 * np.pi, 0.0)
    result = chirp_slips(time, source, divided(phase, extra), SETTLE)
    assert result.slips == 1
    assert round(result.worst_span) == 5


def test_an_output_that_stops_halfway_scores_the_rest():
    time, source, phase = chirp()
    output = np.where(time < 5e-9, divided(phase), 0.2)
    result = chirp_slips(time, source, output, SETTLE)
    # about 120 of the 240 input cycles are left, 20 output periods
    remaining = (cycles() - 24e9 * 5e-9 * 1.0) / 6
    assert remaining - 3 <= result.slips <= remaining + 1


def test_an_output_that_never_starts_scores_every_period():
    time, source, phase = chirp()
    result = chirp_slips(time, source, np.full_like(time, -0.2), SETTLE)
    assert result.output_edges == 0
    assert result.slips == int((result.input_edges - 1) // 6)


def test_a_divide_by_five_scores_every_period():
    time, source, phase = chirp()
    output = 0.2 * np.tanh(20 * np.sin(phase / 5))
    result = chirp_slips(time, source, output, SETTLE)
    assert result.slips >= result.output_edges - 2


def test_a_runt_through_zero_is_a_slip():
    time, source, phase = chirp()
    output = divided(phase)
    high = np.flatnonzero((time > 6e-9) & (output > 0.19))[:40]
    output[high] = -0.05
    assert chirp_slips(time, source, output, SETTLE).slips >= 1


def test_a_short_record_fails():
    time, source, phase = chirp()
    short = time < 0.8e-9
    with pytest.raises(MeasurementError):
        chirp_slips(time[short], source[short], divided(phase)[short], SETTLE)


def write(path, time, source, output):
    lines = ["time vsrc vout"] + [f"{t:.6e} {s:.6e} {o:.6e}" for t, s, o in zip(time, source, output)]
    path.write_text("\n".join(lines) + "\n")


def test_a_file_gives_the_same_count(tmp_path):
    time, source, phase = chirp()
    skipped = np.where(time > 5e-9, 2 * np.pi, 0.0)
    write(tmp_path / "chirp.txt", time[::4], source[::4], divided(phase, skipped)[::4])
    assert chirp_slips_from_file(tmp_path / "chirp.txt", SETTLE).slips == 1


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        chirp_slips_from_file(tmp_path / "chirp.txt", SETTLE)


def test_a_garbled_file_fails(tmp_path):
    time, source, phase = chirp()
    write(tmp_path / "chirp.txt", time[::4], source[::4], divided(phase)[::4])
    lines = (tmp_path / "chirp.txt").read_text().splitlines()
    lines[500] = lines[500][:7]
    (tmp_path / "chirp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        chirp_slips_from_file(tmp_path / "chirp.txt", SETTLE)


def test_a_truncated_file_fails(tmp_path):
    time, source, phase = chirp()
    write(tmp_path / "chirp.txt", time[:200], source[:200], divided(phase)[:200])
    with pytest.raises(MeasurementError):
        chirp_slips_from_file(tmp_path / "chirp.txt", SETTLE)
