#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kit_comparison.py   iso0_1 and slpgen_1 against the kit's cells
# ---------------------------------------------------------------------------
#
# Run it with the project's venv (build/venv/bin/python), which holds paddock.

import argparse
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

    @property
    def short(self):
        return self.name.split("__")[-1]


@dataclass
class Pair:
    ours: Cell
    hd: Cell
    hs: Cell
    function: str                   # X in our pins
    isolating: str = None           # our pin that isolates at 1
    data: str = None

    def cells(self):
        return (self.ours, self.hd, self.hs)

    def inputs(self):
        return list(self.ours.pins)

    def leakage_states(self):
        """Input states whose leakage is listed, in our pins."""
        if self.isolating:
            return [{self.isolating: 1, self.data: value} for value in (0, 1)]
        return [dict(zip(self.inputs(), values)) for values in itertools.product((0, 1), repeat=len(self.inputs()))]


ISO = {"A": "A", "SLEEP": "SLEEP"}
SLP = {"A": "A", "B_N": "B_N"}
PAIRS = [
    Pair(Cell("iso0_1", "ours", ISO),
         Cell("sky130_fd_sc_hd__lpflow_inputiso0p_1", "hd", ISO),
         Cell("sky130_fd_sc_hs__and2b_1", "hs", {"A": "B", "SLEEP": "A_N"}, (TYPICAL,)),
         "A&!SLEEP", isolating="SLEEP", data="A"),
    Pair(Cell("slpgen_1", "ours", SLP),
         Cell("sky130_fd_sc_hd__or2b_1", "hd", SLP),
         Cell("sky130_fd_sc_hs__or2b_1", "hs", SLP, (TYPICAL,)),
         "A|!B_N"),
]

CHECK = {"cell": "iso0_1", "pin": "A", "input": "rise", "edge": "rise", "side": {"SLEEP": 0},
         "corner": TYPICAL, "process": "tt", "vdd": 1.8, "temp": 25.0}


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
    if header.simple("time_unit") != "1ns":
        raise StudyError("%s has time_unit %s, not 1ns" % (library.label, header.simple("time_unit")))
    unit = header.complex("capacitive_load_unit")
    if len(unit) != 2 or to_number(unit[0], "capacitive_load_unit") != 1 or unit[1].lower() != "pf":
        raise StudyError("%s has capacitive_load_unit (%s), not (1, pf)" % (library.label, ", ".join(unit)))
    if header.simple("leakage_power_unit") != "1nW":
        raise StudyError("%s has leakage_power_unit %s, not 1nW"
                         % (library.label, header.simple("leakage_power_unit")))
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


def function_check(function, ours, pins, where):
    """Fails unless function, in the cell's pins, is ours under the pin match."""
    inputs = list(pins)
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        theirs = {pins[pin]: value for pin, value in state.items()}
        if evaluate(function, theirs, where) != evaluate(ours, state, where):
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
    function_check(function, pair.function, cell.pins, where)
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
        figures[("capacitance", pin)] = group.child("pin", theirs).number("capacitance") * 1e3
    if cell.family == "ours":
        for state in pair.leakage_states():
            figures[leak_key(state)] = leakage_when(group, state, cell.pins, where) * 1e3
    return figures


def leak_key(state):
    return ("leakage",) + tuple(sorted(state.items()))


# ---------------------------------------------------------------- kit leakage by paddock.char
def kit_class(cell, pair):
    pins = {cell.pins[pin]: "INPUT" for pin in pair.inputs()}
    pins["X"] = "OUTPUT"
    function = re.sub(r"\w+", lambda match: cell.pins.get(match.group(), match.group()), pair.function)
    return type("Kit", (), {"NAME": cell.name, "PINS": pins, "FUNCTIONS": {"X": function}, "LEVELS": {},
                            "ISOLATION": {}})


