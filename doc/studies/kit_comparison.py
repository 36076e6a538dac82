#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kit_comparison.py   library cells against the kit's cells
# ---------------------------------------------------------------------------
#
# Run it with the project's venv (build/venv/bin/python), which holds paddock.

import argparse
import dataclasses
import hashlib
import itertools
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from paddock import char, paths, runs
from paddock.rst import list_table
from paddock.lef import LefError, macro_area
from paddock.libread import check_units as libread_check_units
from paddock.libread import (NUMBER, Group, LibertyError, Library, Parser, Table, bilinear,  # noqa: F401
                             bracket, numbers, table, to_number, tokens)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# ---------------------------------------------------------------- settings
SLEW_NS       = 0.1
LOAD_PF       = 0.01
TYPICAL       = "tt_025C_1v80"
SLOW          = "ss_100C_1v60"
CORNERS       = (TYPICAL, SLOW)
LEAKAGE_TIMES = 10.0
CHECK_BOUND   = 0.10
OUT           = os.path.join(ROOT, "doc", "studies", "kit_comparison.rst")
FOLDER        = os.path.join(ROOT, "build", "study", "kit")
EXTRACTED     = os.path.join(ROOT, "build", "extracted")

# Each family is extracted by a configuration that lists its cells,
# because signoff extract keeps only the capacitance of a kit cell that
# its configuration does not list.
EXTRACTION = {"hd": "signoff/kit_hd.toml", "hs": "signoff/platform_gates.toml"}

# Kit cells that their configuration extracts with capacitance only
CAPACITANCE_ONLY = {
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1":
        "its netlist with resistance from signoff extract hangs the lower of its two VGND rails from the port "
        "through about 10 kOhm, where a row joins both rails, and its X then never rises past 0.4 V",
}

THRESHOLDS = {
    "input_threshold_pct_rise":      50,
    "input_threshold_pct_fall":      50,
    "output_threshold_pct_rise":     50,
    "output_threshold_pct_fall":     50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
}
CONDITIONS = {TYPICAL: (1.8, 25.0), SLOW: (1.6, 100.0)}



# The Liberty reader's error is the study's, so a figure that can't be
# read fails the study in the same way.
StudyError = LibertyError


# ---------------------------------------------------------------- cells and pairs
@dataclass
class Cell:
    name: str
    family: str                     # ours, hd or hs
    pins: dict                      # our pin to this cell's pin
    corners: tuple = CORNERS        # corners of the kit's Liberty for this cell
    tied: dict = field(default_factory=dict)        # this cell's pins held at a level
    held: dict = field(default_factory=dict)        # our pins held, where this cell has no match
    function: str = None                            # this cell's own function, where pins are tied
    levels: dict = field(default_factory=dict)      # input pin to the supply that drives it
    liberty_timing: bool = True                     # whether its Liberty times it at our supplies
    variant: str = ""                               # tells apart two pin matches of one kit cell

    @property
    def short(self):
        return self.name.split("__")[-1]

    @property
    def key(self):
        """Name of the cell's figures, the kit cell's name with its variant."""
        return "%s (%s)" % (self.name, self.variant) if self.variant else self.name

    @property
    def folder(self):
        return "%s_%s" % (self.name, re.sub(r"\W+", "_", self.variant)) if self.variant else self.name


@dataclass
class Pair:
    ours: Cell
    hd: Cell
    hs: Cell                        # None where the platform has no such cell
    function: str                   # X in our pins
    isolating: str = None           # our pin that isolates at 1
    data: tuple = ()

    def cells(self):
        return tuple(cell for cell in (self.ours, self.hd, self.hs) if cell)

    def inputs(self):
        return list(self.ours.pins)

    def leakage_states(self):
        """Input states whose leakage is listed, in our pins."""
        if self.isolating:
            return [dict({self.isolating: 1}, **dict(zip(self.data, values)))
                    for values in itertools.product((0, 1), repeat=len(self.data))]
        return [dict(zip(self.inputs(), values)) for values in itertools.product((0, 1), repeat=len(self.inputs()))]


ISO = {"A": "A", "SLEEP": "SLEEP"}
SLP = {"A": "A", "B_N": "B_N"}
TH22 = {"A": "A", "B": "B", "SLEEP": "SLEEP"}
AND3B = {"A": "B", "B": "C", "SLEEP": "A_N"}
MAJ3 = {"A": "A", "B": "B"}
O21BA = {"A": "A1", "B": "A2", "SLEEP": "B1_N"}
TH23 = {"A": "A", "B": "B", "C": "C", "SLEEP": "SLEEP"}
MAJ3_ALL = {"A": "A", "B": "B", "C": "C"}
PAIRS = [
    Pair(Cell("iso0_1", "ours", ISO),
         Cell("sky130_fd_sc_hd__lpflow_inputiso0p_1", "hd", ISO),
         Cell("sky130_fd_sc_hs__and2b_1", "hs", {"A": "B", "SLEEP": "A_N"}, (TYPICAL,)),
         "A&!SLEEP", isolating="SLEEP", data=("A",)),
    Pair(Cell("slpgen_1", "ours", SLP),
         Cell("sky130_fd_sc_hd__or2b_1", "hd", SLP),
         Cell("sky130_fd_sc_hs__or2b_1", "hs", SLP, (TYPICAL,)),
         "A|!B_N"),
    Pair(Cell("th22s_1", "ours", TH22),
         Cell("sky130_fd_sc_hd__and3b_1", "hd", AND3B),
         Cell("sky130_fd_sc_hs__and3b_1", "hs", AND3B, (TYPICAL,)),
         "A&B&!SLEEP", isolating="SLEEP", data=("A", "B")),
    Pair(Cell("th22s_1", "ours", TH22),
         Cell("sky130_fd_sc_hd__maj3_1", "hd", MAJ3, tied={"C": 0}, held={"SLEEP": 0},
              function="(A&B)|(A&C)|(B&C)"),
         Cell("sky130_fd_sc_hs__maj3_1", "hs", MAJ3, (TYPICAL,), tied={"C": 0}, held={"SLEEP": 0},
              function="(A&B)|(A&C)|(B&C)"),
         "A&B&!SLEEP", isolating="SLEEP", data=("A", "B")),
    Pair(Cell("th12s_1", "ours", TH22),
         Cell("sky130_fd_sc_hd__or2_1", "hd", MAJ3, held={"SLEEP": 0}),
         None,
         "(A|B)&!SLEEP", isolating="SLEEP", data=("A", "B")),
    Pair(Cell("th12s_1", "ours", TH22),
         Cell("sky130_fd_sc_hd__o21ba_1", "hd", O21BA),
         Cell("sky130_fd_sc_hs__o21ba_1", "hs", O21BA, (TYPICAL,)),
         "(A|B)&!SLEEP", isolating="SLEEP", data=("A", "B")),
    Pair(Cell("th23s_1", "ours", TH23),
         Cell("sky130_fd_sc_hd__maj3_1", "hd", MAJ3_ALL, held={"SLEEP": 0}, variant="three inputs"),
         Cell("sky130_fd_sc_hs__maj3_1", "hs", MAJ3_ALL, (TYPICAL,), held={"SLEEP": 0}, variant="three inputs"),
         "(A&B|A&C|B&C)&!SLEEP", isolating="SLEEP", data=("A", "B", "C")),
    Pair(Cell("lsh_1", "ours", {"A": "A"}),
         Cell("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "hd", {"A": "A"}, levels={"A": "LOWLVPWR"},
              liberty_timing=False),
         None,
         "A"),
]

