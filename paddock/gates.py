# ---------------------------------------------------------------------------
# gates.py   layout of a two-input gate with one inverted input
# ---------------------------------------------------------------------------
#
# Two diffusion strips. The left one is the input inverter (A to AN), the
# right one a NOR or NAND of AN and the second input, with its output X on
# the middle node of the parallel pair. The series pair's middle node is
# left uncontacted, so the X wire runs over it to the far contact along
# the top (NOR) or bottom (NAND) of the cell.

from paddock import rules, template
from paddock.cell import RowCell, sites_for
from paddock.stack import StackGeometry

# ---------------------------------------------------------------- vertical plan
# Input pins sit in the channel between the diffusions on met1 tracks 3
# and 4, so every pin has two access points on one li1 track.
PIN_Y = (template.track(template.MET1_Y, 3) - rules.MCON / 2,
         template.track(template.MET1_Y, 4) + rules.MCON / 2)
N_TOP = 1.10
P_BOTTOM = 1.84
POLY_LICON_Y = 1.38
NPC_Y = (POLY_LICON_Y - 0.15, POLY_LICON_Y + rules.LICON + 0.15)
RAIL_LI = rules.LI_WIDTH / 2
TOP_BAND = (template.ROW_HEIGHT - RAIL_LI - rules.LI_SPACE - rules.LI_WIDTH,
            template.ROW_HEIGHT - RAIL_LI - rules.LI_SPACE)
BOTTOM_BAND = (RAIL_LI + rules.LI_SPACE, RAIL_LI + rules.LI_SPACE + rules.LI_WIDTH)

# ---------------------------------------------------------------- horizontal plan
INPUT_TRACK = 0
OUTPUT_TRACK = 4
SECOND_TRACK = 5