def kit_leakage(cell, pair, corner, netlist, folder):
    """pW of every input state, in our pins, from a paddock.char run on the kit's netlist."""
    try:
        plan = char.plan(kit_class(cell, pair), char.netlist_ports(netlist, cell.name))
        stdout, stderr = char.run(plan, corner, netlist, folder)
        result = char.results(plan, corner, stdout, stderr)
    except char.CharError as error:
        raise StudyError("paddock.char on %s at %s: %s" % (cell.name, corner.name, error))
    back = {theirs: ours for ours, theirs in cell.pins.items()}
    found = {}
    for item in result["leakage"]:
        state = {back[pin]: value for pin, value in item["state"].items()}
        found[leak_key(state)] = item["watts"] * 1e12
    return found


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
              'echo "kitcheck delay $&delay"',
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def check_result(stdout, stderr):
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line) and not line.startswith("kitcheck "):
            raise StudyError("ngspice reported: %s" % line.strip())
    found = [RESULT.match(line.strip()) for line in stdout.splitlines() if line.startswith("kitcheck ")]
    if len(found) != 1 or not found[0]:
        raise StudyError("the separate run gave %d delay lines, not one readable line" % len(found))
    return to_number(found[0].group(2), "the separate run's delay")


def separate_delay(folder):
    netlist = os.path.join(EXTRACTED, CHECK["cell"] + ".spice")
    ports = char.netlist_ports(netlist, CHECK["cell"])
    models = os.path.join(environ("PDK_ROOT"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(models):
        raise StudyError("no kit models at %s" % models)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "check.sp"), "w") as handle:
        handle.write(check_deck(models, os.path.abspath(netlist), ports, CHECK))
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
    return check_result(done.stdout, done.stderr) * 1e12


def check_delay(simulated, edge_value, other_value, bound=CHECK_BOUND):
    """Whether a simulated delay matches its Liberty edge within bound and lies nearer it than the other edge."""
    if edge_value <= 0:
        return False
    close = abs(simulated - edge_value) <= bound * edge_value
    swapped = abs(simulated - other_value) < abs(simulated - edge_value)
    return close and not swapped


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


def targets(figures):
    """(label, corner, mark, worst) of each target."""
    found = []
    for corner in CORNERS:
        for pair in PAIRS:
            ours, hd, hs = (figures[(corner, cell.name)] for cell in pair.cells())
            keys = [key for _, key, _, rule, _ in rows(pair) if rule == "no slower"]
            result, worst = judge("no slower", [(ours[key], hd[key]) for key in keys])
            names = ["%s to X %s" % (key[1], key[2]) for key in keys]
            found.append(("%s, every arc no slower than hd" % pair.ours.name, corner, result,
                          describe(worst, names, keys, ours, hd)))
            if not pair.isolating:
                continue
            states = pair.leakage_states()
            keys = [leak_key(state) for state in states]
            for rule, other, text in (("below", hs, "below hs"), ("within", hd, "within %g times hd" % LEAKAGE_TIMES)):
                result, worst = judge(rule, [(ours[key], other[key]) for key in keys])
                found.append(("%s, isolating leakage %s at %s = 0 and 1" % (pair.ours.name, text, pair.data),
                              corner, result,
                              describe(worst, [state_text(state) for state in states], keys, ours, other)))
    return found


def describe(worst, names, keys, ours, theirs):
    if worst is None:
        return "none"
    return "%s, %s times" % (names[worst], ratio(ours[keys[worst]], theirs[keys[worst]]))


def document(figures, notes, libraries, check):
    lines = [".. kit_comparison.rst   generated by doc/studies/kit_comparison.py, do not edit",
             "",
             "=================================",
             "paddock-sleep against kit cells",
             "=================================",
             "",
             "iso0_1 and slpgen_1 are compared with the nearest cells of the SKY130 kit, one from the hd",
             "library and one from the sky130hs platform, at an input slew of %g ns and a load of %g fF." % (
                 SLEW_NS, LOAD_PF * 1e3),
             "The kit's cells draw their figures from the kit's own Liberty, except leakage, which is",
             "simulated by paddock.char at the settings of our own cells, on the hd SPICE for the hd",
             "cells and, because the machine has no hs SPICE, on netlists that Magic extracts from the",
             "platform's GDS for the hs cells.",
             ""]

    lines += section(1, "Cells")
    lines += ["The cells and the pins that are matched to ours are listed below. Every figure of a",
              "kit cell is given against the name of our matching pin.", ""]
    body = []
    for pair in PAIRS:
        for cell in pair.cells():
            function = figures[(TYPICAL, cell.name)]["function"]
            body.append([cell.name, cell.family, show_text(function),
                         ", ".join("%s for %s" % (theirs, ours) for ours, theirs in cell.pins.items())])
    lines += list_table(["Cell", "Library", "Function of X", "Pins"], body, (40, 10, 20, 30))

    number = 2
    for corner in CORNERS:
        lines += section(number, "Figures at %s" % corner)
        lines += ["The figures at %s are listed below. A mark gives the target's result with the ratio" % corner,
                  "of our figure to the kit cell's. Delays must be no slower than the hd cell's, and",
                  "isolating leakage must lie below the hs cell's and within %g times the hd cell's." % LEAKAGE_TIMES,
                  ""]
        body = []
        for pair in PAIRS:
            ours, hd, hs = (figures[(corner, cell.name)] for cell in pair.cells())
            body.append(["**%s** (hd %s, hs %s)" % (pair.ours.name, pair.hd.short, pair.hs.short), "", "", "",
                         "", ""])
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

    lines += section(number, "Check of one delay")
    lines += ["One delay of the table is compared below with a separate ngspice run of a deck of this",
              "script's own on the extracted netlist, with a straight ramp whose 20 to 80 %% time is %g ns" % SLEW_NS,
              "and 50 %% thresholds. The check fails beyond %d %% or where the other edge's value lies" % (
                  100 * CHECK_BOUND),
              "nearer the separate run.", ""]
    lines += list_table(["Figure", "Liberty (ps)", "other edge (ps)", "separate run (ps)", "Result"],
                        [check], (40, 15, 15, 15, 15))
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
        try:
            found[pair.hs.name] = extract(pair.hs)
        except StudyError as error:
            failures.append(str(error))
            found[pair.hs.name] = Gap(str(error))
    return found


