#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# char_crosscheck.py   iso0_1 leakage and pin capacitance from own decks
# ---------------------------------------------------------------------------
#
# Both decks are written here from the extracted netlist alone, so that a
# slip in paddock.char (a lost source, a wrong unit, a charge taken over the
# wrong window) shows up as a ratio far from 1.

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# ---------------------------------------------------------------- settings
CELL      = "iso0_1"
CORNER    = "tt_025C_1v80"
PROCESS   = "tt"
TEMP      = 25
VDD       = 1.8
GMIN      = "1e-15"
SLEPT     = {"A": 1, "SLEEP": 1}
PIN       = "A"
AWAKE     = {"SLEEP": 0}
LOAD_F    = 0.5e-15
AC_HZ     = 1e6
BIAS_STEP = 0.05
BOUNDS    = (0.5, 2.0)
TAG       = "crosscheck"

LIBERTY = os.path.join(ROOT, "views", "lib", "paddock_%s.lib" % CORNER)
NETLIST = os.path.join(ROOT, "build", "extracted", "%s.spice" % CELL)
FOLDER  = os.path.join(ROOT, "build", "crosscheck")

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(r"^%s (\S+) (%s)\s*$" % (TAG, NUMBER))
TROUBLE = re.compile(r"error|failed|too small|abort|singular|no such|not found", re.IGNORECASE)


class CrossCheckError(Exception):
    pass


# ---------------------------------------------------------------- Liberty lookup
def group(text, keyword, name):
    """Body of the group keyword ("name") { ... } in text."""
    pattern = r'\b%s\s*\(\s*"?%s"?\s*\)\s*\{' % (re.escape(keyword), re.escape(name))
    found = list(re.finditer(pattern, text))
    if len(found) != 1:
        raise CrossCheckError("%d groups %s (%s), not one" % (len(found), keyword, name))
    depth, index = 1, found[0].end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    if depth:
        raise CrossCheckError("group %s (%s) is not closed" % (keyword, name))
    return text[found[0].end():index - 1]


def number(body, name, where):
    found = re.findall(r"(?<![\w])%s\s*:\s*([^;]*);" % re.escape(name), body)
    if len(found) != 1:
        raise CrossCheckError("%s has %d %s attributes, not one" % (where, len(found), name))
    text = found[0].strip()
    if not re.fullmatch(NUMBER, text):
        raise CrossCheckError("%s %s is not a number: %s" % (where, name, text))
    return float(text)


def leakage_nw(text, cell, when):
    body = group(text, "cell", cell)
    values = []
    for match in re.finditer(r"\bleakage_power\s*\(\s*\)\s*\{([^{}]*)\}", body):
        state = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', match.group(1))
        if state and state.group(1).replace(" ", "") == when:
            values.append(number(match.group(1), "value", "%s leakage when %s" % (cell, when)))
    if len(values) != 1:
        raise CrossCheckError("%s has %d leakage values when %s, not one" % (cell, len(values), when))
    return values[0]


def capacitance_pf(text, cell, pin):
    body = group(group(text, "cell", cell), "pin", pin)
    where = "%s pin %s" % (cell, pin)
    return {name: number(body, name, where) for name in ("capacitance", "rise_capacitance", "fall_capacitance")}


# ---------------------------------------------------------------- comparison
def compare(ours, theirs, bounds=BOUNDS):
    """Ratio of the characteriser's value to the separate one, and whether it lies within bounds."""
    if not (math.isfinite(ours) and math.isfinite(theirs)) or ours <= 0 or theirs <= 0:
        return float("nan"), False
    ratio = ours / theirs
    return ratio, bounds[0] <= ratio <= bounds[1]


def average(points):
    """Mean of a function given at (x, y) points, by the trapezoid rule."""
    if len(points) < 2:
        raise CrossCheckError("%d bias points, too few to average" % len(points))
    area = sum((x2 - x1) * (y1 + y2) / 2 for (x1, y1), (x2, y2) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


# ---------------------------------------------------------------- decks
def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CrossCheckError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise CrossCheckError("no kit models at %s" % path)
    return path


def subckt_ports(path, cell):
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
                    return words[2:]
    except OSError as error:
        raise CrossCheckError("%s can't be read (%s)" % (path, error.strerror))
    raise CrossCheckError("%s holds no subcircuit %s" % (path, cell))


def head(title, models, netlist):
    return ["* %s" % title,
            '.lib "%s" %s' % (models, PROCESS),
            '.include "%s"' % netlist,
            ".temp %g" % TEMP,
            ".option gmin=%s" % GMIN,
            ""]


def sources(ports, inputs):
    """DC sources of every port but the output, with the inputs at the given levels."""
    levels = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
    levels.update({pin: VDD * value for pin, value in inputs.items()})
    lines = []
    for port in ports:
        if port == "X":
            continue
        if port not in levels:
            raise CrossCheckError("port %s has no level" % port)
        lines.append("v_%s %s 0 DC %g" % (port.lower(), port.lower(), levels[port]))
    return lines, levels


def leakage_deck(models, netlist, ports):
    lines = head("%s slept leakage, operating point" % CELL, models, netlist)
    driven, levels = sources(ports, SLEPT)
    lines += driven
    lines.append("x_dut %s %s" % (" ".join(port.lower() for port in ports), CELL))
    lines += ["", ".control", "op"]
    for port in ports:
        if port != "X":
            lines.append("let current_%s = i(v_%s)" % (port.lower(), port.lower()))
            lines.append('echo "%s %s $&current_%s"' % (TAG, port, port.lower()))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), {port: level for port, level in levels.items() if port in ports}


