# ---------------------------------------------------------------------------
# sel_timing.py   timing requirement of sel_l from the Liberty
# ---------------------------------------------------------------------------
#
# Run from the project's root:
#     build/venv/bin/python doc/studies/sel_timing.py
# The race of SEL against Ko is decided at the inputs of th22s_1, after both
# shifters. The selecting stage must meet
#     t(slp_in to sel_l) + t(lsh_1, SEL fall) < t(slpgen_1) + t(slp to ko_l) + t(lsh_1, Ko rise)
# so its bound is t(slp to ko_l) + MARGIN, with MARGIN printed here per
# corner. The pipeline's own t(slp to ko_l) is the user's.

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from paddock import paths                  # noqa: E402
from paddock.libread import LibertyError   # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SLEW_NS = 0.1
SLP_LOAD_PF = 0.05          # the sleep fan-out load of ss_ctrl.sdc


def platform_lib():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LibertyError("FLOW_HOME is not set")
    # The platform has a tt Liberty only; at ss it serves for and2_1's pin
    # capacitance alone, which moves little with the corner.
    return os.path.join(home, "platforms", "sky130hs", "lib", "sky130_fd_sc_hs__tt_025C_1v80.lib")


def margin(corner):
    libraries = paths.read([os.path.join(ROOT, "views", "lib", "paddock_%s.lib" % corner), platform_lib()])
    cap = lambda cell, pin: paths.capacitance(libraries, cell, pin)

    # slp_in rises, slp(i) rises into the pipeline's sleep inputs and its two clamps
    slp_load = SLP_LOAD_PF + 2 * cap("iso0_1", "SLEEP")
    sleep = paths.path(libraries, [paths.Stage("slpgen_1", "A")], "rise", SLEW_NS, slp_load)

    # Ko(i) rises through its shifter into th22s_1's B and and2_1's A
    ko_load = cap("th22s_1", "B") + cap("sky130_fd_sc_hs__and2_1", "A")
    ko = paths.path(libraries, [paths.Stage("lsh_1", "A")], "rise", SLEW_NS, ko_load)

    # SEL(i) falls through its shifter into th22s_1's A and slpgen_1's B_N
    sel_load = cap("th22s_1", "A") + cap("slpgen_1", "B_N")
    sel = paths.path(libraries, [paths.Stage("lsh_1", "A")], "fall", SLEW_NS, sel_load)

    terms = {"slpgen_1": paths.total(sleep), "lsh_1 Ko rise": paths.total(ko), "lsh_1 SEL fall": paths.total(sel)}
    return terms, terms["slpgen_1"] + terms["lsh_1 Ko rise"] - terms["lsh_1 SEL fall"]


def main():
    try:
        for corner in CORNERS:
            terms, value = margin(corner)
            print("%s: %s; t(slp_in to sel_l) < t(slp to ko_l) %+.3f ns" % (
                corner, ", ".join("%s %.3f ns" % item for item in terms.items()), value))
    except LibertyError as error:
        print("sel_timing: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
