"""A reader for our hand-written CDL schematics: ports and transistors."""

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float   # um
    length: float  # um


def read(path, cell):
    """(ports, devices) of one subcircuit. Raises ValueError on anything it cannot parse."""
    lines, ports, devices, inside = [], None, [], False
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ENDS" and inside:
            return ports, devices
        elif inside and head.startswith(("X", "M")):
            params = dict(re.findall(r"(\w+)=([\w.+-]+)", line.lower()))
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5 or "w" not in params or "l" not in params:
                raise ValueError(f"{path}:{number}: cannot read device line: {line}")
            devices.append(Device(words[0], *nodes[:4], nodes[4], float(params["w"]), float(params["l"])))
        elif inside:
            raise ValueError(f"{path}:{number}: unexpected line in {cell}: {line}")
    raise ValueError(f"{path}: no complete .SUBCKT {cell}")


def gate_area(devices, net):
    """Gate area in um2 of every transistor whose gate is on net."""
    return sum(d.width * d.length for d in devices if d.gate == net)
