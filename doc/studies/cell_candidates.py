# ---------------------------------------------------------------------------
# cell_candidates.py   candidate drawings of iso0_1 and slpgen_1
# ---------------------------------------------------------------------------
#
# Run from the project's root after `make views`:
#     build/venv/bin/python doc/studies/cell_candidates.py
# Drawn candidates are built and extracted in a copy of the project under
# build/study/candidates/, so the project's own views stay as they are.

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from paddock import char                        # noqa: E402
from paddock.build import cell_class            # noqa: E402

WORK = os.path.join(ROOT, "build", "study", "candidates")
OUT = os.path.join(ROOT, "doc", "studies", "cell_candidates.rst")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
POINT = char.PROBE
SITES_LIMIT = 7

LVT_N = "sky130_fd_pr__nfet_01v8_lvt"
LVT_P = "sky130_fd_pr__pfet_01v8_lvt"
STD_N = "sky130_fd_pr__nfet_01v8"
HVT_P = "sky130_fd_pr__pfet_01v8_hvt"


def subckt(name, ports, devices):
    lines = [".subckt %s %s" % (name, ports)]
    lines += ["%s %s %s %s %s %s w=%s l=%s" % device for device in devices]
    return "\n".join(lines + [".ends", ""])


# ---------------------------------------------------------------- candidates
ISO_PORTS = "A SLEEP VGND VNB VPB VPWR X"
SLP_PORTS = "A B_N VGND VNB VPB VPWR X"


def iso_nor(sleep_n, sleep_p, sleep_l, w_n):
    return subckt("iso0_1", ISO_PORTS, [
        ("XMN0", "AN", "A", "VGND", "VNB", LVT_N, w_n, "0.40"),
        ("XMP0", "AN", "A", "VPWR", "VPB", LVT_P, "0.94", "0.40"),
        ("XMN1", "X", "AN", "VGND", "VNB", LVT_N, w_n, "0.35"),
        ("XMN2", "X", "SLEEP", "VGND", "VNB", sleep_n, w_n, sleep_l),
        ("XMP1", "m", "AN", "VPWR", "VPB", LVT_P, "0.94", "0.35"),
        ("XMP2", "X", "SLEEP", "m", "VPB", sleep_p, "0.94", sleep_l)])


ISO_NAND_BUFFER = subckt("iso0_1", ISO_PORTS, [
    ("XMN0", "SB", "SLEEP", "VGND", "VNB", STD_N, "0.42", "0.35"),
    ("XMP0", "SB", "SLEEP", "VPWR", "VPB", HVT_P, "0.42", "0.35"),
    ("XMN1", "Y", "A", "m", "VNB", LVT_N, "0.70", "0.35"),
    ("XMN2", "m", "SB", "VGND", "VNB", STD_N, "0.70", "0.15"),
    ("XMP1", "Y", "A", "VPWR", "VPB", LVT_P, "0.64", "0.35"),
    ("XMP2", "Y", "SB", "VPWR", "VPB", HVT_P, "0.64", "0.15"),
    ("XMN3", "X", "Y", "VGND", "VNB", LVT_N, "0.70", "0.35"),
    ("XMP3", "X", "Y", "VPWR", "VPB", LVT_P, "0.94", "0.35")])

ISO_MTNCL = subckt("iso0_1", ISO_PORTS, [
    ("XMN0", "SB", "SLEEP", "VGND", "VNB", STD_N, "0.42", "0.35"),
    ("XMP0", "SB", "SLEEP", "VPWR", "VPB", HVT_P, "0.42", "0.35"),
    ("XMN1", "Z", "A", "m", "VNB", LVT_N, "0.70", "0.35"),
    ("XMN2", "m", "SB", "VGND", "VNB", STD_N, "0.70", "0.15"),
    ("XMP1", "Z", "A", "VPWR", "VPB", HVT_P, "0.64", "0.35"),
    ("XMP2", "Z", "SB", "VPWR", "VPB", HVT_P, "0.64", "0.15"),
    ("XMN3", "X", "Z", "VGND", "VNB", LVT_N, "0.70", "0.35"),
    ("XMP3", "X", "Z", "VPWR", "VPB", LVT_P, "0.94", "0.35")])


def slp_nand(w_n):
    return subckt("slpgen_1", SLP_PORTS, [
        ("XMN0", "AN", "A", "VGND", "VNB", LVT_N, w_n, "0.40"),
        ("XMP0", "AN", "A", "VPWR", "VPB", LVT_P, "0.94", "0.40"),
        ("XMN1", "m", "AN", "VGND", "VNB", LVT_N, w_n, "0.35"),
        ("XMN2", "X", "B_N", "m", "VNB", LVT_N, w_n, "0.35"),
        ("XMP1", "X", "AN", "VPWR", "VPB", LVT_P, "0.94", "0.35"),
        ("XMP2", "X", "B_N", "VPWR", "VPB", LVT_P, "0.94", "0.35")])


