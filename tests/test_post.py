import numpy as np
import pytest

from prescaler_meas import post

import synth

FREQUENCY = 24e9


def write_division(folder, output_factory, amplitude=0.1, cycles=48, tail_line=1.18):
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
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["period_err_pct"] < 0.1
    assert values["duty_pct"] == pytest.approx(50, abs=0.3)
    assert values["vout_mv"] == pytest.approx(250, rel=0.01)
    assert values["supply_mw"] == pytest.approx(3.3 * 25.2, rel=1e-3)
    assert values["vin_pins_mv"] == pytest.approx(90, rel=0.01)


def test_divide_without_its_file_fails(folder, capsys):
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_divide_with_a_wrong_source_amplitude_fails(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY), amplitude=0.2)
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1"]) == 1


def test_start_prints_the_worst_state_in_either_order(folder, capsys):
    time = synth.time_axis(FREQUENCY, 48)
    source = synth.sine(time, FREQUENCY, 0.1)
    for index, state in enumerate(post.STATES):
        late = 12.3 if index in (2, 6) else 0.0
        output = np.where(time * FREQUENCY < late, synth.divider_output(time, FREQUENCY, ratio=2),
                          synth.divider_output(time, FREQUENCY))
        synth.write_wrdata(folder / post.START_PATTERN.format(state=state),
                           {"time": time, "vsrc": source, "vout": output, "vbt": np.full_like(time, 1.18)})
    assert post.main(["start", "--fin", "24e9"]) == 0
    assert figures(capsys.readouterr().out)["settle_cycles"] == pytest.approx(12.3, abs=0.05)


def test_divide_after_a_failed_operating_point_fails(folder, capsys):
    write_division(folder, lambda t: synth.divider_output(t, FREQUENCY), tail_line=0.0)
    assert post.main(["divide", "--fin", "24e9", "--amplitude", "0.1"]) == 1
    assert "operating point" in capsys.readouterr().err


def test_start_with_a_state_missing_fails(folder, capsys):
    assert post.main(["start", "--fin", "24e9"]) == 1
