# ---------------------------------------------------------------------------
# cell.py   row cell PCell base: template, stacks, wires and pins
# ---------------------------------------------------------------------------

import math
import os

import klayout.db as db

from paddock import rules, schematic, template
from paddock.layers import layer
from paddock.stack import StackGeometry, nm, strip_box

LIBRARY = "paddock"


class PlacedStack:
    """A stack's geometry moved to its place in the cell."""

    def __init__(self, geometry, x, y, li_ends=None):
        self.geometry = geometry
        self.li_ends = li_ends or [0] * len(geometry.nodes)
        self.x = x
        self.y = y
        self.nodes = [round(x + node, 4) for node in geometry.nodes]
        self.gates = [(round(x + left, 4), round(x + right, 4)) for left, right in geometry.gates]
        self.bottom = y
        self.top = round(y + geometry.w, 4)
        low, high = geometry.contact_span()
        self.contact_bottom = round(y + low, 4)
        self.contact_top = round(y + high, 4)
        self.left = x
        self.right = round(x + geometry.width, 4)

    def strip(self, node):
        """Box (x1, y1, x2, y2) of the li1 strip over a contact column."""
        return strip_box(self.nodes[node], self.contact_bottom, self.contact_top, self.li_ends[node])


class RowCell(db.PCellDeclarationHelper):
    """Base of every row cell. A subclass sets NAME, PINS and FUNCTIONS and draws in draw().

    FUNCTIONS gives each output's Liberty function. LEVELS names the supply
    that drives an input to 1 where it is not VPWR, and ISOLATION marks
    the data and enable pins of an isolation cell."""

    NAME = None
    PINS = {}
    FUNCTIONS = {}
    LEVELS = {}
    ISOLATION = {}
    FAILURES = []
    SYMMETRY = "X Y"

    def __init__(self):
        super().__init__()
        self.param("schematic", self.TypeString, "schematic path", default="")

    # ------------------------------------------------------------ drawing
    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(self.layout, name)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def text(self, name, label, x, y):
        self.cell.shapes(layer(self.layout, name)).insert(db.Text(label, db.Trans(nm(x), nm(y))))

    def stack(self, kind, devices, contacts, x, y, gaps=None, li_ends=None):
        """Places one stack of the named schematic devices, left to right.

        Each device's model sets the threshold layer over its gate. kind
        is the side of the row that the stack is drawn on."""
        sizes = [self.devices[name] for name in devices]
        models = [schematic.model(device) for device in sizes]
        for device, model in zip(sizes, models):
            if model.kind != kind:
                raise ValueError("%s: %s is a %s, drawn on the %s side" % (self.NAME, device.name, device.model, kind))
        widths = {device.w for device in sizes}
        if len(widths) != 1:
            raise ValueError("%s: devices %s of one stack differ in width" % (self.NAME, ", ".join(devices)))
        lengths = [device.l for device in sizes]
        thresholds = [model.threshold or "" for model in models]
        low, high = rules.VT_TO_CELL_EDGE, template.ROW_HEIGHT - rules.VT_TO_CELL_EDGE
        for name in sorted({name for name in thresholds if name}):
            if y - rules.VT_AROUND_GATE < low - 1e-9 or y + sizes[0].w + rules.VT_AROUND_GATE > high + 1e-9:
                raise ValueError("%s: %ss %.3f um wide push %s past y %.3f..%.3f"
                                 % (self.NAME, kind, sizes[0].w, name.split(".")[0], low, high))
        geometry = StackGeometry(lengths, contacts, sizes[0].w, gaps, thresholds)
        params = {
            "kind": kind, "thresholds": thresholds, "w": sizes[0].w,
            "lengths": ["%g" % value for value in lengths],
            "contacts": ["%d" % flag for flag in contacts],
            "gaps": ["%g" % (value or 0) for value in gaps] if gaps else [],
            "li_ends": ["%d" % flag for flag in li_ends] if li_ends else [],
        }
        variant = self.layout.create_cell("mos_stack", LIBRARY, params)
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(nm(x), nm(y))))
        return PlacedStack(geometry, x, y, li_ends)

    def pin(self, name, x1, y1, x2, y2):
        """A signal pin on li1, labelled at its centre."""
        self.box("li1.pin", x1, y1, x2, y2)
        self.text("li1.label", name, (x1 + x2) / 2, (y1 + y2) / 2)

    def poly_contact(self, licon, y, gate):
        """A licon on poly in the channel, with a pad joining it to the gate where it sticks out."""
        self.box("licon1.drawing", licon[0], y, licon[1], y + rules.LICON)
        left = min(licon[0] - rules.POLY_AROUND_LICON, gate[0])
        right = max(licon[1] + rules.POLY_AROUND_LICON, gate[1])
        if (left, right) != gate:
            self.box("poly.drawing", left, y - rules.POLY_AROUND_LICON_END,
                     right, y + rules.LICON + rules.POLY_AROUND_LICON_END)

    def template(self, width):
        """Boundary, rails, wells, implants and body labels of the row."""
        height = template.ROW_HEIGHT
        self.box(template.BOUNDARY_LAYER, 0, 0, width, height)

        for name, (low, high) in (("VGND", template.VGND_RAIL), ("VPWR", template.VPWR_RAIL)):
            self.box("met1.drawing", 0, low, width, high)
            self.box("met1.pin", 0, low, width, high)
            self.text("met1.label", name, width / 2, (low + high) / 2)
            middle = (low + high) / 2
            self.box("li1.drawing", 0, middle - rules.LI_WIDTH / 2, width, middle + rules.LI_WIDTH / 2)
            for site in range(int(round(width / template.SITE_WIDTH))):
                x = template.track(template.LI1_X, site)
                self.box("mcon.drawing", x - rules.MCON / 2, middle - rules.MCON / 2,
                         x + rules.MCON / 2, middle + rules.MCON / 2)

        self.box("nwell.drawing", -template.NWELL_OVERHANG, template.NWELL_Y[0],
                 width + template.NWELL_OVERHANG, template.NWELL_Y[1])
        self.box("nsdm.drawing", 0, template.NSDM_Y[0], width, template.NSDM_Y[1])
        self.box("psdm.drawing", 0, template.PSDM_Y[0], width, template.PSDM_Y[1])
        self.text("nwell.label", "VPB", width / 2, sum(template.VPWR_RAIL) / 2)
        self.text("pwell.label", "VNB", width / 2, sum(template.VGND_RAIL) / 2)

    # ------------------------------------------------------------ PCell
    def display_text_impl(self):
        return self.NAME

    def produce_impl(self):
        # KLayout logs an exception raised here and goes on with a partly
        # drawn cell, so the failure is kept for the builder to report
        # instead, in one line.
        try:
            path = self.schematic or default_schematic(self.NAME)
            self.devices = schematic.read(path).devices
            for device in self.devices.values():
                schematic.model(device)
            self.draw()
        except Exception as error:
            RowCell.FAILURES.append("%s: %s" % (self.NAME, error))

    def draw(self):
        raise NotImplementedError


def default_schematic(name):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return os.path.join(root, "cells", name, name + ".spice")


def sites_for(width):
    """Whole sites that hold a drawn width."""
    return int(math.ceil(width / template.SITE_WIDTH - 1e-9))
