#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kit_comparison.py   release-1 cells against the kit's cells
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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from paddock import char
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
    corners: tuple = CORNERS
    tied: dict = field(default_factory=dict)        # this cell's pins held at a level
    held: dict = field(default_factory=dict)        # our pins held, where this cell has no match
    function: str = None                            # this cell's own function, where pins are tied
    levels: dict = field(default_factory=dict)      # input pin to the supply that drives it
    simulated: bool = False                         # timing from paddock.char, not from Liberty

    @property
    def short(self):
        return self.name.split("__")[-1]


@dataclass
class Pair:
    ours: Cell
    hd: Cell
    hs: Cell                        # None where no hs netlist is on the machine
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
         Cell("sky130_fd_sc_hd__and3b_1", "hd", {"A": "B", "B": "C", "SLEEP": "A_N"}),
         None,
         "A&B&!SLEEP", isolating="SLEEP", data=("A", "B")),
    Pair(Cell("th22s_1", "ours", TH22),
         Cell("sky130_fd_sc_hd__maj3_1", "hd", {"A": "A", "B": "B"}, tied={"C": 0}, held={"SLEEP": 0},
              function="(A&B)|(A&C)|(B&C)"),
         None,
         "A&B&!SLEEP", isolating="SLEEP", data=("A", "B")),
    Pair(Cell("lsh_1", "ours", {"A": "A"}),
         Cell("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "hd", {"A": "A"}, levels={"A": "LOWLVPWR"},
              simulated=True),
         None,
         "A"),
]

# The kit's level shifter takes its low supply on LOWLVPWR, which is held
# at VDDL of the corner like our own VDDL.
SUPPLIES = {"LOWLVPWR": "vddl"}

CHECKS = [
    {"cell": "iso0_1", "pin": "A", "input": "rise", "edge": "rise", "side": {"SLEEP": 0},
     "corner": TYPICAL, "process": "tt", "vdd": 1.8, "temp": 25.0},
    {"cell": "th22s_1", "pin": "A", "input": "rise", "edge": "rise", "side": {"B": 1, "SLEEP": 0},
     "corner": TYPICAL, "process": "tt", "vdd": 1.8, "temp": 25.0},
]
CHECK = CHECKS[0]

# The hd run tests only the form of the kit's energy (half the load's
# C V^2 off each edge, as half_load takes it), because the hd SPICE holds
# no parasitics and its run lies under the kit's Liberty.
ENERGY_CHECKS = [
    dict(CHECKS[0], family="ours"),
    dict(CHECKS[0], cell="sky130_fd_sc_hd__lpflow_inputiso0p_1", family="hd"),
]