SLP_NOR_BUFFER = subckt("slpgen_1", SLP_PORTS, [
    ("XMN0", "B", "B_N", "VGND", "VNB", LVT_N, "0.42", "0.35"),
    ("XMP0", "B", "B_N", "VPWR", "VPB", LVT_P, "0.64", "0.35"),
    ("XMN1", "Y", "A", "VGND", "VNB", LVT_N, "0.42", "0.35"),
    ("XMN2", "Y", "B", "VGND", "VNB", LVT_N, "0.42", "0.35"),
    ("XMP1", "m", "A", "VPWR", "VPB", LVT_P, "0.94", "0.35"),
    ("XMP2", "Y", "B", "m", "VPB", LVT_P, "0.94", "0.35"),
    ("XMN3", "X", "Y", "VGND", "VNB", LVT_N, "0.70", "0.35"),
    ("XMP3", "X", "Y", "VPWR", "VPB", LVT_P, "0.94", "0.35")])

# name, cell, drawn, sleep devices as Section 3 of the plan, description, schematic
CANDIDATES = [
    ("iso_first", "iso0_1", True, False,
     "first drawing: input inverter and NOR, every device lvt", iso_nor(LVT_N, LVT_P, "0.35", "0.64")),
    ("iso_sleep", "iso0_1", True, True,
     "NOR with an hvt SLEEP pfet and a standard-threshold sleep nfet, both L 0.15 um",
     iso_nor(STD_N, HVT_P, "0.15", "0.64")),
    ("iso_sleep_wide", "iso0_1", True, True,
     "as iso_sleep with every nfet 0.70 um wide", iso_nor(STD_N, HVT_P, "0.15", "0.70")),
    ("iso_nand_buffer", "iso0_1", False, True,
     "SLEEP inverter, NAND of A and SB, output inverter (and2b style)", ISO_NAND_BUFFER),
    ("iso_mtncl", "iso0_1", False, True,
     "MTNCL 1-of-1 gate with sleep and an output inverter", ISO_MTNCL),
    ("slp_first", "slpgen_1", True, True,
     "first drawing: input inverter and NAND, every device lvt", slp_nand("0.64")),
    ("slp_wide", "slpgen_1", True, True,
     "as slp_first with every nfet 0.70 um wide", slp_nand("0.70")),
    ("slp_nor_buffer", "slpgen_1", False, True,
     "B_N inverter, NOR of A and B, output inverter (or2b style)", SLP_NOR_BUFFER),
]
FIRST = {"iso0_1": "iso_first", "slpgen_1": "slp_first"}
ISOLATING = {"iso0_1": {"A": 0, "SLEEP": 1}}


# ---------------------------------------------------------------- building
def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("%s failed in %s:\n%s%s" % (" ".join(command), cwd, done.stdout, done.stderr))
    return done.stdout


def copy_project():
    tree = os.path.join(WORK, "tree")
    if os.path.exists(tree):
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    return tree


def draw(tree, name, cell, text):
    """GDS, width, pin access and extracted netlist of a drawn candidate."""
    with open(os.path.join(tree, "cells", cell, cell + ".spice"), "w") as handle:
        handle.write("* %s   candidate %s\n%s" % (cell, name, text))
    gds = os.path.join("build", "gds", cell + ".gds")
    os.makedirs(os.path.join(tree, "build", "lef"), exist_ok=True)
    run([sys.executable, "-m", "paddock.build", cell, "-o", gds], tree)
    run([sys.executable, "-m", "paddock.lef", cell, gds, "-o", os.path.join("build", "lef", cell + ".lef")], tree)
    readback = run([sys.executable, "-m", "paddock.readback", gds], tree).split()
    access = run([sys.executable, "-m", "paddock.pin_access", gds], tree).strip()
    run(["signoff", "extract", "signoff/paddock.toml", cell], tree)
    folder = os.path.join(WORK, name)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, cell + ".spice")
    shutil.copy(os.path.join(tree, "build", "extracted", cell + ".spice"), netlist)
    worst = int(access.split("worst ")[1].split()[1])
    return int(readback[readback.index("width") + 1]), worst, netlist


def schematic_only(name, cell, text):
    folder = os.path.join(WORK, name)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, cell + ".spice")
    with open(netlist, "w") as handle:
        handle.write("* %s   candidate %s, schematic\n%s" % (cell, name, text))
    return None, None, netlist


def characterise(job):
    name, cell, corner, netlist = job
    found = char.characterise(cell, corner, netlist, os.path.join(WORK, name, corner))
    return (name, corner), found


# ---------------------------------------------------------------- figures
def figures(cell, found):
    arcs = {item["pin"]: item for item in found["arcs"]}
    i, j = POINT
    delays = {pin: (arc["cell_rise"][i][j] * 1000, arc["cell_fall"][i][j] * 1000) for pin, arc in arcs.items()}
    slews = {pin: (arc["rise_transition"][i][j] * 1000, arc["fall_transition"][i][j] * 1000)
             for pin, arc in arcs.items()}
    capacitance = {pin: max(value.values()) * 1000 for pin, value in found["capacitance"].items()}
    leakage = {"".join("%s=%d " % item for item in sorted(entry["state"].items())).strip(): entry["watts"] * 1e12
               for entry in found["leakage"]}
    return {"delays": delays, "slews": slews, "capacitance": capacitance, "leakage": leakage}


