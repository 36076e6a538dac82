# ---------------------------------------------------------------------------
# sel_timing.py   timing requirements of sel_l, ko_l and rst
# ---------------------------------------------------------------------------
#
# Run from the project's root:
#     build/venv/bin/python doc/studies/sel_timing.py
# The race of SEL against Ko is decided at the inputs of th22s_1, after both
# shifters. The selecting stage must meet
#     t(slp_in to sel_l) + t(lsh_1, SEL fall) < t(slpgen_1) + t(slp to ko_l) + t(lsh_1, Ko rise)
# so its bound is t(slp to ko_l) + MARGIN, with MARGIN printed here per
# corner. The pipeline's own t(slp to ko_l) is the user's.
#
# rst must fall after the last SEL or Ko fall has left its shifter, and when
# one Ko falls as the other rises, the two must reach th22s_1 and and2_1 in
# the order that the state asks for. Both come from lsh_1's fall and rise,
# and the last lines give the worst corner of each.

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from paddock import paths                  # noqa: E402
from paddock.libread import LibertyError   # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
VIEWS = os.path.join(ROOT, "views", "lib")
SLEW_NS = 0.1
SLP_LOAD_PF = 0.05          # the sleep fan-out load of ss_ctrl.sdc

# Ko(0) drives and2_1's A and Ko(1) its B.
PRODUCT_PINS = ("A", "B")

# requirement, how the worst corner is picked, and its wording
BOUNDS = (
    ("rst after fall", max, "rst falls at least %.3f ns after the last sel_l or ko_l fall"),
    ("least lead",     max, "with rst high or SEL 00, a falling ko_l leads the other's rise by at least %.3f ns"),
    ("most lead",      min, "with rst low and SEL 11, a falling ko_l leads the other's rise by at most %.3f ns"),
)


def platform_lib():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LibertyError("FLOW_HOME is not set")
    # The platform has a tt Liberty only. Its and2_1 pin capacitance serves
    # at every corner, because it moves little with the corner.
    return os.path.join(home, "platforms", "sky130hs", "lib", "sky130_fd_sc_hs__tt_025C_1v80.lib")


def product_caps():
    """and2_1's pin capacitance in pF, in the order of PRODUCT_PINS."""
    platform = paths.read([platform_lib()])
    return [paths.capacitance(platform, "sky130_fd_sc_hs__and2_1", pin) for pin in PRODUCT_PINS]


def terms(corner, product, views=VIEWS):
    """Cell delays of the races in ns, with the shifted Ko per pipeline."""
    libraries = paths.read([os.path.join(views, "paddock_%s.lib" % corner)])
    cap = lambda cell, pin: paths.capacitance(libraries, cell, pin)
    shift = lambda edge, load: paths.total(paths.path(libraries, [paths.Stage("lsh_1", "A")], edge, SLEW_NS, load))

    # slp_in rises, slp(i) rises into the pipeline's sleep inputs and its two clamps
    slp_load = SLP_LOAD_PF + 2 * cap("iso0_1", "SLEEP")
    sleep = paths.path(libraries, [paths.Stage("slpgen_1", "A")], "rise", SLEW_NS, slp_load)

    # Ko(i) through its shifter into th22s_1's B and one pin of and2_1
    ko_loads = [cap("th22s_1", "B") + load for load in product]

    # SEL(i) falls through its shifter into th22s_1's A and slpgen_1's B_N
    sel_load = cap("th22s_1", "A") + cap("slpgen_1", "B_N")

    return {"slpgen_1":       paths.total(sleep),
            "lsh_1 Ko rise":  [shift("rise", load) for load in ko_loads],
            "lsh_1 Ko fall":  [shift("fall", load) for load in ko_loads],
            "lsh_1 SEL fall": shift("fall", sel_load)}


def requirements(found):
    """Margin of the sel_l rule and the three bounds of one corner, in ns."""
    rise, fall = found["lsh_1 Ko rise"], found["lsh_1 Ko fall"]
    skews = [fall[index] - rise[1 - index] for index in range(len(fall))]
    return {"sel margin":     found["slpgen_1"] + min(rise) - found["lsh_1 SEL fall"],
            "rst after fall": max([found["lsh_1 SEL fall"]] + fall),
            "least lead":     max(skews),
            "most lead":      min(skews)}


def worst(values, pick):
    """(corner, value) that pick chooses from {corner: value}."""
    if not values:
        raise LibertyError("no corner gave a value")
    corner = pick(values, key=values.get)
    return corner, values[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Timing requirements of sel_l, ko_l and rst from the Liberty.")
    parser.add_argument("--views", default=VIEWS, help="folder of paddock_CORNER.lib")
    args = parser.parse_args(argv)

    try:
        product = product_caps()
        given = {corner: terms(corner, product, args.views) for corner in CORNERS}
        found = {corner: requirements(given[corner]) for corner in CORNERS}
        for corner in CORNERS:
            delays = given[corner]
            print("%s: slpgen_1 %.3f ns, lsh_1 Ko rise %s ns, lsh_1 Ko fall %s ns, lsh_1 SEL fall %.3f ns" % (
                corner, delays["slpgen_1"], " ".join("%.3f" % value for value in delays["lsh_1 Ko rise"]),
                " ".join("%.3f" % value for value in delays["lsh_1 Ko fall"]), delays["lsh_1 SEL fall"]))
            values = found[corner]
            print("%s: t(slp_in to sel_l) < t(slp to ko_l) %+.3f ns; rst after fall %.3f ns, "
                  "least lead %.3f ns, most lead %.3f ns" % (corner, values["sel margin"], values["rst after fall"],
                                                             values["least lead"], values["most lead"]))
        for name, pick, wording in BOUNDS:
            corner, value = worst({corner: found[corner][name] for corner in CORNERS}, pick)
            print("all corners: %s (%s)" % (wording % value, corner))
    except LibertyError as error:
        print("sel_timing: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
