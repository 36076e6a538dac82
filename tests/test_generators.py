# ---------------------------------------------------------------------------
# test_generators.py   stack geometry, schematic reader and cell builds
# ---------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from paddock import readback, rules, runs, schematic, template
from paddock.build import BuildError, build
from paddock.build import main as build_main
from paddock.gates import N_TOP, P_BOTTOM
from paddock.layers import LAYERS
from paddock.stack import StackGeometry, fold, nm, threshold_runs

PULL_UPS = ["XMP1", "XMP2"]


# ---------------------------------------------------------------- stack geometry
def test_contacted_pitch():
    stack = StackGeometry([0.35, 0.35, 0.35], [1, 1, 1, 1], 0.64)
    starts = [left for left, _ in stack.gates]
    assert [round(b - a, 4) for a, b in zip(starts, starts[1:])] == [0.63, 0.63]
    assert stack.width == pytest.approx(0.25 + 3 * 0.63)


def test_end_contact_clears_gate():
    stack = StackGeometry([0.40], [1, 1], 0.64)
    assert stack.gates[0][0] - (stack.nodes[0] + rules.LICON / 2) == pytest.approx(rules.LICON_TO_GATE)
    assert stack.nodes[0] - rules.LICON / 2 == pytest.approx(rules.LICON_IN_DIFF)


def test_uncontacted_node_shrinks_to_poly_space():
    stack = StackGeometry([0.35, 0.35], [1, 0, 1], 0.64)
    assert stack.gates[1][0] - stack.gates[0][1] == pytest.approx(rules.POLY_SPACE)


def test_gap_under_contact_refused():
    with pytest.raises(ValueError, match="under"):
        StackGeometry([0.35, 0.35], [1, 1, 1], 0.64, gaps=[0.275])


def test_gap_just_at_contact_accepted():
    StackGeometry([0.35, 0.35], [1, 1, 1], 0.64, gaps=[0.28])


def test_contact_count_refused():
    with pytest.raises(ValueError, match="contact flags"):
        StackGeometry([0.35, 0.35], [1, 1], 0.64)


# ---------------------------------------------------------------- threshold layers along a stack
@pytest.mark.parametrize("left, right, space", [
    ("lvtn.drawing", "", rules.LVT_TO_OTHER_GATE), ("", "lvtn.drawing", rules.LVT_TO_OTHER_GATE),
    ("hvtp.drawing", "", rules.HVT_TO_OTHER_GATE), ("lvtn.drawing", "hvtp.drawing", rules.LVT_TO_HVT_GATE),
    ("hvtp.drawing", "lvtn.drawing", rules.LVT_TO_HVT_GATE), ("hvtp.drawing", "hvtp.drawing", rules.POLY_SPACE),
])
def test_threshold_change_sets_least_gap(left, right, space):
    stack = StackGeometry([0.35, 0.35], [1, 0, 1], 0.64, thresholds=[left, right])
    assert stack.gates[1][0] - stack.gates[0][1] == pytest.approx(space)
    with pytest.raises(ValueError, match="under"):
        StackGeometry([0.35, 0.35], [1, 0, 1], 0.64, gaps=[space - 0.005], thresholds=[left, right])


def test_threshold_runs():
    assert threshold_runs(["a", "a", "", "b", "b"]) == [(0, 1, "a"), (2, 2, ""), (3, 4, "b")]


@pytest.mark.parametrize("w, count", [(0.64, 2), (0.94, 2), (0.97, 3)])
def test_licon_rows_fit_the_diffusion(w, count):
    rows = StackGeometry([0.35], [1, 1], w).licon_rows()
    assert len(rows) == count
    assert rows[0] >= rules.LICON_IN_DIFF_END - 1e-9
    assert rows[-1] + rules.LICON <= w - rules.LICON_IN_DIFF_END + 1e-9
    assert all(round(y * 1000) % 5 == 0 for y in rows)


