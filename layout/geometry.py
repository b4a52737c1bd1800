"""Drawing helpers for the core's gdstk script: kit cells, device cells, wires, vias and labels."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PR_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
KIT_CELLS = ("npn13G2", "ptap1")

LAYER = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
CUT = {("m1", "m2"): (19, 0), ("m2", "m3"): (29, 0), ("m3", "m4"): (49, 0), ("m4", "m5"): (66, 0)}
STACK = ["m1", "m2", "m3", "m4", "m5"]

# Metal1 to Metal5 design rules, in um
WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2}
CUT_SIZE = 0.19
PAD = 0.4              # square landing pad; 0.29 would meet the enclosures but not the minimum area


def snap(value):
    return round(value / 0.005) * 0.005


# DEVICE CELLS
def device_name(kind, width, length):
    return f"{kind}_w{width}_l{length}".replace(".", "p").replace("u", "")


def via_stack_name(top):
    return f"via_m1_{top}"


def draw_devices(devices, folder, out):
    """Draws each (name, pcell, parameters) once through the kit's PCells and writes one device file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE is not set; it must name the Python with the klayout module")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    # The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
    # layouts built at once (a fault's copy beside the project) would delete each other's files.
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch.resolve()))
    for name, pcell, parameters in sorted(devices):
        part = folder / f"{name}.gds"
        # one PCell per process, because the kit's PCells keep state between calls
        subprocess.run([python, str(Path(__file__).with_name("pcell.py")), name, pcell,
                        json.dumps(dict(parameters)), str(part)], check=True, stdout=subprocess.DEVNULL,
                       env=environment)
        for cell in gdstk.read_gds(str(part)).cells:
            if cell.name == name:
                library.add(cell)
    library.write_gds(str(out))


class Library:
    """The output library, holding the kit's fixed cells, the device file's cells and our own."""

    def __init__(self, device_file):
        self.gds = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cells = {}
        kit = gdstk.read_gds(str(PR_GDS))
        for cell in kit.cells:
            if cell.name in KIT_CELLS:
                for child in cell.dependencies(True):
                    self._add(child)
                self._add(cell)
        missing = [name for name in KIT_CELLS if name not in self.cells]
        if missing:
            raise SystemExit(f"{PR_GDS} has no cell {', '.join(missing)}")
        for cell in gdstk.read_gds(str(device_file)).cells:
            self._add(cell)

    def _add(self, cell):
        if cell.name not in self.cells:
            self.cells[cell.name] = cell
            self.gds.add(cell)

    def new(self, name):
        drawing = Drawing(self, name)
        self._add(drawing.cell)
        return drawing

    def bbox(self, name):
        (x0, y0), (x1, y1) = self.cells[name].bounding_box()
        return x0, y0, x1, y1

    def write(self, path, top):
        # only the top cell and what it uses, so the file has one top cell
        keep = {top} | {cell.name for cell in self.cells[top].dependencies(True)}
        out = gdstk.Library(unit=1e-6, precision=1e-9)
        for name in keep:
            out.add(self.cells[name])
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        out.write_gds(str(path))


class Drawing:
    """One cell under construction."""

    def __init__(self, library, name):
        self.library = library
        self.cell = gdstk.Cell(name)

    def place(self, name, x, y, rotation=0, mirror_x=False):
        """Places a cell; mirror_x flips it about the x axis before the rotation (in degrees)."""
        if name not in self.library.cells:
            raise KeyError(f"no cell {name}")
        reference = gdstk.Reference(self.library.cells[name], (snap(x), snap(y)),
                                    rotation=rotation * 3.141592653589793 / 180, x_reflection=mirror_x)
        self.cell.add(reference)
        return reference

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def wire(self, layer, points, width=None):
        """Manhattan wire through points, as rectangles with square ends half a width long."""
        width = width or 2 * WIDTH[layer]
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
            if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
                raise ValueError(f"diagonal {layer} segment from {(x0, y0)} to {(x1, y1)} in {self.cell.name}")
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, lower, upper):
        """Cuts and pads from layer lower up to layer upper (Metal1 to Metal5), centred on (x, y)."""
        first, last = STACK.index(lower), STACK.index(upper)
        if first >= last:
            raise ValueError(f"via from {lower} to {upper}")
        for index in range(first, last):
            number, datatype = CUT[(STACK[index], STACK[index + 1])]
            half = CUT_SIZE / 2
            self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                                          layer=number, datatype=datatype))
        for index in range(first, last + 1):
            self.rect(STACK[index], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# KIT NPN TERMINALS
class Npn:
    """Terminal positions of the kit's fixed npn13G2 cell placed upright at (x, y)."""

    PITCH_X = 6.7
    PITCH_Y = 7.11
    TOP = 3.78
    BOTTOM = -3.33
    COLLECTOR = 1.13      # Metal1 strip, 1.85 um wide
    BASE = -1.14          # Metal1 strip, 1.95 um wide
    STRIP = 0.24

    def __init__(self, drawing, x, y):
        self.x, self.y = x, y
        drawing.place("npn13G2", x, y)

    @property
    def c(self):
        return self.x, self.y + self.COLLECTOR

    @property
    def b(self):
        return self.x, self.y + self.BASE

    @property
    def e(self):
        return self.x, self.y


class Resistor:
    """A kit resistor from the device file. Upright, its body starts at y_body, centred on x_centre.

    At 90 degrees the body runs leftwards from x_centre along y_body.
    """

    @staticmethod
    def measure(library, name):
        """Body length and width, and the contacts' distances from the body's start."""
        cell = library.cells[name]
        contacts = sorted((polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["m1"]),
                          key=lambda box: box[0][1])
        bodies = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (52, 0)]
        if len(contacts) != 2 or len(bodies) != 1:
            raise ValueError(f"{name} does not look like a two-contact resistor")
        (bx0, by0), (bx1, by1) = bodies[0]
        return {"length": by1 - by0, "width": bx1 - bx0,
                "low": (contacts[0][0][1] + contacts[0][1][1]) / 2 - by0,
                "high": (contacts[1][0][1] + contacts[1][1][1]) / 2 - by0}

    def __init__(self, drawing, name, x_centre, y_body, rotation=0):
        cell = drawing.library.cells[name]
        contacts = sorted((polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["m1"]),
                          key=lambda box: box[0][1])
        bodies = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (52, 0)]
        if len(contacts) != 2 or len(bodies) != 1:
            raise ValueError(f"{name} does not look like a two-contact resistor")
        (bx0, by0), (bx1, by1) = bodies[0]
        self.width, self.length = bx1 - bx0, by1 - by0
        low = (contacts[0][0][1] + contacts[0][1][1]) / 2 - by0
        high = (contacts[1][0][1] + contacts[1][1][1]) / 2 - by0
        self.contact_width = contacts[0][1][0] - contacts[0][0][0]
        if rotation == 0:
            drawing.place(name, x_centre - (bx0 + bx1) / 2, y_body - by0)
            self.bottom = (x_centre, y_body + low)
            self.top = (x_centre, y_body + high)
        elif rotation == 90:
            drawing.place(name, x_centre + by0, y_body - (bx0 + bx1) / 2, rotation=90)
            self.bottom = (x_centre - low, y_body)
            self.top = (x_centre - high, y_body)
        else:
            raise ValueError("resistors are placed at 0 or 90 degrees")
