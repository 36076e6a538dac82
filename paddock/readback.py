# ---------------------------------------------------------------------------
# readback.py   reads the row template back from a cell's layout
# ---------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from paddock import gds, rules, template
from paddock.layers import LAYERS
from paddock.stack import licons_across, nm

SUPPLIES = ("VGND", "VPWR")
VDDL = "VDDL"


class ReadbackError(Exception):
    pass


class Unreadable(ReadbackError):
    pass


# ---------------------------------------------------------------- formatting
def um(value):
    return "%.3f" % (value / 1000)


def span(box):
    return "x %s..%s y %s..%s" % (um(box.left), um(box.right), um(box.bottom), um(box.top))


def where(point):
    return "(%s, %s)" % (um(point.x), um(point.y))


# ---------------------------------------------------------------- layout access
class Shapes:
    """Regions and labels of one flat cell, by kit layer name."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index))

    def texts(self, name):
        index = self.index(name)
        if index is None:
            return []
        return [(shape.text_string, shape.text_pos) for shape in self.top.shapes(index).each() if shape.is_text()]


def covers(region, point):
    return any(polygon.inside(point) for polygon in region.each())


def on_track(tracks, left, right, width):
    """True where a shape's centre lies on a track inside the cell."""
    offset, pitch = (nm(value) for value in tracks)
    twice = left + right
    return (twice - 2 * offset) % (2 * pitch) == 0 and 0 < twice < 2 * width


def read(path):
    """Layout of a GDS file. Raises Unreadable."""
    try:
        return gds.read(path)
    except gds.GdsError as error:
        raise Unreadable(str(error))


# ---------------------------------------------------------------- template checks
def exact(name, found, want):
    """Findings where a layer differs from one template rectangle."""
    if (found ^ db.Region(want)).is_empty():
        return []
    if found.is_empty():
        return ["no %s, template %s" % (name, span(want))]
    merged = found.merged()
    if merged.count() == 1 and merged.is_box():
        return ["%s spans %s, template %s" % (name, span(merged.bbox()), span(want))]
    return ["%s is %d shapes over %s, template one rectangle %s"
            % (name, merged.count(), span(merged.bbox()), span(want))]


def boundary(shapes):
    """Cell width in dbu and the boundary findings. Width is None without a boundary."""
    name = template.BOUNDARY_LAYER
    found = shapes.region(name)
    if found.is_empty():
        return None, ["no %s boundary" % name]

    box = found.bbox()
    findings = []
    if found.count() != 1 or not found.is_box():
        findings.append("%s is %d shapes over %s, not one rectangle" % (name, found.count(), span(box)))
    if box.left != 0 or box.bottom != 0:
        findings.append("boundary corner at %s, not at the origin" % where(box.p1))
    if box.height() != nm(template.ROW_HEIGHT):
        findings.append("boundary height %s, template %s" % (um(box.height()), um(nm(template.ROW_HEIGHT))))
    site = nm(template.SITE_WIDTH)
    if box.width() <= 0 or box.width() % site:
        findings.append("boundary width %s is not a whole number of %s sites" % (um(box.width()), um(site)))
    return box.width(), findings


def rails(shapes, width):
    layer = template.RAIL_LAYER
    drawing = shapes.region(layer + ".drawing").merged()
    pins = shapes.region(layer + ".pin").merged()
    labels = shapes.texts(layer + ".label")
    findings = []

    for net, (low, high) in zip(SUPPLIES, (template.VGND_RAIL, template.VPWR_RAIL)):
        rail = db.Box(0, nm(low), width, nm(high))
        if not (db.Region(rail) - drawing).is_empty():
            findings.append("%s rail leaves part of %s without %s" % (net, span(rail), layer))

        # The 1 nm strip past each long edge may carry straps but never a
        # full-width band, which would make the rail wider than the template.
        for side, strip in (("bottom", db.Box(0, rail.bottom - 1, width, rail.bottom)),
                            ("top", db.Box(0, rail.top, width, rail.top + 1))):
            if (db.Region(strip) - drawing).is_empty():
                findings.append("%s rail runs past its %s edge at y %s" % (net, side, um(strip.bottom)))
        for side, strip in (("left", db.Box(-1, rail.bottom, 0, rail.top)),
                            ("right", db.Box(width, rail.bottom, width + 1, rail.top))):
            if not (db.Region(strip) & drawing).is_empty():
                findings.append("%s rail crosses the cell's %s edge" % (net, side))

        # pin and label
        if not (db.Region(rail) - pins).is_empty():
            findings.append("%s rail has no %s.pin over %s" % (net, layer, span(rail)))
        elif not (pins.interacting(db.Region(rail)) - drawing).is_empty():
            findings.append("%s pin reaches off %s" % (net, layer))
        placed = [point for text, point in labels if text == net]
        if not placed:
            findings.append("no %s label on %s.label" % (net, layer))
        for point in placed:
            if not rail.contains(point):
                findings.append("%s label at %s lies off its rail" % (net, where(point)))

    for text, point in labels:
        if text not in SUPPLIES:
            findings.append("label %s at %s is on %s.label, signal labels go on %s.label"
                            % (text, where(point), layer, template.PIN_LAYER))
    return findings


