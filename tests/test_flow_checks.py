# ---------------------------------------------------------------------------
# test_flow_checks.py   project checks of a routed block
# ---------------------------------------------------------------------------

import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

_spec = importlib.util.spec_from_file_location("flow_checks", os.path.join(ROOT, "block", "flow", "checks.py"))
checks = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(checks)

# VDDL pin of lsh_1: x 1.040 to 1.360 of a 5.760 um cell, so the strap of
# the column at x 4.800 spans 5.840 to 6.160.
PIN = (1.040, 1.360, 5.760)


# A crafted routed block, kept here as text because DEF files are not
# committed: two lsh_1 in a column, an iso0_1, an or2_1, a tap and a fill.
BLOCK = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 28320 33300 ) ;
ROW ROW_0 unit 4800 6660 N DO 39 BY 1 STEP 480 0 ;
ROW ROW_1 unit 4800 9990 FS DO 39 BY 1 STEP 480 0 ;
ROW ROW_2 unit 4800 13320 N DO 39 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - a_lsh lsh_1 + FIXED ( 4800 6660 ) N ;
    - b_lsh lsh_1
      + FIXED ( 4800 9990 ) FS ;
    - c_iso iso0_1 + PLACED ( 12000 6660 ) N ;
    - d_or sky130_fd_sc_hs__or2_1 + PLACED ( 12000 13320 ) N ;
    - TAP_0 sky130_fd_sc_hs__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 15840 9990 ) FS ;
    - FILLER_0_1 sky130_fd_sc_hs__fill_2 + SOURCE DIST + PLACED ( 16320 9990 ) FS ;
END COMPONENTS
SPECIALNETS 3 ;
    - VDDL ( PIN VDDL ) ( * VDDL ) + USE POWER
      + ROUTED met2 320 + SHAPE STRIPE ( 6000 0 ) ( 6000 6660 ) ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met4 800 + SHAPE STRIPE ( 7640 6420 ) ( 7640 26880 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4800 6660 ) ( 23520 6660 ) ;
    - VPWR ( PIN VPWR ) ( * VPWR ) + USE POWER
      + ROUTED met4 800 + SHAPE STRIPE ( 10040 6420 ) ( 10040 26880 ) ;
