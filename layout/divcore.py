#!/usr/bin/env python3
"""Draws the divider core from the kit's fixed npn13G2 and ptap1 cells and the device file, into build/gds/divcore.gds."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import follower                                       # noqa: E402
import latch                                          # noqa: E402
from devices import CORE, DEVICE_FILE, instances      # noqa: E402
from geometry import ROOT, Library                    # noqa: E402
from netlist import source_with_includes              # noqa: E402

OUT = ROOT / "build" / "gds" / "divcore.gds"
PINS = ROOT / "build" / "layout" / "pins.json"


def main():
    if not DEVICE_FILE.is_file():
        sys.exit(f"no device file {DEVICE_FILE}; run layout/devices.py first")
    sizes = instances(source_with_includes(CORE))
    library = Library(DEVICE_FILE)
    pins = {}
    cell, pins["follower"] = follower.draw(library, sizes["follower"])
    PINS.parent.mkdir(parents=True, exist_ok=True)
    PINS.write_text(json.dumps(pins, indent=1))
    for name in ("latch", "latch_fix"):
        cell, pins[name] = latch.draw(library, sizes[name], name)
    PINS.write_text(json.dumps(pins, indent=1))
    library.write(OUT.with_name("follower.gds"), "follower")
    library.write(OUT.with_name("latch.gds"), "latch")
    library.write(OUT.with_name("latch_fix.gds"), "latch_fix")


if __name__ == "__main__":
    main()