def wells(shapes, width):
    overhang = nm(template.NWELL_OVERHANG)
    nwell = db.Box(-overhang, nm(template.NWELL_Y[0]), width + overhang, nm(template.NWELL_Y[1]))
    nsdm = db.Box(0, nm(template.NSDM_Y[0]), width, nm(template.NSDM_Y[1]))
    psdm = db.Box(0, nm(template.PSDM_Y[0]), width, nm(template.PSDM_Y[1]))
    findings = []
    for name, want in (("nwell.drawing", nwell), ("nsdm.drawing", nsdm), ("psdm.drawing", psdm)):
        findings += exact(name, shapes.region(name), want)
    return findings


def pin_layers(shapes, layer):
    """Drawing and pin regions and the labels of one metal."""
    return (shapes.region(layer + ".drawing").merged(), shapes.region(layer + ".pin").merged(),
            shapes.texts(layer + ".label"))


def signal_pins(shapes, width):
    layer = template.PIN_LAYER
    drawing, pins, labels = pin_layers(shapes, layer)
    findings = []

    for text, point in labels:
        if not covers(drawing, point):
            findings.append("label %s at %s lies off %s" % (text, where(point), layer))
        holders = [polygon for polygon in pins.each() if polygon.inside(point)]
        if not holders:
            findings.append("label %s at %s lies on no %s.pin shape" % (text, where(point), layer))
        for polygon in holders:
            box = polygon.bbox()
            if not on_track(template.LI1_X, box.left, box.right, width):
                findings.append("pin %s is centred at x %s, off the %s tracks"
                                % (text, um((box.left + box.right) / 2), layer))
            if not (db.Region(polygon) - drawing).is_empty():
                findings.append("pin %s reaches off %s" % (text, layer))

    for polygon in pins.each():
        if not any(polygon.inside(point) for _, point in labels):
            findings.append("%s.pin at %s carries no label" % (layer, span(polygon.bbox())))
    return findings


def vddl_pins(shapes, width):
    """The level shifter's low supply pin, checked only where one is drawn."""
    layer = template.VDDL_PIN_LAYER
    drawing, pins, labels = pin_layers(shapes, layer)
    if pins.is_empty() and not labels:
        return []
    findings = []

    for text, point in labels:
        if text != VDDL:
            findings.append("label %s at %s is on %s.label, which carries only %s" % (text, where(point), layer, VDDL))
        elif not covers(pins, point):
            findings.append("%s label at %s lies on no %s.pin shape" % (VDDL, where(point), layer))

    height = nm(template.ROW_HEIGHT)
    for polygon in pins.each():
        box = polygon.bbox()
        if not any(text == VDDL and polygon.inside(point) for text, point in labels):
            findings.append("%s.pin at %s carries no %s label" % (layer, span(box), VDDL))
        if not polygon.is_box():
            findings.append("%s pin at %s is not a rectangle" % (VDDL, span(box)))
        if box.bottom != 0 or box.top != height:
            findings.append("%s pin spans y %s..%s, template 0.000..%s" % (VDDL, um(box.bottom), um(box.top), um(height)))
        if not on_track(template.MET2_X, box.left, box.right, width):
            findings.append("%s pin is centred at x %s, off the %s tracks" % (VDDL, um((box.left + box.right) / 2), layer))
        if not (db.Region(polygon) - drawing).is_empty():
            findings.append("%s pin reaches off %s" % (VDDL, layer))
    return findings


def plural(count, noun):
    return "%d %s%s" % (count, noun, "" if count == 1 else "s")


def column_x(node, beside):
    """x of the column that a node without licons should hold, where the generator puts it."""
    if len(beside) != 1:
        return node.center().x
    if beside[0].center().x > node.center().x:
        return node.left + nm(rules.LICON_IN_DIFF + rules.LICON / 2)
    return node.right - nm(rules.LICON_IN_DIFF + rules.LICON / 2)


