# ---------------------------------------------------------------------------
# gates.py   layout of a two-input gate with one inverted input
# ---------------------------------------------------------------------------
#
# One diffusion strip per side with three gate columns: the input inverter
# (A to AN), then the AN and second-input gates of a NOR or NAND. The
# output X sits on the middle node of the parallel pair. The series pair's
# middle node is left uncontacted, so the X wire runs over it to the far
# contact along the top (NOR) or bottom (NAND) of the cell.
#
# AN crosses the A column in the channel on the lower row, and the A pin
# rises from the upper row over the A pfet's gate, between its contacts.

from paddock import rules, schematic, template
from paddock.cell import RowCell, sites_for
from paddock.stack import StackGeometry

HALF = rules.LI_WIDTH / 2
OVER = rules.LI_AROUND_LICON

# ---------------------------------------------------------------- vertical plan
N_TOP = 1.08
AN_LICON_Y = round(N_TOP + rules.POLY_LICON_TO_DIFF, 3)
A_LICON_Y = round(AN_LICON_Y + rules.LICON + rules.LI_SPACE, 3)
SECOND_LICON_Y = 1.40
P_BOTTOM = round(A_LICON_Y + rules.LICON + rules.POLY_LICON_TO_PDIFF, 3)
PIN_Y = (template.track(template.MET1_Y, 3) - rules.MCON / 2,
         template.track(template.MET1_Y, 4) + rules.MCON / 2)
A_PIN_TOP = template.track(template.MET1_Y, 7) + rules.MCON / 2
NPC_Y = (AN_LICON_Y - rules.NPC_AROUND_LICON, A_LICON_Y + rules.LICON + rules.NPC_AROUND_LICON)
TOP_BAND = (template.ROW_HEIGHT - HALF - rules.LI_SPACE - rules.LI_WIDTH,
            template.ROW_HEIGHT - HALF - rules.LI_SPACE)
BOTTOM_BAND = (HALF + rules.LI_SPACE, HALF + rules.LI_SPACE + rules.LI_WIDTH)

# ---------------------------------------------------------------- li1 tracks of the pins
INPUT_TRACK = 1
SECOND_TRACK = 4
OUTPUT_TRACK = 5


