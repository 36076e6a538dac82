# ---------------------------------------------------------------------------
# char.py   ngspice characterisation of the library's cells
# ---------------------------------------------------------------------------

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from paddock import schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "paddock.limits.toml")
CONTROLLER_LIMITS = os.path.join(ROOT, "signoff", "ss_ctrl.limits.toml")

# ---------------------------------------------------------------- table grid
SLEWS_NS = (0.01, 0.04, 0.1, 0.3, 1.0)
LOADS_PF = (0.0005, 0.002, 0.01, 0.025, 0.06)
PROBE = (2, 2)                      # slew and load index of the side-state probe, 0.1 ns and 10 fF

# ---------------------------------------------------------------- thresholds and driver
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
START_NS = 0.2
SETTLE_NS = 5.0
STEP_PS = 5
GMIN = "1e-15"

TAG = "paddock"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^%s (\w+)((?: \S+)*)\s*$" % TAG)
TROUBLE = re.compile(r"error|failed|too small|abort|singular|no such|not found", re.IGNORECASE)

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
set num_threads=1
"""


class CharError(Exception):
    pass


# ---------------------------------------------------------------- corners and cells
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def supply(self, name):
        """Voltage of a supply port by its name."""
        if name in ("VPWR", "VPB"):
            return self.vdd
        if name in ("VGND", "VNB"):
            return 0.0
        key = name.lower()
        if key not in self.params:
            raise CharError("corner %s has no parameter %s for supply %s" % (self.name, key, name))
        return float(self.params[key])


def corners(paths=(LIMITS, CONTROLLER_LIMITS)):
    """Corners of every limits file by name. A name given twice must mean the same corner."""
    if isinstance(paths, str):
        paths = (paths,)
    found, origin = {}, {}
    for path in paths:
        label = os.path.relpath(path, ROOT)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharError("%s can't be read (%s)" % (label, error))
        for item in data.get("corner", []):
            try:
                corner = Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]),
                                dict(item.get("params", {})))
            except (KeyError, TypeError, ValueError) as error:
                raise CharError("%s has a corner without a usable %s" % (label, error))
            if corner.name in found and found[corner.name] != corner:
                raise CharError("corner %s differs between %s and %s" % (corner.name, origin[corner.name], label))
            found.setdefault(corner.name, corner)
            origin.setdefault(corner.name, label)
    return found


def evaluate(function, state):
    """Value of a Liberty function (! & | ^ and parentheses) for pin values 0 or 1."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S", function)
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else None

    def take():
        token = peek()
        position[0] += 1
        return token

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharError("function %s has an unclosed parenthesis" % function)
            return value
        if token in ("0", "1"):
            return int(token)
        if token in state:
            return int(bool(state[token]))
        raise CharError("function %s holds %r, which is not an input or operator" % (function, token))

    def both():
        value = unary()
        while peek() == "&":
            take()
            value &= unary()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    value = either()
    if peek() is not None:
        raise CharError("function %s has %r left over" % (function, peek()))
    return value


@dataclass
class Arc:
    pin: str
    output: str
    sense: str                      # positive_unate or negative_unate
    states: list                    # side states that let the pin move the output


@dataclass
class CellPlan:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    levels: dict
    supplies: list
    arcs: list

    def level(self, pin, corner):
        return corner.supply(self.levels.get(pin, "VPWR"))

    def states(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]


