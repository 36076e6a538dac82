# ---------------------------------------------------------------------------
# schematic.py   reads device sizes from a cell's hand-written schematic
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

UNIT = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict


def _size(text, line):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|m)?", text)
    if not match:
        raise ValueError("unreadable size %r in: %s" % (text, line))
    return float(match.group(1)) * UNIT[match.group(2) or ""]


def read(path):
    """The one subcircuit of a schematic, with its MOS devices by name.

    Sizes are in um, the unit that the kit's models take plain numbers in."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]

    name, ports, devices = None, None, {}
    for line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name:
                raise ValueError("%s holds more than one subcircuit" % path)
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x") and name:
            fields = dict(word.lower().split("=", 1) for word in words[6:])
            if len(words) < 6 or "w" not in fields or "l" not in fields:
                raise ValueError("device line without four nodes, model, w and l: %s" % line)
            devices[words[0]] = Device(words[0], words[1], words[2], words[3], words[4], words[5],
                                       _size(fields["w"], line), _size(fields["l"], line))
        else:
            raise ValueError("line not understood in %s: %s" % (path, line))
    if not name:
        raise ValueError("%s holds no subcircuit" % path)
    return Schematic(name, ports, devices)
