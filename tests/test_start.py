import json
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import make_decks  # noqa: E402

CYCLES = 91
NETLIST = ".subckt limiter vcc gnd ip in op on vbt vfb\n.ends limiter\n"


def run_start(tmp_path, setting):
    """benches/start.py with ngspice replaced by tests/cases/fake_ngspice_start.py."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "fake_ngspice_start.py")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=os.pathsep.join([str(tools), os.path.dirname(sys.executable), os.environ["PATH"]]), SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       FAKE_START=json.dumps(setting))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "start.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("setting, pins, core", [
    ({"010": {"pins": 12.3}, "110": {"pins": 18.3}, "001": {"core": 6.3}, "101": {"core": 3.3}}, 18.3, 6.3),
    ({"010": {"pins": 18.3}, "110": {"pins": 12.3}, "001": {"core": 3.3}, "101": {"core": 6.3}}, 18.3, 6.3),
])
def test_start_prints_the_worst_state_in_either_order(tmp_path, setting, pins, core):
    result = run_start(tmp_path, setting)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_cycles"] == pytest.approx(pins, abs=0.05)
    assert values["core_settle_cycles"] == pytest.approx(core, abs=0.05)
    assert result.stdout.count("settles after") == 8
    assert "CPU" in result.stdout


def test_start_that_never_settles_scores_its_length_plus_one(tmp_path):
    result = run_start(tmp_path, {"101": {"pins": CYCLES, "core": CYCLES}})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"settle_cycles": CYCLES + 1, "core_settle_cycles": CYCLES + 1}


@pytest.mark.parametrize("setting, message", [
    ({"011": {"exit": 1}}, "state 011: ngspice exited with 1"),
    ({"110": {"cycles": 70}}, "short of the deck's stop"),
    ({"000": {"cycles": 10}}, "short of the deck's stop"),
])
def test_start_with_one_state_failed_or_short_fails(tmp_path, setting, message):
    result = run_start(tmp_path, setting)
    assert result.returncode == 1
    assert message in result.stderr
    assert "settle_cycles" not in result.stdout


def test_each_state_gets_its_own_deck_and_forced_levels(tmp_path):
    result = run_start(tmp_path, {})
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "run" / "start_011" / "start.sp").read_text()
    assert deck.startswith("start_011: ")
    assert "set num_threads=1" in deck
    assert ".ic v(xdut.xcore.m1p)={vdd-0.05-0.19*(1-0)}" in deck
    assert ".ic v(xdut.xcore.m2p)={vdd-0.05-0.19*(1-1)}" in deck
    assert ".ic v(xdut.divp)={vdd-0.05-0.19*(1-1)}" in deck
    assert "alterparam" not in deck
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == [f"start_{state:03b}" for state in range(8)]


def test_start_deck_runs_the_division_length():
    _, stop = make_decks.timing(make_decks.START[0])
    deck = make_decks.start_deck("101", "", "start.txt")
    assert f"tran {stop / (make_decks.CYCLES * make_decks.POINTS_PER_CYCLE):.4g} {stop:.4g}" in deck
    assert "wrdata start.txt vsrc vout vcore vbt" in deck