def plan(cell_class, netlist_ports):
    """Arcs, side states and supplies of a cell class."""
    inputs = [pin for pin, direction in cell_class.PINS.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in cell_class.PINS.items() if direction == "OUTPUT"]
    for pin in inputs + outputs:
        if pin not in netlist_ports:
            raise CharError("%s: pin %s is not a port of its netlist" % (cell_class.NAME, pin))
    supplies = [port for port in netlist_ports if port not in inputs + outputs]
    arcs = []
    for output in outputs:
        function = cell_class.FUNCTIONS.get(output)
        if not function:
            raise CharError("%s: output %s has no function" % (cell_class.NAME, output))
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states, senses = [], set()
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = evaluate(function, dict(side, **{pin: 0}))
                high = evaluate(function, dict(side, **{pin: 1}))
                if low != high:
                    states.append(side)
                    senses.add("positive_unate" if high > low else "negative_unate")
            if len(senses) > 1:
                raise CharError("%s: %s to %s is not unate" % (cell_class.NAME, pin, output))
            if states:
                arcs.append(Arc(pin, output, senses.pop(), states))
    return CellPlan(cell_class.NAME, list(netlist_ports), inputs, outputs, dict(cell_class.FUNCTIONS),
                    dict(cell_class.LEVELS), supplies, arcs)


# ---------------------------------------------------------------- deck
def ramp_ns(slew):
    """Full-swing time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(slew):
    """Times of a pulse that rises, settles, falls and settles."""
    ramp = ramp_ns(slew)
    rise = START_NS
    fall = rise + ramp + SETTLE_NS
    stop = fall + ramp + SETTLE_NS
    return rise, fall, stop


def source(pin):
    return "v_%s" % pin.lower()


def pulse(level, slew):
    rise, fall, stop = window(slew)
    ramp = ramp_ns(slew)
    width = fall - rise - ramp
    return "[ 0 %.6g %.6gn %.6gn %.6gn %.6gn %.6gn ]" % (level, rise, ramp, ramp, width, 2 * stop)


def set_state(cell, corner, state, lines):
    for pin, value in sorted(state.items()):
        level = cell.level(pin, corner) * value
        lines.append("alter @%s[pulse] = [ %.6g %.6g 0 1p 1p 1 100 ]" % (source(pin), level, level))


def supply_energy(cell, corner, name, start, stop, lines):
    """Adds meas lines giving the energy that the supplies deliver between two times."""
    terms = []
    for index, port in enumerate(cell.supplies):
        volts = corner.supply(port)
        if volts == 0 or port in ("VPB", "VNB"):
            continue
        charge = "%s_q%d" % (name, index)
        lines.append("meas tran %s integ i(%s) from=%.6gn to=%.6gn" % (charge, source(port), start, stop))
        terms.append("(-%.6g * %s)" % (volts, charge))
    lines.append("let %s = %s" % (name, " + ".join(terms) if terms else "0"))


def leak_current(cell, corner, name, lines):
    """Adds lines giving the supplies' power at the end of a transient."""
    terms = []
    for port in cell.supplies:
        volts = corner.supply(port)
        if volts == 0 or port in ("VPB", "VNB"):
            continue
        terms.append("(-%.6g * i(%s)[length(time) - 1])" % (volts, source(port)))
    lines.append("let %s = %s" % (name, " + ".join(terms) if terms else "0"))


def transient(cell, corner, arc, slew, load, tag, index, lines, state="0"):
    """One pulse on the arc's pin, with delay, slew and energy of both output edges."""
    rise, fall, stop = window(slew)
    vin = cell.level(arc.pin, corner)
    vout = corner.vdd
    out_first = "rise" if arc.sense == "positive_unate" else "fall"
    out_second = "fall" if out_first == "rise" else "rise"
    lines.append("alter @%s[pulse] = %s" % (source(arc.pin), pulse(vin, slew)))
    lines.append("alter c_load c = %.6gp" % load)
    lines.append("tran %dp %.6gn 0 %dp" % (STEP_PS, stop, STEP_PS))
    for edge, trig_edge, out_edge in (("first", "rise", out_first), ("second", "fall", out_second)):
        lines.append("meas tran d_%s trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1"
                     % (edge, arc.pin.lower(), DELAY_SHARE * vin, trig_edge, arc.output.lower(),
                        DELAY_SHARE * vout, out_edge))
        low, high = SLEW_LOW * vout, SLEW_HIGH * vout
        first, second = (low, high) if out_edge == "rise" else (high, low)
        lines.append("meas tran s_%s trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1"
                     % (edge, arc.output.lower(), first, out_edge, arc.output.lower(), second, out_edge))
    supply_energy(cell, corner, "e_first", rise, fall, lines)
    supply_energy(cell, corner, "e_second", fall, stop, lines)
    leak_current(cell, corner, "p_end", lines)
    lines.append("meas tran q_first integ i(%s) from=%.6gn to=%.6gn" % (source(arc.pin), rise, fall))
    lines.append("meas tran q_second integ i(%s) from=%.6gn to=%.6gn" % (source(arc.pin), fall, stop))
    lines.append('echo "%s %s %d %s %s $&d_first $&s_first $&d_second $&s_second $&e_first $&e_second $&p_end '
                 '$&q_first $&q_second"' % (TAG, tag, index, state, out_first))

    # The delays cross into the const plot through shell variables, because
    # vectors of a tran plot are out of sight there.
    lines += ['set delay_first = "$&d_first"', 'set delay_second = "$&d_second"', "destroy all", "setplot const"]