class InvertedInputGate(RowCell):
    """Subclasses name their devices and say which side holds the parallel pair."""

    INPUT = "A"
    SECOND = None
    OUTPUT = "X"
    INVERTER = ()          # (nfet, pfet) of A to AN
    PAIR_N = ()            # nfets under the AN and second-input gates
    PAIR_P = ()            # pfets under the same gates
    PARALLEL = None        # "n" for a NOR, "p" for a NAND

    def draw(self):
        half = rules.LI_WIDTH / 2
        w_n = self.devices[self.INVERTER[0]].w
        w_p = self.devices[self.INVERTER[1]].w
        n_bottom = round(N_TOP - w_n, 4)
        pitch = 2 * rules.LICON_TO_GATE + rules.LICON

        # ---------------------------------------------------------- stacks
        inverter = StackGeometry([self.devices[self.INVERTER[0]].l], [1, 1], w_n)
        pair = StackGeometry([self.devices[name].l for name in self.PAIR_N], [1, 1, 1], w_n)
        x_pair = round(template.track(template.LI1_X, OUTPUT_TRACK) - pair.nodes[1], 4)
        x_inverter = round(x_pair - rules.DIFF_SPACE - inverter.width, 4)
        if x_inverter < rules.DIFF_TO_CELL_EDGE - 1e-9:
            raise ValueError("%s: inverter strip falls off the cell's left edge" % self.NAME)
        width = sites_for(x_pair + pair.width + rules.DIFF_TO_CELL_EDGE) * template.SITE_WIDTH

        series = [1, 0, 1]
        n_contacts = [1, 1, 1] if self.PARALLEL == "n" else series
        p_contacts = [1, 1, 1] if self.PARALLEL == "p" else series
        inv_n = self.stack("nfet", "lvt", [self.INVERTER[0]], [1, 1], x_inverter, n_bottom)
        inv_p = self.stack("pfet", "lvt", [self.INVERTER[1]], [1, 1], x_inverter, P_BOTTOM)
        pair_n = self.stack("nfet", "lvt", list(self.PAIR_N), n_contacts, x_pair, n_bottom, gaps=[pitch])
        pair_p = self.stack("pfet", "lvt", list(self.PAIR_P), p_contacts, x_pair, P_BOTTOM, gaps=[pitch])

        self.template(width)

        # ---------------------------------------------------------- gate poly across the channel
        for stack_n in (inv_n, pair_n):
            for left, right in stack_n.gates:
                self.box("poly.drawing", left, stack_n.top, right, P_BOTTOM)

        # ---------------------------------------------------------- supplies
        ground = [(inv_n, 0), (pair_n, 0)] + ([(pair_n, 2)] if self.PARALLEL == "n" else [])
        power = [(inv_p, 0), (pair_p, 0)] + ([(pair_p, 2)] if self.PARALLEL == "p" else [])
        for stack, node in ground:
            left, right = stack.strip(node)
            self.box("li1.drawing", left, 0, right, stack.contact_bottom)
        for stack, node in power:
            left, right = stack.strip(node)
            self.box("li1.drawing", left, stack.contact_top, right, template.ROW_HEIGHT)

        # ---------------------------------------------------------- AN from the inverter to the pair
        an_x = inv_n.nodes[1]
        self.box("li1.drawing", an_x - half, inv_n.contact_top, an_x + half, inv_p.contact_bottom)
        gate = pair_n.gates[0]
        licon = (gate[0] - rules.POLY_AROUND_LICON - rules.LICON, gate[0] - rules.POLY_AROUND_LICON)
        self.poly_contact(licon, gate)
        self.box("li1.drawing", an_x - half, POLY_LICON_Y - rules.LI_AROUND_LICON,
                 licon[1] + rules.LI_AROUND_LICON, POLY_LICON_Y + rules.LICON + rules.LI_AROUND_LICON)

        # ---------------------------------------------------------- input pin
        track = template.track(template.LI1_X, INPUT_TRACK)
        gate = inv_n.gates[0]
        licon = (gate[0] - rules.POLY_AROUND_LICON - rules.LICON, gate[0] - rules.POLY_AROUND_LICON)
        self.poly_contact(licon, gate)
        self.box("li1.drawing", track - half, PIN_Y[0], licon[1] + rules.LI_AROUND_LICON, PIN_Y[1])
        self.pin(self.INPUT, track - half, PIN_Y[0], track + half, PIN_Y[1])

        # ---------------------------------------------------------- second input pin
        track = template.track(template.LI1_X, SECOND_TRACK)
        gate = pair_n.gates[1]
        licon = (track - rules.LICON / 2, track + rules.LICON / 2)
        self.poly_contact(licon, gate)
        self.box("li1.drawing", licon[0] - rules.LI_AROUND_LICON, PIN_Y[0], track + half, PIN_Y[1])
        self.pin(self.SECOND, track - half, PIN_Y[0], track + half, PIN_Y[1])

        # ---------------------------------------------------------- output
        x = pair_n.nodes[1]
        far_left, far_right = pair_n.strip(2)
        if self.PARALLEL == "n":
            low, high = pair_n.contact_bottom, TOP_BAND[1]
            self.box("li1.drawing", x - half, TOP_BAND[0], far_right, TOP_BAND[1])
            self.box("li1.drawing", far_left, pair_p.contact_top, far_right, TOP_BAND[1])
        else:
            low, high = BOTTOM_BAND[0], pair_p.contact_top
            self.box("li1.drawing", x - half, BOTTOM_BAND[0], far_right, BOTTOM_BAND[1])
            self.box("li1.drawing", far_left, BOTTOM_BAND[0], far_right, pair_n.contact_bottom)
        self.box("li1.drawing", x - half, low, x + half, high)
        self.pin(self.OUTPUT, x - half, low, x + half, high)

        # ---------------------------------------------------------- nitride cut over the poly contacts
        self.box("npc.drawing", 0, NPC_Y[0], width, NPC_Y[1])

    def poly_contact(self, licon, gate):
        """A licon on poly in the channel, with its pad joined to the gate."""
        y = POLY_LICON_Y
        self.box("licon1.drawing", licon[0], y, licon[1], y + rules.LICON)
        self.box("poly.drawing", min(licon[0] - rules.POLY_AROUND_LICON, gate[0]), y - rules.POLY_AROUND_LICON_END,
                 max(licon[1] + rules.POLY_AROUND_LICON, gate[1]), y + rules.LICON + rules.POLY_AROUND_LICON_END)