def liberty_path(family, corner):
    if family == "ours":
        return os.path.join(ROOT, "views", "lib", "paddock_%s.lib" % corner)
    if family == "hd":
        return os.path.join(environ("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                            "sky130_fd_sc_hd__%s.lib" % corner)
    return os.path.join(environ("FLOW_HOME"), "platforms", "sky130hs", "lib", "sky130_fd_sc_hs__%s.lib" % corner)


def hd_netlist():
    return os.path.join(environ("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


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


def power_table(library, group, where):
    """An internal energy table, read against the power template that it names."""
    name = group.args[0] if group.args else ""
    templates = [item for item in library.header.children("power_lut_template") if item.args == [name]]
    if len(templates) != 1:
        raise StudyError("%s names %d power templates %s, not one" % (where, len(templates), name))
    variables = (templates[0].simple("variable_1"), templates[0].simple("variable_2"))
    indexes = []
    for index in ("index_1", "index_2"):
        source = group if group.values(index) else templates[0]
        args = source.complex(index)
        if len(args) != 1:
            raise StudyError("%s %s has %d strings, not one" % (where, index, len(args)))
        indexes.append(numbers(args[0], "%s %s" % (where, index)))
    rows = [numbers(text, "%s values" % where) for text in group.complex("values")]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        raise StudyError("%s values are not %d x %d" % (where, len(indexes[0]), len(indexes[1])))
    if variables == ("input_transition_time", "total_output_net_capacitance"):
        return Table(indexes[0], indexes[1], rows)
    if variables == ("total_output_net_capacitance", "input_transition_time"):
        return Table(indexes[1], indexes[0], [list(column) for column in zip(*rows)])
    raise StudyError("%s has variables %s and %s" % (where, *variables))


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
        found[edge] = power_table(library, groups[0].child(name), "%s %s to X %s" % (where, theirs, name))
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
        timing = [item for item in output.children("timing") if item.simple("related_pin") == theirs]
        if len(timing) != 1:
            raise StudyError("%s has %d timing groups from %s, not one" % (where, len(timing), theirs))
        for edge in ("rise", "fall"):
            for kind, name in (("delay", "cell_%s" % edge), ("transition", "%s_transition" % edge)):
                item = table(library, timing[0].child(name), "%s %s to X %s" % (where, theirs, name))
                if cell.family == "ours" and not on_grid(item):
                    raise StudyError("%s %s to X %s has no grid point at %g ns and %g pF"
                                     % (where, theirs, name, SLEW_NS, LOAD_PF))
                figures[(kind, pin, edge)] = item.at(SLEW_NS, LOAD_PF) * 1e3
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


def leak_key(state):
    return ("leakage",) + tuple(sorted(state.items()))


# ---------------------------------------------------------------- kit leakage by paddock.char
def kit_class(cell, pair):
    pins = {cell.pins[pin]: "INPUT" for pin in pair.inputs() if pin in cell.pins}
    pins.update({pin: "INPUT" for pin in cell.tied})
    pins["X"] = "OUTPUT"
    function = cell.function or re.sub(r"\w+", lambda match: cell.pins.get(match.group(), match.group()),
                                       pair.function)
    return type("Kit", (), {"NAME": cell.name, "PINS": pins, "FUNCTIONS": {"X": function},
                            "LEVELS": dict(cell.levels), "ISOLATION": {}})


def kit_corner(corner):
    params = dict(corner.params)
    for port, name in SUPPLIES.items():
        if name in corner.params:
            params[port.lower()] = corner.params[name]
    return dataclasses.replace(corner, params=params)


def kit_figures(cell, pair, corner, netlist, folder, energy_only=False):
    """pW of every input state and, for a simulated cell, its timing, in our pins, from paddock.char.

    With energy_only, the cell's switching energy alone."""
    corner = kit_corner(corner)
    try:
        plan = char.plan(kit_class(cell, pair), char.netlist_ports(netlist, cell.name))
        stdout, stderr = char.run(plan, corner, netlist, folder)
        result = char.results(plan, corner, stdout, stderr)
    except char.CharError as error:
        raise StudyError("paddock.char on %s at %s: %s" % (cell.name, corner.name, error))
    timing = {key: half_load(value, key[2], corner.vdd) if key[0] == "energy" else value
              for key, value in run_timing(result, cell).items()} if cell.simulated or energy_only else {}
    if energy_only:
        return {key: value for key, value in timing.items() if key[0] == "energy"}
    found = run_leakage(result, cell)
    found.update(timing)
    return found


def run_leakage(result, cell):
    """pW by state of the cell's matched pins, at the levels of its tied pins."""
    back = {theirs: ours for ours, theirs in cell.pins.items()}
    found = {}
    for item in result["leakage"]:
        state = item["state"]
        if any(state.get(pin) != level for pin, level in cell.tied.items()):
            continue
        found[leak_key({back[pin]: value for pin, value in state.items() if pin in back})] = item["watts"] * 1e12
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


def energy_keys(cell):
    return [("energy", pin, edge) for pin in cell.pins for edge in ("rise", "fall")]


def timing_keys(cell):
    keys = [(kind, pin, edge) for pin in cell.pins for kind in ("delay", "transition", "energy")
            for edge in ("rise", "fall")]
    return keys + [("capacitance", pin) for pin in cell.pins]


MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
extract path .
extract all
ext2spice lvs
ext2spice -o {cell}.spice
quit -noprompt
"""


def extract(cell):
    """A netlist of an hs cell that Magic extracts from the platform's GDS.

    The machine has no hs SPICE, and `signoff extract` finds no schematic
    for an hs cell to match, so Magic's own extraction stands in."""
    home = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    if not home or not pdk:
        raise StudyError("FLOW_HOME and PDK_ROOT must be set to extract %s" % cell.name)
    gds = os.path.join(home, "platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds")
    rcfile = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    folder = os.path.join(ROOT, "build", "study", "kit", "magic", cell.name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, cell.name + ".spice")
    if os.path.exists(path):
        os.remove(path)
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=gds, cell=cell.name))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise StudyError("magic can't be started: %s" % error)
    with open(os.path.join(folder, "magic.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(path):
        raise StudyError("magic did not extract %s (exit %d), see %s" % (cell.name, done.returncode, folder))
    with open(path) as handle:
        if not re.search(r"^\.subckt %s\b" % re.escape(cell.name), handle.read(), re.M):
            raise StudyError("magic's netlist of %s holds no subcircuit of that name" % cell.name)
    return path


# ---------------------------------------------------------------- separate delay run
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
TROUBLE = re.compile(r"error|failed|too small|abort|singular|no such|not found", re.IGNORECASE)
RESULT = re.compile(r"^kitcheck (\w+) (%s)\s*$" % NUMBER)


def check_deck(models, netlist, ports, check):
    vdd = check["vdd"]
    edge, driven = check["edge"], check["input"]
    share = THRESHOLDS["slew_upper_threshold_pct_%s" % driven] - THRESHOLDS["slew_lower_threshold_pct_%s" % driven]
    ramp = SLEW_NS * 100 / share
    start = 0.5
    low, high = (0.0, vdd) if driven == "rise" else (vdd, 0.0)
    levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    levels.update({pin: vdd * value for pin, value in check["side"].items()})
    lines = ["* %s %s to X %s at %g ns and %g fF, %s, kit_comparison check"
             % (check["cell"], check["pin"], edge, SLEW_NS, LOAD_PF * 1e3, check["corner"]),
             '.lib "%s" %s' % (models, check["process"]),
             '.include "%s"' % netlist,
             ".temp %g" % check["temp"],
             ""]
    for port in ports:
        if port == "X":
            continue
        if port == check["pin"]:
            lines.append("v_%s %s 0 PWL(0 %g %gn %g %gn %g)" % (port.lower(), port.lower(), low, start, low,
                                                                start + ramp, high))
        elif port in levels:
            lines.append("v_%s %s 0 DC %g" % (port.lower(), port.lower(), levels[port]))
        else:
            raise StudyError("port %s of %s has no level" % (port, check["cell"]))
    lines += ["c_load x 0 %gf" % (LOAD_PF * 1e3),
              "x_dut %s %s" % (" ".join(port.lower() for port in ports), check["cell"]),
              "",
              ".control",
              "tran 1p %gn" % (start + ramp + 4),
              "meas tran delay trig v(%s) val=%g %s=1 targ v(x) val=%g %s=1"
              % (check["pin"].lower(), vdd / 2, driven, vdd / 2, edge),
              'echo "kitcheck delay $&delay"']
    if "family" in check:
        lines += energy_lines(vdd, start, start + ramp + 3.5, edge)
    lines += ["quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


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


def separate_delay(folder, check):
    return separate_run(folder, check)[0] * 1e12


def separate_energy(folder, check):
    """fJ of the check's output edge from a separate run."""
    return separate_run(folder, check)[1] * 1e15


def separate_run(folder, check):
    """Delay (s) and, where the check names a family, internal energy (J) of a separate run."""
    netlist = hd_netlist() if check.get("family") == "hd" else os.path.join(EXTRACTED, check["cell"] + ".spice")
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
    delay = check_result(done.stdout, done.stderr)
    energy = check_result(done.stdout, done.stderr, "energy") if "family" in check else None
    return delay, energy


def check_delay(simulated, edge_value, other_value, bound=CHECK_BOUND):
    """Whether a simulated delay matches its Liberty edge within bound and lies nearer it than the other edge."""
    if edge_value <= 0:
        return False
    close = abs(simulated - edge_value) <= bound * edge_value
    swapped = abs(simulated - other_value) < abs(simulated - edge_value)
    return close and not swapped


def check_form(simulated, edge_value, edge, vdd):
    """Whether a run in the half-load form lies nearer the Liberty figure than the same run in paddock.char's."""
    whole = half_load(simulated, "fall" if edge == "rise" else "rise", vdd)
    return abs(simulated - edge_value) < abs(whole - edge_value)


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


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: %s" % " ".join(str(w) for w in widths), ""]
    for row in [header] + body:
        lines.append("   * - %s" % row[0])
        lines += [("     - %s" % cell).rstrip() for cell in row[1:]]
    return lines + [""]


def section(number, title):
    text = "%d. %s" % (number, title)
    return [text, "=" * len(text), ""]


def pair_figures(figures, corner, pair):
    """Figures of our cell, the hd cell and the hs cell of a pair at a corner."""
    hs = figures[(corner, pair.hs.name)] if pair.hs else Figures(Gap("no hs netlist", False))
    return figures[(corner, pair.ours.name)], figures[(corner, pair.hd.name)], hs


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


def document(figures, notes, libraries, checks, energy_checks=()):
    lines = [".. kit_comparison.rst   generated by doc/studies/kit_comparison.py, do not edit",
             "",
             "=================================",
             "paddock-sleep against kit cells",
             "=================================",
             "",
             "The release-1 cells iso0_1, slpgen_1, th22s_1 and lsh_1 are compared with the nearest",
             "cells of the SKY130 kit at an input slew of %g ns and a load of %g fF. Every cell has an" % (
                 SLEW_NS, LOAD_PF * 1e3),
             "hd counterpart, and iso0_1 and slpgen_1 also have one from the sky130hs platform.",
             "The kit's cells draw their figures from the kit's own Liberty, except leakage, which is",
             "simulated by paddock.char at the settings of our own cells, on the hd SPICE for the hd",
             "cells and, because the machine has no hs SPICE, on netlists that Magic extracts from the",
             "platform's GDS for the hs cells. The hd level shifter is simulated in full, because its",
             "Liberty holds its low supply at VPWR rather than at VDDL.",
             ""]

    lines += section(1, "Cells")
    lines += ["The cells and the pins that are matched to ours are listed below. Every figure of a",
              "kit cell is given against the name of our matching pin.", ""]
    body, listed = [], set()
    for pair in PAIRS:
        for cell in pair.cells():
            if cell.name in listed:
                continue
            listed.add(cell.name)
            function = figures[(TYPICAL, cell.name)]["function"]
            matched = ["%s for %s" % (theirs, ours) for ours, theirs in cell.pins.items()]
            matched += ["%s at %d" % item for item in cell.tied.items()]
            matched += ["our %s at %d" % item for item in cell.held.items()]
            matched += ["%s on %s" % item for item in cell.levels.items()]
            body.append([cell.name, cell.family, show_text(function), ", ".join(matched)])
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

    lines += section(number, "Check of two delays")
    lines += ["One delay each of iso0_1 and th22s_1 is compared below with a separate ngspice run of a",
              "deck of this script's own on the extracted netlist, with a straight ramp whose 20 to 80 %",
              "time is %g ns and 50 %% thresholds." % SLEW_NS,
              "The check fails beyond %d %% or where the other edge's value lies" % (
                  100 * CHECK_BOUND),
              "nearer the separate run.", ""]
    lines += list_table(["Figure", "Liberty (ps)", "other edge (ps)", "separate run (ps)", "Result"],
                        checks, (40, 15, 15, 15, 15))
    number += 1

    lines += section(number, "Check of two energies")
    lines += ["One energy each of iso0_1 and hd lpflow_inputiso0p_1 is compared below with the same",
              "separate runs, on the extracted netlist and on the hd SPICE. The energy is that which VPWR",
              "delivers over the edge, less the leakage at its end and half the load's C V^2. The iso0_1",
              "check fails beyond %d %% or where the other edge's value lies nearer the separate run." % (
                  100 * CHECK_BOUND),
              "The hd check tests only the form of the kit's figures, because the hd SPICE holds no",
              "parasitics. It fails unless the separate run lies nearer the Liberty figure than the",
              "same run would with the whole of C V^2 taken off the rise and none off the fall.", ""]
    lines += list_table(["Figure", "Liberty (fJ)", "other edge (fJ)", "separate run (fJ)", "Result"],
                        list(energy_checks), (40, 15, 15, 15, 15))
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
def read_libraries(figures, failures):
    """Liberty figures of every cell at every corner. Returns the rows of the files read."""
    read = []
    for corner in CORNERS:
        for family in ("ours", "hd", "hs"):
            cells = [(pair, cell) for pair in PAIRS for cell in pair.cells() if cell.family == family]
            present = [(pair, cell) for pair, cell in cells if corner in cell.corners]
            for pair, cell in cells:
                if corner not in cell.corners:
                    figures[(corner, cell.name)] = Figures(Gap("no %s Liberty at %s" % (family, corner), False))
            if not present:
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
                for pair, cell in present:
                    figures[(corner, cell.name)].gap = Gap(reason)
                continue
            read.append([label, "``%s``" % library.first_line, hashlib.sha256(text.encode()).hexdigest()[:12]])
            for pair, cell in present:
                try:
                    figures[(corner, cell.name)].update(liberty_figures(library, cell, pair, corner))
                except StudyError as error:
                    failures.append(str(error))
                    figures[(corner, cell.name)].gap = Gap(str(error))
    return read


def kit_netlists(failures):
    """The netlist of every kit cell, or a Gap with the reason that it has none."""
    found = {}
    for pair in PAIRS:
        found[pair.hd.name] = hd_netlist()
        if not pair.hs:
            continue
        try:
            found[pair.hs.name] = extract(pair.hs)
        except StudyError as error:
            failures.append(str(error))
            found[pair.hs.name] = Gap(str(error))
    return found


def simulate(figures, failures, netlists, jobs):
    """Kit leakage and the separate runs, side by side. Returns the separate runs' delays (ps) and energies (fJ)."""
    corners = char.corners()
    runs = []
    for corner in CORNERS:
        for pair in PAIRS:
            for cell in pair.cells()[1:]:
                netlist = netlists[cell.name]

                # An hs cell has no Liberty at ss, so its energy there is simulated.
                energy_only = corner not in cell.corners
                if energy_only and cell.family != "hs":
                    continue
                if isinstance(netlist, Gap):
                    for key in energy_keys(cell) if energy_only else map(leak_key, pair.leakage_states()):
                        figures[(corner, cell.name)][key] = netlist
                    continue
                runs.append((corner, pair, cell, netlist, energy_only))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        checks = [pool.submit(separate_delay, os.path.join(FOLDER, "check", check["cell"]), check)
                  for check in CHECKS]
        energies = [pool.submit(separate_energy, os.path.join(FOLDER, "energy", check["cell"]), check)
                    for check in ENERGY_CHECKS]
        futures = [(pair, cell, figures[(corner, cell.name)], energy_only,
                    pool.submit(kit_figures, cell, pair, corners[corner], netlist,
                                os.path.join(FOLDER, corner, cell.name), energy_only))
                   for corner, pair, cell, netlist, energy_only in runs]
        for pair, cell, found, energy_only, future in futures:
            try:
                result = future.result()
            except StudyError as error:
                failures.append(str(error))
                result = {}
            if energy_only:
                for key in energy_keys(cell):
                    found[key] = result.get(key, Gap("no simulated %s" % (key,)))
                continue
            for state in pair.leakage_states():
                key = leak_key({pin: value for pin, value in state.items() if pin in cell.pins})
                found[leak_key(state)] = result.get(key, Gap("no leakage of %s" % state))
            if cell.simulated:
                for key in timing_keys(cell):
                    found[key] = result.get(key, Gap("no simulated %s" % (key,)))
        simulated = ([], [])
        for futures, found in ((checks, simulated[0]), (energies, simulated[1])):
            for future in futures:
                try:
                    found.append(future.result())
                except (StudyError, char.CharError) as error:
                    failures.append("separate run: %s" % error)
                    found.append(Gap(str(error)))
        return simulated


def check_row(figures, simulated, failures, check, kind="delay"):
    ours = figures[(check["corner"], check["cell"])]
    other = "fall" if check["edge"] == "rise" else "rise"
    edge_value, other_value = ours[(kind, check["pin"], check["edge"])], ours[(kind, check["pin"], other)]
    label = "%s %s to X %s %s at %s" % (check["cell"].split("__")[-1], check["pin"], check["edge"], kind,
                                        check["corner"])
    unit = "ps" if kind == "delay" else "fJ"
    if any(isinstance(value, Gap) for value in (simulated, edge_value, other_value)):
        result = "undecided"
    elif check.get("family") == "hd":
        vdd = CONDITIONS[check["corner"]][0]
        result = "pass" if check_form(simulated, edge_value, check["edge"], vdd) else "fail"
    else:
        result = "pass" if check_delay(simulated, edge_value, other_value) else "fail"
    shown = [show(value, 2) for value in (edge_value, other_value, simulated)]
    print("%s: Liberty %s %s (other edge %s %s), separate run %s %s, %s"
          % (label, shown[0], unit, shown[1], unit, shown[2], unit, result))
    if result != "pass":
        failures.append("separate run: %s is %s" % (label, result))
    return [label, *shown, result]


def notes(netlists):
    point = (SLEW_NS, LOAD_PF * 1e3)
    found = [
        "Our figures are read from views/lib, which paddock.char wrote from the extracted netlists. Our "
        "tables hold the point of %g ns and %g fF exactly. Each of our delays is that of the slowest side "
        "state." % point,
        "Delays, transitions, pin capacitance and area of the kit cells are read from the kit's Liberty, the "
        "hd files of the PDK and the tt file of the sky130hs platform. The kit's tables have no point at %g ns "
        "and %g fF, so each figure is interpolated bilinearly in slew and load between the four nearest "
        "points." % point,
        "Leakage of the kit cells is simulated by paddock.char (gmin 1e-15 S, every source counted) on the "
        "kit's own netlists, the hd SPICE of the PDK for the hd cells and the netlists that signoff extract "
        "writes from the platform GDS for the hs cells. It is not read from the kit's Liberty, which differs "
        "from such runs by large factors (paddock-sleep architecture, Section 6).",
        "The platform ships no hs Liberty at %s, so the hs cells are compared at %s only and their figures "
        "at %s are none, except switching energy." % (SLOW, TYPICAL, SLOW),
        "slpgen_1 and or2b_1 do not isolate, so the leakage of every input state is listed and carries no "
        "target. The same holds for lsh_1.",
        "th22s_1 is compared with two hd cells. and3b_1 takes SLEEP on its inverted input A_N, A on B and B "
        "on C, which gives our function exactly. No pin match makes maj3_1 a gate with sleep, so its C is "
        "held at 0, which leaves X = A&B, and it is compared on the A and B arcs with SLEEP at 0. Its leakage "
        "in each state of A and B, with C at 0, stands against our slept leakage in the same state.",
        "lpflow_lsbuf_lh_isowell_tap_1 takes its low supply on LOWLVPWR, which the kit's Liberty holds at VPWR. "
        "Its delays, transitions, switching energy and input capacitance are therefore simulated by "
        "paddock.char with LOWLVPWR and its input at VDDL of the corner (1.2 V at tt, 1.08 V at ss), on "
        "the same bench as lsh_1, and only its area comes from the Liberty.",
        "Switching energy is the internal energy of one output rise and one output fall at %g ns and %g fF, "
        "read from the internal_power tables of both Liberty files in pJ (voltage_unit squared times "
        "capacitive_load_unit). The kit's tables take half the load's C V^2 off each edge, so their fall "
        "energies can lie below zero, while paddock.char takes all of it off the rise. Our figures and "
        "those simulated by paddock.char are therefore moved by half of it (%g fJ at tt, %g fJ at ss) to "
        "the kit's form. The load's energy is then the same on both sides and left out." % (
            point + tuple(0.5 * LOAD_PF * 1e3 * CONDITIONS[corner][0] ** 2 for corner in CORNERS)),
        "The energy of the hs cells at %s, where the platform has no Liberty, is simulated by paddock.char "
        "on the netlists that Magic extracts, on the same bench as their leakage.",
        "The hd SPICE and the hs netlists hold no parasitic capacitance, unlike our extracted netlists, so "
        "every simulated kit energy (the hd level shifter and the hs cells at %s) runs low by the share "
        "that wiring takes. The hd energy check lies under the hd Liberty for this reason." % SLOW,
        "The machine holds no hs netlist of and3b_1, maj3_1 or any level shifter (the hs netlists under "
        "tests/fixtures/kit are of and2_1, and4_1 and or2_1 only), so th22s_1 and lsh_1 are compared with "
        "the hd cells alone.",
    ]
    for name, netlist in netlists.items():
        if isinstance(netlist, Gap):
            found.append("The leakage of %s is none, because %s." % (name, netlist.reason))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares the release-1 cells with the kit's hd and hs cells.")
    parser.add_argument("--out", default=OUT, help="the rst document to write")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    failures = []
    figures = {(corner, cell.name): Figures() for corner in CORNERS for pair in PAIRS for cell in pair.cells()}
    libraries = read_libraries(figures, failures)
    try:
        netlists = kit_netlists(failures)
        simulated = simulate(figures, failures, netlists, args.jobs)
    except (StudyError, char.CharError) as error:
        print("kit_comparison: %s" % error, file=sys.stderr)
        return 1
    checks = [check_row(figures, value, failures, check) for value, check in zip(simulated[0], CHECKS)]
    energy_checks = [check_row(figures, value, failures, check, "energy")
                     for value, check in zip(simulated[1], ENERGY_CHECKS)]

    with open(args.out, "w") as handle:
        handle.write(document(figures, notes(netlists), libraries, checks, energy_checks))
    print("wrote %s" % os.path.relpath(args.out, ROOT))
    for item in targets(figures):
        print("  %-58s %-13s %-10s %s" % item)
    for failure in failures:
        print("kit_comparison: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