def input_energy(cell, corner, pin, state, slew, tag, index, lines):
    """A pulse on an input whose side state keeps every output still."""
    rise, fall, stop = window(slew)
    vin = cell.level(pin, corner)
    lines.append("alter @%s[pulse] = %s" % (source(pin), pulse(vin, slew)))
    lines.append("alter c_load c = %.6gp" % LOADS_PF[0])
    lines.append("tran %dp %.6gn 0 %dp" % (STEP_PS, stop, STEP_PS))
    supply_energy(cell, corner, "e_first", rise, fall, lines)
    supply_energy(cell, corner, "e_second", fall, stop, lines)
    leak_current(cell, corner, "p_end", lines)
    lines.append("meas tran q_in_rise integ i(%s) from=%.6gn to=%.6gn" % (source(pin), rise, fall))
    lines.append("meas tran q_in_fall integ i(%s) from=%.6gn to=%.6gn" % (source(pin), fall, stop))
    lines.append('echo "%s %s %d $&e_first $&e_second $&p_end $&q_in_rise $&q_in_fall"' % (TAG, tag, index))
    lines += ["destroy all"]


def deck(cell, corner, models, netlist):
    """The whole ngspice run of one cell at one corner, as text."""
    lines = ["* %s at %s, characterised by paddock.char" % (cell.name, corner.name),
             '.lib "%s" %s' % (models, corner.process),
             '.include "%s"' % netlist,
             ".temp %g" % corner.temp,
             ".option gmin=%s" % GMIN,
             ""]
    for port in cell.ports:
        if port in cell.supplies:
            lines.append("%s %s 0 DC %.6g" % (source(port), port.lower(), corner.supply(port)))
        elif port in cell.inputs:
            lines.append("%s %s 0 PULSE(0 0 0 1p 1p 1 100)" % (source(port), port.lower()))
    for output in cell.outputs:
        lines.append("c_load %s 0 %gp" % (output.lower(), LOADS_PF[0]))
    lines.append("x_dut %s %s" % (" ".join(port.lower() for port in cell.ports), cell.name))
    lines += ["", ".control", "set num_threads=1"]

    # leakage in every input state
    for index, state in enumerate(cell.states()):
        set_state(cell, corner, state, lines)
        lines.append("op")
        # Every source counts, the inputs' drivers and the wells included.
        terms = ["(-%.6g * i(%s))" % (corner.supply(port), source(port)) for port in cell.supplies
                 if corner.supply(port) != 0]
        terms += ["(-%.6g * i(%s))" % (cell.level(pin, corner) * value, source(pin))
                  for pin, value in sorted(state.items()) if value]
        lines.append("let leak = %s" % " + ".join(terms))
        lines.append('echo "%s leak %d $&leak"' % (TAG, index))
        lines.append("destroy all")

    # side-state probes, then the slowest state's sweep
    for number, arc in enumerate(cell.arcs):
        count = len(arc.states)
        lines.append("let probe_first = vector(%d)" % count)
        lines.append("let probe_second = vector(%d)" % count)
        for index, state in enumerate(arc.states):
            set_state(cell, corner, state, lines)
            transient(cell, corner, arc, SLEWS_NS[PROBE[0]], LOADS_PF[PROBE[1]], "probe%d" % number, index, lines,
                      str(index))
            lines.append("let probe_first[%d] = $delay_first" % index)
            lines.append("let probe_second[%d] = $delay_second" % index)
        lines += ["let best_first = 0", "let best_second = 0"]
        for index in range(1, count):
            for edge in ("first", "second"):
                lines += ["if probe_%s[%d] gt probe_%s[best_%s]" % (edge, index, edge, edge),
                          "  let best_%s = %d" % (edge, index), "end"]
        for edge in ("first", "second"):
            condition = "1" if edge == "first" else "best_second ne best_first"
            lines.append("if %s" % condition)
            for index, state in enumerate(arc.states):
                lines.append("  if best_%s eq %d" % (edge, index))
                set_state(cell, corner, state, lines)
                lines.append("  end")
            lines.append('  set chosen = "$&best_%s"' % edge)
            for i, slew in enumerate(SLEWS_NS):
                for j, load in enumerate(LOADS_PF):
                    transient(cell, corner, arc, slew, load, "sweep%d_%s" % (number, edge),
                              i * len(LOADS_PF) + j, lines, "$chosen")
            lines.append("end")

    # pin capacitance and input energy
    for pin in cell.inputs:
        quiet = quiet_state(cell, pin)
        if quiet is None:
            continue
        set_state(cell, corner, quiet, lines)
        for i, slew in enumerate(SLEWS_NS):
            input_energy(cell, corner, pin, quiet, slew, "input_%s" % pin, i, lines)

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def quiet_state(cell, pin):
    """A side state in which a pulse on pin leaves every output still, or None."""
    others = [name for name in cell.inputs if name != pin]
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if all(evaluate(cell.functions[output], dict(side, **{pin: 0}))
               == evaluate(cell.functions[output], dict(side, **{pin: 1})) for output in cell.outputs):
            return side
    return None