class InvertedInputGate(RowCell):
    """Subclasses name their devices and say which side holds the parallel pair."""

    INPUT = "A"
    SECOND = None
    OUTPUT = "X"
    DEVICES_N = ()         # nfets under the A, AN and second-input gates
    DEVICES_P = ()         # pfets under the same gates
    PARALLEL = None        # "n" for a NOR, "p" for a NAND

    def draw(self):
        w_n = self.devices[self.DEVICES_N[0]].w
        pitch = 2 * rules.LICON_TO_GATE + rules.LICON
        lengths = [self.devices[name].l for name in self.DEVICES_N]
        if lengths != [self.devices[name].l for name in self.DEVICES_P]:
            raise ValueError("%s: an nfet and a pfet of one column differ in length" % self.NAME)
        parallel, series = [1, 1, 1, 1], [1, 1, 0, 1]
        contacts = {"n": parallel if self.PARALLEL == "n" else series,
                    "p": parallel if self.PARALLEL == "p" else series}

        # ---------------------------------------------------------- columns
        # Each gap is the wider of what the two sides need, so that the
        # columns line up where a sleep device changes the threshold.
        thresholds = {side: [schematic.model(self.devices[name]).threshold or "" for name in names]
                      for side, names in (("n", self.DEVICES_N), ("p", self.DEVICES_P))}
        gaps = [pitch, pitch]
        for side in ("n", "p"):
            least = StackGeometry(lengths, contacts[side], w_n, thresholds=thresholds[side])
            for index in range(2):
                space = least.gates[index + 1][0] - least.gates[index][1]
                gaps[index] = round(max(gaps[index], space), 4)
        shape = StackGeometry(lengths, [1, 1, 1, 1], w_n, gaps)
        left, right = shape.gates[0]
        x = round(template.track(template.LI1_X, INPUT_TRACK) - (left + right) / 2, 4)
        if x < rules.DIFF_TO_CELL_EDGE - 1e-9:
            raise ValueError("%s: the strip falls off the cell's left edge" % self.NAME)
        width = sites_for(x + shape.width + rules.DIFF_TO_CELL_EDGE) * template.SITE_WIDTH

        ends = [1, 1, 0, 0]
        n = self.stack("nfet", list(self.DEVICES_N), contacts["n"], x, round(N_TOP - w_n, 4), gaps=gaps,
                       li_ends=ends)
        p = self.stack("pfet", list(self.DEVICES_P), contacts["p"], x, P_BOTTOM, gaps=gaps, li_ends=ends)
        wide = self.PARALLEL == "n" and gaps[1] > pitch + 1e-9

        self.template(width)

        # ---------------------------------------------------------- gate poly across the channel
        for left, right in n.gates:
            self.box("poly.drawing", left, n.top, right, p.bottom)

        # ---------------------------------------------------------- supplies
        ground = [1, 3] if self.PARALLEL == "n" else [1]
        power = [1, 3] if self.PARALLEL == "p" else [1]
        for node in ground:
            x1, y1, x2, y2 = n.strip(node)
            self.box("li1.drawing", x1, 0, x2, y1)
        for node in power:
            x1, y1, x2, y2 = p.strip(node)
            self.box("li1.drawing", x1, y2, x2, template.ROW_HEIGHT)

        # ---------------------------------------------------------- AN, lower channel row
        an = n.nodes[0]
        self.box("li1.drawing", an - HALF, n.strip(0)[3], an + HALF, p.strip(0)[1])
        gate = n.gates[1]
        licon = (gate[0] + rules.POLY_AROUND_LICON, gate[0] + rules.POLY_AROUND_LICON + rules.LICON)
        self.poly_contact(licon, AN_LICON_Y, gate)
        self.box("li1.drawing", an - HALF, AN_LICON_Y, licon[1] + OVER, AN_LICON_Y + rules.LICON)

        # ---------------------------------------------------------- A, upper channel row and over its pfet
        track = template.track(template.LI1_X, INPUT_TRACK)
        left = an + HALF + rules.LI_SPACE + OVER
        licon = (left, left + rules.LICON)
        self.poly_contact(licon, A_LICON_Y, n.gates[0])
        self.box("li1.drawing", licon[0] - OVER, A_LICON_Y, licon[1] + OVER, A_LICON_Y + rules.LICON)
        self.box("li1.drawing", track - HALF, A_LICON_Y, track + HALF, A_PIN_TOP)
        self.pin(self.INPUT, track - HALF, A_LICON_Y, track + HALF, A_PIN_TOP)

        if wide:
            self.wide_output(n, p, width)
        else:
            self.narrow_output(n, p)

        # ---------------------------------------------------------- nitride cut over the poly contacts
        self.box("npc.drawing", 0, NPC_Y[0], width, NPC_Y[1])

    def second_input(self, track, gate):
        """The second input's pin in the channel, over a poly contact on its track."""
        licon = (track - rules.LICON / 2, track + rules.LICON / 2)
        self.poly_contact(licon, SECOND_LICON_Y, gate)
        self.box("li1.drawing", track - HALF, PIN_Y[0], track + HALF, PIN_Y[1])
        self.pin(self.SECOND, track - HALF, PIN_Y[0], track + HALF, PIN_Y[1])

    def narrow_output(self, n, p):
        """X runs from the middle node over the series pair to a pin right of the gates."""
        self.second_input(template.track(template.LI1_X, SECOND_TRACK), n.gates[2])
        riser = n.strip(2)[2]
        track = template.track(template.LI1_X, OUTPUT_TRACK)
        if self.PARALLEL == "n":
            near, far, band = n, p, TOP_BAND
            low, high = near.strip(2)[3], band[1]
            pin = (PIN_Y[0], band[1])
            x1, y1, x2, y2 = far.strip(3)
            reach = (y1, band[1])
        else:
            near, far, band = p, n, BOTTOM_BAND
            low, high = band[0], near.strip(2)[1]
            pin = (band[0], PIN_Y[1])
            x1, y1, x2, y2 = far.strip(3)
            reach = (band[0], y2)
        self.box("li1.drawing", x1, reach[0], track - HALF, reach[1])
        self.box("li1.drawing", riser - rules.LI_WIDTH, low, riser, high)
        self.box("li1.drawing", riser - rules.LI_WIDTH, band[0], track + HALF, band[1])
        self.box("li1.drawing", track - HALF, pin[0], track + HALF, pin[1])
        self.pin(self.OUTPUT, track - HALF, pin[0], track + HALF, pin[1])

    def wide_output(self, n, p, width):
        """A NOR whose series pair is spread by a threshold change: X rises on a
        track inside the spread and is the pin, and the second input's pin
        takes the next track."""
        offset, pitch = template.LI1_X
        an_row = n.gates[1][0] + rules.POLY_AROUND_LICON + rules.LICON + OVER
        clear = max(p.strip(1)[2], an_row) + rules.LI_SPACE + HALF
        index = -int(-(clear - offset - 1e-9) // pitch)
        track = template.track(template.LI1_X, index)
        x1, y1, x2, y2 = n.strip(2)
        if track + HALF > n.gates[2][0] + 1e-9:
            raise ValueError("%s: no li1 track fits between the output node and the second gate" % self.NAME)
        if track - HALF > x2:
            self.box("li1.drawing", x1, y1, track, y2)
        second = template.track(template.LI1_X, index + 1)
        gate = n.gates[2]
        if second - rules.LICON / 2 - rules.POLY_AROUND_LICON - n.gates[1][1] < rules.POLY_SPACE - 1e-9:
            raise ValueError("%s: the second input's contact crowds the inverted input's gate" % self.NAME)
        if second > width - offset + 1e-9:
            raise ValueError("%s: the second input's track falls outside the cell" % self.NAME)
        self.second_input(second, gate)

        x1, y1, x2, y2 = p.strip(3)
        self.box("li1.drawing", track - HALF, n.strip(2)[1], track + HALF, TOP_BAND[1])
        self.box("li1.drawing", track - HALF, TOP_BAND[0], x2, TOP_BAND[1])
        self.box("li1.drawing", x1, y2, x2, TOP_BAND[1])
        self.pin(self.OUTPUT, track - HALF, n.strip(2)[1], track + HALF, TOP_BAND[1])
