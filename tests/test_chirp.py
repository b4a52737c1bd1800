import numpy as np
import pytest

from prescaler_meas.chirp import chirp_slips, chirp_slips_from_file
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
    assert result.output_edges == pytest.approx(result.input_edges / 6, abs=1)


def test_an_inverted_output_scores_no_slip():
    time, source, phase = chirp()
    assert chirp_slips(time, source, -divided(phase), SETTLE).slips == 0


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
