# ---------------------------------------------------------------------------
# schematic.py   LVS schematic of a routed block
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

from paddock.template import PHYSICAL_CELL

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELLS = os.path.join(ROOT, "cells")
KIT = os.path.join(ROOT, "tests", "fixtures", "kit")

# supply and body pins of every cell
SUPPLY = {
    "VPWR": "VPWR",
    "VPB":  "VPWR",
    "VGND": "VGND",
    "VNB":  "VGND",
    "VDDL": "VDDL",
}
BLOCK_SUPPLIES = ("VPWR", "VGND", "VDDL")

# Taps and fill cells hold no devices. The tap's ties are wires to LVS, so
# both are left out of the schematic.
NO_DEVICES = PHYSICAL_CELL

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<symbol>[()\[\]:;,.#{}=])
""", re.S | re.X)
DIRECTIONS = ("input", "output", "inout")
SPICE_UNSAFE = re.compile(r"[\s=(),;{}*\"']")


class SchematicError(Exception):
    pass


# ---------------------------------------------------------------- Verilog
class Reader:
    """Tokens of a gate-level netlist with the line that each starts on."""

    def __init__(self, text, path):
        self.lines = text.split("\n")
        self.path = path
        self.tokens = []
        position, line = 0, 1
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                self.unparsable(line)
            if match.lastgroup not in ("space", "comment"):
                value = match.group()
                if match.lastgroup == "escaped":
                    value = value[1:]
                self.tokens.append((match.lastgroup, value, line))
            line += match.group().count("\n")
            position = match.end()
        self.index = 0

    def unparsable(self, line):
        if line is None:
            raise SchematicError("%s ends inside a module" % self.path)
        raise SchematicError("%s line %d can't be parsed: %s" % (self.path, line, " ".join(self.lines[line - 1].split())))

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", None)

    def next(self):
        token = self.peek()
        if token[0] == "end":
            self.unparsable(token[2])
        self.index += 1
        return token

    def expect(self, value):
        token = self.next()
        if token[1] != value or token[0] not in ("symbol", "name"):
            self.unparsable(token[2])
        return token

    def identifier(self):
        token = self.next()
        if token[0] not in ("name", "escaped"):
            self.unparsable(token[2])
        return token[1]

    def number(self):
        token = self.next()
        if token[0] != "number" or not token[1].isdigit():
            self.unparsable(token[2])
        return int(token[1])

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False


def bus_range(reader):
    """Indices of an optional [msb:lsb], lowest first, or None for a scalar."""
    if not reader.accept("["):
        return None
    first = reader.number()
    reader.expect(":")
    last = reader.number()
    reader.expect("]")
    return list(range(min(first, last), max(first, last) + 1))


def declaration(reader, kind, module):
    line = reader.peek()[2]
    if kind != "wire" and reader.peek()[1] == "wire":
        reader.next()
    indices = bus_range(reader)
    while True:
        name = reader.identifier()
        if name in module["nets"]:
            raise SchematicError("%s line %d declares %s twice" % (reader.path, line, name))
        module["nets"][name] = indices
        if kind in DIRECTIONS:
            module["directions"][name] = kind
        if not reader.accept(","):
            break
    reader.expect(";")


def net(reader, module, instance, pin):
    """SPICE name of the net on one instance pin, or None for an open pin."""
    kind, value, line = reader.peek()
    if value == ")" and kind == "symbol":
        return None
    if kind == "number":
        raise SchematicError("%s line %d ties %s.%s to the constant %s, which no cell of the block drives"
                             % (reader.path, line, instance, pin, value))
    name = reader.identifier()
    indices = module["nets"].get(name)
    if reader.accept("["):
        index = reader.number()
        reader.expect("]")
        if indices is None or index not in indices:
            raise SchematicError("%s line %d connects %s[%d], which is not a declared bus bit"
                                 % (reader.path, line, name, index))
        return "%s[%d]" % (name, index)
    if indices is not None:
        raise SchematicError("%s line %d connects the whole bus %s to %s.%s" % (reader.path, line, name, instance, pin))
    return name


def instance(reader, module, master):
    line = reader.peek()[2]
    if reader.peek()[1] == "#":
        reader.unparsable(line)
    name = reader.identifier()
    reader.expect("(")
    pins = {}
    if not reader.accept(")"):
        while True:
            if not reader.accept("."):
                reader.unparsable(reader.peek()[2])
            pin = reader.identifier()
            reader.expect("(")
            connected = net(reader, module, name, pin)
            reader.expect(")")
            if pin in pins:
                raise SchematicError("%s line %d connects %s.%s twice" % (reader.path, line, name, pin))
            pins[pin] = connected
            if not reader.accept(","):
                break
        reader.expect(")")
    reader.expect(";")
    module["instances"].append((name, master, pins, line))


def read_module(reader, top):
    """Ports, nets and instances of the module named top."""
    found = None
    while reader.peek()[0] != "end":
        reader.expect("module")
        module = {"name": reader.identifier(), "ports": [], "nets": {}, "directions": {}, "instances": []}
        if reader.accept("("):
            if not reader.accept(")"):
                while True:
                    module["ports"].append(reader.identifier())
                    if not reader.accept(","):
                        break
                reader.expect(")")
        reader.expect(";")

        # body
        while True:
            kind, value, line = reader.next()
            if kind == "name" and value == "endmodule":
                break
            if kind == "name" and value in DIRECTIONS + ("wire",):
                declaration(reader, value, module)
            elif kind in ("name", "escaped") and value not in ("assign", "module", "reg", "supply0", "supply1"):
                instance(reader, module, value)
            else:
                reader.unparsable(line)
        if module["name"] == top:
            found = module
    if found is None:
        raise SchematicError("%s holds no module %s" % (reader.path, top))
    return found


def read_netlist(path, top):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SchematicError("netlist %s can't be read (%s)" % (path, error.strerror))
    return read_module(Reader(text, path), top)


# ---------------------------------------------------------------- subcircuits
def subcircuit(master):
    """The file that defines a cell, and the pins of its .subckt line."""
    for path in (os.path.join(CELLS, master, master + ".spice"), os.path.join(KIT, master + ".spice")):
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = re.sub(r"\n\+", " ", handle.read())
        match = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(master), text, re.M | re.I)
        if not match:
            raise SchematicError("%s holds no .subckt %s" % (path, master))
        return path, [word for word in match.group(1).split() if "=" not in word]
    raise SchematicError("cell %s has no schematic: neither %s nor %s exists"
                         % (master, os.path.relpath(os.path.join(CELLS, master, master + ".spice"), ROOT),
                            os.path.relpath(os.path.join(KIT, master + ".spice"), ROOT)))


# ---------------------------------------------------------------- schematic
# The block's ports are the Verilog's ports in the order of its module
# header, each bus bit by bit from its lowest index up (sel_l[0] before
# sel_l[1]), followed by VPWR, VGND and VDDL. Bus bits keep their Verilog
# names, brackets included, because netgen reads them as plain SPICE names
# and Magic labels the routed pins the same way.
def port_names(module):
    names = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise SchematicError("port %s of %s has no direction" % (port, module["name"]))
        indices = module["nets"][port]
        names += [port] if indices is None else ["%s[%d]" % (port, index) for index in indices]
    return names


def check_names(names, kind):
    """Refuse names that SPICE can't hold or that clash once case is dropped."""
    seen = {}
    for name in names:
        if SPICE_UNSAFE.search(name):
            raise SchematicError("%s name %s can't be written in SPICE" % (kind, name))
        if kind == "net" and name.upper() in BLOCK_SUPPLIES:
            raise SchematicError("the Verilog's net %s takes the name of a block supply" % name)
        other = seen.setdefault(name.lower(), name)
        if other != name:
            raise SchematicError("%s %s clashes with %s in SPICE, which ignores case" % (kind, name, other))


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = (line + " " + word) if line else word
    return "\n".join(lines + [line])


def schematic(netlist, top, out):
    module = read_netlist(netlist, top)
    ports = port_names(module)

    # instances with devices
    files, lines, nets = {}, [], set(ports)
    for name, master, pins, line in module["instances"]:
        if NO_DEVICES.match(master):
            continue
        if master not in files:
            files[master] = subcircuit(master)
        path, order = files[master]
        for pin in pins:
            if pin not in order:
                raise SchematicError("%s line %d connects pin %s of %s, which %s lacks"
                                     % (netlist, line, pin, name, master))
        row = []
        for pin in order:
            if pins.get(pin) is not None:
                row.append(pins[pin])
                nets.add(pins[pin])
            elif pin in SUPPLY and pin not in pins:
                row.append(SUPPLY[pin])
            else:
                raise SchematicError("%s line %d leaves pin %s of %s (%s) unconnected"
                                     % (netlist, line, pin, name, master))
        lines.append(wrap(["X" + name] + row + [master]))
    if not lines:
        raise SchematicError("%s has no instance with devices" % top)

    check_names(sorted(nets), "net")
    check_names(["X" + name for name, master, _, _ in module["instances"] if not NO_DEVICES.match(master)], "instance")

    # Each .include is written relative to the output's folder. netgen and
    # signoff look for an included file next to the file that names it
    # first, so the schematic reads the same from the project root or from
    # anywhere else, and it holds no machine's paths.
    folder = os.path.dirname(os.path.abspath(out))
    library = sorted(master for master, (path, _) in files.items() if path.startswith(CELLS + os.sep))
    kit = sorted(master for master in files if master not in library)
    text = ["* %s   schematic of the routed block, from %s by block/flow/schematic.py"
            % (top, os.path.basename(netlist)), ""]
    text += [".include %s" % os.path.relpath(files[master][0], folder) for master in library + kit]
    text += ["", wrap([".subckt", top] + ports + list(BLOCK_SUPPLIES))]
    text += lines
    text += [".ends", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the LVS schematic of a routed block.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)

    # A failed run removes the old schematic, so that no stale one is signed off.
    try:
        text = schematic(args.netlist, args.top, args.out)
    except SchematicError as error:
        if os.path.exists(args.out):
            os.remove(args.out)
        print("schematic: %s" % error, file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out + ".part", "w") as handle:
        handle.write(text)
    os.replace(args.out + ".part", args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
