# ---------------------------------------------------------------------------
# test_schematic.py   LVS schematic of a routed block
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "block", "flow", "schematic.py")
CASES = os.path.join(ROOT, "tests", "cases", "schematic")


def run(netlist, out, top="pair"):
    return subprocess.run([sys.executable, SCRIPT, netlist, "-o", str(out), "--top", top],
                          capture_output=True, text=True, cwd=ROOT)


def written(netlist, out, top="pair"):
    done = run(netlist, out, top)
    assert done.returncode == 0, done.stderr
    with open(out) as handle:
        return handle.read()


def refused(netlist, out, top="pair"):
    """The one-line message of a run that must fail and write nothing."""
    done = run(netlist, out, top)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().split("\n")) == 1, done.stderr
    assert not os.path.exists(out)
    return done.stderr.strip()


def case(name):
    return os.path.join(CASES, name)


def edited(tmp_path, old, new):
    with open(case("good.v")) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def elements(text):
    """Instance lines as {name: words}, continuation lines joined."""
    text = text.replace("\n+", " ")
    return {line.split()[0]: line.split()[1:] for line in text.split("\n") if line.startswith("X")}


# ---------------------------------------------------------------- good netlist
def test_ports_and_supplies(tmp_path):
    text = written(case("good.v"), tmp_path / "pair.spice").replace("\n+", " ")
    ports = re.search(r"^\.subckt pair (.*)$", text, re.M).group(1).split()
    assert ports == ["done", "sleep", "rail_l[0]", "rail_l[1]", "rail[0]", "rail[1]", "VPWR", "VGND", "VDDL"]


def test_pins_follow_each_subckt_line(tmp_path):
    found = elements(written(case("good.v"), tmp_path / "pair.spice"))
    assert found["Xshift_0"] == ["rail_l[0]", "VDDL", "VGND", "VGND", "VPWR", "VPWR", "shifted[0]", "lsh_1"]
    assert found["Xclamp_1"] == ["shifted[1]", "sleep", "VGND", "VGND", "VPWR", "VPWR", "rail[1]", "iso0_1"]
    assert found["Xboth"] == ["rail[0]", "rail[1]", "VGND", "VGND", "VPWR", "VPWR", "done", "sky130_fd_sc_hs__and2_1"]


def test_taps_and_fill_left_out(tmp_path):
    found = elements(written(case("good.v"), tmp_path / "pair.spice"))
    assert sorted(found) == ["Xboth", "Xclamp_0", "Xclamp_1", "Xshift_0", "Xshift_1"]


def test_escaped_names_lose_their_backslash(tmp_path):
    netlist = edited(tmp_path, "iso0_1 clamp_0 (.A(shifted[0]),", "iso0_1 \\clamp[0] (.A(shifted[0]),")
    found = elements(written(netlist, tmp_path / "pair.spice"))
    assert found["Xclamp[0]"] == ["shifted[0]", "sleep", "VGND", "VGND", "VPWR", "VPWR", "rail[0]", "iso0_1"]


def test_includes_are_relative_to_the_output(tmp_path):
    out = tmp_path / "deep" / "pair.spice"
    text = written(case("good.v"), out)
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    assert not any(os.path.isabs(path) for path in includes)
    targets = [os.path.normpath(os.path.join(out.parent, path)) for path in includes]
    assert targets == [os.path.join(ROOT, "cells", "iso0_1", "iso0_1.spice"),
                       os.path.join(ROOT, "cells", "lsh_1", "lsh_1.spice"),
                       os.path.join(ROOT, "tests", "fixtures", "kit", "sky130_fd_sc_hs__and2_1.spice")]


