#!/usr/bin/env python3
"""Stands in for ngspice -b on a start deck: writes the deck's wrdata file from synthetic waveforms.

FAKE_START holds a JSON object keyed by state, with any of: pins and core (input cycles at which
division by 6 begins), cycles (length of the file), exit (exit code, with no file written).
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import synth  # noqa: E402

FREQUENCY = 24e9
CYCLES = 91


def late_divider(time, change):
    return np.where(time * FREQUENCY < change, synth.divider_output(time, FREQUENCY, ratio=2),
                    synth.divider_output(time, FREQUENCY))


deck = Path(sys.argv[-1]).read_text()
state = re.search(r"^start_(\d{3}):", deck).group(1)
results = re.search(r"^wrdata (\S+)", deck, re.MULTILINE).group(1)
setting = json.loads(os.environ.get("FAKE_START", "{}")).get(state, {})
if setting.get("exit"):
    print("simulated failure")
    sys.exit(setting["exit"])

time = synth.time_axis(FREQUENCY, setting.get("cycles", CYCLES))
synth.write_wrdata(Path(results), {
    "time": time, "vsrc": synth.sine(time, FREQUENCY, 0.1), "vout": late_divider(time, setting.get("pins", 0.0)),
    "vcore": late_divider(time, setting.get("core", 0.0)), "vbt": np.full_like(time, 1.18)})
print(f"state {state} written")