def simulate(figures, failures, netlists, jobs):
    """Kit leakage and the separate delay run, side by side. Returns the separate run's delay in ps."""
    corners = char.corners()
    runs = []
    for corner in CORNERS:
        for pair in PAIRS:
            for cell in (pair.hd, pair.hs):
                netlist = netlists[cell.name]
                if corner not in cell.corners:
                    continue
                if isinstance(netlist, Gap):
                    for state in pair.leakage_states():
                        figures[(corner, cell.name)][leak_key(state)] = netlist
                    continue
                runs.append((corner, pair, cell, netlist))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        check = pool.submit(separate_delay, os.path.join(FOLDER, "check"))
        futures = [(pair, figures[(corner, cell.name)],
                    pool.submit(kit_leakage, cell, pair, corners[corner], netlist,
                                os.path.join(FOLDER, corner, cell.name)))
                   for corner, pair, cell, netlist in runs]
        for pair, found, future in futures:
            try:
                leakage = future.result()
            except StudyError as error:
                failures.append(str(error))
                leakage = {}
            for state in pair.leakage_states():
                found[leak_key(state)] = leakage.get(leak_key(state), Gap("no leakage of %s" % state))
        try:
            return check.result()
        except (StudyError, char.CharError) as error:
            failures.append("separate run: %s" % error)
            return Gap(str(error))


def check_row(figures, simulated, failures):
    ours = figures[(CHECK["corner"], CHECK["cell"])]
    other = "fall" if CHECK["edge"] == "rise" else "rise"
    edge_value, other_value = ours[("delay", CHECK["pin"], CHECK["edge"])], ours[("delay", CHECK["pin"], other)]
    label = "%s %s to X %s delay at %s" % (CHECK["cell"], CHECK["pin"], CHECK["edge"], CHECK["corner"])
    if any(isinstance(value, Gap) for value in (simulated, edge_value, other_value)):
        result = "undecided"
    else:
        result = "pass" if check_delay(simulated, edge_value, other_value) else "fail"
    shown = [show(value, 2) for value in (edge_value, other_value, simulated)]
    print("%s: Liberty %s ps (other edge %s ps), separate run %s ps, %s" % (label, *shown, result))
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
        "at %s are none." % (SLOW, TYPICAL, SLOW),
        "slpgen_1 and or2b_1 do not isolate, so the leakage of every input state is listed and carries no "
        "target.",
    ]
    for name, netlist in netlists.items():
        if isinstance(netlist, Gap):
            found.append("The leakage of %s is none, because %s." % (name, netlist.reason))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares iso0_1 and slpgen_1 with the kit's hd and hs cells.")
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
    check = check_row(figures, simulated, failures)

    with open(args.out, "w") as handle:
        handle.write(document(figures, notes(netlists), libraries, check))
    print("wrote %s" % os.path.relpath(args.out, ROOT))
    for item in targets(figures):
        print("  %-58s %-13s %-10s %s" % item)
    for failure in failures:
        print("kit_comparison: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