# ---------------------------------------------------------------- schematic reader
def test_cell_schematic_sizes():
    cell = schematic.read("cells/iso0_1/iso0_1.spice")
    assert cell.ports == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert (cell.devices["XMN0"].w, cell.devices["XMN0"].l) == (0.64, 0.40)
    assert cell.devices["XMP2"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert cell.devices["XMN2"].model == "sky130_fd_pr__nfet_01v8"


def test_kit_style_sizes(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt k A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u\n.ends\n")
    device = schematic.read(path).devices["X0"]
    assert (device.w, device.l) == (pytest.approx(0.64), pytest.approx(0.15))


@pytest.mark.parametrize("text, words", [
    ("", "no subcircuit"),
    (".subckt a A\nX0 Y A VGND VNB nfet w=0.64\n.ends\n", "w and l"),
    (".subckt a A\nX0 Y A VGND VNB nfet w=0.6x4 l=0.35\n.ends\n", "unreadable size"),
    (".subckt a A\nR0 A B 10\n.ends\n", "not understood"),
    (".subckt a A\n.ends\n.subckt b B\n.ends\n", "more than one"),
])
def test_garbled_schematic_refused(tmp_path, text, words):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        schematic.read(path)


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic.read(tmp_path / "none.spice")


# ---------------------------------------------------------------- schematic variants
def variant(tmp_path, cell, devices=(), drop=(), changes=None, **sizes):
    """Copy of a cell's schematic, written from the parsed devices with the named ones changed or dropped.

    sizes apply to every device in devices; changes maps a device to its own fields."""
    parsed = schematic.read("cells/%s/%s.spice" % (cell, cell))
    changes = dict(changes or {})
    for name in devices:
        changes[name] = dict(sizes)
    lines = [".subckt %s %s" % (parsed.name, " ".join(parsed.ports))]
    for device in parsed.devices.values():
        if device.name in drop:
            continue
        if device.name in changes:
            device = dataclasses.replace(device, **changes[device.name])
        lines.append("%s %s %s %s %s %s w=%g l=%g" % (device.name, device.drain, device.gate, device.source,
                                                     device.body, device.model, device.w, device.l))
    lines.append(".ends")
    path = tmp_path / ("%s.spice" % cell)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def side(cell, kind):
    parsed = schematic.read("cells/%s/%s.spice" % (cell, cell))
    return [device.name for device in parsed.devices.values() if schematic.model(device).kind == kind]


def refused(tmp_path, source, words, cell="iso0_1"):
    out = tmp_path / ("%s.gds" % cell)
    with pytest.raises(BuildError, match=words) as caught:
        build(cell, str(out), source)
    assert "\n" not in str(caught.value)
    assert not out.exists()


# ---------------------------------------------------------------- device width against the row edge
PFET_WIDEST = round(template.ROW_HEIGHT - rules.VT_TO_CELL_EDGE - P_BOTTOM - rules.VT_AROUND_GATE, 3)
NFET_WIDEST = round(N_TOP - rules.VT_AROUND_GATE - rules.VT_TO_CELL_EDGE, 3)


def test_pfet_width_at_lvtn_limit_builds(tmp_path):
    build("iso0_1", str(tmp_path / "iso0_1.gds"), variant(tmp_path, "iso0_1", side("iso0_1", "pfet"), w=PFET_WIDEST))


def test_pfet_width_past_lvtn_limit_refused(tmp_path):
    refused(tmp_path, variant(tmp_path, "iso0_1", side("iso0_1", "pfet"), w=PFET_WIDEST + 0.005), "push (hvtp|lvtn)")


def test_nfet_width_at_lvtn_limit_builds(tmp_path):
    build("iso0_1", str(tmp_path / "iso0_1.gds"), variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=NFET_WIDEST))


def test_nfet_width_past_lvtn_limit_refused(tmp_path):
    refused(tmp_path, variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=NFET_WIDEST + 0.005), "push lvtn")


