#!/usr/bin/env python3
"""Stress bench: largest VCE and forward VBC of every npn13G2 over a 24 GHz, 700 mV run."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import make_decks                                            # noqa: E402
from netlist import ROOT, NetlistError, devices, environment, levels_above, subcircuits  # noqa: E402
from prescaler_meas.waveform import MeasurementError, read_wrdata          # noqa: E402

FREQUENCY = 24e9
AMPLITUDE = 0.7
TOP_LINE = "xdut vcc 0 inp inn outp outn iref prescaler"
CLOCK_BASES = [f"xdut.xcore.k{index}{side}" for index in (1, 2, 3) for side in "pn"]
RESULTS = "stress.txt"
REFERENCE_DEFAULT = make_decks.IREF


def input_frequency():
    # make stress-sweep sets SIGNOFF_FIN through --at; the sign-off rows run at 24 GHz
    value = os.environ.get("SIGNOFF_FIN", "").strip()
    if not value:
        return FREQUENCY
    try:
        frequency = float(value)
    except ValueError:
        raise MeasurementError(f"cannot read the input frequency {value!r}") from None
    if not 1e9 <= frequency <= 50e9:
        raise MeasurementError(f"input frequency {frequency:g} Hz is outside 1 to 50 GHz")
    return frequency


def reference_current():
    # signoff sets SIGNOFF_IREF from a row's at; every other run takes the nominal reference
    value = os.environ.get("SIGNOFF_IREF", "").strip() or REFERENCE_DEFAULT
    if not re.fullmatch(r"\d+(\.\d*)?(e-?\d+)?u?", value, re.IGNORECASE):
        raise MeasurementError(f"cannot read the reference current {value!r}")
    return value


def deck(header, netlist_text, nodes, step, stop, iref, frequency):
    columns = " ".join(f"v({node})" for node in nodes)
    names = " ".join(f"n{index}" for index in range(len(nodes)))
    lets = "\n".join(f"let n{index} = v({node})" for index, node in enumerate(nodes))
    return (f"stress: every npn13G2 at {frequency / 1e9:g} GHz, 700 mV\n"
            f".include {header}\n"
            f"{netlist_text}\n"
            f"{levels_above(netlist_text, ROOT / 'spice' / 'prescaler.spice')}\n"
            + make_decks.CIRCUIT.format(half=AMPLITUDE / 2, frequency=frequency, iref=iref)
            + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {columns}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
{lets}
wrdata {RESULTS} {names}
.endc
.end
""")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_text = Path(environment("SIGNOFF_NETLIST")).read_text()

    definitions = subcircuits(netlist_text + levels_above(netlist_text, ROOT / "spice" / "prescaler.spice"))
    found = devices(definitions, TOP_LINE)
    if not found:
        raise MeasurementError("no npn13G2 found below the top")
    # ground is no vector in ngspice, so it is left out of the saved nodes
    nodes = sorted({node for _, ports in found for key, node in ports.items() if key != "bn" and node != "0"}
                   | set(CLOCK_BASES))

    iref = reference_current()
    frequency = input_frequency()
    step, stop = make_decks.timing(frequency)
    (folder / "stress.sp").write_text(deck(header, netlist_text, nodes, step, stop, iref, frequency))
    result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see stress.log")

    data = read_wrdata(folder / RESULTS, [f"n{index}" for index in range(len(nodes))])
    voltage = {node: data[f"n{index}"] for index, node in enumerate(nodes)}
    voltage["0"] = np.zeros_like(data["time"])
    if max(voltage[node][0] for node in nodes) < 0.5:
        raise MeasurementError("every node starts near zero, so the operating point failed")

    vce = {path: float(np.max(voltage[ports["c"]] - voltage[ports["e"]])) for path, ports in found}
    vbc = {path: float(np.max(voltage[ports["b"]] - voltage[ports["c"]])) for path, ports in found}
    worst_vce = max(vce, key=vce.get)
    worst_vbc = max(vbc, key=vbc.get)
    for path in sorted(vce, key=vce.get, reverse=True)[:5]:
        print(f"VCE {vce[path]:.3f} V on {path}")
    for path in sorted(vbc, key=vbc.get, reverse=True)[:5]:
        print(f"forward VBC {1e3 * vbc[path]:.1f} mV on {path}")
    print(f"worst VCE on {worst_vce}, worst VBC on {worst_vbc}, {len(found)} devices, iref {iref}")

    # WORST DEVICE OF EACH BLOCK
    groups = {}
    for path, ports in found:
        block = path.split(".")[1]
        groups.setdefault(block + (" on vbt" if ports["b"] == "xdut.vbt" else ""), []).append(path)
    for group, paths in sorted(groups.items()):
        high_vce = max(paths, key=vce.get)
        high_vbc = max(paths, key=vbc.get)
        print(f"{group}: VCE {vce[high_vce]:.3f} V on {high_vce}, forward VBC {1e3 * vbc[high_vbc]:.1f} mV on {high_vbc}")

    window = data["time"] >= data["time"][-1] - make_decks.CYCLES / 2 / frequency
    swings = [0.5 * (np.max(voltage[node][window]) - np.min(voltage[node][window])) for node in CLOCK_BASES]
    print(f"vce_max_v = {vce[worst_vce]:.4f}")
    print(f"vbc_max_mv = {1e3 * vbc[worst_vbc]:.2f}")
    print(f"clock_base_swing_min_mv = {1e3 * min(swings):.2f}")
    print(f"clock_base_swing_max_mv = {1e3 * max(swings):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, NetlistError) as error:
        print(f"stress failed: {error}", file=sys.stderr)
        sys.exit(1)
