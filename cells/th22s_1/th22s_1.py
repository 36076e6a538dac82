# ---------------------------------------------------------------------------
# th22s_1.py   MTNCL 2-of-2 gate PCell, X = A B, held low while SLEEP
# ---------------------------------------------------------------------------
#
# Two diffusion strips per side. The output inverter sits on the left, and
# the gate on the right with the columns B, A, S (sleep nfet and pull-up)
# and SLEEP. Z leaves the gate at its left end and at the p node between
# A and S, which joins the left end along a raised channel row. B and A
# have their poly contacts in the lower channel row and their pins run
# down over the uncontacted nfet nodes. SB crosses the SLEEP column in the
# lower row, and the SLEEP pin rises from the upper row over its pfet.

from paddock import rules, template
from paddock.cell import RowCell, sites_for
from paddock.gates import A_LICON_Y, A_PIN_TOP, AN_LICON_Y, N_TOP, NPC_Y, P_BOTTOM
from paddock.stack import StackGeometry

HALF = rules.LI_WIDTH / 2
OVER = rules.LI_AROUND_LICON
CONTACTED = 2 * rules.LICON_TO_GATE + rules.LICON
END = rules.LICON_IN_DIFF + rules.LICON + rules.LICON_TO_GATE
CLEAR = 2 * HALF + rules.LI_SPACE           # li1 centre to centre

# ---------------------------------------------------------------- vertical plan
LOWER_TOP = AN_LICON_Y + rules.LICON + OVER
RAISED_ROW = (LOWER_TOP + rules.LI_SPACE, LOWER_TOP + rules.LI_SPACE + rules.LI_WIDTH)
PIN_BOTTOM = template.track(template.MET1_Y, 1) - rules.MCON / 2


