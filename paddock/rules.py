# ---------------------------------------------------------------------------
# rules.py   sky130 drawing rules used by the generators
# ---------------------------------------------------------------------------
#
# Values in um, named after the kit's rule numbers. Only the rules that
# the generators and tests read are here; the kit's decks judge the rest.

DIFF_SPACE = 0.27                   # difftap.3
DIFF_TO_CELL_EDGE = DIFF_SPACE / 2  # every flip abuts
NWELL_AROUND_PDIFF = 0.18           # difftap.8
NDIFF_TO_NWELL = 0.34               # difftap.9
IMPLANT_AROUND_DIFF = 0.125         # nsd.5a, psd.5a
POLY_WIDTH = 0.15                   # poly.1a
POLY_SPACE = 0.21                   # poly.2
POLY_TO_DIFF = 0.075                # poly.4
POLY_PAST_DIFF = 0.13               # poly.8
LICON = 0.17                        # licon.1
LICON_SPACE = 0.17                  # licon.2
LICON_IN_DIFF = 0.04                # licon.5a
LICON_IN_DIFF_END = 0.06            # licon.5c
LICON_TO_GATE = 0.055               # licon.11
POLY_AROUND_LICON = 0.05            # licon.8
POLY_AROUND_LICON_END = 0.08        # licon.8a
POLY_LICON_TO_DIFF = 0.19           # licon.14
POLY_LICON_TO_PDIFF = 0.235         # licon.9 + psdm.5a
NPC_AROUND_LICON = 0.10             # licon.15
LI_WIDTH = 0.17                     # li.1
LI_SPACE = 0.17                     # li.3
LI_AROUND_LICON = 0.08              # li.5
MCON = 0.17                         # ct.1
MCON_SPACE = 0.19                   # ct.2
MET1_SPACE = 0.14                   # m1.2
MET1_AROUND_MCON = 0.06             # m1.5, taken on every side
MET1_TO_CELL_EDGE = MET1_SPACE / 2  # a neighbour's pad may be as close
VIA = 0.15                          # via.1a
METAL_AROUND_VIA = 0.055            # via.4a, m2.4
METAL_AROUND_VIA_END = 0.085        # via.5a, m2.5, on two opposite sides
VT_AROUND_GATE = 0.18               # lvtn.4b, hvtp.3
VT_WIDTH = 0.38                     # lvtn.1a, hvtp.1
VT_SPACE = 0.38                     # lvtn.2, hvtp.2
LVT_TO_OTHER_GATE = 0.415           # lvtn.3b, along the diffusion
HVT_TO_OTHER_GATE = 0.36            # hvtp.4
LVT_TO_HVT_GATE = 0.74              # lvtn.9
VT_TO_CELL_EDGE = VT_SPACE / 2      # every flip abuts
