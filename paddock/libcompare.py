# ---------------------------------------------------------------------------
# libcompare.py   our platform-gate tables against the platform's Liberty
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from paddock import paths
from paddock.libread import LibertyError

# ---------------------------------------------------------------- point and tolerance
SLEW_NS = 0.1
LOAD_PF = 0.01

# Our runs are on the netlists that signoff extract writes from the
# platform's layouts, which differ from the extraction that the platform's
# own tables came from. A factor of 2 still falls well outside. The output
# slews are compared too, because and2_1's rise and fall delays are too
# close for a swap to show in them.
TOLERANCE = 0.25
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Figure:
    cell: str
    pin: str
    output: str
    table: str
    ours_ns: float
    theirs_ns: float

    @property
    def share(self):
        return self.ours_ns / self.theirs_ns - 1


def outputs(library, cell):
    group = library.cell(cell)
    found = [pin.args[0] for pin in group.children("pin") if pin.values("direction")
             and pin.simple("direction") == "output"]
    if not found:
        raise LibertyError("%s cell %s has no output pin" % (library.label, cell))
    return group, found


def related(group, output):
    return sorted(timing.simple("related_pin") for timing in group.child("pin", output).children("timing"))


def compare(ours, theirs, cells, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """Delays and slews of every arc and output edge of the cells at one point, ours beside theirs."""
    if not cells:
        raise LibertyError("no cell to compare")
    found = []
    for cell in cells:
        group, names = outputs(ours, cell)
        their_group, their_names = outputs(theirs, cell)
        if sorted(names) != sorted(their_names):
            raise LibertyError("cell %s has outputs %s in %s but %s in %s"
                               % (cell, names, ours.label, their_names, theirs.label))
        for output in names:
            pins = related(group, output)
            if pins != related(their_group, output):
                raise LibertyError("cell %s output %s has arcs from %s in %s but from %s in %s"
                                   % (cell, output, pins, ours.label, related(their_group, output), theirs.label))
            for pin in pins:
                sense, tables = paths.arc([ours], cell, pin, output)
                their_sense, their_tables = paths.arc([theirs], cell, pin, output)
                if sense != their_sense:
                    raise LibertyError("cell %s %s to %s is %s in %s but %s in %s"
                                       % (cell, pin, output, sense, ours.label, their_sense, theirs.label))
                for kind in TABLES:
                    mine = tables[kind].at(slew_ns, load_pf)
                    other = their_tables[kind].at(slew_ns, load_pf)
                    if mine <= 0 or other <= 0:
                        raise LibertyError("cell %s %s to %s %s is not positive (%g and %g ns)"
                                           % (cell, pin, output, kind, mine, other))
                    found.append(Figure(cell, pin, output, kind, mine, other))
    return found


def worst(figures):
    """The figure furthest from the platform's, the first on a tie."""
    if not figures:
        raise LibertyError("nothing was compared")
    return max(figures, key=lambda figure: abs(figure.share))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares our tables of platform gates with the platform's Liberty.")
    parser.add_argument("ours")
    parser.add_argument("theirs")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        ours, theirs = paths.read([args.ours, args.theirs])
        figures = compare(ours, theirs, args.cells)
        furthest = worst(figures)
    except LibertyError as error:
        print("libcompare: %s" % error, file=sys.stderr)
        return 1

    print("tables at slew %g ns and load %g pF, ours against %s" % (SLEW_NS, LOAD_PF, args.theirs))
    for figure in figures:
        print("%-24s %-3s %-3s %-16s %8.4f ns %8.4f ns %+6.1f %%" % (
            figure.cell, figure.pin, figure.output, figure.table, figure.ours_ns, figure.theirs_ns, 100 * figure.share))
    text = "%s %s to %s %s, %+.1f %%" % (furthest.cell, furthest.pin, furthest.output, furthest.table,
                                         100 * furthest.share)
    if abs(furthest.share) > TOLERANCE:
        print("libcompare: %s lies outside %g %%" % (text, 100 * TOLERANCE), file=sys.stderr)
        return 1
    print("furthest %s, within %g %%" % (text, 100 * TOLERANCE))
    return 0


if __name__ == "__main__":
    sys.exit(main())
