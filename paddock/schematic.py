# ---------------------------------------------------------------------------
# schematic.py   reads device sizes from a cell's hand-written schematic
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

UNIT = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}
KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Model:
    kind: str
    threshold: str      # layer that sets the threshold, or None
    least_w: float
    least_l: float


# ---------------------------------------------------------------- thin-oxide models the cells may use
# Least sizes are the smallest wmin and lmin over each model's bins in
# libs.tech/combined.
MODELS = {
    KIT_PREFIX + "nfet_01v8":     Model("nfet", None,           0.42, 0.15),
    KIT_PREFIX + "nfet_01v8_lvt": Model("nfet", "lvtn.drawing", 0.42, 0.15),
    KIT_PREFIX + "pfet_01v8":     Model("pfet", None,           0.42, 0.15),
    KIT_PREFIX + "pfet_01v8_lvt": Model("pfet", "lvtn.drawing", 0.42, 0.35),
    KIT_PREFIX + "pfet_01v8_hvt": Model("pfet", "hvtp.drawing", 0.42, 0.15),
}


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


def model(device):
    """Kit model of a cell device, refusing models and sizes that the cells can't use."""
    found = MODELS.get(device.model)
    if found is None:
        raise ValueError("%s: model %s is not one of the thin-oxide models %s"
                         % (device.name, device.model, ", ".join(name[len(KIT_PREFIX):] for name in MODELS)))
    for size, value, least in (("w", device.w, found.least_w), ("l", device.l, found.least_l)):
        if value <= 0:
            raise ValueError("%s: %s = %g um is not above zero" % (device.name, size, value))
        if value < least - 1e-9:
            raise ValueError("%s: %s = %g um is under the %g um least of %s" % (device.name, size, value, least, device.model))
    return found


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
