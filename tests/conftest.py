import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT))
