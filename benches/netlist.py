"""Reading and flattening the SPICE netlists that command benches build on."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class NetlistError(Exception):
    """A netlist that cannot be read as expected."""


def environment(name):
    """A setting that signoff passes to a command bench, such as SIGNOFF_NETLIST."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise NetlistError(f"{name} is not set")
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """{name: (ports, body lines)} for every .subckt in text."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def source_with_includes(path, seen=None):
    """The text of a SPICE file with its .include lines replaced by the files they name."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"no such file {path}")
    parts = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            parts.append(source_with_includes(path.parent / match.group(1), seen))
        else:
            parts.append(line)
    return "\n".join(parts)


def levels_above(netlist_text, top_file):
    """Subcircuit text from top_file (and its includes) that the netlist does not define yet.

    The cells signoff hands over take priority, as they do in its own decks.
    """
    defined = subcircuits(netlist_text)
    wanted = subcircuits(source_with_includes(top_file))
    text = []
    for name, (ports, body) in wanted.items():
        if name in defined:
            continue
        text.append(f".subckt {name} {' '.join(ports)}")
        text.extend(body)
        text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def instance_parts(line):
    """Name, nodes and subcircuit of an X line, without its parameters."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"short instance line: {line}")
    return words[0], words[1:-1], words[-1]


def devices(definitions, top_line, model="npn13g2"):
    """Every instance of model below top_line, as (path, {port: flat node name}).

    Node names follow ngspice: a node inside xa.xb is xa.xb.node, and a port
    takes the name of the net it is connected to.
    """
    model = model.lower()
    found = []

    def walk(path, subcircuit, mapping):
        if subcircuit not in definitions:
            raise NetlistError(f"no definition of subcircuit {subcircuit}")
        for line in definitions[subcircuit][1]:
            if not line.startswith("x"):
                continue
            name, nodes, child = instance_parts(line)
            flat = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
            child_path = f"{path}.{name}"
            if child == model:
                found.append((child_path, dict(zip(["c", "b", "e", "bn"], flat))))
            elif child in definitions:
                ports = definitions[child][0]
                if len(ports) != len(flat):
                    raise NetlistError(f"{child_path}: {len(flat)} nodes for {len(ports)} ports of {child}")
                walk(child_path, child, dict(zip(ports, flat)))

    name, nodes, top = instance_parts(top_line.lower())
    if top not in definitions:
        raise NetlistError(f"no definition of subcircuit {top}")
    ports = definitions[top][0]
    walk(name, top, dict(zip(ports, nodes)))
    return found
