# ---------------------------------------------------------------------------
# checks.py   project checks of a placed and routed block
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys

from paddock import gds, platform_cells
from paddock.lef import LefError, macro_size, macro_text
from paddock.template import TAP_CELL

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

LIBRARY = ("iso0_1", "slpgen_1", "th22s_1", "lsh_1", "th12s_1", "th23s_1")
PLATFORM = tuple(platform_cells.CELLS) + (TAP_CELL, "sky130_fd_sc_hs__fill_1", "sky130_fd_sc_hs__fill_2",
                                          "sky130_fd_sc_hs__fill_4", "sky130_fd_sc_hs__fill_8")
ALLOWED = LIBRARY + PLATFORM
SHIFTER = "lsh_1"
SUPPLIES = ("VPWR", "VGND")

COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                       re.S)
ROW = re.compile(r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)", re.M)
SEGMENT = re.compile(r"(?:ROUTED|NEW)\s+(\w+)\s+(\d+)\s+\+\s+SHAPE\s+\w+\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*"
                     r"\(\s*(\*|-?\d+)\s+(\*|-?\d+)\s*\)")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CheckError("%s %s can't be read (%s)" % (what, path, error.strerror))


def section(text, name):
    match = re.search(r"^%s\s+(\d+)\s*;(.*?)^END %s" % (name, name), text, re.S | re.M)
    if not match:
        raise CheckError("the DEF has no %s section" % name)
    return int(match.group(1)), match.group(2)


def components(text):
    count, body = section(text, "COMPONENTS")
    entries = [entry for entry in body.split(";") if entry.strip()]
    found = []
    for entry in entries:
        match = COMPONENT.search(entry)
        if not match:
            raise CheckError("a component is not placed or can't be read: %s" % " ".join(entry.split()))
        name, master, x, y, orient = match.groups()
        found.append((name, master, int(x), int(y), orient))
    if len(found) != count:
        raise CheckError("the DEF announces %d components and holds %d" % (count, len(found)))
    return found


def rows(text):
    found = [(name, int(x), int(y), orient) for name, x, y, orient in ROW.findall(text)]
    if not found:
        raise CheckError("the DEF has no rows")
    return sorted(found, key=lambda row: row[2])


def special_rects(text, net, layer):
    """Rectangles of one special net's wires on one layer, as (x0, y0, x1, y1)."""
    _, body = section(text, "SPECIALNETS")
    match = re.search(r"^\s*-\s+%s\s(.*?);" % re.escape(net), body, re.S | re.M)
    if not match:
        return []
    rects = []
    for name, width, x0, y0, x1, y1 in SEGMENT.findall(match.group(1)):
        if name != layer:
            continue
        x1 = x0 if x1 == "*" else x1
        y1 = y0 if y1 == "*" else y1
        x0, y0, x1, y1, half = int(x0), int(y0), int(x1), int(y1), int(width) // 2
        if x0 == x1:
            rects.append((x0 - half, min(y0, y1), x0 + half, max(y0, y1)))
        else:
            rects.append((min(x0, x1), y0 - half, max(x0, x1), y0 + half))
    return rects


def lef_pin(path, macro, pin):
    """x span of a macro pin's first rectangle, in LEF microns."""
    text = read(path, "LEF")
    try:
        block = macro_text(text, macro, path)
        width, _ = macro_size(text, macro, path)
    except LefError as error:
        raise CheckError(str(error))
    port = re.search(r"PIN %s\b.*?RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)" % re.escape(pin), block, re.S)
    if not port:
        raise CheckError("%s has no pin %s with a rectangle" % (macro, pin))
    return float(port.group(1)), float(port.group(3)), width


# ---------------------------------------------------------------- checks
def masters(text, allowed=ALLOWED):
    """Findings for instances whose master is not on the allowed list."""
    found = components(text)
    if not found:
        raise CheckError("the DEF places no component")
    return ["%s is a %s, which is not on the allowed list" % (name, master)
            for name, master, _, _, _ in found if master not in allowed]


