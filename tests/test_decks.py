import subprocess
import sys
import tomllib

from conftest import ROOT

from prescaler_meas import division

sys.path.insert(0, str(ROOT / "benches"))
import make_decks  # noqa: E402


def test_committed_decks_match_their_generator():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "make_decks.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_runs_hold_the_start_limit_and_the_judged_window():
    limits = tomllib.loads((ROOT / "signoff" / "prescaler.limits.toml").read_text())
    start_limit = next(row["max"] for row in limits["spec"] if row["name"] == "start_8_states")
    assert make_decks.JUDGED_CYCLES == division.JUDGED_CYCLES
    assert make_decks.SETTLE_CYCLES >= start_limit
    assert make_decks.CYCLES >= make_decks.SETTLE_CYCLES + division.JUDGED_CYCLES
