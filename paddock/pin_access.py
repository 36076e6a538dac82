# ---------------------------------------------------------------------------
# pin_access.py   on-grid met1 access points of each signal pin
# ---------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from paddock import gds, rules, template
from paddock.readback import Shapes, span, um, where
from paddock.stack import nm

LEAST = 2

MCON = nm(rules.MCON)
MCON_SPACE = nm(rules.MCON_SPACE)
PAD_GROWTH = nm(rules.MET1_AROUND_MCON)
MET1_SPACE = nm(rules.MET1_SPACE)
EDGE_SPACE = nm(rules.MET1_TO_CELL_EDGE)


class PinAccessError(Exception):
    pass


class Unreadable(PinAccessError):
    pass


class Uncountable(PinAccessError):
    """A layout whose pins can't be counted, with every finding that says why."""

    def __init__(self, findings):
        super().__init__("; ".join(findings))
        self.findings = findings


# ---------------------------------------------------------------- tracks
def positions(tracks, low, high):
    """Track positions in nm strictly between low and high."""
    offset, pitch = (nm(value) for value in tracks)
    first = -((offset - low) // pitch)
    found = []
    position = offset + first * pitch
    while position < high:
        if position > low:
            found.append(position)
        position += pitch
    return found


# ---------------------------------------------------------------- pins
def pin_metal(shapes):
    """Merged li1 under each signal label, by pin name."""
    layer = template.PIN_LAYER
    drawing = shapes.region(layer + ".drawing").merged()
    pins = shapes.region(layer + ".pin").merged()
    labels = shapes.texts(layer + ".label")
    findings = []

    metal = {}
    for text, point in labels:
        holders = [polygon for polygon in drawing.each() if polygon.inside(point)]
        if not holders:
            findings.append("label %s at %s lies off %s" % (text, where(point), layer))
        if not any(polygon.inside(point) for polygon in pins.each()):
            findings.append("label %s at %s lies on no %s.pin shape" % (text, where(point), layer))
        region = metal.setdefault(text, db.Region())
        for polygon in holders:
            region.insert(polygon)

    for polygon in pins.each():
        if not any(polygon.inside(point) for _, point in labels):
            findings.append("%s.pin at %s carries no label" % (layer, span(polygon.bbox())))
    if not labels:
        findings.append("no signal pin label on %s.label" % layer)
    if findings:
        raise Uncountable(findings)
    return {name: region.merged() for name, region in metal.items()}


def too_close(box, others, space):
    region = db.Region(box)
    return not region.interacting(others).is_empty() or not region.separation_check(others, space).is_empty()


def access_points(metal, boundary, met1, mcons):
    """Crossings where an mcon and its met1 pad fit on one pin's li1."""
    half = MCON // 2
    points = []
    for x in positions(template.LI1_X, boundary.left, boundary.right):
        for y in positions(template.MET1_Y, boundary.bottom, boundary.top):
            mcon = db.Box(x - half, y - half, x + half, y + half)
            if not (db.Region(mcon) - metal).is_empty():
                continue
            pad = mcon.enlarged(PAD_GROWTH, PAD_GROWTH)
            if pad.left - boundary.left < EDGE_SPACE or boundary.right - pad.right < EDGE_SPACE:
                continue
            if too_close(pad, met1, MET1_SPACE) or too_close(mcon, mcons, MCON_SPACE):
                continue
            points.append((x, y))
    return points


# ---------------------------------------------------------------- one file
def access(path):
    """Cell name and the access points of each pin, by pin name. Raises PinAccessError."""
    try:
        layout = gds.read(path)
        top = gds.flat_top(layout)
    except gds.GdsError as error:
        raise Unreadable(str(error))

    shapes = Shapes(layout, top)
    cell = shapes.region(template.BOUNDARY_LAYER)
    if cell.is_empty():
        raise Uncountable(["no %s boundary" % template.BOUNDARY_LAYER])
    boundary = cell.bbox()
    met1 = shapes.region("met1.drawing").merged()
    mcons = shapes.region("mcon.drawing").merged()

    pins = pin_metal(shapes)
    return top.name, {name: access_points(metal, boundary, met1, mcons) for name, metal in sorted(pins.items())}


def count(path):
    """Access points of each pin, by pin name. Raises PinAccessError."""
    return access(path)[1]


def worst(points):
    """The pin with the fewest points, the first by name on a tie."""
    return min(sorted(points), key=lambda name: len(points[name]))


def shortfall(points):
    return ["pin %s has %d access point%s, fewer than %d" % (name, len(found), "" if len(found) == 1 else "s", LEAST)
            for name, found in sorted(points.items()) if len(found) < LEAST]


def check(path):
    """Findings of one GDS. Empty means every pin has at least two access points."""
    try:
        return shortfall(count(path))
    except Uncountable as error:
        return error.findings
    except PinAccessError as error:
        return [str(error)]


# ---------------------------------------------------------------- command line
def summary(points):
    pick = worst(points)
    counts = ", ".join("%s %d" % (name, len(found)) for name, found in sorted(points.items()))
    return "%s; worst %s %d" % (counts, pick, len(points[pick]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counts the on-grid met1 access points of each signal pin.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--points", action="store_true", help="list each pin's access points in um")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            name, points = access(path)
        except Unreadable as error:
            print("fail %s: %s" % (path, error))
            status = 2
            continue
        except PinAccessError as error:
            print("fail %s: %s" % (path, error))
            status = max(status, 1)
            continue

        if shortfall(points):
            print("fail %s: %s, fewer than %d" % (name, summary(points), LEAST))
            status = max(status, 1)
        else:
            print("pass %s: %s" % (name, summary(points)))
        if args.points:
            for pin, found in sorted(points.items()):
                print("    %-8s %s" % (pin, " ".join("(%s, %s)" % (um(x), um(y)) for x, y in found)))
    return status


if __name__ == "__main__":
    sys.exit(main())
