# ---------------------------------------------------------------------------
# stack.py   device-stack PCell: gates in a row on shared diffusion
# ---------------------------------------------------------------------------

import math

import klayout.db as db

from paddock import rules
from paddock.layers import layer

GRID = 0.005


def nm(value):
    return int(round(value * 1000))


def licons_across(w):
    """Licons that fit in one contact column of a diffusion w um wide.

    Every column keeps licon.5c's enclosure at its ends, so that a column
    meets it whatever lies beside it."""
    room = w - 2 * rules.LICON_IN_DIFF_END
    return max(1, int(math.floor((room - rules.LICON) / (rules.LICON + rules.LICON_SPACE) + 1e-9)) + 1)


def fold(w, widest, least):
    """Finger count and finger width of a device w um wide.

    The count is the least whose fingers are no wider than widest. A finger
    off the manufacturing grid or under the model's least width is refused."""
    if widest is None or w <= widest + 1e-9:
        return 1, w
    count = int(math.ceil(w / widest - 1e-9))
    finger = w / count
    if abs(round(finger / GRID) * GRID - finger) > 1e-9:
        raise ValueError("w = %g um in %d fingers of at most %g um gives %.4f um, off the %g um grid"
                         % (w, count, widest, finger, GRID))
    if finger < least - 1e-9:
        raise ValueError("w = %g um in %d fingers of at most %g um gives %.4f um, under the model's %g um least"
                         % (w, count, widest, finger, least))
    return count, round(finger, 4)


def threshold_gap(left, right):
    """Least gate-to-gate space along a diffusion between two threshold layers ("" for none)."""
    if left == right:
        return 0.0
    if {left, right} == {"lvtn.drawing", "hvtp.drawing"}:
        return rules.LVT_TO_HVT_GATE
    if "lvtn.drawing" in (left, right):
        return rules.LVT_TO_OTHER_GATE
    return rules.HVT_TO_OTHER_GATE


def threshold_runs(thresholds):
    """(first gate, last gate, layer) of each run of gates that share a threshold layer."""
    runs = []
    for index, name in enumerate(thresholds):
        if runs and runs[-1][2] == name:
            runs[-1][1] = index
        else:
            runs.append([index, index, name])
    return [tuple(run) for run in runs]


class StackGeometry:
    """Positions in a stack, in um, with x = 0 at the left diffusion edge.

    lengths holds one gate length per gate. contacts holds one flag per
    diffusion node, gates + 1 of them. gaps gives the width of each inner
    node; a node left as None gets the least its contact flag and the
    threshold layers on either side allow. thresholds holds one layer
    name per gate, "" for none.
    """

    def __init__(self, lengths, contacts, w, gaps=None, thresholds=None):
        if len(contacts) != len(lengths) + 1:
            raise ValueError("a stack of %d gates needs %d contact flags" % (len(lengths), len(lengths) + 1))
        self.thresholds = list(thresholds) if thresholds else [""] * len(lengths)
        if len(self.thresholds) != len(lengths):
            raise ValueError("a stack of %d gates needs %d thresholds" % (len(lengths), len(lengths)))
        self.lengths = list(lengths)
        self.contacts = [bool(flag) for flag in contacts]
        self.w = w
        contacted_gap = 2 * rules.LICON_TO_GATE + rules.LICON
        end = rules.LICON_IN_DIFF + rules.LICON + rules.LICON_TO_GATE
        inner = list(gaps) if gaps else [None] * (len(lengths) - 1)

        self.gates = []
        self.nodes = []
        x = end
        self.nodes.append(x - rules.LICON_TO_GATE - rules.LICON / 2)
        for index, length in enumerate(self.lengths):
            self.gates.append((round(x, 4), round(x + length, 4)))
            x += length
            if index < len(self.lengths) - 1:
                least = contacted_gap if self.contacts[index + 1] else rules.POLY_SPACE
                vt = threshold_gap(self.thresholds[index], self.thresholds[index + 1])
                gap = inner[index] if inner[index] is not None else max(least, vt)
                if gap < least - 1e-9:
                    raise ValueError("node %d is %.3f um wide, under the %.3f um its contact needs" % (index + 1, gap, least))
                if gap < vt - 1e-9:
                    raise ValueError("node %d is %.3f um wide, under the %.3f um between its gates' threshold layers"
                                     % (index + 1, gap, vt))
                self.nodes.append(round(math.floor((x + gap / 2) / GRID + 1e-6) * GRID, 4))
                x += gap
        self.nodes.append(round(x + rules.LICON_TO_GATE + rules.LICON / 2, 4))
        self.width = round(x + end, 4)

    def licon_rows(self):
        """Bottom edges of the licons in a contact column."""
        room = self.w - 2 * rules.LICON_IN_DIFF_END
        count = licons_across(self.w)
        span = rules.LICON + (count - 1) * (rules.LICON + rules.LICON_SPACE)
        bottom = rules.LICON_IN_DIFF_END + math.floor((room - span) / 2 / GRID + 1e-6) * GRID
        return [round(bottom + index * (rules.LICON + rules.LICON_SPACE), 4) for index in range(count)]

    def contact_span(self):
        """Lowest and highest y of a contact column's licons."""
        rows = self.licon_rows()
        return rows[0], round(rows[-1] + rules.LICON, 4)