# ---------------------------------------------------------------- run
def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise CharError("no kit models at %s" % path)
    return path


def run(cell, corner, netlist, folder):
    """Writes the deck into folder, runs ngspice with one thread and returns its output."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.abspath(os.path.join(folder, "%s.sp" % cell.name))
    with open(path, "w") as handle:
        handle.write(deck(cell, corner, models_path(), os.path.abspath(netlist)))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise CharError("ngspice cannot be started: %s" % error)
    with open(os.path.join(folder, "%s.log" % cell.name), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharError("ngspice exited with %d, see %s" % (done.returncode, os.path.join(folder, cell.name + ".log")))
    return done.stdout, done.stderr


# ---------------------------------------------------------------- parse
def numbers(fields, count, line):
    if len(fields) != count:
        raise CharError("a result line has %d fields, not %d: %s" % (len(fields), count, line))
    values = []
    for text in fields:
        if not re.fullmatch(NUMBER, text):
            raise CharError("a result is not a number (%s): %s" % (text, line))
        value = float(text)
        if not math.isfinite(value):
            raise CharError("a result is not finite: %s" % line)
        values.append(value)
    return values


def parse(stdout, stderr=""):
    """Result lines of a run, by kind, in order. Raises CharError on any sign of trouble."""
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line) and not line.startswith(TAG + " "):
            raise CharError("ngspice reported: %s" % line.strip())
    found = {}
    for line in stdout.splitlines():
        line = line.strip().strip('"')
        match = LINE.match(line)
        if not match:
            continue
        found.setdefault(match.group(1), []).append((line, match.group(2).split()))
    return found


def slowest(delays):
    """Index of the largest delay, the first on a tie."""
    if not delays:
        raise CharError("no side state was probed")
    return max(range(len(delays)), key=lambda index: (delays[index], -index))


def results(cell, corner, stdout, stderr=""):
    """Tables, capacitances, energies and leakage of one run."""
    found = parse(stdout, stderr)
    states = cell.states()
    leak = {}
    for line, fields in found.get("leak", []):
        index, value = numbers(fields, 2, line)
        leak[int(index)] = value
    if sorted(leak) != list(range(len(states))):
        raise CharError("%s: leakage of %d states, not %d" % (cell.name, len(leak), len(states)))

    out = {"cell": cell.name, "corner": corner.name, "ports": cell.ports, "inputs_order": cell.inputs,
           "outputs_order": cell.outputs, "leakage": [], "arcs": [], "inputs": {}, "capacitance": {}}
    for index, state in enumerate(states):
        if leak[index] <= 0:
            raise CharError("%s: leakage %g W in state %s is not positive" % (cell.name, leak[index], state))
        out["leakage"].append({"state": state, "watts": leak[index]})

    size = len(SLEWS_NS) * len(LOADS_PF)
    for number, arc in enumerate(cell.arcs):
        probes = [numbers(fields[3:], 9, line) for line, fields in found.get("probe%d" % number, [])]
        if len(probes) != len(arc.states):
            raise CharError("%s: %d probes of %s to %s, not %d" % (cell.name, len(probes), arc.pin, arc.output,
                                                                    len(arc.states)))
        picks = {"first": slowest([row[0] for row in probes]), "second": slowest([row[2] for row in probes])}
        sweeps = {}
        for edge in ("first", "second"):
            rows = found.get("sweep%d_%s" % (number, edge), [])
            if edge == "second" and not rows and picks["second"] == picks["first"]:
                continue
            if len(rows) != size:
                raise CharError("%s: %d sweep points of %s to %s (%s edge), not %d"
                                % (cell.name, len(rows), arc.pin, arc.output, edge, size))
            grid = [[None] * len(LOADS_PF) for _ in SLEWS_NS]
            for line, fields in rows:
                if len(fields) != 12:
                    raise CharError("a sweep line has %d fields, not 12: %s" % (len(fields), line))
                if not fields[0].isdigit() or not fields[1].isdigit() or int(fields[0]) >= size:
                    raise CharError("a sweep line has no point or state index: %s" % line)
                index, state = int(fields[0]), int(fields[1])
                if grid[index // len(LOADS_PF)][index % len(LOADS_PF)] is not None:
                    raise CharError("sweep point %d of %s comes twice: %s" % (index, arc.pin, line))
                if state != picks[edge]:
                    raise CharError("%s: the %s edge of %s was swept in state %d, but state %d is the slowest"
                                    % (cell.name, edge, arc.pin, state, picks[edge]))
                grid[index // len(LOADS_PF)][index % len(LOADS_PF)] = numbers(fields[3:], 9, line)
            sweeps[edge] = grid
        first = sweeps["first"]
        second = sweeps.get("second", first)
        out["arcs"].append(arc_tables(cell, corner, arc, first, second, picks))

    for pin in cell.inputs:
        tables = [item for item in out["arcs"] if item["pin"] == pin]
        if not tables:
            raise CharError("%s: input %s moves no output" % (cell.name, pin))
        vin = cell.level(pin, corner)
        charge = tables[0]["charge"]
        rise, fall = -charge[0] / vin * 1e12, charge[1] / vin * 1e12
        if rise <= 0 or fall <= 0:
            raise CharError("%s: pin %s draws no charge (%g, %g pF)" % (cell.name, pin, rise, fall))
        out["capacitance"][pin] = {"rise": rise, "fall": fall}

        rows = found.get("input_%s" % pin, [])
        if quiet_state(cell, pin) is None:
            if rows:
                raise CharError("%s: input energy of %s, which has no quiet state" % (cell.name, pin))
            continue
        if len(rows) != len(SLEWS_NS):
            raise CharError("%s: %d input points of %s, not %d" % (cell.name, len(rows), pin, len(SLEWS_NS)))
        out["inputs"][pin] = [numbers(fields, 6, line)[1:] for line, fields in rows]
    return out


def arc_tables(cell, corner, arc, first, second, picks):
    """Liberty tables of one arc from the sweeps of its two input edges."""
    vdd = corner.vdd
    out_first = "rise" if arc.sense == "positive_unate" else "fall"
    tables = {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
              "states": [arc.states[picks["first"]], arc.states[picks["second"]]],
              "charge": [first[PROBE[0]][0][7], second[PROBE[0]][0][8]]}
    for grid, delay, slew, energy, input_edge in ((first, 0, 1, 4, "first"), (second, 2, 3, 5, "second")):
        output_edge = out_first if input_edge == "first" else ("fall" if out_first == "rise" else "rise")
        delays, slews, energies = [], [], []
        for i, slew_ns in enumerate(SLEWS_NS):
            rise, fall, stop = window(slew_ns)
            span = (fall - rise) if input_edge == "first" else (stop - fall)
            row_d, row_s, row_e = [], [], []
            for j, load in enumerate(LOADS_PF):
                point = grid[i][j]
                # A slow input edge can move the output before its own 50 %
                # point, but never before it starts.
                if point[slew] <= 0:
                    raise CharError("%s: %s to %s has a slew that is not positive at slew %g ns, load %g pF"
                                    % (cell.name, arc.pin, arc.output, slew_ns, load))
                if point[delay] * 1e9 <= -DELAY_SHARE * ramp_ns(slew_ns):
                    raise CharError("%s: %s to %s moves before its input at slew %g ns, load %g pF"
                                    % (cell.name, arc.pin, arc.output, slew_ns, load))
                internal = point[energy] - point[6] * span * 1e-9
                if output_edge == "rise":
                    internal -= load * 1e-12 * vdd * vdd
                row_d.append(point[delay] * 1e9)
                row_s.append(point[slew] * 1e9)
                row_e.append(internal * 1e12)
            delays.append(row_d)
            slews.append(row_s)
            energies.append(row_e)
        tables["cell_" + output_edge] = delays
        tables[output_edge + "_transition"] = slews
        tables[output_edge + "_power"] = energies
    return tables


# ---------------------------------------------------------------- command line
def netlist_ports(path, name):
    """Ports of a subcircuit, read over its + continuation lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CharError("netlist %s can't be read (%s)" % (path, error.strerror))
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words[2:]
    raise CharError("%s holds no subcircuit %s" % (path, name))


def describe(name):
    """The cell class that plan() reads, for a platform gate or one of our cells."""
    from paddock import platform_cells
    if name in platform_cells.CELLS:
        return platform_cells.CELLS[name]
    from paddock.build import cell_class
    return cell_class(name)


def characterise(name, corner_name, netlist, folder):
    table = corners()
    if corner_name not in table:
        raise CharError("no corner %s in %s or %s" % (corner_name, os.path.relpath(LIMITS, ROOT),
                                                        os.path.relpath(CONTROLLER_LIMITS, ROOT)))
    corner = table[corner_name]
    cell = plan(describe(name), netlist_ports(netlist, name))
    stdout, stderr = run(cell, corner, netlist, folder)
    return results(cell, corner, stdout, stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterises one cell at one corner with ngspice.")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    folder = os.path.splitext(args.out)[0]
    if os.path.exists(args.out):
        os.remove(args.out)
    start = time.monotonic()
    try:
        found = characterise(args.cell, args.corner, args.netlist, folder)
    except CharError as error:
        print("char: %s: %s" % (args.cell, error), file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        json.dump(found, handle, indent=1, sort_keys=True)
    print("char: %s at %s in %.0f s" % (args.cell, args.corner, time.monotonic() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