def isolating_leak(cell, result):
    state = ISOLATING.get(cell)
    if not state:
        return None
    key = "".join("%s=%d " % item for item in sorted(state.items())).strip()
    return result["leakage"][key]


def choose(rows):
    """The eligible candidate of each cell with the least A-to-X delay, its larger edge."""
    chosen = {}
    for cell in FIRST:
        first = rows[(FIRST[cell], "tt_025C_1v80")]
        eligible = []
        for name, cell_name, drawn, sleep_rule, _, _ in CANDIDATES:
            if cell_name != cell:
                continue
            row = rows[(name, "tt_025C_1v80")]
            reasons = []
            if not sleep_rule:
                reasons.append("its SLEEP-driven devices are lvt")
            if not drawn:
                reasons.append("not drawn")
            elif row["sites"] > SITES_LIMIT:
                reasons.append("wider than %d sites" % SITES_LIMIT)
            elif row["access"] < 2:
                reasons.append("a pin with fewer than two access points")
            leak, limit = isolating_leak(cell, row), isolating_leak(cell, first)
            if leak is not None and leak > limit:
                reasons.append("isolating leakage %.0f pW at A = 0, over the first drawing's %.0f pW" % (leak, limit))
            row["reasons"] = reasons
            if not reasons:
                eligible.append((max(row["delays"]["A"]), name))
        chosen[cell] = min(eligible)[1] if eligible else None
    return chosen


# ---------------------------------------------------------------- table
def table(rows, chosen):
    lines = ["..  generated by doc/studies/cell_candidates.py; do not edit", "",
             "Candidates of iso0_1 and slpgen_1",
             "==================================", "",
             "Each candidate was characterised by paddock.char on its extracted netlist (drawn) or on",
             "its schematic (not drawn), at slew 0.1 ns and load 10 fF. Delays and slews are in ps,",
             "pin capacitance in fF and leakage in pW. Section 4 of the datasheet gives the choice.", ""]
    for corner in CORNERS:
        lines += ["%s" % corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Candidate", "     - Sites", "     - Access", "     - A to X rise / fall",
                  "     - Second input to X rise / fall", "     - Output slew rise / fall (A)",
                  "     - Cap A / second", "     - Leakage by state"]
        for name, cell, drawn, _, _, _ in CANDIDATES:
            row = rows[(name, corner)]
            second = [pin for pin in row["delays"] if pin != "A"][0]
            mark = " (chosen)" if chosen.get(cell) == name else ""
            lines += ["   * - %s%s" % (name, mark),
                      "     - %s" % (row["sites"] if drawn else "not drawn"),
                      "     - %s" % (row["access"] if drawn else "none"),
                      "     - %.0f / %.0f" % row["delays"]["A"],
                      "     - %.0f / %.0f" % row["delays"][second],
                      "     - %.0f / %.0f" % row["slews"]["A"],
                      "     - %.2f / %.2f" % (row["capacitance"]["A"], row["capacitance"][second]),
                      "     - %s" % ", ".join("%s: %.0f" % item for item in sorted(row["leakage"].items()))]
        lines.append("")
    lines += ["Candidates", "----------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Candidate", "     - Design", "     - Not eligible because"]
    for name, cell, drawn, _, description, _ in CANDIDATES:
        reasons = rows[(name, "tt_025C_1v80")].get("reasons") or ["eligible"]
        lines += ["   * - %s" % name, "     - %s" % description, "     - %s" % "; ".join(reasons)]
    return "\n".join(lines + [""])


def main():
    tree = copy_project()
    drawn = {}
    for name, cell, is_drawn, _, _, text in CANDIDATES:
        drawn[name] = draw(tree, name, cell, text) if is_drawn else schematic_only(name, cell, text)
    jobs = [(name, cell, corner, drawn[name][2]) for name, cell, _, _, _, _ in CANDIDATES for corner in CORNERS]
    with ThreadPoolExecutor(os.cpu_count() or 2) as pool:
        found = dict(pool.map(characterise, jobs))
    rows = {}
    for name, cell, _, _, _, _ in CANDIDATES:
        for corner in CORNERS:
            row = figures(cell, found[(name, corner)])
            row["sites"], row["access"] = drawn[name][0], drawn[name][1]
            rows[(name, corner)] = row
    chosen = choose(rows)
    with open(OUT, "w") as handle:
        handle.write(table(rows, chosen))
    with open(os.path.join(WORK, "figures.json"), "w") as handle:
        json.dump({"%s %s" % key: value for key, value in rows.items()}, handle, indent=1, sort_keys=True)
    print("chosen: %s" % ", ".join("%s %s" % item for item in sorted(chosen.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