def column(text, pin_left, pin_right, cell_width, dbu=1000):
    """Findings where the lsh cells leave their column or a supply stripe covers their strap."""
    shifters = sorted((item for item in components(text) if item[1] == SHIFTER), key=lambda item: item[3])
    if not shifters:
        raise CheckError("the block holds no %s" % SHIFTER)
    findings = []
    x = shifters[0][2]
    order = rows(text)
    heights = [row[2] for row in order]
    for index, (name, _, left, bottom, orient) in enumerate(shifters):
        if left != x:
            findings.append("%s sits at x %.3f, off the column at x %.3f" % (name, left / dbu, x / dbu))
        if index >= len(order) or bottom != heights[index]:
            findings.append("%s sits at y %.3f, not in row %d of the column" % (name, bottom / dbu, index))
        elif orient != order[index][3]:
            findings.append("%s is %s in a row of %s" % (name, orient, order[index][3]))
    strap = (x + round(pin_left * dbu), x + round(pin_right * dbu))
    if any(orient in ("FN", "S") for _, _, _, _, orient in shifters):
        strap = (x + round((cell_width - pin_right) * dbu), x + round((cell_width - pin_left) * dbu))
    for net in SUPPLIES:
        for x0, y0, x1, y1 in special_rects(text, net, "met4"):
            if x0 < strap[1] and x1 > strap[0]:
                findings.append("a %s met4 stripe at x %.3f..%.3f lies over the VDDL strap at x %.3f..%.3f"
                                % (net, x0 / dbu, x1 / dbu, strap[0] / dbu, strap[1] / dbu))
    return findings


def routing(report, log):
    """Findings of detailed routing: the DRC report's entries and the log's last count."""
    text = read(report, "detailed-routing report")
    entries = len(re.findall(r"violation type", text, re.I))
    if text.strip() and not entries:
        raise CheckError("the detailed-routing report %s holds lines that are not violations" % report)
    counts = re.findall(r"Number of violations = (\d+)", read(log, "detailed-routing log"))
    if not counts:
        raise CheckError("the detailed-routing log %s gives no violation count" % log)
    findings = []
    if entries:
        findings.append("the detailed-routing report lists %d violations" % entries)
    if int(counts[-1]) != 0:
        findings.append("detailed routing ended with %s violations" % counts[-1])
    return findings


# Routing layers the flow must stream to, by GDS number: met1 to met5 drawing,
# their vias, pins and labels.
ROUTING = {(number, datatype) for number in range(68, 73) for datatype in (5, 16, 20, 44)}
ROUTING |= {(67, 44), (67, 20), (67, 5), (67, 16)}
OUTLINE = {(235, 0), (235, 4)}


def routed_layers(path):
    """Findings where the routed GDS's own shapes lie off the kit's routing layers."""
    try:
        layout = gds.read(path)
        top = gds.one_top(layout)
    except gds.GdsError as error:
        raise CheckError("routed GDS %s: %s" % (path, error))
    findings, drawn = [], set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if top.shapes(index).is_empty():
            continue
        drawn.add((info.layer, info.datatype))
        if (info.layer, info.datatype) not in ROUTING | OUTLINE:
            findings.append("the top cell draws on %d/%d, which is no routing layer of the kit"
                            % (info.layer, info.datatype))
    if not {(68, 20), (69, 20)} <= drawn:
        findings.append("the top cell has no met1 and met2 drawing, so its routing is elsewhere")
    return findings


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Project checks of a placed and routed block.")
    parser.add_argument("results", help="the flow's results folder of the block")
    parser.add_argument("reports", help="the flow's reports folder of the block")
    parser.add_argument("logs", help="the flow's logs folder of the block")
    args = parser.parse_args(argv)
    try:
        text = read(os.path.join(args.results, "6_final.def"), "DEF")
        pin_left, pin_right, width = lef_pin(os.path.join(ROOT, "views", "lef", "lsh_1.lef"), SHIFTER, "VDDL")
        results = [("masters", masters(text)),
                   ("lsh column", column(text, pin_left, pin_right, width)),
                   ("detailed routing", routing(os.path.join(args.reports, "5_route_drc.rpt"),
                                                os.path.join(args.logs, "5_2_route.log"))),
                   ("routed layers", routed_layers(os.path.join(args.results, "6_final.gds")))]
    except CheckError as error:
        print("fail: %s" % error)
        return 2
    status = 0
    for name, findings in results:
        if findings:
            status = 1
            print("fail %s: %s" % (name, "; ".join(findings)))
        else:
            print("pass %s" % name)
    return status


if __name__ == "__main__":
    sys.exit(main())
