# ---------------------------------------------------------------------------
# path_ratio.py   controller delays against their Liberty path sums
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from paddock.libread import NUMBER, LibertyError      # noqa: E402
from paddock.paths import Stage, path, read, total, capacitance   # noqa: E402

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(%s)(?:\s|$)" % NUMBER, re.IGNORECASE)
PROBLEM = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", re.IGNORECASE)

# ---------------------------------------------------------------- loads in pF
SLP_LOAD     = 0.050
KO_COMB_LOAD = 0.010


class RatioError(Exception):
    pass


# ---------------------------------------------------------------- run log
def figures(text, names):
    """The named figures that a run printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        failed = PROBLEM.match(line)
        if failed and failed.group(1).lower() in names:
            raise RatioError("measure %s failed" % failed.group(1))
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found and found[name] != value:
            raise RatioError("figure %s printed twice, as %g and %g" % (name, found[name], value))
        if not math.isfinite(value) or value <= 0:
            raise RatioError("figure %s is %g, not a positive time" % (name, value))
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RatioError("the run printed no %s" % ", ".join(missing))
    return found


# ---------------------------------------------------------------- wiring
def wire_pf(text, net):
    """Extracted capacitance of a net and its pieces, coupling counted as to ground."""
    pieces = (net, net + "__")
    summed, seen = 0.0, False
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0][:1] in "cC":
            continue
        ends = [end for end in fields[1:3] if end == net or end.startswith(pieces[1])]
        if len(ends) != 1:
            continue
        try:
            farads = float(fields[3])
        except ValueError:
            raise RatioError("capacitor line %r has no value" % line.strip())
        summed += farads * 1e12
        seen = True
    if not seen:
        raise RatioError("the extracted netlist has no capacitance on net %s" % net)
    return summed


# ---------------------------------------------------------------- paths
def sleep_paths(libraries, netlist):
    """slp_in to slp(i) through slpgen_1, which also drives the SLEEP pins of the pipeline's true and false
    rail iso0_1."""
    clamps = 2 * capacitance(libraries, "iso0_1", "SLEEP")
    return {"slp%d" % index: ([Stage("slpgen_1", "A", extra_pf=clamps + wire_pf(netlist, "slp[%d]" % index))],
                              SLP_LOAD)
            for index in range(2)}


def ko_paths(libraries, netlist):
    """ko_l(i) through its lsh_1, th22s_1 and both or2_1 to ko_comb."""
    result = {}
    for index, (product_pin, sum_pin) in enumerate((("A", "A"), ("B", "B"))):
        shifted = capacitance(libraries, "sky130_fd_sc_hs__and2_1", product_pin)
        stages = [Stage("lsh_1", "A", extra_pf=shifted + wire_pf(netlist, "ko[%d]" % index)),
                  Stage("th22s_1", "B", extra_pf=wire_pf(netlist, "th22[%d]" % index)),
                  Stage("sky130_fd_sc_hs__or2_1", sum_pin, extra_pf=wire_pf(netlist, "th22_sum")),
                  Stage("sky130_fd_sc_hs__or2_1", "B", extra_pf=wire_pf(netlist, "ko_comb"))]
        result["ko%d" % index] = (stages, KO_COMB_LOAD)
    return result


BENCHES = {"sleep_fanout": sleep_paths, "ko_path": ko_paths}


def ratios(libraries, netlist, bench, measured):
    """Each path sum by edge, and the greatest ratio of measured delay to sum."""
    sums, worst = {}, None
    for label, (stages, load) in BENCHES[bench](libraries, netlist).items():
        for edge in ("rise", "fall"):
            slew = measured["slew_%s_ns" % edge]
            delay = measured["%s_%s_ns" % (label, edge)]
            summed = total(path(libraries, stages, edge, slew, load))
            if summed <= 0:
                raise RatioError("path %s %s sums to %g ns" % (label, edge, summed))
            sums["%s_%s_sum_ns" % (label, edge)] = summed
            ratio = delay / summed
            if worst is None or ratio > worst:
                worst = ratio
    return sums, worst


LABELS = {"sleep_fanout": ["slp0", "slp1"], "ko_path": ["ko0", "ko1"]}


def wanted(bench):
    names = ["slew_rise_ns", "slew_fall_ns"]
    for label in LABELS[bench]:
        names += ["%s_rise_ns" % label, "%s_fall_ns" % label]
    return names


def liberty_files(corner):
    return [os.path.join(ROOT, "views", "lib", "paddock_%s.lib" % corner),
            os.path.join(ROOT, "build", "lib", "platform_%s.lib" % corner)]


# ---------------------------------------------------------------- command
def readable(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RatioError("%s can't be read (%s)" % (path, error.strerror))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints a bench's delays over their Liberty path sums.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--log", help="default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--netlist", help="default: cells.spice in $SIGNOFF_DIR")
    parser.add_argument("--lib", action="append", help="default: the corner's Liberty of cells and gates")
    args = parser.parse_args(argv)
    try:
        log, netlist = args.log, args.netlist
        if not log or not netlist:
            folder = os.environ.get("SIGNOFF_DIR", "").strip()
            if not folder:
                raise RatioError("SIGNOFF_DIR is not set")
            log = log or os.path.join(folder, "run.log")
            netlist = netlist or os.path.join(folder, "cells.spice")
        lib = args.lib
        if not lib:
            corner = os.environ.get("SIGNOFF_CORNER", "").strip()
            if not corner:
                raise RatioError("SIGNOFF_CORNER is not set")
            lib = liberty_files(corner)
        libraries = read(lib)
        text, wiring = readable(log), readable(netlist)
        measured = figures(text, wanted(args.bench))
        sums, worst = ratios(libraries, wiring, args.bench, measured)
    except (RatioError, LibertyError, ValueError) as error:
        print("path_ratio: %s" % error, file=sys.stderr)
        return 1
    for name, value in sorted(sums.items()):
        print("%s = %.6g" % (name, value))
    print("%s_ratio = %.6g" % (args.bench, worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
