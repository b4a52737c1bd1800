"""Draws one kit PCell into its own GDS file. Runs in the KLayout Python ($PYTHON_EXE)."""

import json
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python"))

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: pcell.py CELL_NAME PCELL PARAMETERS_JSON OUT.gds")
    name, pcell, parameters, out = sys.argv[1], sys.argv[2], json.loads(sys.argv[3]), sys.argv[4]
    sg13g2_pycell_lib.PyCellLib()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None or cell.bbox().empty():
        sys.exit(f"PCell {pcell} {parameters} drew nothing")
    cell.name = name

    # no context cell, so the core's GDS keeps one top cell
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)


if __name__ == "__main__":
    main()
