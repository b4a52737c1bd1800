import subprocess
import sys

from conftest import ROOT


def test_committed_decks_match_their_generator():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "make_decks.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