END SPECIALNETS
END DESIGN
"""


@pytest.fixture
def block():
    return BLOCK


# ---------------------------------------------------------------- masters
def test_allowed_masters_pass(block):
    assert checks.masters(block) == []


def test_buffer_is_refused(block):
    text = block.replace("sky130_fd_sc_hs__or2_1", "sky130_fd_sc_hs__buf_1")
    assert checks.masters(text) == ["d_or is a sky130_fd_sc_hs__buf_1, which is not on the allowed list"]


def test_a_platform_gate_without_a_kit_netlist_is_refused(block):
    # and4_1 has no description in paddock.platform_cells, so no Liberty of ours times it
    text = block.replace("sky130_fd_sc_hs__or2_1", "sky130_fd_sc_hs__and4_1")
    assert checks.masters(text) == ["d_or is a sky130_fd_sc_hs__and4_1, which is not on the allowed list"]


def test_wrong_component_count_refused(block):
    with pytest.raises(checks.CheckError, match="announces 7 components and holds 6"):
        checks.masters(block.replace("COMPONENTS 6 ;", "COMPONENTS 7 ;"))


def test_unplaced_component_refused(block):
    with pytest.raises(checks.CheckError, match="not placed"):
        checks.masters(block.replace("+ PLACED ( 12000 6660 ) N", "+ UNPLACED"))


def test_missing_section_refused(block):
    with pytest.raises(checks.CheckError, match="no COMPONENTS"):
        checks.masters(block.replace("END COMPONENTS", "END PARTS"))


# ---------------------------------------------------------------- lsh column
def test_column_passes(block):
    assert checks.column(block, *PIN) == []


def test_shifter_one_site_off_the_column(block):
    findings = checks.column(block.replace("( 4800 9990 ) FS", "( 5280 9990 ) FS"), *PIN)
    assert findings == ["b_lsh sits at x 5.280, off the column at x 4.800"]


def test_shifter_skipping_a_row(block):
    findings = checks.column(block.replace("( 4800 9990 ) FS", "( 4800 13320 ) FS"), *PIN)
    assert findings == ["b_lsh sits at y 13.320, not in row 1 of the column"]


def test_shifter_flipped_across_its_row(block):
    findings = checks.column(block.replace("( 4800 9990 ) FS", "( 4800 9990 ) FN"), *PIN)
    assert findings == ["b_lsh is FN in a row of FS"]


@pytest.mark.parametrize("net, centre", [("VGND", 7640), ("VPWR", 10040)])
def test_stripe_5nm_over_the_strap(block, net, centre):
    # a stripe whose left edge lies 5 nm left of the strap's right edge
    moved = block.replace("STRIPE ( %d 6420 ) ( %d 26880 )" % (centre, centre), "STRIPE ( 6555 6420 ) ( 6555 26880 )")
    findings = checks.column(moved, *PIN)
    assert len(findings) == 1 and findings[0].startswith("a %s met4 stripe at x 6.155..6.955" % net)


def test_stripe_touching_the_strap(block):
    moved = block.replace("STRIPE ( 7640 6420 ) ( 7640 26880 )", "STRIPE ( 6560 6420 ) ( 6560 26880 )")
    assert checks.column(moved, *PIN) == []


def test_block_without_shifters(block):
    with pytest.raises(checks.CheckError, match="no lsh_1"):
        checks.column(block.replace("lsh_1", "iso0_1"), *PIN)


# ---------------------------------------------------------------- detailed routing
def route(tmp_path, report, log):
    (tmp_path / "drc.rpt").write_text(report)
    (tmp_path / "route.log").write_text(log)
    return checks.routing(str(tmp_path / "drc.rpt"), str(tmp_path / "route.log"))


def test_routing_clean(tmp_path):
    assert route(tmp_path, "", "[INFO DRT-0199]   Number of violations = 4.\n"
                               "[INFO DRT-0199]   Number of violations = 0.\n") == []


def test_routing_report_with_a_violation(tmp_path):
    report = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 1 ) - ( 2, 2 ) on Layer met1\n"
    findings = route(tmp_path, report, "Number of violations = 1.\n")
    assert findings == ["the detailed-routing report lists 1 violations", "detailed routing ended with 1 violations"]


def test_routing_log_ending_with_violations(tmp_path):
    assert route(tmp_path, "", "Number of violations = 0.\nNumber of violations = 3.\n") == [
        "detailed routing ended with 3 violations"]


def test_routing_garbled_report(tmp_path):
    with pytest.raises(checks.CheckError, match="not violations"):
        route(tmp_path, "%%% garbled %%%\n", "Number of violations = 0.\n")


def test_routing_log_without_a_count(tmp_path):
    with pytest.raises(checks.CheckError, match="no violation count"):
        route(tmp_path, "", "detailed routing finished\n")


def test_routing_missing_report(tmp_path):
    with pytest.raises(checks.CheckError, match="can't be read"):
        checks.routing(str(tmp_path / "absent.rpt"), str(tmp_path / "absent.log"))


# ---------------------------------------------------------------- routed layers
def gds(tmp_path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for number, datatype in layers:
        top.shapes(layout.layer(number, datatype)).insert(db.Box(0, 0, 100, 100))
    path = str(tmp_path / "block.gds")
    layout.write(path)
    return path


def test_routing_on_kit_layers(tmp_path):
    assert checks.routed_layers(gds(tmp_path, [(68, 20), (69, 20), (70, 20), (68, 44), (235, 4)])) == []


def test_routing_on_unmapped_layers(tmp_path):
    findings = checks.routed_layers(gds(tmp_path, [(68, 20), (69, 20), (5, 0)]))
    assert findings == ["the top cell draws on 5/0, which is no routing layer of the kit"]


def test_routing_missing_from_the_top_cell(tmp_path):
    findings = checks.routed_layers(gds(tmp_path, [(3, 0), (5, 0)]))
    assert "the top cell has no met1 and met2 drawing, so its routing is elsewhere" in findings


def test_routed_gds_garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream")
    with pytest.raises(checks.CheckError, match="not a GDS stream"):
        checks.routed_layers(str(path))


def test_routed_gds_missing(tmp_path):
    with pytest.raises(checks.CheckError, match="can't be opened"):
        checks.routed_layers(str(tmp_path / "6_final.gds"))


def test_lef_pin_of_a_macro_without_size_fails(tmp_path):
    path = tmp_path / "lsh_1.lef"
    path.write_text("MACRO lsh_1\n  PIN VDDL\n    PORT\n      RECT 1.04 0.0 1.36 3.33 ;\nEND lsh_1\n")
    with pytest.raises(checks.CheckError, match="0 SIZE lines"):
        checks.lef_pin(str(path), "lsh_1", "VDDL")


def test_lef_pin_of_the_committed_shifter_view():
    assert checks.lef_pin(os.path.join(ROOT, "views", "lef", "lsh_1.lef"), "lsh_1", "VDDL") == PIN