def next_track(x):
    """First li1 track at or right of x."""
    offset, pitch = template.LI1_X
    index = -int(-(x - offset - 1e-9) // pitch)
    return template.track(template.LI1_X, index)


class Th22s(RowCell):
    NAME = "th22s_1"
    PINS = {"A": "INPUT", "B": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A&B&!SLEEP"}
    GATE_N = ("XMN1", "XMN2", "XMN3", "XMN0")      # B, A, S, SLEEP
    GATE_P = ("XMP1", "XMP2", "XMP3", "XMP0")
    OUTPUT_N = ("XMN4",)
    OUTPUT_P = ("XMP4",)

    def draw(self):
        length = lambda name: self.devices[name].l
        # ---------------------------------------------------------- column plan
        inverter_x = rules.DIFF_TO_CELL_EDGE
        inverter = StackGeometry([length("XMN4")], [1, 1], self.devices["XMN4"].w)
        x0 = round(inverter_x + inverter.width + rules.DIFF_SPACE, 4)

        z_node = x0 + rules.LICON_IN_DIFF + rules.LICON / 2
        b_gate = (x0 + END, x0 + END + length("XMN1"))
        b_track = next_track(z_node + CLEAR)
        a_track = round(b_track + template.SITE_WIDTH, 4)
        a_gate = (a_track - length("XMN2") / 2, a_track + length("XMN2") / 2)
        s_left = a_gate[1] + rules.LVT_TO_OTHER_GATE
        s_gate = (s_left, s_left + length("XMN3"))
        sleep_track = next_track(s_gate[1] + CONTACTED + length("XMN0") / 2)
        sleep_gate = (sleep_track - length("XMN0") / 2, sleep_track + length("XMN0") / 2)
        gaps = [round(a_gate[0] - b_gate[1], 4), round(s_gate[0] - a_gate[1], 4),
                round(sleep_gate[0] - s_gate[1], 4)]

        # ---------------------------------------------------------- stacks
        w_n = self.devices["XMN1"].w
        n_out = self.stack("nfet", list(self.OUTPUT_N), [1, 1], inverter_x, round(N_TOP - self.devices["XMN4"].w, 4),
                           li_ends=[1, 0])
        p_out = self.stack("pfet", list(self.OUTPUT_P), [1, 1], inverter_x, P_BOTTOM, li_ends=[1, 0])
        n = self.stack("nfet", list(self.GATE_N), [1, 0, 0, 1, 1], x0, round(N_TOP - w_n, 4), gaps=gaps,
                       li_ends=[1, 0, 0, 0, 1])
        p = self.stack("pfet", list(self.GATE_P), [1, 1, 1, 1, 1], x0, P_BOTTOM, gaps=gaps,
                       li_ends=[1, 0, 0, 1, 1])
        for stack, want in ((n, b_gate), (p, b_gate)):
            if abs(stack.gates[0][0] - want[0]) > 1e-6:
                raise ValueError("%s: the B column is off its plan" % self.NAME)
        width = sites_for(n.right + rules.DIFF_TO_CELL_EDGE) * template.SITE_WIDTH
        self.template(width)

        # ---------------------------------------------------------- gate poly across the channel
        for bottom, top in ((n_out, p_out), (n, p)):
            for (left, right), (p_left, p_right) in zip(bottom.gates, top.gates):
                if (left, right) != (p_left, p_right):
                    raise ValueError("%s: an nfet and a pfet of one column differ in length" % self.NAME)
                self.box("poly.drawing", left, bottom.top, right, top.bottom)

        # ---------------------------------------------------------- supplies
        for stack, node in ((n_out, 1), (n, 3)):
            x1, y1, x2, y2 = stack.strip(node)
            self.box("li1.drawing", x1, 0, x2, y1)
        for stack, node in ((p_out, 1), (p, 1), (p, 3)):
            x1, y1, x2, y2 = stack.strip(node)
            self.box("li1.drawing", x1, y2, x2, template.ROW_HEIGHT)

        # ---------------------------------------------------------- X, left end of the output inverter
        track = template.track(template.LI1_X, 0)
        x = n_out.nodes[0]
        self.box("li1.drawing", x - HALF, n_out.strip(0)[3], x + HALF, p_out.strip(0)[1])
        self.box("li1.drawing", track - HALF, PIN_BOTTOM, track + HALF, A_PIN_TOP)
        self.pin("X", track - HALF, PIN_BOTTOM, track + HALF, A_PIN_TOP)
        x_right = max(x, track) + HALF

        # ---------------------------------------------------------- Z
        z = n.nodes[0]
        self.box("li1.drawing", z - HALF, n.strip(0)[3], z + HALF, p.strip(0)[1])
        gate = n_out.gates[0]
        licon = (x_right + rules.LI_SPACE, x_right + rules.LI_SPACE + rules.LICON)
        self.poly_contact(licon, AN_LICON_Y, gate)
        self.box("li1.drawing", licon[0], AN_LICON_Y - OVER, licon[1], LOWER_TOP)
        self.box("li1.drawing", licon[0], AN_LICON_Y, z + HALF, AN_LICON_Y + rules.LICON)
        x1, y1, x2, y2 = p.strip(2)
        self.box("li1.drawing", z - HALF, RAISED_ROW[0], x2, RAISED_ROW[1])
        self.box("li1.drawing", x1, RAISED_ROW[0], x2, y1)

        # ---------------------------------------------------------- B and A, lower row and down over the nfets
        licon_right = b_gate[1] - rules.POLY_AROUND_LICON
        self.input(b_track, (licon_right - rules.LICON, licon_right), n.gates[0], "B")
        self.input(a_track, (a_track - rules.LICON / 2, a_track + rules.LICON / 2), n.gates[1], "A")
        if licon_right - rules.LICON - (z + HALF) < rules.LI_SPACE - 1e-9:
            raise ValueError("%s: the B contact crowds the Z riser" % self.NAME)

        # ---------------------------------------------------------- SB, lower row to the S column
        sb = n.nodes[4]
        self.box("li1.drawing", sb - HALF, n.strip(4)[3], sb + HALF, p.strip(4)[1])
        gate = n.gates[2]
        licon = ((gate[0] + gate[1] - rules.LICON) / 2, (gate[0] + gate[1] + rules.LICON) / 2)
        self.poly_contact(licon, AN_LICON_Y, gate)
        self.box("li1.drawing", licon[0] - OVER, AN_LICON_Y, sb + HALF, AN_LICON_Y + rules.LICON)

        # ---------------------------------------------------------- SLEEP, upper row and over its pfet
        gate = n.gates[3]
        right = sb - HALF - rules.LI_SPACE - OVER
        licon = (right - rules.LICON, right)
        self.poly_contact(licon, A_LICON_Y, gate)
        self.box("li1.drawing", licon[0] - OVER, A_LICON_Y, licon[1] + OVER, A_LICON_Y + rules.LICON)
        self.box("li1.drawing", sleep_track - HALF, A_LICON_Y, sleep_track + HALF, A_PIN_TOP)
        self.pin("SLEEP", sleep_track - HALF, A_LICON_Y, sleep_track + HALF, A_PIN_TOP)

        # ---------------------------------------------------------- nitride cut over the poly contacts
        self.box("npc.drawing", 0, NPC_Y[0], width, NPC_Y[1])

    def input(self, track, licon, gate, name):
        """Poly contact in the lower row, with its pin running down on an li1 track."""
        self.poly_contact(licon, AN_LICON_Y, gate)
        self.box("li1.drawing", licon[0], AN_LICON_Y - OVER, licon[1], LOWER_TOP)
        self.box("li1.drawing", min(licon[0], track - HALF), AN_LICON_Y,
                 max(licon[1], track + HALF), AN_LICON_Y + rules.LICON)
        self.box("li1.drawing", track - HALF, PIN_BOTTOM, track + HALF, LOWER_TOP)
        self.pin(name, track - HALF, PIN_BOTTOM, track + HALF, LOWER_TOP)