def test_missing_schematic_stops_the_build(tmp_path):
    refused(tmp_path, str(tmp_path / "none.spice"), "No such file")


# ---------------------------------------------------------------- models and sizes from the schematic
def test_unknown_model_refused(tmp_path):
    refused(tmp_path, variant(tmp_path, "iso0_1", ["XMN0"], model="sky130_fd_pr__nfet_01v8_ulvt"), "not one of the thin-oxide")


def test_model_on_wrong_side_refused(tmp_path):
    source = variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), model="sky130_fd_pr__pfet_01v8")
    refused(tmp_path, source, "drawn on the nfet side")


def test_threshold_change_spreads_the_columns(tmp_path):
    # XMN1 on the standard threshold sits between two lvt columns, so its
    # gaps grow from the contacted 0.28 um to lvtn.3b's 0.415 um.
    out = str(tmp_path / "iso0_1.gds")
    build(out=out, name="iso0_1", schematic=variant(tmp_path, "iso0_1", ["XMN1"], model="sky130_fd_pr__nfet_01v8"))
    diff, poly = regions(out, "diff.drawing", "poly.drawing")
    gates = sorted((box.left, box.right) for box in
                   (polygon.bbox() for polygon in (diff & poly & db.Region(db.Box(0, 0, 10000, nm(N_TOP)))).each()))
    assert [round((b[0] - a[1]) / 1000, 3) for a, b in zip(gates, gates[1:])][0] >= rules.LVT_TO_OTHER_GATE


@pytest.mark.parametrize("w", (-0.64, 0.0))
def test_width_at_or_below_zero_refused(tmp_path, w):
    refused(tmp_path, variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=w), "not above zero")


def test_least_width_builds(tmp_path):
    build("iso0_1", str(tmp_path / "iso0_1.gds"), variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=0.42))


def test_width_under_least_refused(tmp_path):
    refused(tmp_path, variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=0.415), "under the 0.42 um least")


def test_lvt_pfet_length_under_least_refused(tmp_path):
    refused(tmp_path, variant(tmp_path, "iso0_1", ["XMP1", "XMP2"], l=0.345), "under the 0.35 um least")


def regions(path, *names):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    return [db.Region(top.shapes(layout.layer(*LAYERS[name]))) for name in names]


@pytest.mark.parametrize("model, drawn, absent", [
    ("sky130_fd_pr__pfet_01v8_hvt", "hvtp.drawing", "lvtn.drawing"),
    ("sky130_fd_pr__pfet_01v8", None, "lvtn.drawing"),
    ("sky130_fd_pr__pfet_01v8_lvt", "lvtn.drawing", "hvtp.drawing"),
])
def test_threshold_layer_follows_model(tmp_path, model, drawn, absent):
    # the input inverter's pfet takes the model; the others keep their own
    out = str(tmp_path / "iso0_1.gds")
    build("iso0_1", out, variant(tmp_path, "iso0_1", ["XMP0"], model=model))
    diff, poly, other = regions(out, "diff.drawing", "poly.drawing", absent)
    gates = diff & poly & db.Region(db.Box(0, nm(P_BOTTOM) - 1, 10000, 10000))
    assert gates.count() == 3
    gates = db.Region(min(gates.each(), key=lambda polygon: polygon.bbox().left))
    assert (other & gates).is_empty()
    if drawn:
        assert (gates - regions(out, drawn)[0]).is_empty()


def test_missing_cell_folder_refused(tmp_path, capsys):
    out = tmp_path / "nocell.gds"
    assert build_main(["nocell", "-o", str(out)]) == 1
    assert capsys.readouterr().err.strip() == "build: no cell nocell: cells/nocell does not exist"
    assert not out.exists()