# The kit's level shifter takes its low supply on LOWLVPWR, which is held
# at VDDL of the corner like our own VDDL.
SUPPLIES = {"LOWLVPWR": "vddl"}

# Separate runs of one figure of each kind. A check of ours stands against
# our Liberty and a check of an hd cell against the bench's figure.
TT = {"corner": TYPICAL, "process": "tt", "vdd": 1.8, "temp": 25.0}
ISO_HD = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO_RISE = dict(TT, pin="A", input="rise", edge="rise", side={"SLEEP": 0})
ISO_LEAK = dict(TT, state={"A": 1, "SLEEP": 1})
CHECKS = [
    dict(ISO_RISE, kind="delay", cell="iso0_1"),
    dict(TT, kind="delay", cell="th22s_1", pin="A", input="rise", edge="rise", side={"B": 1, "SLEEP": 0}),
    dict(ISO_RISE, kind="delay", cell=ISO_HD),
    dict(ISO_RISE, kind="energy", cell="iso0_1"),
    dict(ISO_RISE, kind="energy", cell=ISO_HD),
    dict(ISO_LEAK, kind="leakage", cell="iso0_1"),
    dict(ISO_LEAK, kind="leakage", cell=ISO_HD),
]
CHECK = CHECKS[0]
AREA_BOUND = 0.005
LIBERTY_BOUND = 0.25


