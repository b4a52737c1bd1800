#!/usr/bin/env python3
"""Draws every resistor and capacitor of the core's subcircuits through the kit's PCells into build/gds/devices.gds."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from geometry import ROOT, device_name, draw_devices, via_stack_name   # noqa: E402
from netlist import source_with_includes, subcircuits                  # noqa: E402

CORE = ROOT / "spice" / "divcore.spice"
DEVICE_FILE = ROOT / "build" / "gds" / "devices.gds"
PCELL = {"rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}
VIA_STACKS = {"tm1": "TopMetal1", "m5": "Metal5"}


def parameters(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def instances(text):
    """{subcircuit: {instance: (kind, parameters, nodes)}} for the kit's devices."""
    found = {}
    for name, (_, body) in subcircuits(text).items():
        for line in body:
            words = [word for word in line.split() if "=" not in word]
            if words[0].startswith("x") and (words[-1] in PCELL or words[-1] == "npn13g2"):
                found.setdefault(name, {})[words[0]] = (words[-1], parameters(line), words[1:-1])
    return found


def wanted(found):
    devices = set()
    for parts in found.values():
        for kind, values, _ in parts.values():
            if kind not in PCELL:
                continue
            settings = {"w": values["w"], "l": values["l"]}
            if kind != "cap_cmim":
                settings["b"] = values.get("b", "0")
            devices.add((device_name(kind, values["w"], values["l"]), PCELL[kind], tuple(sorted(settings.items()))))
    for top, layer in VIA_STACKS.items():
        settings = {"b_layer": "Metal1", "t_layer": layer, "vn_columns": 2, "vn_rows": 2}
        devices.add((via_stack_name(top), "via_stack", tuple(sorted(settings.items()))))
    return devices


def main():
    found = instances(source_with_includes(CORE))
    if not found:
        sys.exit(f"no kit resistor or capacitor found below {CORE}")
    DEVICE_FILE.parent.mkdir(parents=True, exist_ok=True)
    draw_devices(wanted(found), ROOT / "build" / "layout" / "devices", DEVICE_FILE)


if __name__ == "__main__":
    main()