def strip_box(x, bottom, top, end):
    """li1 over a contact column. Magic wants the li.5 overhang on two
    opposite sides, so a strip overhangs either its sides or its ends."""
    overhang = rules.LI_AROUND_LICON
    half = rules.LICON / 2 + (0 if end else overhang)
    return (x - half, bottom - (overhang if end else 0), x + half, top + (overhang if end else 0))


class MosStack(db.PCellDeclarationHelper):
    """nfet or pfet stack sharing one diffusion strip."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "nfet or pfet", default="nfet")
        self.param("thresholds", self.TypeList, "threshold layer per gate, empty for none", default=["lvtn.drawing"])
        self.param("w", self.TypeDouble, "width (um)", default=0.64)
        self.param("lengths", self.TypeList, "gate lengths (um)", default=["0.35"])
        self.param("contacts", self.TypeList, "contact flag per node", default=["1", "1"])
        self.param("gaps", self.TypeList, "inner node widths (um), 0 for least", default=[])
        self.param("li_ends", self.TypeList, "per node, 1 where li1 overhangs the licons at the ends", default=[])

    def display_text_impl(self):
        return "%s w=%g x%d" % (self.kind, self.w, len(self.lengths))

    def geometry(self):
        lengths = [float(value) for value in self.lengths]
        contacts = [int(float(value)) for value in self.contacts]
        gaps = [float(value) or None for value in self.gaps] if self.gaps else None
        return StackGeometry(lengths, contacts, self.w, gaps, self.thresholds)

    def produce_impl(self):
        shape = self.geometry()
        shapes = lambda name: self.cell.shapes(layer(self.layout, name))
        w = self.w

        shapes("diff.drawing").insert(db.Box(0, 0, nm(shape.width), nm(w)))

        for left, right in shape.gates:
            shapes("poly.drawing").insert(
                db.Box(nm(left), nm(-rules.POLY_PAST_DIFF), nm(right), nm(w + rules.POLY_PAST_DIFF)))

        bottom, top = shape.contact_span()
        ends = [int(float(value)) for value in self.li_ends] or [0] * len(shape.nodes)
        for x, contacted, end in zip(shape.nodes, shape.contacts, ends):
            if not contacted:
                continue
            for y in shape.licon_rows():
                shapes("licon1.drawing").insert(
                    db.Box(nm(x - rules.LICON / 2), nm(y), nm(x + rules.LICON / 2), nm(y + rules.LICON)))
            shapes("li1.drawing").insert(db.Box(*(nm(value) for value in strip_box(x, bottom, top, end))))

        for first, last, name in threshold_runs(shape.thresholds):
            if not name:
                continue
            left = shape.gates[first][0] - rules.VT_AROUND_GATE
            right = shape.gates[last][1] + rules.VT_AROUND_GATE
            pad = max(0.0, (rules.VT_WIDTH - (right - left)) / 2)
            shapes(name).insert(db.Box(nm(left - pad), nm(-rules.VT_AROUND_GATE),
                                       nm(right + pad), nm(w + rules.VT_AROUND_GATE)))