def liberty_path(family, corner):
    if family == "ours":
        return os.path.join(ROOT, "views", "lib", "paddock_%s.lib" % corner)
    if family == "hd":
        return os.path.join(environ("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                            "sky130_fd_sc_hd__%s.lib" % corner)
    return os.path.join(environ("FLOW_HOME"), "platforms", "sky130hs", "lib", "sky130_fd_sc_hs__%s.lib" % corner)


def lef_path(family, name):
    if family == "ours":
        return os.path.join(ROOT, "views", "lef", "%s.lef" % name)
    if family == "hd":
        return os.path.join(environ("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    return os.path.join(environ("FLOW_HOME"), "platforms", "sky130hs", "lef", "sky130_fd_sc_hs_merged.lef")


def environ(name):
    value = os.environ.get(name)
    if not value:
        raise StudyError("%s is not set" % name)
    return value


# ---------------------------------------------------------------- Liberty reading
def check_units(library, corner=None):
    header = library.header
    libread_check_units(library)
    for name, value in THRESHOLDS.items():
        if header.number(name) != value:
            raise StudyError("%s has %s %g, not %g" % (library.label, name, header.number(name), value))
    if corner:
        vdd, temp = CONDITIONS[corner]
        if header.number("nom_voltage") != vdd or header.number("nom_temperature") != temp:
            raise StudyError("%s is at %g V and %g C, not at %s"
                             % (library.label, header.number("nom_voltage"), header.number("nom_temperature"),
                                corner))


def on_grid(item):
    return SLEW_NS in item.slews and LOAD_PF in item.loads


def half_load(energy, edge, vdd):
    """fJ of a paddock.char energy with half the load's C V^2 taken off each edge, as the kit's Liberty has it.

    paddock.char takes the whole C V^2 off the output rise and none off the
    fall, while the kit's fall energies run below zero, so our figures are
    moved by half of it to stand beside the kit's."""
    half = 0.5 * LOAD_PF * 1e3 * vdd * vdd
    return energy + half if edge == "rise" else energy - half


def liberty_energy(library, output, theirs, where):
    """fJ of internal energy of one output rise and one output fall from an input pin."""
    groups = [item for item in output.children("internal_power") if item.values("related_pin") == [theirs]]
    if len(groups) != 1:
        raise StudyError("%s has %d internal_power groups from %s, not one" % (where, len(groups), theirs))
    found = {}
    for edge in ("rise", "fall"):
        name = "%s_power" % edge
        if not groups[0].children(name):
            raise StudyError("%s %s to X has no %s table" % (where, theirs, name))
        found[edge] = table(library, groups[0].child(name), "%s %s to X %s" % (where, theirs, name), power=True)
    return found


# ---------------------------------------------------------------- figures from Liberty
@dataclass
class Gap:
    reason: str
    failed: bool = True             # False where the figure does not exist, such as hs at ss


class Figures(dict):
    """Figures of one cell at one corner. A figure never found reads as the gap."""

    def __init__(self, gap=None):
        super().__init__()
        self.gap = gap or Gap("not read")

    def __missing__(self, key):
        return self.gap


def evaluate(function, state, where):
    try:
        return char.evaluate(function, state)
    except (char.CharError, SyntaxError) as error:
        raise StudyError("%s can't evaluate %s (%s)" % (where, function, error))


def function_check(function, ours, pins, where, tied=None, held=None):
    """Fails unless function, in the cell's pins, is ours under the pin match and the held levels."""
    inputs = list(pins)
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        theirs = dict(tied or {}, **{pins[pin]: value for pin, value in state.items()})
        if evaluate(function, theirs, where) != evaluate(ours, dict(held or {}, **state), where):
            raise StudyError("%s function %s differs from %s at %s" % (where, function, ours, state))


def leakage_when(group, state, pins, where):
    """nW of the leakage_power group whose when holds in state alone."""
    inputs = list(state)
    found = []
    for item in group.children("leakage_power"):
        when = item.simple("when")
        holds = [values for values in itertools.product((0, 1), repeat=len(inputs))
                 if evaluate(when, {pins[pin]: value for pin, value in zip(inputs, values)}, where)]
        if holds == [tuple(state[pin] for pin in inputs)]:
            found.append(item.number("value"))
    if len(found) != 1:
        raise StudyError("%s has %d leakage values for %s, not one" % (where, len(found), state))
    return found[0]


def liberty_figures(library, cell, pair, corner):
    """Area, delays, transitions, capacitances and, for our cells, leakage, in our pins."""
    group = library.cell(cell.name)
    where = "%s in %s" % (cell.name, library.label)
    figures = {"area": group.number("area")}
    output = group.child("pin", "X")
    function = output.simple("function")
    function_check(function, pair.function, cell.pins, where, cell.tied, cell.held)
    figures["function"] = function
    for pin, theirs in cell.pins.items():
        timings, conditional = timing_groups(output, theirs, where, cell.tied)
        if conditional:
            figures[("conditional", pin)] = True
        for edge in ("rise", "fall"):
            for kind, name in (("delay", "cell_%s" % edge), ("transition", "%s_transition" % edge)):
                values = []
                for timing in timings:
                    item = table(library, timing.child(name), "%s %s to X %s" % (where, theirs, name))
                    if cell.family == "ours" and not on_grid(item):
                        raise StudyError("%s %s to X %s has no grid point at %g ns and %g pF"
                                         % (where, theirs, name, SLEW_NS, LOAD_PF))
                    values.append(item.at(SLEW_NS, LOAD_PF) * 1e3)
                figures[(kind, pin, edge)] = max(values)
        for edge, item in liberty_energy(library, output, theirs, where).items():
            if cell.family == "ours" and not on_grid(item):
                raise StudyError("%s %s to X %s_power has no grid point at %g ns and %g pF"
                                 % (where, theirs, edge, SLEW_NS, LOAD_PF))
            energy = item.at(SLEW_NS, LOAD_PF) * 1e3
            if cell.family == "ours":
                energy = half_load(energy, edge, CONDITIONS[corner][0])
            figures[("energy", pin, edge)] = energy
        figures[("capacitance", pin)] = group.child("pin", theirs).number("capacitance") * 1e3
    for pin in cell.held:
        absent = Gap("%s has no pin for %s" % (cell.short, pin), False)
        figures[("capacitance", pin)] = absent
        for kind, edge in itertools.product(("delay", "transition", "energy"), ("rise", "fall")):
            figures[(kind, pin, edge)] = absent
    if cell.family == "ours":
        for state in pair.leakage_states():
            figures[leak_key(state)] = leakage_when(group, state, cell.pins, where) * 1e3
    return figures


def timing_groups(output, pin, where, tied=None):
    """The timing groups of an output from pin that can hold with the tied pins, and whether a when picked them.

    A cell with a group per side state (hs maj3_1) and no pin tied keeps
    every group, and its slowest figure is taken, as the bench takes the
    slowest side state."""
    timings = [timing for timing in output.children("timing") if timing.simple("related_pin") == pin]
    conditional = len(timings) > 1 and all(timing.values("when") for timing in timings)
    if conditional:
        timings = [timing for timing in timings if paths.may_hold(timing.simple("when"), tied or {}, where)]
        if tied and len(timings) != 1:
            raise StudyError("%s has %d arcs from %s to X with %s, not one"
                             % (where, len(timings), pin, state_text(tied)))
    if not timings or (not conditional and len(timings) != 1):
        raise StudyError("%s has %d arcs from %s to X, not one" % (where, len(timings), pin))
    return timings, conditional


def leak_key(state):
    return ("leakage",) + tuple(sorted(state.items()))


# ---------------------------------------------------------------- kit cells by paddock.char
def kit_class(cell, pair, free=False):
    """A cell class for paddock.char in the kit cell's pins.

    Tied pins are left out and held as supplies, or with free, driven as
    inputs, as the kit's Liberty takes them."""
    pins = {cell.pins[pin]: "INPUT" for pin in pair.inputs() if pin in cell.pins}
    if free:
        pins.update({pin: "INPUT" for pin in cell.tied})
    pins["X"] = "OUTPUT"
    function = cell.function or re.sub(r"\w+", lambda match: kit_pin(cell, match.group()), pair.function)
    for pin, level in ({} if free else cell.tied).items():
        function = re.sub(r"\b%s\b" % re.escape(pin), str(level), function)
    return type("Kit", (), {"NAME": cell.name, "PINS": pins, "FUNCTIONS": {"X": function},
                            "LEVELS": dict(cell.levels), "ISOLATION": {}})


def kit_pin(cell, name):
    """The kit cell's pin for our pin, or the level of our pin where the cell holds it."""
    if name in cell.held:
        return str(cell.held[name])
    return cell.pins.get(name, name)


def kit_corner(corner, cell=None):
    """The corner with the kit's own supply names, and each tied pin of cell as a supply at its level."""
    params = dict(corner.params)
    for port, name in SUPPLIES.items():
        if name in corner.params:
            params[port.lower()] = corner.params[name]
    for pin, level in (cell.tied if cell else {}).items():
        params[pin.lower()] = corner.vdd * level
    return dataclasses.replace(corner, params=params)


def kit_figures(cell, pair, corner, netlist, folder, free=False):
    """Leakage (pW) of every input state and timing, energy and capacitance at the study's point, in our pins.

    With free, the tied pins are driven and the timing alone is returned."""
    corner = kit_corner(corner, None if free else cell)
    try:
        plan = char.plan(kit_class(cell, pair, free), char.netlist_ports(netlist, cell.name))
        stdout, stderr = char.run(plan, corner, netlist, folder)
        result = char.results(plan, corner, stdout, stderr)
    except char.CharError as error:
        raise StudyError("paddock.char on %s at %s: %s" % (cell.name, corner.name, error))
    found = {} if free else run_leakage(result, cell)
    found.update({key: half_load(value, key[2], corner.vdd) if key[0] == "energy" else value
                  for key, value in run_timing(result, cell).items()})
    return found


def free_run(cell, reference, corner):
    """Whether the check against the kit's Liberty needs a run with the tied pins driven.

    A Liberty timing group with no when takes every side state, so a tied
    pin must be driven to stand beside it."""
    return bool(cell.tied) and corner in cell.corners and cell.liberty_timing and not all(
        reference[(corner, cell.key)].get(("conditional", pin)) for pin in cell.pins)


def run_leakage(result, cell):
    """pW by state of the cell's matched pins."""
    back = {theirs: ours for ours, theirs in cell.pins.items()}
    found = {}
    for item in result["leakage"]:
        state = item["state"]
        if set(state) != set(back):
            raise StudyError("paddock.char on %s gave leakage in pins %s, not %s"
                             % (cell.name, ", ".join(sorted(state)), ", ".join(sorted(back))))
        found[leak_key({back[pin]: value for pin, value in state.items()})] = item["watts"] * 1e12
    return found


def run_timing(result, cell):
    """Delays and transitions (ps), pin capacitance (fF) and energy (fJ) at the study's point, in our pins."""
    if SLEW_NS not in char.SLEWS_NS or LOAD_PF not in char.LOADS_PF:
        raise StudyError("paddock.char's grid has no point at %g ns and %g pF" % (SLEW_NS, LOAD_PF))
    slew, load = char.SLEWS_NS.index(SLEW_NS), char.LOADS_PF.index(LOAD_PF)
    found = {}
    for ours, theirs in cell.pins.items():
        where = "paddock.char on %s, %s to X" % (cell.name, theirs)
        arcs = [item for item in result["arcs"] if item["pin"] == theirs]
        if len(arcs) != 1:
            raise StudyError("%s has %d arcs, not one" % (where, len(arcs)))
        for edge in ("rise", "fall"):
            for kind, name in (("delay", "cell_%s" % edge), ("transition", "%s_transition" % edge)):
                if name not in arcs[0]:
                    raise StudyError("%s has no %s table" % (where, name))
                found[(kind, ours, edge)] = arcs[0][name][slew][load] * 1e3
            if "%s_power" % edge not in arcs[0]:
                raise StudyError("%s has no %s_power table" % (where, edge))
            found[("energy", ours, edge)] = arcs[0]["%s_power" % edge][slew][load] * 1e3
        capacitance = result["capacitance"].get(theirs)
        if not capacitance:
            raise StudyError("paddock.char on %s gave no capacitance of %s" % (cell.name, theirs))
        found[("capacitance", ours)] = max(capacitance["rise"], capacitance["fall"]) * 1e3
    return found


def timing_keys(cell):
    keys = [(kind, pin, edge) for pin in cell.pins for kind in ("delay", "transition", "energy")
            for edge in ("rise", "fall")]
    return keys + [("capacitance", pin) for pin in cell.pins]


# ---------------------------------------------------------------- separate runs
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
TROUBLE = re.compile(r"error|failed|too small|abort|singular|no such|not found", re.IGNORECASE)
RESULT = re.compile(r"^kitcheck (\w+) (%s)\s*$" % NUMBER)


def check_deck(models, netlist, ports, check):
    """A deck of this script's own for one check: an op point for leakage, else one ramped edge."""
    vdd = check["vdd"]
    levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    head = ['.lib "%s" %s' % (models, check["process"]),
            '.include "%s"' % netlist,
            ".temp %g" % check["temp"],
            ""]
    if check["kind"] == "leakage":
        levels.update({pin: vdd * value for pin, value in check["state"].items()})
        lines = ["* %s leakage at %s, %s, kit_comparison check"
                 % (check["cell"], state_text(check["state"]), check["corner"]),
                 ".option gmin=%s" % char.GMIN] + head
        lines += sources(ports, levels, check["cell"])
        terms = ["(-%g * i(v_%s))" % (levels[port], port.lower()) for port in ports
                 if port != "X" and levels[port] != 0]
        lines += ["c_load x 0 %gf" % (LOAD_PF * 1e3),
                  "x_dut %s %s" % (" ".join(port.lower() for port in ports), check["cell"]),
                  "",
                  ".control",
                  "op",
                  "let leakage = %s" % " + ".join(terms),
                  'echo "kitcheck leakage $&leakage"',
                  "quit",
                  ".endc",
                  ".end",
                  ""]
        return "\n".join(lines)

    edge, driven = check["edge"], check["input"]
    share = THRESHOLDS["slew_upper_threshold_pct_%s" % driven] - THRESHOLDS["slew_lower_threshold_pct_%s" % driven]
    ramp = SLEW_NS * 100 / share
    start = 0.5
    low, high = (0.0, vdd) if driven == "rise" else (vdd, 0.0)
    levels.update({pin: vdd * value for pin, value in check["side"].items()})
    levels[check["pin"]] = "PWL(0 %g %gn %g %gn %g)" % (low, start, low, start + ramp, high)
    lines = ["* %s %s to X %s at %g ns and %g fF, %s, kit_comparison check"
             % (check["cell"], check["pin"], edge, SLEW_NS, LOAD_PF * 1e3, check["corner"])] + head
    lines += sources(ports, levels, check["cell"])
    lines += ["c_load x 0 %gf" % (LOAD_PF * 1e3),
              "x_dut %s %s" % (" ".join(port.lower() for port in ports), check["cell"]),
              "",
              ".control",
              "tran 1p %gn" % (start + ramp + 4),
              "meas tran delay trig v(%s) val=%g %s=1 targ v(x) val=%g %s=1"
              % (check["pin"].lower(), vdd / 2, driven, vdd / 2, edge),
              'echo "kitcheck delay $&delay"']
    if check["kind"] == "energy":
        lines += energy_lines(vdd, start, start + ramp + 3.5, edge)
    lines += ["quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def sources(ports, levels, cell):
    lines = []
    for port in ports:
        if port == "X":
            continue
        if port not in levels:
            raise StudyError("port %s of %s has no level" % (port, cell))
        level = levels[port]
        lines.append("v_%s %s 0 %s" % (port.lower(), port.lower(),
                                        level if isinstance(level, str) else "DC %g" % level))
    return lines


def energy_lines(vdd, start, stop, edge):
    """Internal energy of the edge (J), with the leakage at the end and half the load's C V^2 taken off."""
    half = 0.5 * LOAD_PF * 1e-12 * vdd * vdd
    return ["meas tran q_supply integ i(v_vpwr) from=%gn to=%gn" % (start, stop),
            "meas tran i_rest find i(v_vpwr) at=%gn" % stop,
            "let energy = -%g * q_supply + %g * i_rest * %ge-9 %s %g" % (vdd, vdd, stop - start,
                                                                        "-" if edge == "rise" else "+", half),
            'echo "kitcheck energy $&energy"']


def check_result(stdout, stderr, name="delay"):
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line) and not line.startswith("kitcheck "):
            raise StudyError("ngspice reported: %s" % line.strip())
    found = [RESULT.match(line.strip()) for line in stdout.splitlines() if line.startswith("kitcheck %s " % name)]
    if len(found) != 1 or not found[0]:
        raise StudyError("the separate run gave %d %s lines, not one readable line" % (len(found), name))
    return to_number(found[0].group(2), "the separate run's %s" % name)


SCALE = {"delay": 1e12, "energy": 1e15, "leakage": 1e12}


def separate_run(folder, check, netlist):
    """The check's figure from a separate run, in ps, fJ or pW."""
    if isinstance(netlist, Gap):
        raise StudyError("no netlist of %s: %s" % (check["cell"], netlist.reason))
    ports = char.netlist_ports(netlist, check["cell"])
    models = os.path.join(environ("PDK_ROOT"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(models):
        raise StudyError("no kit models at %s" % models)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "check.sp"), "w") as handle:
        handle.write(check_deck(models, os.path.abspath(netlist), ports, check))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    except OSError as error:
        raise StudyError("ngspice can't be started: %s" % error)
    with open(os.path.join(folder, "check.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError("ngspice exited with %d on the separate run" % done.returncode)
    return check_result(done.stdout, done.stderr, check["kind"]) * SCALE[check["kind"]]


def check_liberty(bench, liberty, bound=LIBERTY_BOUND):
    """Whether a bench delay lies within bound of the kit's Liberty delay of the same edge."""
    if liberty <= 0:
        return False
    return abs(bench - liberty) <= bound * liberty


def check_delay(simulated, edge_value, other_value, bound=CHECK_BOUND):
    """Whether a simulated figure matches its edge within bound and lies nearer it than the other edge."""
    if edge_value <= 0:
        return False
    close = abs(simulated - edge_value) <= bound * edge_value
    swapped = abs(simulated - other_value) < abs(simulated - edge_value)
    return close and not swapped


def check_area(lef_area, liberty_area, bound=AREA_BOUND):
    """Whether a Liberty area matches the LEF's width times height within bound."""
    if lef_area <= 0:
        return False
    return abs(liberty_area - lef_area) <= bound * lef_area


# ---------------------------------------------------------------- targets
def passes(rule, ours, theirs):
    if rule == "no slower":
        return ours <= theirs
    if rule == "below":
        return ours < theirs
    if rule == "within":
        return ours <= LEAKAGE_TIMES * theirs
    raise StudyError("no rule %s" % rule)


def judge(rule, pairs):
    """Mark of a target over (ours, theirs) pairs, and the index of the worst pair by ratio."""
    if not pairs:
        return "undecided", None
    gaps = [value for pair in pairs for value in pair if isinstance(value, Gap)]
    if gaps:
        return ("undecided" if any(gap.failed for gap in gaps) else "none"), None
    if any(theirs <= 0 for _, theirs in pairs):
        return "undecided", None
    worst = max(range(len(pairs)), key=lambda index: (pairs[index][0] / pairs[index][1], -index))
    return ("met" if all(passes(rule, *pair) for pair in pairs) else "not met"), worst


# ---------------------------------------------------------------- report
def show(value, digits):
    if isinstance(value, Gap):
        return "none"
    if digits is None:
        return "%.0f" % value if abs(value) >= 100 else "%.3g" % value
    return "%.*f" % (digits, value)


def rows(pair):
    """(label, key, digits, rule against hd, rule against hs) of a pair's figures."""
    found = [("area (um2)", "area", 2, None, None)]
    for kind, rule in (("delay", "no slower"), ("transition", None)):
        for pin in pair.inputs():
            for edge in ("rise", "fall"):
                found.append(("%s to X, %s %s (ps)" % (pin, edge, kind), (kind, pin, edge), 1, rule, None))
    for pin in pair.inputs():
        for edge in ("rise", "fall"):
            found.append(("%s to X, %s energy (fJ)" % (pin, edge), ("energy", pin, edge), 2, None, None))
    for pin in pair.inputs():
        found.append(("%s capacitance (fF)" % pin, ("capacitance", pin), 2, None, None))
    for state in pair.leakage_states():
        label = "leakage, %s (pW)" % state_text(state)
        rules = ("within", "below") if pair.isolating else (None, None)
        found.append((label, leak_key(state), None, *rules))
    return found


def state_text(state):
    return " and ".join("%s = %d" % (pin, value) for pin, value in state.items())


def ratio(ours, theirs):
    value = ours / theirs
    return "%.2f" % value if value < 10 else "%.0f" % value


def mark(rule, ours, theirs):
    if rule is None:
        return ""
    result, _ = judge(rule, [(ours, theirs)])
    if result in ("met", "not met"):
        return "%s (%s)" % (result, ratio(ours, theirs))
    return result


def section(number, title):
    text = "%d. %s" % (number, title)
    return [text, "=" * len(text), ""]


def pair_figures(figures, corner, pair):
    """Figures of our cell, the hd cell and the hs cell of a pair at a corner."""
    hs = figures[(corner, pair.hs.key)] if pair.hs else Figures(Gap("the platform has no such cell", False))
    return figures[(corner, pair.ours.key)], figures[(corner, pair.hd.key)], hs


def absent(value):
    return isinstance(value, Gap) and not value.failed


def targets(figures, pairs=None):
    """(label, corner, mark, worst) of each target."""
    found = []
    for corner in CORNERS:
        for pair in pairs or PAIRS:
            ours, hd, hs = pair_figures(figures, corner, pair)
            hd_name = "hd %s" % pair.hd.short

            # An arc that the hd cell has no pin for carries no target.
            keys = [key for _, key, _, rule, _ in rows(pair) if rule == "no slower" and not absent(hd[key])]
            result, worst = judge("no slower", [(ours[key], hd[key]) for key in keys])
            names = ["%s to X %s" % (key[1], key[2]) for key in keys]
            found.append(("%s, every arc no slower than %s" % (pair.ours.name, hd_name), corner, result,
                          describe(worst, names, keys, ours, hd)))
            if not pair.isolating:
                continue
            states = pair.leakage_states()
            keys = [leak_key(state) for state in states]
            data = ("at %s = 0 and 1" % pair.data[0] if len(pair.data) == 1
                    else "at every state of %s" % " and ".join(pair.data))
            for rule, other, text in (("below", hs, "below hs"),
                                      ("within", hd, "within %g times %s" % (LEAKAGE_TIMES, hd_name))):
                if rule == "below" and not pair.hs:
                    continue
                result, worst = judge(rule, [(ours[key], other[key]) for key in keys])
                found.append(("%s, isolating leakage %s %s" % (pair.ours.name, text, data), corner, result,
                              describe(worst, [state_text(state) for state in states], keys, ours, other)))
    return found


def describe(worst, names, keys, ours, theirs):
    if worst is None:
        return "none"
    return "%s, %s times" % (names[worst], ratio(ours[keys[worst]], theirs[keys[worst]]))


def joined(names):
    names = list(dict.fromkeys(names))
    return names[0] if len(names) == 1 else "%s and %s" % (", ".join(names[:-1]), names[-1])


def document(figures, notes, libraries, checks, areas=(), references=()):
    ours = joined(pair.ours.name for pair in PAIRS)
    with_hs = joined(pair.ours.name for pair in PAIRS if pair.hs)
    lines = [".. kit_comparison.rst   generated by doc/studies/kit_comparison.py, do not edit",
             "",
             "=================================",
             "paddock-sleep against kit cells",
             "=================================",
             "",
             *textwrap.wrap("The cells %s are compared with the nearest cells of the SKY130 kit at an input "
                            "slew of %g ns and a load of %g fF. Every cell has an hd counterpart, and %s also "
                            "have sky130hs ones. The platform has no level shifter."
                            % (ours, SLEW_NS, LOAD_PF * 1e3, with_hs), 96),
             "Both sides are run on the same bench, paddock.char, on netlists that",
             "signoff extract writes from the layouts. Only the kit cells' area and function are read",
             "from the kit's Liberty, whose timing stands as a check of the bench in Section %d." % (
                 len(CORNERS) + 4),
             ""]

    lines += section(1, "Cells")
    lines += ["The cells and the pins that are matched to ours are listed below. Every figure of a",
              "kit cell is given against the name of our matching pin.", ""]
    body, listed = [], set()
    for pair in PAIRS:
        for cell in pair.cells():
            if cell.key in listed:
                continue
            listed.add(cell.key)
            function = figures[(TYPICAL, cell.key)]["function"]
            matched = ["%s for %s" % (theirs, ours) for ours, theirs in cell.pins.items()]
            matched += ["%s at %d" % item for item in cell.tied.items()]
            matched += ["our %s at %d" % item for item in cell.held.items()]
            matched += ["%s on %s" % item for item in cell.levels.items()]
            body.append([cell.key, cell.family, show_text(function), ", ".join(matched)])
    lines += list_table(["Cell", "Library", "Function of X", "Pins"], body, (40, 10, 20, 30))

    number = 2
    for corner in CORNERS:
        lines += section(number, "Figures at %s" % corner)
        lines += ["The figures at %s are listed below. A mark gives the target's result with the ratio" % corner,
                  "of our figure to the kit cell's. Delays must be no slower than the hd cell's, and",
                  "isolating leakage must lie below the hs cell's and within %g times the hd cell's." % LEAKAGE_TIMES,
                  "Switching energy carries no target.",
                  ""]
        body = []
        for pair in PAIRS:
            ours, hd, hs = pair_figures(figures, corner, pair)
            body.append(["**%s** (hd %s, hs %s)" % (pair.ours.name, pair.hd.short,
                                                     pair.hs.short if pair.hs else "none"), "", "", "", "", ""])
            for label, key, digits, against_hd, against_hs in rows(pair):
                body.append([label, show(ours[key], digits), show(hd[key], digits), show(hs[key], digits),
                             mark(against_hd, ours[key], hd[key]), mark(against_hs, ours[key], hs[key])])
        lines += list_table(["Figure", "ours", "hd", "hs", "against hd", "against hs"], body,
                            (34, 12, 12, 12, 15, 15))
        number += 1

    lines += section(number, "Targets")
    lines += ["Each target is listed below with its result over every figure that it covers, and with",
              "the figure that comes nearest to failing it.", ""]
    lines += list_table(["Target", "Corner", "Result", "Worst figure"],
                        [list(item) for item in targets(figures)], (46, 16, 12, 26))
    number += 1

    lines += section(number, "Checks of each kind of figure")
    lines += ["One delay, one switching energy and one leakage each of our iso0_1 and the hd",
              "lpflow_inputiso0p_1, and one delay of th22s_1, are compared below with separate ngspice",
              "runs of a deck of this script's own on the same extracted netlists. The deck drives a",
              "straight ramp whose 20 to 80 %% time is %g ns and takes 50 %% thresholds. Its energy is" % SLEW_NS,
              "that which VPWR delivers over the edge, less the leakage at its end and half the load's",
              "C V^2, and its leakage is the power of every source at an operating point. Our figures",
              "stand against our Liberty and the hd cell's against the bench. A check fails beyond",
              "%d %% or where the other edge's value lies nearer the separate run." % (100 * CHECK_BOUND), ""]
    lines += list_table(["Figure", "Compared", "other edge", "separate run", "Result"],
                        checks, (40, 15, 15, 15, 15))
    lines += ["Every cell's Liberty area is compared below with the width times the height of its LEF",
              "macro. The check fails beyond %g %%." % (100 * AREA_BOUND), ""]
    lines += list_table(["Cell", "LEF (um2)", "Liberty (um2)", "Result"], list(areas), (46, 18, 18, 18))
    number += 1

    lines += section(number, "The bench against the kit's Liberty")
    lines += ["The kit's own Liberty was characterised by the kit from its own extraction. Its delays",
              "are compared below with the bench's, at every corner where the kit has a Liberty and",
              "times the cell at our supplies (not the hd level shifter, whose Liberty holds LOWLVPWR",
              "at VPWR). A delay fails beyond %d %%, which also catches a swapped edge wherever the" % (
                  100 * LIBERTY_BOUND),
              "two edges differ by more than that. Energy and capacitance are listed with their ratio",
              "and carry no bound. Where a cell's Liberty gives one timing group for every side state,",
              "a pin that the comparison ties (C of maj3_1) is driven on a run of its own for this",
              "check, and the bench takes the slowest side state, as in every other arc. The hs",
              "maj3_1 has a timing group for each side state, and the one with C at 0 is read.", ""]
    lines += list_table(["Cell", "Corner", "Figure", "Liberty", "bench", "ratio", "Result"],
                        list(references), (30, 14, 24, 8, 8, 8, 8))
    number += 1

    lines += section(number, "Notes")
    lines += ["The figures were taken as follows.", ""]
    lines += [textwrap.fill(note, 96, initial_indent="- ", subsequent_indent="  ") for note in notes]
    lines += ["", "The Liberty files read are listed below with the first line of each and the start of its",
              "SHA-256 sum.", ""]
    lines += list_table(["Liberty", "First line", "SHA-256"], libraries, (34, 50, 16))
    return "\n".join(lines).rstrip() + "\n"


def show_text(value):
    return "none" if isinstance(value, Gap) else "``%s``" % value


# ---------------------------------------------------------------- main
def unique_cells(family=None):
    """(pair, cell) of each cell once, in the order of PAIRS."""
    found, listed = [], set()
    for pair in PAIRS:
        for cell in pair.cells():
            if cell.key not in listed and family in (None, cell.family):
                listed.add(cell.key)
                found.append((pair, cell))
    return found


def read_libraries(figures, reference, failures):
    """Our Liberty figures, and the kit cells' area, function and Liberty timing. Returns the files read."""
    read = []
    for corner in CORNERS:
        for family in ("ours", "hd", "hs"):
            cells = [(pair, cell) for pair in PAIRS for cell in pair.cells()
                     if cell.family == family and corner in cell.corners]
            if not cells:
                continue
            path = liberty_path(family, corner)
            label = os.path.relpath(path, ROOT) if family == "ours" else os.path.basename(path)
            try:
                with open(path) as handle:
                    text = handle.read()
                library = Library(text, label)
                check_units(library, corner)
            except (OSError, StudyError) as error:
                reason = "%s: %s" % (label, error.strerror if isinstance(error, OSError) else error)
                failures.append(reason)
                for pair, cell in cells:
                    target = figures if family == "ours" else reference
                    target[(corner, cell.key)].gap = Gap(reason)
                continue
            read.append([label, "``%s``" % library.first_line, hashlib.sha256(text.encode()).hexdigest()[:12]])
            for pair, cell in cells:
                try:
                    found = liberty_figures(library, cell, pair, corner)
                except StudyError as error:
                    failures.append(str(error))
                    found = {}
                    (figures if family == "ours" else reference)[(corner, cell.key)].gap = Gap(str(error))
                if family == "ours":
                    figures[(corner, cell.key)].update(found)
                    continue
                reference[(corner, cell.key)].update(found)
                for key in ("area", "function"):
                    if key in found:
                        figures[(corner, cell.key)][key] = found[key]

    # Area and function do not move with the corner, so an hs cell takes them from its one Liberty.
    for pair, cell in unique_cells():
        if cell.family == "ours":
            continue
        for corner in CORNERS:
            for key in ("area", "function"):
                if key not in figures[(corner, cell.key)]:
                    figures[(corner, cell.key)][key] = figures[(cell.corners[0], cell.key)][key]
    return read


def revision(out):
    """Short hash of HEAD, with a note of the tracked files other than out that differ from it."""
    try:
        return runs.revision(ROOT, out)
    except runs.RunError as error:
        raise StudyError(str(error))


def checked_netlist(path, name, source, wired=True):
    """path, once it holds name's subcircuit with at least one capacitor and, where wired, one resistor."""
    try:
        return runs.checked_netlist(path, name, source, wired)
    except runs.RunError as error:
        raise StudyError(str(error))


def parasitics(family):
    """Cell name to the parasitics that the family's configuration extracts, "c" where it names none."""
    path = os.path.join(ROOT, EXTRACTION[family])
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise StudyError("%s: %s" % (EXTRACTION[family], error.strerror))
    except tomllib.TOMLDecodeError as error:
        raise StudyError("%s: %s" % (EXTRACTION[family], error))
    library = config.get("library", {})
    default = library.get("parasitics", "c")
    found = {name: default for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        found[cell.get("name")] = cell.get("parasitics", default)
    return found


def extract(family, cells, jobs):
    """Netlists that signoff extract writes of the kit cells of one family, each matched to its kit SPICE."""
    folder = os.path.join(FOLDER, "extracted")
    os.makedirs(folder, exist_ok=True)
    for cell in cells:
        path = os.path.join(folder, cell.name + ".spice")
        if os.path.exists(path):
            os.remove(path)
    command = ["signoff", "extract", EXTRACTION[family], *[cell.name for cell in cells], "-j", str(max(1, jobs)),
               "--to", folder, "--out", os.path.join(FOLDER, "signoff", family)]
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise StudyError("signoff can't be started: %s" % error)
    log = os.path.join(folder, "extract_%s.log" % family)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError("signoff extract exited with %d on the %s cells, see %s"
                         % (done.returncode, family, os.path.relpath(log, ROOT)))
    kinds = parasitics(family)
    return {cell.name: checked_netlist(os.path.join(folder, cell.name + ".spice"), cell.name, "signoff extract",
                                       kinds.get(cell.name) == "rc")
            for cell in cells}


def kit_netlists(failures, jobs):
    """The extracted netlist of every kit cell, or a Gap with the reason that it has none."""
    found = {}
    for family in EXTRACTION:
        cells = list({cell.name: cell for _, cell in unique_cells(family)}.values())
        try:
            found.update(extract(family, cells, jobs))
        except StudyError as error:
            failures.append(str(error))
            found.update({cell.name: Gap(str(error)) for cell in cells})
    return found


def check_netlist(check, netlists):
    if check["cell"] in netlists:
        return netlists[check["cell"]]
    return os.path.join(EXTRACTED, check["cell"] + ".spice")


def kit_keys(pair, cell):
    """(key of the figure, key of the run) of every simulated figure, in our pins."""
    keys = [(key, key) for key in timing_keys(cell)]
    for state in pair.leakage_states():
        keys.append((leak_key(state), leak_key({pin: value for pin, value in state.items() if pin in cell.pins})))
    return keys


def simulate(figures, reference, free, failures, netlists, jobs):
    """The kit cells on the bench and the separate runs, side by side. Returns the separate runs' figures.

    Runs with the tied pins driven go into free."""
    corners = char.corners()
    frees = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        separate = [pool.submit(separate_run, os.path.join(FOLDER, "check", "%d_%s" % (index, check["cell"])), check,
                                check_netlist(check, netlists))
                    for index, check in enumerate(CHECKS)]
        futures = []
        for corner in CORNERS:
            for pair, cell in unique_cells():
                if cell.family == "ours":
                    continue
                netlist = netlists[cell.name]
                if isinstance(netlist, Gap):
                    future = None
                else:
                    future = pool.submit(kit_figures, cell, pair, corners[corner], netlist,
                                         os.path.join(FOLDER, corner, cell.folder))
                futures.append((corner, pair, cell, netlist, future))
                if free_run(cell, reference, corner) and not isinstance(netlist, Gap):
                    frees.append((corner, cell, pool.submit(kit_figures, cell, pair, corners[corner], netlist,
                                                            os.path.join(FOLDER, corner, cell.folder + "_free"),
                                                            True)))

        for corner, pair, cell, netlist, future in futures:
            result = {}
            if future is not None:
                try:
                    result = future.result()
                except StudyError as error:
                    failures.append(str(error))
            found = figures[(corner, cell.key)]
            for pair_item in PAIRS:
                if cell not in pair_item.cells():
                    continue
                for key, run_key in kit_keys(pair_item, cell):
                    found[key] = result.get(run_key, netlist if isinstance(netlist, Gap)
                                            else Gap("no simulated %s" % (run_key,)))
            for pin in cell.held:
                absent_pin = Gap("%s has no pin for %s" % (cell.short, pin), False)
                found[("capacitance", pin)] = absent_pin
                for kind, edge in itertools.product(("delay", "transition", "energy"), ("rise", "fall")):
                    found[(kind, pin, edge)] = absent_pin

        for corner, cell, future in frees:
            try:
                free[(corner, cell.key)] = Figures()
                free[(corner, cell.key)].update(future.result())
            except StudyError as error:
                failures.append(str(error))
                free[(corner, cell.key)].gap = Gap(str(error))

        found = []
        for future in separate:
            try:
                found.append(future.result())
            except (StudyError, char.CharError) as error:
                failures.append("separate run: %s" % error)
                found.append(Gap(str(error)))
        return found


def check_row(figures, simulated, failures, check):
    ours = figures[(check["corner"], check["cell"])]
    kind = check["kind"]
    name = check["cell"].split("__")[-1]
    if kind == "leakage":
        edge_value, other_value = ours[leak_key(check["state"])], math.inf
        label = "%s leakage at %s, %s" % (name, state_text(check["state"]), check["corner"])
    else:
        other = "fall" if check["edge"] == "rise" else "rise"
        edge_value, other_value = ours[(kind, check["pin"], check["edge"])], ours[(kind, check["pin"], other)]
        label = "%s %s to X %s %s at %s" % (name, check["pin"], check["edge"], kind, check["corner"])
    unit = {"delay": "ps", "energy": "fJ", "leakage": "pW"}[kind]
    if any(isinstance(value, Gap) for value in (simulated, edge_value, other_value)):
        result = "undecided"
    else:
        result = "pass" if check_delay(simulated, edge_value, other_value) else "fail"
    shown = [show(value, 2) for value in (edge_value, simulated)]
    shown.insert(1, "none" if other_value == math.inf else show(other_value, 2))
    print("%s: %s %s %s (other edge %s), separate run %s %s, %s"
          % (label, "Liberty" if check["cell"] in [cell.name for _, cell in unique_cells("ours")] else "bench",
             shown[0], unit, shown[1], shown[2], unit, result))
    if result != "pass":
        failures.append("separate run: %s is %s" % (label, result))
    return ["%s (%s)" % (label, unit), *shown, result]


def area_rows(figures, failures):
    """LEF area against Liberty area of every cell."""
    found, texts, listed = [], {}, set()
    for pair, cell in unique_cells():
        if cell.name in listed:
            continue
        listed.add(cell.name)
        liberty = figures[(TYPICAL, cell.key)]["area"]
        path = lef_path(cell.family, cell.name)
        try:
            if path not in texts:
                with open(path) as handle:
                    texts[path] = handle.read()
            lef = macro_area(texts[path], cell.name, os.path.basename(path))
        except OSError as error:
            lef = Gap("%s: %s" % (path, error.strerror))
        except LefError as error:
            lef = Gap(str(error))
        if isinstance(lef, Gap) or isinstance(liberty, Gap):
            result = "undecided"
        else:
            result = "pass" if check_area(lef, liberty) else "fail"
        if result != "pass":
            failures.append("area of %s is %s" % (cell.name, result))
        found.append([cell.name, show(lef, 3), show(liberty, 3), result])
    return found


def reference_rows(figures, reference, free, failures):
    """The bench against the kit's Liberty, for every kit cell that the Liberty times at our supplies."""
    found = []
    for pair, cell in unique_cells():
        if cell.family == "ours" or not cell.liberty_timing:
            continue
        for corner in cell.corners:
            liberty = reference[(corner, cell.key)]
            bench = free[(corner, cell.key)] if free_run(cell, reference, corner) else figures[(corner, cell.key)]
            name = "%s %s" % (cell.family, cell.short)
            if free_run(cell, reference, corner):
                name += ", %s driven" % " and ".join(cell.tied)
            for key in timing_keys(cell):
                if key[0] == "transition":
                    continue
                label = ("%s capacitance (fF)" % cell.pins[key[1]] if key[0] == "capacitance"
                         else "%s to X %s %s (%s)" % (cell.pins[key[1]], key[2], key[0],
                                                      "ps" if key[0] == "delay" else "fJ"))
                values = (liberty[key], bench[key])
                if any(isinstance(value, Gap) for value in values):
                    result, shown = "undecided", "none"
                    failures.append("%s %s at %s has no figure" % (name, label, corner))
                else:
                    shown = "%.2f" % (values[1] / values[0]) if values[0] else "none"
                    result = ""
                    if key[0] == "delay":
                        passed = check_liberty(values[1], values[0])
                        result = "pass" if passed else "fail"
                        if not passed:
                            failures.append("bench against Liberty: %s %s at %s is %s"
                                            % (name, label, corner, result))
                found.append([name, corner, label, show(values[0], 1), show(values[1], 1), shown, result])
    return found


def notes(netlists, commit):
    point = (SLEW_NS, LOAD_PF * 1e3)
    unwired = ["%s alone is extracted with capacitance only, because %s. Its figures carry no wire resistance "
               "and favour it." % (name, CAPACITANCE_ONLY[name]) for name in CAPACITANCE_ONLY if name in netlists]
    found = [
        "This document was written by doc/studies/kit_comparison.py at commit %s." % commit,
        "Our figures are read from views/lib, which paddock.char wrote from the netlists that signoff extract "
        "writes from our layouts. The figures of the kit cells come from the same paddock.char deck, run here "
        "on the netlists extracted from the kit's layouts, at the same grid, side states, supplies and "
        "leakage settings (gmin 1e-15 S, every source counted). Each delay is that of the slowest side "
        "state, and every figure is taken at the grid point of %g ns and %g fF." % point,
        "Our cells, the hd cells and the hs cells are extracted with wire resistance and capacitance. "
        "The hd cells are extracted from the PDK's GDS by signoff extract with signoff/kit_hd.toml, which "
        "lists them and matches each against the hd SPICE of the PDK. The hs cells are extracted from the "
        "platform's GDS with signoff/platform_gates.toml, which lists them and matches each against the "
        "kit's own hs netlist in tests/fixtures/kit. A kit netlist without a resistor fails the study, "
        "except where the configuration asks for capacitance only.",
        *unwired,
        "Area and function of the kit cells are read from the kit's Liberty, the hd files of the PDK and the "
        "tt file of the sky130hs platform, which ships no Liberty at %s." % SLOW,
        "slpgen_1 and or2b_1 do not isolate, so the leakage of every input state is listed and carries no "
        "target. The same holds for lsh_1.",
        "th22s_1 is compared with and3b_1 and maj3_1 of both libraries. and3b_1 takes SLEEP on its inverted "
        "input A_N, A on B and B on C, which gives our function exactly. No pin match makes maj3_1 a gate with "
        "sleep, so its C is held at 0 as a supply of the bench, which leaves X = A&B, and it is compared on "
        "the A and B arcs with SLEEP at 0. Its leakage in each state of A and B stands against our slept "
        "leakage in the same state.",
        "th12s_1 is compared with or2_1 of hd and o21ba_1 of both libraries. o21ba_1 takes A on A1, B on A2 "
        "and SLEEP on its inverted input B1_N, which gives our function exactly. or2_1 has no pin for SLEEP, so "
        "it is compared on the A and B arcs with SLEEP at 0, and its leakage in each state of A and B stands "
        "against our slept leakage in the same state. The platform's or2_1 has no hs counterpart in this "
        "pair, because the target for hs is o21ba_1.",
        "th23s_1 is compared with maj3_1 of both libraries, with A, B and C matched and SLEEP at 0, so its "
        "leakage in each state of A, B and C stands against our slept leakage in the same state. The hs "
        "maj3_1 has a timing group for each side state, and with no pin tied the slowest of them is read.",
        "lpflow_lsbuf_lh_isowell_tap_1 takes its low supply on LOWLVPWR, which is held at VDDL of the corner "
        "(1.2 V at tt, 1.08 V at ss), as our VDDL is, and its input swings to VDDL. Its Liberty times it with "
        "LOWLVPWR at VPWR, so it is left out of the check against the kit's Liberty.",
        "Switching energy is the internal energy of one output rise and one output fall at %g ns and %g fF, "
        "in the kit's form, with half the load's C V^2 taken off each edge, so fall energies can lie below "
        "zero. paddock.char takes all of it off the rise, so every bench figure is moved by half of it "
        "(%g fJ at tt, %g fJ at ss). The load's energy is then the same on both sides and left out." % (
            point + tuple(0.5 * LOAD_PF * 1e3 * CONDITIONS[corner][0] ** 2 for corner in CORNERS)),
    ]
    for name, netlist in netlists.items():
        if isinstance(netlist, Gap):
            found.append("%s has no figures from the bench, because %s." % (name, netlist.reason))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares the library's cells with the kit's hd and hs cells.")
    parser.add_argument("--out", help="the rst document to write (default %s)" % os.path.relpath(OUT, ROOT))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="only the pairs of these cells of ours, written under build/study/kit by default")
    args = parser.parse_args(argv)

    if not args.cells:
        return study(args.out or OUT, args.jobs)
    unknown = sorted(set(args.cells) - {pair.ours.name for pair in PAIRS})
    if unknown:
        print("kit_comparison: no pair of %s" % ", ".join(unknown), file=sys.stderr)
        return 1
    # The pairs and checks are module lists that every step reads, so
    # they are cut down for the run and put back after it.
    pairs, checks = list(PAIRS), list(CHECKS)
    PAIRS[:] = [pair for pair in pairs if pair.ours.name in args.cells]
    names = {cell.name for pair in PAIRS for cell in pair.cells()}
    CHECKS[:] = [check for check in checks if check["cell"] in names]
    try:
        return study(args.out or os.path.join(FOLDER, "kit_comparison.rst"), args.jobs)
    finally:
        PAIRS[:], CHECKS[:] = pairs, checks


def study(out, jobs):
    try:
        commit = revision(out)
    except StudyError as error:
        print("kit_comparison: %s" % error, file=sys.stderr)
        return 1
    failures = []
    names = [(corner, cell.key) for corner in CORNERS for _, cell in unique_cells()]
    figures = {key: Figures() for key in names}
    reference = {key: Figures() for key in names}
    free = {key: Figures(Gap("not run")) for key in names}
    libraries = read_libraries(figures, reference, failures)
    try:
        netlists = kit_netlists(failures, jobs)
        simulated = simulate(figures, reference, free, failures, netlists, jobs)
    except (StudyError, char.CharError) as error:
        print("kit_comparison: %s" % error, file=sys.stderr)
        return 1
    checks = [check_row(figures, value, failures, check) for value, check in zip(simulated, CHECKS)]
    areas = area_rows(figures, failures)
    references = reference_rows(figures, reference, free, failures)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(document(figures, notes(netlists, commit), libraries, checks, areas, references))
    print("wrote %s" % os.path.relpath(out, ROOT))
    for item in targets(figures):
        print("  %-58s %-13s %-10s %s" % item)
    for failure in failures:
        print("kit_comparison: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
