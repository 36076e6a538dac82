# ---------------------------------------------------------------------------
# cell.py   row cell PCell base: template, stacks, wires and pins
# ---------------------------------------------------------------------------

import math
import os

import klayout.db as db

from paddock import rules, schematic, template
from paddock.layers import layer
from paddock.stack import StackGeometry, fold, nm, strip_box

LIBRARY = "paddock"
RAIL_NETS = {"nfet": "VGND", "pfet": "VPWR"}


class MissingDevice(Exception):
    pass


class Devices(dict):
    """Schematic devices by name. A name that the schematic lacks stops the
    build with the device and the schematic named."""

    def __init__(self, path, devices):
        super().__init__(devices)
        self.path = path

    def __missing__(self, name):
        raise MissingDevice("the layout draws %s, which %s does not hold" % (name, self.path))


class PlacedStack:
    """A stack's geometry moved to its place in the cell.

    nets gives the schematic net of each diffusion node and fingers the
    device under each gate, so that the cell can wire by name."""

    def __init__(self, geometry, x, y, li_ends=None, nets=None, fingers=None):
        self.geometry = geometry
        self.li_ends = li_ends or [0] * len(geometry.nodes)
        self.nets = nets or [None] * len(geometry.nodes)
        self.fingers = fingers or [None] * len(geometry.gates)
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

    def nodes_of(self, net):
        """Indices of the nodes on a net, left to right."""
        return [index for index, name in enumerate(self.nets) if name == net]

    def node(self, net):
        """Index of the one node on a net."""
        found = self.nodes_of(net)
        if len(found) != 1:
            raise ValueError("the stack has %d nodes on %s, not one" % (len(found), net))
        return found[0]

    def gates_of(self, device):
        """(left, right) of each finger of a device, left to right."""
        return [gate for gate, name in zip(self.gates, self.fingers) if name == device]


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
        # The library keeps one variant for each set of values, so every
        # build asks for its own and a schematic edited in place is read again.
        self.param("build", self.TypeInt, "build number", default=0, hidden=True)

    # ------------------------------------------------------------ drawing
    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(self.layout, name)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def text(self, name, label, x, y):
        self.cell.shapes(layer(self.layout, name)).insert(db.Text(label, db.Trans(nm(x), nm(y))))

    def stack(self, kind, devices, contacts, x, y, gaps=None, li_ends=None, widest=None, first=None):
        """Places one stack of the named schematic devices, left to right.

        Each device's model sets the threshold layer over its gate. kind
        is the side of the row that the stack is drawn on. contacts, gaps
        and li_ends are given per node of the devices as named; a device
        wider than widest is folded into fingers, whose inner nodes are
        contacted. first names the net of the leftmost node where the
        devices leave it open."""
        sizes = [self.devices[name] for name in devices]
        models = [schematic.model(device) for device in sizes]
        for device, model in zip(sizes, models):
            if model.kind != kind:
                raise ValueError("%s: %s is a %s, drawn on the %s side" % (self.NAME, device.name, device.model, kind))
        if len(contacts) != len(devices) + 1:
            raise ValueError("%s: a stack of %d devices needs %d contact flags" % (self.NAME, len(devices), len(devices) + 1))

        # ---------------------------------------------------------- fingers
        counts, widths = [], set()
        for name in devices:
            count, width = self.fingers(name, widest)
            counts.append(count)
            widths.add(width)
        if len(widths) != 1:
            raise ValueError("%s: devices %s of one stack differ in finger width" % (self.NAME, ", ".join(devices)))
        w = widths.pop()

        ends = list(li_ends) if li_ends else [0] * len(contacts)
        names, lengths, thresholds = [], [], []
        node_contacts, node_ends, node_gaps = [contacts[0]], [ends[0]], []
        for index, (device, model, count) in enumerate(zip(sizes, models, counts)):
            for finger in range(count):
                names.append(device.name)
                lengths.append(device.l)
                thresholds.append(model.threshold or "")
                if finger < count - 1:
                    node_contacts.append(1)
                    node_ends.append(1)
                    node_gaps.append(None)
                    continue
                node_contacts.append(contacts[index + 1])
                node_ends.append(ends[index + 1])
                if index < len(sizes) - 1:
                    node_gaps.append(gaps[index] if gaps else None)
        nets = self.chain(sizes, counts, first)
        self.check_uncontacted(nets, names, node_contacts)

        # ---------------------------------------------------------- room on the row
        low, high = rules.VT_TO_CELL_EDGE, template.ROW_HEIGHT - rules.VT_TO_CELL_EDGE
        for name in sorted({name for name in thresholds if name}):
            if y - rules.VT_AROUND_GATE < low - 1e-9 or y + w + rules.VT_AROUND_GATE > high + 1e-9:
                raise ValueError("%s: %ss %.3f um wide push %s past y %.3f..%.3f"
                                 % (self.NAME, kind, w, name.split(".")[0], low, high))
        geometry = StackGeometry(lengths, node_contacts, w, node_gaps, thresholds)
        placed = PlacedStack(geometry, x, y, node_ends, nets, names)
        self.check_room(kind, placed)

        params = {
            "kind": kind, "thresholds": thresholds, "w": w,
            "lengths": ["%g" % value for value in lengths],
            "contacts": ["%d" % flag for flag in node_contacts],
            "gaps": ["%g" % (value or 0) for value in node_gaps] if any(node_gaps) else [],
            "li_ends": ["%d" % flag for flag in node_ends],
        }
        variant = self.layout.create_cell("mos_stack", LIBRARY, params)
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(nm(x), nm(y))))
        return placed

    def fingers(self, name, widest):
        """Finger count and finger width of a schematic device in fingers no wider than widest."""
        device = self.devices[name]
        try:
            return fold(device.w, widest, schematic.model(device).least_w)
        except ValueError as error:
            raise ValueError("%s: %s %s" % (self.NAME, name, error))

    def chain(self, devices, counts, first):
        """Net of each node along a stack, from the schematic.

        Two neighbours must share a net for their gates to share diffusion.
        A device of an even finger count starts and ends on the same net."""
        terminals = [(device.drain, device.source) for device in devices]
        if first is None:
            left = devices[0].drain
            if len(devices) > 1:
                shared = set(terminals[0]) & set(terminals[1])
                if not shared:
                    raise ValueError("%s: %s and %s share no net, so they can't abut in one stack"
                                     % (self.NAME, devices[0].name, devices[1].name))
                if len(shared) == 1:
                    joint = shared.pop()
                    other = [net for net in terminals[0] if net != joint][0]
                    left = joint if counts[0] % 2 == 0 else other
        elif first not in terminals[0]:
            raise ValueError("%s: %s does not reach %s, the net asked for at the stack's left end"
                             % (self.NAME, devices[0].name, first))
        else:
            left = first

        nets = [left]
        for device, pair, count in zip(devices, terminals, counts):
            if pair[0] == pair[1]:
                raise ValueError("%s: %s has its drain and source on one net" % (self.NAME, device.name))
            if nets[-1] not in pair:
                raise ValueError("%s: %s does not reach %s, the net of the node on its left"
                                 % (self.NAME, device.name, nets[-1]))
            for _ in range(count):
                nets.append(pair[1] if nets[-1] == pair[0] else pair[0])
        return nets

    def check_uncontacted(self, nets, fingers, contacts):
        """An uncontacted node joins only the two gates beside it, so its net
        may reach no other device and no port."""
        for index, (net, contacted) in enumerate(zip(nets, contacts)):
            if contacted:
                continue
            if index in (0, len(nets) - 1):
                raise ValueError("%s: the stack's end node on %s has no contact" % (self.NAME, net))
            beside = {fingers[index - 1], fingers[index]}
            others = sorted(device.name for device in self.devices.values()
                            if device.name not in beside and net in (device.drain, device.gate, device.source))
            if others or net in self.ports:
                raise ValueError("%s: the node on %s between %s has no contact, but %s also reaches %s"
                                 % (self.NAME, net, " and ".join(sorted(beside)), net,
                                    ", ".join(others) or "a port"))

    def check_room(self, kind, stack):
        """The stack's diffusion keeps to its side of the row, and its strips off
        the rail's net keep li.3 from the rail's li1."""
        if kind == "nfet":
            bottom, top = template.NSDM_Y[0] + rules.IMPLANT_AROUND_DIFF, template.NWELL_Y[0] - rules.NDIFF_TO_NWELL
        else:
            bottom = template.NWELL_Y[0] + rules.NWELL_AROUND_PDIFF
            top = min(template.NWELL_Y[1] - rules.NWELL_AROUND_PDIFF, template.PSDM_Y[1] - rules.IMPLANT_AROUND_DIFF)
        if stack.bottom < bottom - 1e-9 or stack.top > top + 1e-9:
            raise ValueError("%s: %ss at y %.3f..%.3f leave y %.3f..%.3f of their side of the row"
                             % (self.NAME, kind, stack.bottom, stack.top, bottom, top))

        rail = template.VGND_RAIL if kind == "nfet" else template.VPWR_RAIL
        middle = sum(rail) / 2
        li_low, li_high = middle - rules.LI_WIDTH / 2 - rules.LI_SPACE, middle + rules.LI_WIDTH / 2 + rules.LI_SPACE
        for index, net in enumerate(stack.nets):
            if net == RAIL_NETS[kind] or not stack.geometry.contacts[index]:
                continue
            x1, y1, x2, y2 = stack.strip(index)
            if y1 < li_high - 1e-9 and y2 > li_low + 1e-9:
                raise ValueError("%s: the %s strip of %s at y %.3f..%.3f comes within li.3 of the %s rail"
                                 % (self.NAME, kind, net, y1, y2, RAIL_NETS[kind]))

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
            read = schematic.read(path)
            self.devices = Devices(os.path.relpath(path), read.devices)
            self.ports = read.ports
            for device in self.devices.values():
                schematic.model(device)
            self.draw()
        except Exception as error:
            message = str(error)
            if not message.startswith(self.NAME + ": "):
                message = "%s: %s" % (self.NAME, message)
            RowCell.FAILURES.append(message)

    def draw(self):
        raise NotImplementedError


def default_schematic(name):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return os.path.join(root, "cells", name, name + ".spice")


def sites_for(width):
    """Whole sites that hold a drawn width."""
    return int(math.ceil(width / template.SITE_WIDTH - 1e-9))
