import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
from netlist import NetlistError, devices, levels_above, subcircuits  # noqa: E402


def test_devices_get_ngspice_node_names():
    definitions = subcircuits((CASES / "two_level.spice").read_text())
    found = dict(devices(definitions, "xdut vcc 0 in1 in2 out1 out2 top"))
    assert set(found) == {"xdut.xp.xq1", "xdut.xp.xq2", "xdut.xqt"}
    assert found["xdut.xp.xq1"] == {"c": "out1", "b": "in1", "e": "xdut.t", "bn": "0"}
    assert found["xdut.xp.xq2"]["c"] == "out2"
    assert found["xdut.xqt"] == {"c": "xdut.t", "b": "xdut.bias", "e": "0", "bn": "0"}


def test_missing_subcircuit_fails():
    definitions = subcircuits((CASES / "two_level.spice").read_text())
    with pytest.raises(NetlistError, match="nothere"):
        devices(definitions, "xdut vcc 0 a b c d nothere")


def test_wrong_port_count_fails():
    text = (CASES / "two_level.spice").read_text().replace("xp vcc gnd a b y z t pair", "xp vcc gnd a b y z pair")
    with pytest.raises(NetlistError, match="ports"):
        devices(subcircuits(text), "xdut vcc 0 a b c d top")


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        subcircuits(".subckt open a b\nr1 a b 1k\n")


def test_levels_above_skip_cells_already_given():
    given = ".subckt pair vcc gnd ip in op on tail\n.ends pair\n"
    text = levels_above(given, CASES / "two_level.spice")
    assert ".subckt top" in text
    assert ".subckt pair" not in text
