# ---------------------------------------------------------------------------
# paths.py   path delays summed from Liberty tables
# ---------------------------------------------------------------------------

import argparse
import itertools
import re
import sys
from dataclasses import dataclass

from paddock import char
from paddock.libread import Library, LibertyError, check_units, table

SENSES = {"positive_unate", "negative_unate"}


@dataclass
class Stage:
    cell: str
    pin: str
    output: str = "X"
    extra_pf: float = 0.0           # load beyond the next stage's pin, such as a port's


@dataclass
class Step:
    cell: str
    pin: str
    edge: str                       # of the stage's output
    load_pf: float
    slew_ns: float                  # at the stage's input
    delay_ns: float
    out_slew_ns: float


def read(paths, kinds=("time", "capacitance")):
    """Libraries of the files, each refused unless its units of the given kinds are ours."""
    libraries = []
    for path in paths:
        try:
            with open(path) as handle:
                library = Library(handle.read(), path)
        except OSError as error:
            raise LibertyError("%s can't be read (%s)" % (path, error.strerror))
        check_units(library, kinds)
        libraries.append(library)
    return libraries


def find(libraries, cell):
    """The one library that holds a cell, and the cell's group."""
    holders = [library for library in libraries
               if ('cell ("%s")' % cell) in library.text or ("cell (%s)" % cell) in library.text]
    if not holders:
        raise LibertyError("no Liberty given holds cell %s" % cell)
    if len(holders) > 1:
        raise LibertyError("cell %s is in more than one Liberty given: %s"
                           % (cell, ", ".join(library.label for library in holders)))
    return holders[0], holders[0].cell(cell)


def capacitance(libraries, cell, pin):
    """An input pin's capacitance in pF, the larger of its rise and fall values."""
    _, group = find(libraries, cell)
    pins = group.children("pin", pin)
    if len(pins) != 1:
        raise LibertyError("cell %s has no input pin %s" % (cell, pin))
    values = [pins[0].number(name) for name in ("rise_capacitance", "fall_capacitance")
              if pins[0].values(name)]
    if not values:
        values = [pins[0].number("capacitance")]
    return max(values)


def may_hold(when, tied, where):
    """Whether a timing group's when can hold with the tied pins at their levels."""
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", when)) - set(tied))
    try:
        return any(char.evaluate(when, dict(tied, **dict(zip(names, values))))
                   for values in itertools.product((0, 1), repeat=len(names)))
    except (char.CharError, SyntaxError) as error:
        raise LibertyError("%s can't evaluate when %s (%s)" % (where, when, error))


def timing_group(output, pin, where, tied=None):
    """The one timing group of an output pin from pin, and whether a when picked it.

    Where every group from pin holds a when, as for a cell with a group per
    side state, the one that can hold with the tied pins at their levels is
    taken."""
    timings = [timing for timing in output.children("timing") if timing.simple("related_pin") == pin]
    conditional = len(timings) > 1 and all(timing.values("when") for timing in timings)
    if conditional:
        timings = [timing for timing in timings if may_hold(timing.simple("when"), tied or {}, where)]
    if len(timings) != 1:
        raise LibertyError("%s has %d arcs from %s to %s, not one" % (where, len(timings), pin, output.args[0]))
    return timings[0], conditional


def arc(libraries, cell, pin, output):
    """Sense and delay and transition tables of one arc."""
    library, group = find(libraries, cell)
    outputs = group.children("pin", output)
    if len(outputs) != 1:
        raise LibertyError("cell %s has no output pin %s" % (cell, output))
    timing, _ = timing_group(outputs[0], pin, "cell %s" % cell)
    sense = timing.simple("timing_sense")
    if sense not in SENSES:
        raise LibertyError("cell %s arc %s to %s has sense %s" % (cell, pin, output, sense))
    where = "%s %s to %s" % (cell, pin, output)
    tables = {kind: table(library, timing.child(kind), "%s %s" % (where, kind))
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return sense, tables


def path(libraries, stages, edge, slew_ns, load_pf):
    """Steps of a path whose first input moves on edge with slew_ns, the last output driving load_pf."""
    if edge not in ("rise", "fall"):
        raise LibertyError("an edge is rise or fall, not %s" % edge)
    if not stages:
        raise LibertyError("a path needs a stage")
    steps = []
    for index, stage in enumerate(stages):
        if index + 1 < len(stages):
            following = stages[index + 1]
            load = capacitance(libraries, following.cell, following.pin) + stage.extra_pf
        else:
            load = load_pf + stage.extra_pf
        sense, tables = arc(libraries, stage.cell, stage.pin, stage.output)
        out_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        delay = tables["cell_" + out_edge].at(slew_ns, load)
        out_slew = tables[out_edge + "_transition"].at(slew_ns, load)
        steps.append(Step(stage.cell, stage.pin, out_edge, load, slew_ns, delay, out_slew))
        edge, slew_ns = out_edge, out_slew
    return steps


def total(steps):
    return sum(step.delay_ns for step in steps)


def parse_stage(text):
    """CELL:PIN or CELL:PIN>OUTPUT, with +PF for a load beyond the next pin."""
    extra = 0.0
    if "+" in text:
        text, added = text.split("+", 1)
        extra = float(added)
    if ":" not in text:
        raise LibertyError("a stage is CELL:PIN[>OUTPUT][+PF], not %s" % text)
    cell, rest = text.split(":", 1)
    pin, output = rest.split(">", 1) if ">" in rest else (rest, "X")
    return Stage(cell, pin, output, extra)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sums a path's delays from Liberty tables.")
    parser.add_argument("--lib", action="append", required=True)
    parser.add_argument("--edge", required=True, choices=("rise", "fall"))
    parser.add_argument("--slew", type=float, required=True, help="ns at the first input")
    parser.add_argument("--load", type=float, required=True, help="pF on the last output")
    parser.add_argument("stages", nargs="+", help="CELL:PIN[>OUTPUT][+PF]")
    args = parser.parse_args(argv)
    try:
        steps = path(read(args.lib), [parse_stage(text) for text in args.stages], args.edge, args.slew, args.load)
    except (LibertyError, ValueError) as error:
        print("paths: %s" % error, file=sys.stderr)
        return 1
    for step in steps:
        print("%-24s %-6s %-4s load %.4f pF  slew in %.4f ns  delay %.4f ns" % (
            step.cell, step.pin, step.edge, step.load_pf, step.slew_ns, step.delay_ns))
    print("total %.4f ns" % total(steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
