# ---------------------------------------------------------------------------
# lsh_1.py   level shifter PCell, X = A with A in the VDDL domain
# ---------------------------------------------------------------------------
#
# One nfet strip: the input inverter, two pull-down fingers each for NQ
# and Q, and the output nfet. Three pfet strips above it: the input pfet
# on VDDL, the cross-coupled hvt pull-ups and the output pfet.
#
# Channel plan. A joins its three nfet gates with a poly bar in the lower
# zone and its pin runs down over the input nfet. AN reaches the poly bar
# of its two gates on met1. NQ rises between its fingers and runs along
# the upper row to the poly of the NQ pull-up, which a poly bar joins to
# the output column. Q steps across the lower row to its pull-up node and
# reaches the other pull-up's gate on met1, above the pfets.
#
# Pull-ups wider than one finger fold into two fingers each, in the order
# VPWR, NQ, VPWR, Q, VPWR. NQ then runs along the upper row to its node,
# and the two Q-gated fingers share one poly bar above the pfets.

from paddock import rules, template
from paddock.cell import RowCell, sites_for
from paddock.gates import A_LICON_Y, AN_LICON_Y, N_TOP, NPC_Y, P_BOTTOM
from paddock.stack import GRID, StackGeometry

HALF = rules.LI_WIDTH / 2
OVER = rules.LI_AROUND_LICON
END = rules.LICON_IN_DIFF + rules.LICON + rules.LICON_TO_GATE
CONTACTED = 2 * rules.LICON_TO_GATE + rules.LICON
PAD = rules.MCON / 2 + rules.MET1_AROUND_MCON

# ---------------------------------------------------------------- vertical plan
BAR = (N_TOP + rules.POLY_TO_DIFF, N_TOP + rules.POLY_TO_DIFF + rules.POLY_WIDTH)
LOWER = (AN_LICON_Y, AN_LICON_Y + rules.LICON)
UPPER = (A_LICON_Y, A_LICON_Y + rules.LICON)
PIN_BOTTOM = template.track(template.MET1_Y, 1) - rules.MCON / 2
PIN_TOP = LOWER[1] + OVER
TOP_ROW = template.track(template.MET1_Y, 7)

