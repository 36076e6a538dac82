# ---------------------------------------------------------------------------
# lsh_floor.py   lowest VDDL at which lsh_1 switches both ways
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys


# ---------------------------------------------------------------- settings
BOTTOM_MV   = 300
GRID_MV     = 10
LOAD        = "10f"
RISE_NS     = 1.0
EDGE_NS     = 0.1
WIDTH_NS    = 9.9
FALL_NS     = RISE_NS + EDGE_NS + WIDTH_NS
SETTLE_NS   = 5.0
STOP_NS     = FALL_NS + SETTLE_NS + 1.0
HIGH_SHARE  = 0.9
LOW_SHARE   = 0.1
APPLIED_MV  = 1.0
TAG         = "lsh_floor"

# Written as .spiceinit beside the deck, so that the kit's models are parsed
# exactly as in signoff's own decks.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
set num_threads=1
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(r"^%s point (%s(?: %s){7})\s*$" % (TAG, NUMBER, NUMBER))
DONE = re.compile(r"^%s done((?: %s)*)\s*$" % (TAG, NUMBER))
TROUBLE = re.compile(r"error|failed|too small|abort|singular|no such", re.IGNORECASE)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- environment
def number(environ, name):
    text = environ.get(name, "").strip()
    if not text:
        raise BenchError("%s is not set" % name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError("%s is not a number: %r" % (name, text))
    if not math.isfinite(value) or value <= 0:
        raise BenchError("%s must be a positive voltage, not %r" % (name, text))
    return value


def readable(environ, name):
    path = environ.get(name, "").strip()
    if not path:
        raise BenchError("%s is not set" % name)
    try:
        with open(path) as handle:
            return path, handle.read()
    except OSError as error:
        raise BenchError("%s cannot be read: %s" % (name, error))


def setting(environ):
    folder = environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise BenchError("SIGNOFF_DIR is not a folder: %s" % folder)

    header, _ = readable(environ, "SIGNOFF_HEADER")
    netlist, text = readable(environ, "SIGNOFF_NETLIST")
    if not re.search(r"^\s*\.subckt\s+lsh_1\s", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("SIGNOFF_NETLIST holds no subcircuit lsh_1: %s" % netlist)

    vdd = number(environ, "SIGNOFF_VDD")
    top_mv = int(round(1000 * number(environ, "SIGNOFF_VDDL")))
    if top_mv <= BOTTOM_MV + GRID_MV:
        raise BenchError("SIGNOFF_VDDL of %.3f V leaves no range above %.2f V" % (top_mv / 1000, BOTTOM_MV / 1000))

    return {"dir": folder, "header": header, "netlist": netlist, "vdd": vdd, "top_mv": top_mv}


# ---------------------------------------------------------------- sweep plan
def below(mv):
    return GRID_MV * (math.ceil(mv / GRID_MV) - 1)


# A corner's VDDL off the 10 mV grid is simulated as given, and the steps
# under it are taken on the grid.
def levels(top_mv):
    sweep = [top_mv]
    while sweep[-1] > BOTTOM_MV:
        sweep.append(below(sweep[-1]))
    return sweep


# ---------------------------------------------------------------- deck
def ns(value):
    return "%gn" % value


def deck(bench, control):
    vddl = bench["top_mv"] / 1000
    pulse = "PULSE(0 %g %s %s %s %s 100n)" % (vddl, ns(RISE_NS), ns(EDGE_NS), ns(EDGE_NS), ns(WIDTH_NS))
    lines = [
        "* lsh_floor   VDDL floor of lsh_1",
        '.include "%s"' % bench["header"],
        '.include "%s"' % bench["netlist"],
        "",
        "Vvpwr vpwr 0 DC %g" % bench["vdd"],
        "Vvddl vddl 0 DC %g" % vddl,
        "Va    a    0 %s" % pulse,
        "Xdut  a vddl 0 0 vpwr vpwr x lsh_1",
        "Cload x    0 %s" % LOAD,
        "",
        ".control",
        "set num_threads=1",
        "save v(x) v(a) v(vddl)",
    ]
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def point(bench, indent):
    """Simulates VDDL = mv millivolts and leaves its verdict in passed."""
    high = HIGH_SHARE * bench["vdd"]
    low = LOW_SHARE * bench["vdd"]
    pulse = "[ 0 $&volts %s %s %s %s 100n ]" % (ns(RISE_NS), ns(EDGE_NS), ns(EDGE_NS), ns(WIDTH_NS))
    body = [
        "let volts = mv / 1000",
        "alter vvddl dc = $&volts",
        "alter @va[pulse] = %s" % pulse,
        "tran 5p %s 0 50p" % ns(STOP_NS),
        "meas tran vddl_on find v(vddl) at=%s" % ns(RISE_NS + SETTLE_NS),
        "meas tran a_high find v(a) at=%s" % ns(RISE_NS + SETTLE_NS),
        "meas tran x_start find v(x) at=%s" % ns(RISE_NS),
        "meas tran x_rise find v(x) at=%s" % ns(RISE_NS + SETTLE_NS),
        "meas tran x_fall find v(x) at=%s" % ns(FALL_NS + SETTLE_NS),
        "let t_end = time[length(time) - 1]",

        # X must also be low just before A rises, because a latch that the
        # operating point leaves high would otherwise pass the rise unswitched.
        "let ok = (x_start lt %.6g) * (x_rise gt %.6g) * (x_fall lt %.6g)" % (low, high, low),
        'echo "%s point $&mv $&vddl_on $&a_high $&x_start $&x_rise $&x_fall $&t_end $&ok"' % TAG,

        # The verdict crosses into the const plot through a shell variable,
        # because vectors made in a tran plot are out of sight there.
        'set verdict = "$&ok"',
        "setplot const",
        "destroy all",
        "let passed = $verdict",
    ]
    return [indent + line if line else "" for line in body]


# The sweep stops at the first failing step, because near the floor the
# response is not monotonic and a passing step under a failing one is no floor.
def sweep_control(bench):
    control = ["let mv = %d" % bench["top_mv"]]
    control += point(bench, "")
    control += [
        "let steps = 1",
        "let lowest = passed * mv",
        "let going = passed",
        "",
        "repeat %d" % (len(levels(bench["top_mv"])) - 1),
        "  if going",
        "    let mv = %d * (ceil(mv / %d) - 1)" % (GRID_MV, GRID_MV),
    ]
    control += point(bench, "    ")
    control += [
        "    let steps = steps + 1",
        "    if passed",
        "      let lowest = mv",
        "    else",
        "      let going = 0",
        "    end",
        "  end",
        "end",
        'echo "%s done $&steps $&lowest $&mv $&passed"' % TAG,
    ]
    return control


# ---------------------------------------------------------------- ngspice
def simulate(bench, name, control):
    path = os.path.join(bench["dir"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(bench, control))
    with open(os.path.join(bench["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    environ = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", path], cwd=bench["dir"], env=environ,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise BenchError("ngspice cannot be started: %s" % error)
    with open(os.path.join(bench["dir"], name + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)

    if run.returncode != 0:
        raise BenchError("ngspice exited with %d, see %s.log" % (run.returncode, name))
    return run.stdout, run.stderr


# ---------------------------------------------------------------- output
def parse(stdout, stderr):
    for line in (stdout + "\n" + stderr).splitlines():
        if TROUBLE.search(line):
            raise BenchError("ngspice reported: %s" % line.strip())

    points = []
    done = None
    for line in stdout.splitlines():
        if not line.startswith(TAG + " "):
            continue
        matched = POINT.match(line)
        if matched:
            if done is not None:
                raise BenchError("a point follows the end of the sweep: %s" % line)
            values = [float(text) for text in matched.group(1).split()]
            points.append(dict(zip(("mv", "vddl", "a_high", "start", "rise", "fall", "end", "ok"), values)))
            continue
        matched = DONE.match(line)
        if matched and done is None:
            done = [float(text) for text in matched.group(1).split()]
            continue
        raise BenchError("unreadable ngspice line: %s" % line)

    if done is None:
        raise BenchError("ngspice never reached the end of the sweep")
    return points, done


def judge(bench, sample, mv):
    if abs(sample["mv"] - mv) > 0.5:
        raise BenchError("ngspice simulated %g mV where %d mV was due" % (sample["mv"], mv))
    for name in ("vddl", "a_high"):
        if abs(1000 * sample[name] - mv) > APPLIED_MV:
            raise BenchError("%s was %.4f V at the %d mV point" % (name, sample[name], mv))
    if abs(sample["end"] - STOP_NS * 1e-9) > 1e-12:
        raise BenchError("the transient at %d mV stopped at %g s" % (mv, sample["end"]))

    high = HIGH_SHARE * bench["vdd"]
    low = LOW_SHARE * bench["vdd"]
    passed = sample["start"] < low and sample["rise"] > high and sample["fall"] < low
    if sample["ok"] not in (0.0, 1.0) or bool(sample["ok"]) != passed:
        raise BenchError("undecided at %d mV: ngspice says %g, X was %g / %g / %g V" % (
            mv, sample["ok"], sample["start"], sample["rise"], sample["fall"]))
    return passed


def replay(bench, points, done):
    """Retraces the sweep from the printed points and returns the floor in mV."""
    queue = list(points)
    lowest = 0
    steps = 0
    for mv in levels(bench["top_mv"]):
        if not queue:
            raise BenchError("the point at %d mV is missing" % mv)
        passed = judge(bench, queue.pop(0), mv)
        steps += 1
        if not passed:
            break
        lowest = mv

    if queue:
        raise BenchError("ngspice printed %d points more than the sweep made" % len(queue))
    ended = [float(steps), float(lowest), float(mv), float(passed)]
    if done != ended:
        raise BenchError("ngspice ended on %s, the replay on %s" % (done, ended))
    if not lowest:
        raise BenchError("lsh_1 does not switch both ways at the top of the range, VDDL = %.3f V" % (bench["top_mv"] / 1000))
    if passed:
        raise BenchError("lsh_1 still switches at VDDL = %.2f V, so no floor lies in the range" % (BOTTOM_MV / 1000))
    return GRID_MV * math.ceil(lowest / GRID_MV)


# ---------------------------------------------------------------- main
def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="lsh_floor.py")
    parser.parse_args(argv)

    try:
        bench = setting(os.environ if environ is None else environ)
        points, done = parse(*simulate(bench, "lsh_floor", sweep_control(bench)))
        floor_mv = replay(bench, points, done)
        print("vddl_min_v = %.2f" % (floor_mv / 1000))
        return 0
    except BenchError as error:
        print("lsh_floor: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
