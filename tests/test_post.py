import numpy as np
import pytest

from prescaler_meas import post

import synth

FREQUENCY = 24e9


CYCLES = 91
STOP = str(CYCLES / FREQUENCY)


def write_division(folder, output_factory, amplitude=0.1, cycles=CYCLES, tail_line=1.18):
    time = synth.time_axis(FREQUENCY, cycles)
    source = synth.sine(time, FREQUENCY, amplitude)
    synth.write_wrdata(folder / post.DIVISION_FILE, {
        "time": time, "vsrc": source, "vpins": 0.9 * source, "vout": output_factory(time),
        "isupply": np.full_like(time, 25e-3), "ireference": np.full_like(time, 0.2e-3),
        "vbt": np.full_like(time, tail_line)})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def test_divide_prints_every_figure(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY, amplitude=0.25))
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", STOP]) == 0
    values = figures(capsys.readouterr().out)
    assert values["period_err_pct"] < 0.1
    assert values["duty_pct"] == pytest.approx(50, abs=0.3)
    assert values["vout_mv"] == pytest.approx(250, rel=0.01)
    assert values["supply_mw"] == pytest.approx(3.3 * 25.2, rel=1e-3)
    assert values["vin_pins_mv"] == pytest.approx(90, rel=0.01)


def test_divide_without_its_file_fails(folder, capsys):
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", STOP]) == 1
    assert "no such file" in capsys.readouterr().err


def test_divide_with_a_wrong_source_amplitude_fails(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY), amplitude=0.2)
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", STOP]) == 1


def late_divider(time, change):
    """Divide by 2 until change input cycles, then by 6."""
    return np.where(time * FREQUENCY < change, synth.divider_output(time, FREQUENCY, ratio=2),
                    synth.divider_output(time, FREQUENCY))


def write_state(path, pins=0.0, core=0.0, cycles=CYCLES, tail_line=1.18):
    time = synth.time_axis(FREQUENCY, cycles)
    synth.write_wrdata(path, {
        "time": time, "vsrc": synth.sine(time, FREQUENCY, 0.1), "vout": late_divider(time, pins),
        "vcore": late_divider(time, core), "vbt": np.full_like(time, tail_line)})
    return path


def judge_state(path):
    return post.start_state(path, FREQUENCY, 0.1, CYCLES / FREQUENCY)


def test_start_state_reads_pins_and_core(tmp_path):
    pins, core = judge_state(write_state(tmp_path / "start.txt", pins=12.3, core=6.3))
    assert pins == pytest.approx(12.3, abs=0.05)
    assert core == pytest.approx(6.3, abs=0.05)


def test_start_state_that_never_settles_scores_its_length_plus_one(tmp_path):
    assert judge_state(write_state(tmp_path / "start.txt", pins=CYCLES, core=CYCLES)) == (CYCLES + 1, CYCLES + 1)


def test_start_state_cut_short_fails(tmp_path):
    with pytest.raises(post.MeasurementError, match="short of the deck's stop"):
        judge_state(write_state(tmp_path / "start.txt", cycles=70))


def test_start_state_after_a_failed_operating_point_fails(tmp_path):
    with pytest.raises(post.MeasurementError, match="operating point"):
        judge_state(write_state(tmp_path / "start.txt", tail_line=0.0))


def test_start_state_garbled_fails(tmp_path):
    path = write_state(tmp_path / "start_011.txt")
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.MeasurementError, match="start_011.txt:201"):
        judge_state(path)


def test_start_state_without_the_core_output_fails(tmp_path):
    time = synth.time_axis(FREQUENCY, CYCLES)
    synth.write_wrdata(tmp_path / "start.txt", {
        "time": time, "vsrc": synth.sine(time, FREQUENCY, 0.1), "vout": synth.divider_output(time, FREQUENCY),
        "vbt": np.full_like(time, 1.18)})
    with pytest.raises(post.MeasurementError, match="no column vcore"):
        judge_state(tmp_path / "start.txt")


def test_worst_start_takes_each_figure_from_its_own_state():
    settling = {"010": (12.3, 1.0), "110": (18.3, 2.0), "001": (3.0, 6.3), "101": (4.0, 3.3)}
    assert post.worst_start(settling) == {"settle_cycles": 18.3, "core_settle_cycles": 6.3}


def test_division_run_cut_short_fails(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY), cycles=40)
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", STOP]) == 1
    assert "short of the deck's stop" in capsys.readouterr().err


def test_division_run_cut_after_70_of_91_cycles_fails(folder, capsys):
    # 70 cycles still hold the judged window, so only the deck's stop time shows the cut.
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY), cycles=70)
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", STOP]) == 1
    assert "short of the deck's stop" in capsys.readouterr().err


def test_division_run_a_step_short_of_its_stop_passes(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY))
    late = str(CYCLES / FREQUENCY + 0.5 / (synth.STEP_PER_CYCLE * FREQUENCY))
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", late]) == 0


def test_division_without_a_stop_time_fails(folder):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY))
    with pytest.raises(SystemExit):
        post.main(["divide", "--fin", "24e9", "--amplitude", "0.1"])


def test_divide_after_a_failed_operating_point_fails(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY), tail_line=0.0)
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1", "--stop", STOP]) == 1
    assert "operating point" in capsys.readouterr().err