# The met1 pad of Q's contact above the pull-ups keeps m1.2 from the VPWR
# rail, which sets the widest pull-up finger.
PULL_UP_WIDEST = round(template.VPWR_RAIL[0] - rules.MET1_SPACE - PAD - rules.LICON / 2
                       - rules.POLY_LICON_TO_PDIFF - P_BOTTOM, 3)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Lsh(RowCell):
    NAME = "lsh_1"
    PINS = {"A": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A"}
    LEVELS = {"A": "VDDL"}
    SYMMETRY = "X"
    NFETS = ("XMN0", "XMN1", "XMN2", "XMN3", "XMN4", "XMN5")    # A, A, A, AN, AN, NQ
    INPUT_P = ("XMP0",)
    PULL_UPS = ("XMP1", "XMP2")
    OUTPUT_P = ("XMP3",)
    VDDL_TRACK = 2

    def draw(self):
        length = lambda name: self.devices[name].l

        # ---------------------------------------------------------- pull-up fingers
        folds = [self.fingers(name, PULL_UP_WIDEST) for name in self.PULL_UPS]
        fingers = folds[0][0]
        if folds[1][0] != fingers or fingers > 2:
            raise ValueError("%s: the pull-ups fold into %d and %d fingers, and the layout draws both in one or both in two"
                             % (self.NAME, folds[0][0], folds[1][0]))

        # ---------------------------------------------------------- column plan
        # The input gate is centred on the A pin's track. The pull-ups keep
        # lvtn.9 from the lvt pfets on either side, and the output column
        # follows the output pfet.
        a_track = template.track(template.LI1_X, 1)
        x0 = snap(a_track - length("XMN0") / 2 - END)
        if x0 < rules.DIFF_TO_CELL_EDGE - 1e-9:
            raise ValueError("%s: the strip falls off the cell's left edge" % self.NAME)
        inverter = StackGeometry([length("XMP0")], [1, 1], self.devices["XMP0"].w)
        pull_up_left = max(x0 + inverter.width + rules.DIFF_SPACE,
                           x0 + inverter.gates[0][1] + rules.LVT_TO_HVT_GATE - END)
        pull_up_left = snap(pull_up_left)

        lengths = [length(name) for name in self.NFETS]
        gaps = [CONTACTED] * 5
        n_plan = StackGeometry(lengths, [1] * 7, self.devices["XMN0"].w, gaps)
        nq_node = x0 + n_plan.nodes[2]

        if fingers == 1:
            # the NQ pull-up's drain sits over the NQ node of the nfets
            pull_up_left = max(pull_up_left, snap(nq_node - rules.LICON_IN_DIFF - rules.LICON / 2))
            pull_lengths = [length(name) for name in self.PULL_UPS]
            before = END + length("XMP1")
        else:
            pull_lengths = [length("XMP1")] * 2 + [length("XMP2")] * 2
            before = END + 2 * length("XMP1") + CONTACTED
        # The NQ pull-up's poly comes down to the upper row, so it keeps
        # poly.2 from the AN contact's pad in the lower row.
        an_pad_right = x0 + n_plan.gates[2][1] + rules.POLY_SPACE + 2 * rules.POLY_AROUND_LICON + rules.LICON
        first = pull_up_left + before
        middle = max(CONTACTED, round(an_pad_right + rules.POLY_SPACE - first, 4))
        inner = [middle] if fingers == 1 else [None, middle, None]
        pull_ups = StackGeometry(pull_lengths, [1] * (len(pull_lengths) + 1), folds[0][1], inner)
        output_x = snap(max(pull_up_left + pull_ups.width + rules.DIFF_SPACE,
                            pull_up_left + pull_ups.gates[-1][1] + rules.LVT_TO_HVT_GATE - END,
                            x0 + n_plan.gates[4][1] + CONTACTED - END))
        output_gate = output_x + END
        gaps[4] = round(output_gate - (x0 + n_plan.gates[4][1]), 4)

        # ---------------------------------------------------------- stacks
        w_n = self.devices["XMN0"].w
        n = self.stack("nfet", list(self.NFETS), [1] * 7, x0, round(N_TOP - w_n, 4), gaps=gaps,
                       li_ends=[1, 1, 0, 0, 0, 0, 1])
        p_in = self.stack("pfet", list(self.INPUT_P), [1, 1], x0, P_BOTTOM, li_ends=[1, 1])
        p_up = self.stack("pfet", list(self.PULL_UPS), [1, 1, 1], pull_up_left, P_BOTTOM, gaps=[middle],
                          li_ends=[1, 1, 1], widest=PULL_UP_WIDEST)
        nq, nq_up = n.nodes[n.node("NQ")], p_up.nodes[p_up.node("NQ")]
        q, q_up = n.nodes[n.node("Q")], p_up.nodes[p_up.node("Q")]
        if fingers == 1 and abs(nq_up - nq) > 1e-6:
            raise ValueError("%s: the NQ pull-up's drain is off the NQ node" % self.NAME)
        p_out = self.stack("pfet", list(self.OUTPUT_P), [1, 1], output_x, P_BOTTOM, li_ends=[1, 1], first="VPWR")
        x_down, x_up = n.node("X"), p_out.node("X")
        if abs(p_out.gates[0][0] - n.gates[5][0]) > 1e-6:
            raise ValueError("%s: the output column is off its plan" % self.NAME)
        width = sites_for(max(n.right, p_out.right) + rules.DIFF_TO_CELL_EDGE) * template.SITE_WIDTH
        self.template(width)

        # ---------------------------------------------------------- full columns: input and output gates
        for bottom, top in ((n.gates[0], p_in.gates[0]), (n.gates[5], p_out.gates[0])):
            if bottom != top:
                raise ValueError("%s: an nfet and a pfet of one column differ in length" % self.NAME)
            self.box("poly.drawing", bottom[0], n.top, bottom[1], P_BOTTOM)

        # ---------------------------------------------------------- supplies
        for node in n.nodes_of("VGND"):
            x1, y1, x2, y2 = n.strip(node)
            self.box("li1.drawing", x1, 0, x2, y1)
        for stack in (p_up, p_out):
            for node in stack.nodes_of("VPWR"):
                x1, y1, x2, y2 = stack.strip(node)
                self.box("li1.drawing", x1, y2, x2, template.ROW_HEIGHT)

        # ---------------------------------------------------------- A: poly bar in the lower zone, pin down
        self.box("poly.drawing", n.gates[0][0], BAR[0], n.gates[2][1], BAR[1])
        for left, right in n.gates[1:3]:
            self.box("poly.drawing", left, n.top, right, BAR[1])
        licon = (a_track - rules.LICON / 2, a_track + rules.LICON / 2)
        self.poly_contact(licon, LOWER[0], n.gates[0])
        self.box("li1.drawing", a_track - HALF, PIN_BOTTOM, a_track + HALF, PIN_TOP)
        self.pin("A", a_track - HALF, PIN_BOTTOM, a_track + HALF, PIN_TOP)

        # ---------------------------------------------------------- AN: riser, then met1 to its poly bar
        an_down, an_up = n.node("AN"), p_in.node("AN")
        an = n.nodes[an_down]
        self.box("li1.drawing", an - HALF, n.strip(an_down)[3], an + HALF, p_in.strip(an_up)[1])
        gates = n.gates[3:5]
        licon_left = n.gates[2][1] + rules.POLY_SPACE + rules.POLY_AROUND_LICON
        licon = (licon_left, licon_left + rules.LICON)
        self.box("poly.drawing", licon[0] - rules.POLY_AROUND_LICON, BAR[0], gates[1][1], BAR[1])
        for left, right in gates:
            self.box("poly.drawing", left, n.top, right, BAR[1])
        self.box("poly.drawing", licon[0] - rules.POLY_AROUND_LICON, LOWER[0] - rules.POLY_AROUND_LICON_END,
                 licon[1] + rules.POLY_AROUND_LICON, LOWER[1] + rules.POLY_AROUND_LICON_END)
        self.box("licon1.drawing", licon[0], LOWER[0], licon[1], LOWER[1])
        self.box("li1.drawing", licon[0] - OVER, LOWER[0], licon[1] + OVER, LOWER[1])
        self.mcon(an, LOWER)
        self.mcon((licon[0] + licon[1]) / 2, LOWER)
        self.box("met1.drawing", an - PAD, LOWER[0] - rules.MET1_AROUND_MCON,
                 (licon[0] + licon[1]) / 2 + PAD, LOWER[1] + rules.MET1_AROUND_MCON)
        if q - HALF - (licon[1] + OVER) < rules.LI_SPACE - 1e-9:
            raise ValueError("%s: the AN contact crowds the Q riser" % self.NAME)

        # ---------------------------------------------------------- NQ: riser, upper row to the pull-up poly, bar to the output
        node = p_up.node("NQ")
        if fingers == 1:
            self.box("li1.drawing", nq - HALF, n.strip(n.node("NQ"))[3], nq + HALF, p_up.strip(node)[1])
        else:
            self.box("li1.drawing", nq - HALF, n.strip(n.node("NQ"))[3], nq + HALF, UPPER[1])
            self.box("li1.drawing", nq_up - HALF, UPPER[0], nq_up + HALF, p_up.strip(node)[1])
        nq_gates = p_up.gates_of("XMP2")
        for left, right in nq_gates:
            self.box("poly.drawing", left, UPPER[0] - rules.POLY_AROUND_LICON_END, right, P_BOTTOM)
        gate = nq_gates[0]
        self.box("poly.drawing", gate[1], UPPER[0] - rules.POLY_AROUND_LICON_END, output_gate,
                 UPPER[1] + rules.POLY_AROUND_LICON_END)
        licon = (gate[0] + rules.POLY_AROUND_LICON, gate[0] + rules.POLY_AROUND_LICON + rules.LICON)
        self.box("licon1.drawing", licon[0], UPPER[0], licon[1], UPPER[1])
        self.box("li1.drawing", min(nq, nq_up) - HALF, UPPER[0], licon[1] + OVER, UPPER[1])

        # ---------------------------------------------------------- Q: step across the lower row, met1 to the other gate
        if q_up < q - 1e-6 or q_up - HALF - (licon[1] + OVER) < rules.LI_SPACE - 1e-9:
            raise ValueError("%s: the NQ pull-up is too short to keep NQ's row clear of the Q riser" % self.NAME)
        self.box("li1.drawing", q - HALF, n.strip(n.node("Q"))[3], q + HALF, LOWER[1])
        self.box("li1.drawing", q - HALF, LOWER[0], q_up + HALF, LOWER[1])
        self.box("li1.drawing", q_up - HALF, LOWER[0], q_up + HALF, TOP_ROW + rules.MCON / 2)
        q_gates = p_up.gates_of("XMP1")
        top = p_up.top + rules.POLY_LICON_TO_PDIFF
        if fingers == 1:
            vpwr = p_up.nodes[p_up.node("VPWR")]
            licon = (vpwr - HALF - rules.LI_SPACE - OVER - rules.LICON, vpwr - HALF - rules.LI_SPACE - OVER)
        else:
            licon = (nq_up - rules.LICON / 2, nq_up + rules.LICON / 2)
            for index in (node - 1, node + 1):
                riser = p_up.strip(index)
                if max(riser[0] - licon[1], licon[0] - riser[2]) - OVER < rules.LI_SPACE - 1e-9:
                    raise ValueError("%s: the Q contact over NQ crowds a VPWR riser, so XMP1 is too short" % self.NAME)
        for left, right in q_gates:
            self.box("poly.drawing", left, p_up.top, right, top)
        self.box("poly.drawing", min(q_gates[0][0], licon[0] - rules.POLY_AROUND_LICON), top - rules.POLY_AROUND_LICON_END,
                 max(q_gates[-1][1], licon[1] + rules.POLY_AROUND_LICON), top + rules.LICON + rules.POLY_AROUND_LICON_END)
        self.box("licon1.drawing", licon[0], top, licon[1], top + rules.LICON)
        self.box("li1.drawing", licon[0] - OVER, top, licon[1] + OVER, top + rules.LICON)
        self.box("npc.drawing", licon[0] - rules.NPC_AROUND_LICON, top - rules.NPC_AROUND_LICON,
                 licon[1] + rules.NPC_AROUND_LICON, top + rules.LICON + rules.NPC_AROUND_LICON)
        middle = top + rules.LICON / 2
        self.mcon((licon[0] + licon[1]) / 2, (top, top + rules.LICON))
        self.mcon(q_up, (middle - rules.MCON / 2, middle + rules.MCON / 2))
        self.box("li1.drawing", q_up - HALF, TOP_ROW - rules.MCON / 2, q_up + HALF, middle + rules.MCON / 2)
        self.box("met1.drawing", (licon[0] + licon[1]) / 2 - PAD, middle - PAD, q_up + PAD, middle + PAD)

        # ---------------------------------------------------------- VDDL: input pfet source up to the met2 strap
        vddl = p_in.nodes[p_in.node("VDDL")]
        strap = template.track(template.MET2_X, self.VDDL_TRACK)
        y = template.track(template.MET1_Y, 6)
        self.mcon(vddl, (y - rules.MCON / 2, y + rules.MCON / 2))
        half_via = rules.VIA / 2
        self.box("via.drawing", strap - half_via, y - half_via, strap + half_via, y + half_via)
        self.box("met1.drawing", vddl - PAD, y - PAD, strap + half_via + rules.METAL_AROUND_VIA_END, y + PAD)
        strap_half = half_via + rules.METAL_AROUND_VIA_END
        self.box("met2.drawing", strap - strap_half, 0, strap + strap_half, template.ROW_HEIGHT)
        self.box("met2.pin", strap - strap_half, 0, strap + strap_half, template.ROW_HEIGHT)
        self.text("met2.label", "VDDL", strap, template.ROW_HEIGHT / 2)

        # ---------------------------------------------------------- X, right end
        x = n.nodes[x_down]
        track = template.track(template.LI1_X, int((x - template.LI1_X[0]) / template.SITE_WIDTH + 0.5))
        self.box("li1.drawing", x - HALF, n.strip(x_down)[3], x + HALF, p_out.strip(x_up)[1])
        if abs(x - track) > rules.LI_WIDTH - 1e-6:
            # the riser misses the pin's track, so li1 fills the space between them
            self.box("li1.drawing", min(x, track) - HALF, min(n.strip(x_down)[1], PIN_BOTTOM),
                     max(x, track) + HALF, max(p_out.strip(x_up)[3], TOP_ROW + rules.MCON / 2))
        self.box("li1.drawing", track - HALF, PIN_BOTTOM, track + HALF, TOP_ROW + rules.MCON / 2)
        self.pin("X", track - HALF, PIN_BOTTOM, track + HALF, TOP_ROW + rules.MCON / 2)

        # ---------------------------------------------------------- nitride cut over the channel contacts
        self.box("npc.drawing", 0, NPC_Y[0], width, NPC_Y[1])

    def mcon(self, x, span):
        self.box("mcon.drawing", x - rules.MCON / 2, span[0], x + rules.MCON / 2, span[1])
