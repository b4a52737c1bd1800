import pytest

from prescaler_meas.waveform import MeasurementError, read_wrdata
from conftest import CASES

import synth


def test_reads_named_columns(tmp_path):
    time = synth.time_axis(24e9, 4)
    source = synth.sine(time, 24e9, 0.05)
    path = tmp_path / "run.txt"
    synth.write_wrdata(path, {"time": time, "vsrc": source, "vout": -source})
    data = read_wrdata(path, ["vout"])
    assert data["vout"] == pytest.approx(-source, rel=1e-8, abs=1e-15)
    assert set(data) == {"time", "vout"}


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt", "no_header.txt"])
def test_broken_files_fail(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["vsrc", "vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["vout"])


def test_missing_column_fails(tmp_path):
    time = synth.time_axis(24e9, 4)
    path = tmp_path / "run.txt"
    synth.write_wrdata(path, {"time": time, "vsrc": time})
    with pytest.raises(MeasurementError, match="no column vout"):
        read_wrdata(path, ["vsrc", "vout"])


def test_time_running_backwards_fails(tmp_path):
    time = synth.time_axis(24e9, 4)
    time[10] = time[9]
    path = tmp_path / "run.txt"
    synth.write_wrdata(path, {"time": time, "vout": time})
    with pytest.raises(MeasurementError, match="monotonic"):
        read_wrdata(path, ["vout"])


def test_too_few_rows_fail(tmp_path):
    path = tmp_path / "run.txt"
    synth.write_wrdata(path, {"time": synth.time_axis(24e9, 0.2), "vout": synth.time_axis(24e9, 0.2)})
    with pytest.raises(MeasurementError, match="rows"):
        read_wrdata(path, ["vout"])