def capacitance_deck(models, netlist, ports, biases):
    lines = head("%s pin %s capacitance, small-signal" % (CELL, PIN), models, netlist)
    driven, _ = sources(ports, dict(AWAKE, **{PIN: 0}))
    lines += [line + " AC 1" if line.startswith("v_%s " % PIN.lower()) else line for line in driven]
    lines.append("c_load x 0 %g" % LOAD_F)
    lines.append("x_dut %s %s" % (" ".join(port.lower() for port in ports), CELL))
    lines += ["", ".control"]

    # The current's imaginary part is -2 pi f C for a unit drive, because
    # ngspice counts branch current into the source's positive node.
    for index, bias in enumerate(biases):
        lines += ["alter v_%s dc = %g" % (PIN.lower(), bias),
                  "ac lin 1 %g %g" % (AC_HZ, AC_HZ),
                  "let farads = -imag(i(v_%s)) / (2 * pi * %g)" % (PIN.lower(), AC_HZ),
                  'echo "%s bias%d $&farads"' % (TAG, index),
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- run
def parse(stdout, stderr, names):
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line) and not line.startswith(TAG + " "):
            raise CrossCheckError("ngspice reported: %s" % line.strip())
    found = {}
    for line in stdout.splitlines():
        if not line.startswith(TAG + " "):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise CrossCheckError("unparsed result line: %s" % line.strip())
        if match.group(1) in found:
            raise CrossCheckError("%s is given twice" % match.group(1))
        value = float(match.group(2))
        if not math.isfinite(value):
            raise CrossCheckError("%s is not finite" % match.group(1))
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossCheckError("ngspice gave no %s" % ", ".join(missing))
    return found


def simulate(deck, folder, name, names):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    except OSError as error:
        raise CrossCheckError("ngspice cannot be started: %s" % error)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossCheckError("ngspice exited with %d on %s" % (done.returncode, path))
    return parse(done.stdout, done.stderr, names)


# ---------------------------------------------------------------- report
def row(label, ours, theirs, unit):
    ratio, ok = compare(ours, theirs)
    print("  %-34s %12.5g %12.5g %s %8.4f  %s" % (label, ours, theirs, unit, ratio, "pass" if ok else "FAIL"))
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks iso0_1's slept leakage and pin A capacitance "
                                                 "against decks of its own.")
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default=FOLDER, help="folder for the decks and logs")
    args = parser.parse_args(argv)
    try:
        with open(args.liberty) as handle:
            text = handle.read()
    except OSError as error:
        print("crosscheck: %s can't be read (%s)" % (args.liberty, error.strerror), file=sys.stderr)
        return 1

    try:
        when = "&".join(("%s" if value else "!%s") % pin for pin, value in sorted(SLEPT.items()))
        liberty_leakage = leakage_nw(text, CELL, when)
        liberty_capacitance = capacitance_pf(text, CELL, PIN)
        models = kit_models()
        ports = subckt_ports(args.netlist, CELL)

        # slept leakage
        deck, levels = leakage_deck(models, args.netlist, ports)
        currents = simulate(deck, os.path.join(args.out, "leakage"), "leakage", list(levels))
        powers = {port: 0.0 - levels[port] * currents[port] for port in levels}
        op_leakage = sum(powers.values()) * 1e9

        # pin capacitance over the input's swing
        steps = int(round(VDD / BIAS_STEP))
        biases = [round(VDD * index / steps, 6) for index in range(steps + 1)]
        names = ["bias%d" % index for index in range(len(biases))]
        farads = simulate(capacitance_deck(models, args.netlist, ports, biases),
                          os.path.join(args.out, "capacitance"), "capacitance", names)
        curve = [(bias, farads[name] * 1e12) for bias, name in zip(biases, names)]
    except CrossCheckError as error:
        print("crosscheck: %s" % error, file=sys.stderr)
        return 1

    print("%s at %s, slept state %s" % (CELL, CORNER, when))
    print("  %-10s %10s %14s %14s" % ("source", "volts", "amps", "watts"))
    for port in sorted(powers):
        print("  %-10s %10g %14.5g %14.5g" % ("v_" + port.lower(), levels[port], currents[port], powers[port]))
    print()
    print("pin %s, small-signal C = -Im(I) / (2 pi f) at %g MHz, SLEEP = 0, X loaded by %g fF"
          % (PIN, AC_HZ / 1e6, LOAD_F * 1e15))
    print("  %-10s %14s" % ("bias (V)", "C (pF)"))
    for bias, value in curve:
        print("  %-10g %14.5g" % (bias, value))
    swing = average(curve)
    print()

    # The charge that paddock.char integrates over the swing is the mean of
    # this curve, Miller peak included, so the rail values alone fall short.
    print("  %-34s %12s %12s %s %8s" % ("comparison", "Liberty", "separate", "unit", "ratio"))
    ok = [row("leakage when %s" % when, liberty_leakage, op_leakage, "nW"),
          row("capacitance vs C at 0 V", liberty_capacitance["capacitance"], curve[0][1], "pF"),
          row("capacitance vs C at %g V" % VDD, liberty_capacitance["capacitance"], curve[-1][1], "pF"),
          row("rise_capacitance vs swing mean", liberty_capacitance["rise_capacitance"], swing, "pF"),
          row("fall_capacitance vs swing mean", liberty_capacitance["fall_capacitance"], swing, "pF")]
    print("bounds on the ratio: %g to %g" % BOUNDS)
    if not all(ok):
        print("crosscheck: %d of %d ratios lie outside %g to %g" % (ok.count(False), len(ok), *BOUNDS),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
