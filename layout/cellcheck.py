#!/usr/bin/env python3
"""Checks one drawn cell alone with signoff's drc, lvs and pex, against its schematic without wire-load estimates.

Usage: python3 layout/cellcheck.py CELL [GDS]. Writes build/layout/check/CELL.{gds,spice,toml}.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from geometry import TEXT                     # noqa: E402
from netlist import source_with_includes      # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "layout" / "check"
PINS = ROOT / "build" / "layout" / "pins.json"

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[cell]]
name = "{cell}"
layout = "{gds}"
schematic = "{spice}"
parasitics = "c"
"""


def schematic(cell):
    """The cell's subcircuit and its children, with ideal capacitors left out, since LVS refuses them."""
    text = source_with_includes(ROOT / "spice" / f"{cell}.spice")
    kept = [line for line in text.splitlines() if not re.match(r"\s*c\w*\s", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    cell = sys.argv[1]
    source = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build" / "gds" / f"{cell}.gds"
    FOLDER.mkdir(parents=True, exist_ok=True)

    library = gdstk.read_gds(str(source))
    cells = {item.name: item for item in library.cells}
    if cell not in cells:
        sys.exit(f"{source} has no cell {cell}")
    pins = json.loads(PINS.read_text()).get(cell, {}) if cell != "divcore" else {}
    if not pins and cell != "divcore":
        sys.exit(f"{PINS} lists no pins of {cell}")
    top = cells[cell].copy(cell)
    for port, (layer, x, y) in pins.items():
        number, texttype = TEXT[layer]
        top.add(gdstk.Label(port, (x, y), layer=number, texttype=texttype))
    alone = gdstk.Library(unit=1e-6, precision=1e-9)
    for item in [top, *cells[cell].dependencies(True)]:
        alone.add(item)
    gds = FOLDER / f"{cell}.gds"
    alone.write_gds(str(gds))

    spice = FOLDER / f"{cell}.spice"
    spice.write_text(schematic(cell))
    config = FOLDER / f"{cell}.toml"
    config.write_text(CONFIG.format(cell=cell, gds=gds.relative_to(ROOT), spice=spice.relative_to(ROOT)))
    done = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs,pex"], cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
