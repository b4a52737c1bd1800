import re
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


def test_every_post_states_its_decks_stop_time():
    checked = 0
    for name in ("prescaler.toml", "core.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        for bench in config.get("bench", []):
            if "post" not in bench or "prescaler_meas.post" not in bench["post"]:
                continue
            words = bench["post"].split()
            assert "--stop" in words, f"{bench['name']}: no --stop"
            stop = float(words[words.index("--stop") + 1])
            fin = float(words[words.index("--fin") + 1])
            deck = (ROOT / bench["deck"]).read_text()
            tran = re.search(r"^tran\s+(\S+)\s+(\S+)", deck, re.MULTILINE)
            assert tran, f"{bench['deck']} has no tran line"
            assert stop == float(tran.group(2)), f"{bench['name']}: --stop {stop:g}, deck stops at {tran.group(2)}"
            assert stop == float(make_decks.stop_text(fin))
            checked += 1
    assert checked >= 7    # six division benches and the core bench; start takes its stop from make_decks itself