def test_netgen_reads_bus_bits_as_pins(tmp_path):
    # Two copies matched against each other: netgen must read every
    # include and keep each bracketed bit as a pin of its own.
    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    for name in ("a", "b"):
        written(case("good.v"), tmp_path / name / "pair.spice")
    (tmp_path / "setup.tcl").write_text("")
    done = subprocess.run(["netgen", "-batch", "lvs", "a/pair.spice pair", "b/pair.spice pair", "setup.tcl",
                           "comp.out"], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    report = (tmp_path / "comp.out").read_text() if (tmp_path / "comp.out").exists() else ""
    assert "Circuits match uniquely" in report, done.stdout + done.stderr
    pins = re.search(r"Subcircuit pins:\nCircuit 1: pair\s.*?\n[-|]+\n(.*?)\n-+\n", report, re.S).group(1)
    assert sorted(line.split()[0] for line in pins.split("\n")) == sorted(
        ["done", "sleep", "rail_l[0]", "rail_l[1]", "rail[0]", "rail[1]", "VPWR", "VGND", "VDDL"])


# ---------------------------------------------------------------- refusals
def test_unknown_cell_refused(tmp_path):
    message = refused(case("unknown_cell.v"), tmp_path / "pair.spice")
    assert "sky130_fd_sc_hs__buf_1 has no schematic: neither cells/sky130_fd_sc_hs__buf_1/" \
           "sky130_fd_sc_hs__buf_1.spice nor tests/fixtures/kit/sky130_fd_sc_hs__buf_1.spice exists" in message


def test_pin_the_subckt_lacks_refused(tmp_path):
    message = refused(case("extra_pin.v"), tmp_path / "pair.spice")
    assert "connects pin SLEEP_B of clamp, which iso0_1 lacks" in message


def test_open_signal_pin_refused(tmp_path):
    message = refused(case("open_pin.v"), tmp_path / "pair.spice")
    assert "leaves pin SLEEP of clamp (iso0_1) unconnected" in message


def test_empty_connection_refused(tmp_path):
    message = refused(edited(tmp_path, ".SLEEP(sleep),\n    .X(rail[0])", ".SLEEP(),\n    .X(rail[0])"),
                      tmp_path / "pair.spice")
    assert "leaves pin SLEEP of clamp_0 (iso0_1) unconnected" in message


def test_garbled_line_refused(tmp_path):
    message = refused(case("garbled.v"), tmp_path / "pair.spice")
    assert message.endswith("line 12 can't be parsed: .SLEEP(sleep),")


def test_cut_off_netlist_refused(tmp_path):
    message = refused(edited(tmp_path, "endmodule", ""), tmp_path / "pair.spice")
    assert message.endswith("edited.v ends inside a module")


def test_missing_netlist_refused(tmp_path):
    message = refused(str(tmp_path / "absent.v"), tmp_path / "pair.spice")
    assert "absent.v can't be read" in message


def test_wrong_top_refused(tmp_path):
    message = refused(case("good.v"), tmp_path / "pair.spice", top="ss_ctrl")
    assert "holds no module ss_ctrl" in message


def test_failed_run_removes_an_old_schematic(tmp_path):
    out = tmp_path / "pair.spice"
    out.write_text("* an older schematic\n")
    refused(case("open_pin.v"), out)


@pytest.mark.parametrize("old, new, says", [
    (".B(rail[1])", ".B(1'b0)", "ties both.B to the constant 1'b0"),
    (".B(rail[1])", ".B(rail[2])", "connects rail[2], which is not a declared bus bit"),
    (".B(rail[1])", ".B(rail)", "connects the whole bus rail to both.B"),
    (".SLEEP(sleep),\n    .X(rail[0])", ".SLEEP(vgnd),\n    .X(rail[0])", "net vgnd takes the name of a block supply"),
    (".X(done));", ".X(Sleep));", "net sleep clashes with Sleep in SPICE, which ignores case"),
    ("lsh_1 shift_1 (", "lsh_1 #(.N(2)) shift_1 (", "can't be parsed: lsh_1 #(.N(2)) shift_1 (.A(rail_l[1]),"),
    (" wire [1:0] shifted;", " wire [1:0] shifted;\n assign done = sleep;", "can't be parsed: assign done = sleep;"),
])
def test_netlists_the_schematic_cannot_hold(tmp_path, old, new, says):
    assert says in refused(edited(tmp_path, old, new), tmp_path / "pair.spice")