def test_failed_build_leaves_no_file(tmp_path, capsys):
    out = tmp_path / "iso0_1.gds"
    out.write_bytes(b"stale")
    source = variant(tmp_path, "iso0_1", ["XMN0"], model="sky130_fd_pr__nfet_01v8_ulvt")
    assert build_main(["iso0_1", "-o", str(out), "--schematic", source]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not out.exists()


# ---------------------------------------------------------------- lsh_1 plan
# NQ's row ends 0.30 um into the Q pull-up's gate and the Q riser starts 0.055
# past its far edge, so li.3 holds for gates of 0.415 um and longer.
def test_lsh_pull_up_at_least_length_builds(tmp_path):
    build("lsh_1", str(tmp_path / "lsh_1.gds"), variant(tmp_path, "lsh_1", ["XMP2"], l=0.415))


def test_lsh_pull_up_under_least_length_refused(tmp_path):
    out = tmp_path / "lsh_1.gds"
    with pytest.raises(BuildError, match="too short to keep NQ's row clear"):
        build("lsh_1", str(out), variant(tmp_path, "lsh_1", ["XMP2"], l=0.41))
    assert not out.exists()


# ---------------------------------------------------------------- folding and schematic nets


def extract(tmp_path, cell, layout, source):
    """signoff extract on one drawn cell against its schematic. Returns the run."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the layout can't be matched")
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "fold.toml").write_text(runs.EXTRACT_CONFIG.format(cell=cell, layout=layout, schematic=source))
    return subprocess.run(["signoff", "extract", "signoff/fold.toml", cell], cwd=folder,
                          capture_output=True, text=True)


def built_and_matched(tmp_path, cell, source):
    out = str(tmp_path / ("%s.gds" % cell))
    build(cell, out, source)
    assert readback.check(out) == []
    run = extract(tmp_path, cell, out, source)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "wrote build/extracted/%s.spice" % cell in run.stdout


# ---------------------------------------------------------------- finger counts
@pytest.mark.parametrize("w, widest, count, finger", [
    (0.42, 0.465, 1, 0.42),
    (0.465, 0.465, 1, 0.465),
    (0.84, 0.465, 2, 0.42),
    (0.93, 0.465, 2, 0.465),
    (1.5, 0.5, 3, 0.5),
    (2.0, None, 1, 2.0),
])
def test_fold_takes_the_least_count(w, widest, count, finger):
    assert fold(w, widest, 0.42) == (count, pytest.approx(finger))


@pytest.mark.parametrize("w, words", [
    (0.47, "under the model's 0.42 um least"),
    (0.83, "under the model's 0.42 um least"),
    (0.935, "off the 0.005 um grid"),
    (0.95, "off the 0.005 um grid"),
])
def test_fold_refuses_fingers_that_cannot_be_drawn(w, words):
    with pytest.raises(ValueError, match=words):
        fold(w, 0.465, 0.42)


# ---------------------------------------------------------------- lsh_1 pull-ups
# The first four widths are those at which a review found the unfolded
# generator drawing Q onto the VPWR rail (0.61 um) or a rail without its mcon
# (0.85 um). Each must now build a layout that matches, or be refused.
@pytest.mark.parametrize("w, builds", [
    (0.60, False), (0.61, False), (0.85, True), (0.95, False),
    (0.465, True), (0.47, False), (0.93, True), (0.935, False),
])
def test_lsh_pull_up_width_matches_or_is_refused(tmp_path, w, builds):
    source = variant(tmp_path, "lsh_1", PULL_UPS, w=w)
    if builds:
        built_and_matched(tmp_path, "lsh_1", source)
    else:
        refused(tmp_path, source, "XMP1 w = %g um in \\d fingers" % w, cell="lsh_1")


def test_lsh_pull_ups_of_the_fault_sizes_match(tmp_path):
    source = variant(tmp_path, "lsh_1", changes={"XMP1": dict(w=0.84, l=0.15), "XMP2": dict(w=0.84, l=0.55)})
    built_and_matched(tmp_path, "lsh_1", source)


def test_lsh_pull_ups_folded_unlike_refused(tmp_path):
    source = variant(tmp_path, "lsh_1", ["XMP2"], w=0.84)
    refused(tmp_path, source, "fold into 1 and 2 fingers", cell="lsh_1")


def test_lsh_product_size_matches(tmp_path):
    built_and_matched(tmp_path, "lsh_1", os.path.abspath("cells/lsh_1/lsh_1.spice"))


# ---------------------------------------------------------------- schematic against the drawn stacks
@pytest.mark.parametrize("cell, device", [("lsh_1", "XMP2"), ("iso0_1", "XMP0")])
def test_missing_device_named_in_one_line(tmp_path, capsys, cell, device):
    out = tmp_path / ("%s.gds" % cell)
    source = variant(tmp_path, cell, drop=[device])
    assert build_main([cell, "-o", str(out), "--schematic", source]) == 1
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    assert message.startswith("build: PCell %s did not build: %s: " % (cell, cell))
    assert "draws %s, which %s does not hold" % (device, os.path.relpath(source)) in message
    assert "KeyError" not in message
    assert not out.exists()


def test_device_off_its_neighbour_refused(tmp_path):
    # the Q pull-up's source moved off the VPWR node that it shares with the NQ pull-up
    source = variant(tmp_path, "lsh_1", ["XMP2"], source="VDDL")
    refused(tmp_path, source, "XMP1 and XMP2 share no net", cell="lsh_1")


def test_uncontacted_node_reaching_another_device_refused(tmp_path):
    # iso0_1's pfet node between its two series pfets is left uncontacted; a
    # third device on it would be cut off in the layout
    source = variant(tmp_path, "iso0_1", ["XMN0"], drain="m")
    refused(tmp_path, source, "has no contact, but m also reaches XMN0", cell="iso0_1")


def test_stack_end_asked_for_a_foreign_net_refused(tmp_path):
    # lsh_1's output pfet is drawn with VPWR at its left end
    source = variant(tmp_path, "lsh_1", ["XMP3"], source="VDDL")
    refused(tmp_path, source, "does not reach VPWR", cell="lsh_1")


# ---------------------------------------------------------------- room on the row
# Standard-threshold nfets carry no lvtn, so only the rail's li1 stops them.
# At 0.97 um a third licon fits in each column and AN's strip, which
# overhangs its licons at the ends, reaches within 5 nm of the rail's li1.
def test_nfet_strip_into_the_rail_refused(tmp_path):
    source = variant(tmp_path, "iso0_1", ["XMN0", "XMN1", "XMN2"], model="sky130_fd_pr__nfet_01v8", w=0.97)
    refused(tmp_path, source, "strip of AN at y 0.090..", cell="iso0_1")


def test_nfet_strip_just_clear_of_the_rail_matches(tmp_path):
    source = variant(tmp_path, "iso0_1", ["XMN0", "XMN1", "XMN2"], model="sky130_fd_pr__nfet_01v8", w=0.965)
    built_and_matched(tmp_path, "iso0_1", source)


# ---------------------------------------------------------------- one library per process
def test_builds_share_one_library(tmp_path):
    from paddock import build as builder
    build("iso0_1", str(tmp_path / "iso0_1.gds"))
    first = builder.LIBRARY_OBJECT
    build("lsh_1", str(tmp_path / "lsh_1.gds"))
    assert builder.LIBRARY_OBJECT is first
    assert db.Library.library_by_name(builder.LIBRARY).id() == first.id()


def test_schematic_edited_in_place_is_read_again(tmp_path):
    source = variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=0.415)
    refused(tmp_path, source, "under the 0.42 um least")
    variant(tmp_path, "iso0_1", side("iso0_1", "nfet"), w=0.42)
    build("iso0_1", str(tmp_path / "iso0_1.gds"), source)