def diffusion_contacts(shapes):
    """Licons in each diffusion node that needs a contact column, against the count that fits.

    The gate poly splits each diffusion strip into nodes. A node at either
    end of a strip, and a node holding any licon, must hold one full column.
    An inner node may be left bare as an uncontacted series node."""
    diff = shapes.region("diff.drawing").merged()
    if diff.is_empty():
        return ["no diff.drawing, so no contact column can be counted"]
    poly = shapes.region("poly.drawing").merged()
    licons = shapes.region("licon1.drawing").merged()
    gates = list((diff & poly).merged().each())
    nodes = sorted((diff - poly).merged().each(), key=lambda node: (node.bbox().bottom, node.bbox().left))
    half = nm(rules.LICON) // 2
    findings = []

    # licons that no one node holds
    held = db.Region()
    for node in nodes:
        held += licons.inside(db.Region(node))
    for licon in (licons.interacting(diff) - held).each():
        findings.append("licon at %s is not inside one diffusion node" % span(licon.bbox()))

    # one full column per end node and per node with a licon
    for node in nodes:
        region = db.Region(node)
        box = node.bbox()
        beside = [gate.bbox() for gate in gates if not region.interacting(db.Region(gate).sized(1)).is_empty()]
        inside = [licon.bbox() for licon in licons.inside(region).each()]
        if not inside and len(beside) > 1:
            continue

        columns = sorted({licon.center().x for licon in inside})
        if len(columns) > 1:
            findings.append("diffusion node at %s holds licons in %d columns, at x %s"
                            % (span(box), len(columns), ", ".join(um(x) for x in columns)))
            continue
        x = columns[0] if columns else column_x(box, beside)

        under = (region & db.Region(db.Box(x - half, box.bottom, x + half, box.top))).merged()
        if under.count() != 1 or not under.is_box():
            findings.append("diffusion under the contact column at x %s is not one rectangle" % um(x))
            continue
        strip = under.bbox()
        want = licons_across((strip.top - strip.bottom) / 1000)
        if len(inside) != want:
            found = plural(len(inside), "licon") if inside else "no licon"
            findings.append("contact column at x %s, y %s..%s holds %s, %d fit"
                            % (um(x), um(strip.bottom), um(strip.top), found, want))
    return findings


def rail_mcons(shapes, width):
    """One mcon per site on each rail, on the li1 tracks."""
    findings = []
    mcons = shapes.region("mcon.drawing").merged()
    sites = width // nm(template.SITE_WIDTH)
    half = nm(rules.MCON) // 2
    for net, rail in zip(SUPPLIES, (template.VGND_RAIL, template.VPWR_RAIL)):
        middle = nm(sum(rail)) // 2
        want = {(nm(template.track(template.LI1_X, site)), middle) for site in range(sites)}
        found = {(box.center().x, box.center().y) for box in (polygon.bbox() for polygon in mcons.each())
                 if box.bottom < middle < box.top}
        for x, y in sorted(want - found):
            findings.append("%s rail has no mcon at (%s, %s)" % (net, um(x), um(y)))
        for x, y in sorted(found - want):
            findings.append("%s rail has an mcon at (%s, %s), off the li1 tracks" % (net, um(x), um(y)))
        for polygon in mcons.each():
            box = polygon.bbox()
            if box.bottom < middle < box.top and (box.width(), box.height()) != (2 * half, 2 * half):
                findings.append("%s rail mcon at %s is not %s um square" % (net, span(box), um(2 * half)))
    return findings


def contacts(shapes, width):
    return diffusion_contacts(shapes) + rail_mcons(shapes, width)


def taps(shapes):
    found = shapes.region("tap.drawing")
    if found.is_empty():
        return []
    return ["tap diffusion over %s, the row takes its taps from %s" % (span(found.bbox()), template.TAP_CELL)]


# ---------------------------------------------------------------- one file
def flat_top(layout):
    """The one top cell of a flat layout in nm units, and findings where it isn't."""
    try:
        return gds.flat_top(layout), []
    except gds.GdsError as error:
        tops = layout.top_cells()
        return (tops[0] if len(tops) == 1 else None), [str(error)]


def inspect(path):
    """Top cell name, width in sites and findings of one GDS. Raises Unreadable."""
    layout = read(path)
    top, findings = flat_top(layout)
    if findings:
        return top.name if top else None, None, findings

    shapes = Shapes(layout, top)
    width, findings = boundary(shapes)
    if width is None:
        return top.name, None, findings
    findings += rails(shapes, width)
    findings += wells(shapes, width)
    findings += signal_pins(shapes, width)
    findings += vddl_pins(shapes, width)
    findings += contacts(shapes, width)
    findings += taps(shapes)
    return top.name, width // nm(template.SITE_WIDTH), findings


def check(gds_path):
    """Findings of one GDS against the row template. Empty means pass."""
    try:
        return inspect(gds_path)[2]
    except Unreadable as error:
        return [str(error)]


def width_sites(gds_path):
    """Cell width in whole sites, read from the boundary."""
    layout = read(gds_path)
    top, findings = flat_top(layout)
    if not findings:
        width, findings = boundary(Shapes(layout, top))
    if findings:
        raise ReadbackError(findings[0])
    return width // nm(template.SITE_WIDTH)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Reads the row template back from generated cell layouts.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            name, sites, findings = inspect(path)
        except Unreadable as error:
            print("fail %s: %s" % (path, error))
            status = 2
            continue
        if findings:
            print("fail %s: %s" % (name or path, "; ".join(findings)))
            status = max(status, 1)
        else:
            print("pass %s: width %d sites" % (name, sites))
    return status


if __name__ == "__main__":
    sys.exit(main())
