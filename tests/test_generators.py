# ---------------------------------------------------------------------------
# test_generators.py   stack geometry and schematic reader
# ---------------------------------------------------------------------------

import pytest

from paddock import rules, schematic
from paddock.build import build
from paddock.stack import StackGeometry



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
    assert cell.devices["XMP2"].model == "sky130_fd_pr__pfet_01v8_lvt"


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


# ---------------------------------------------------------------- pfet width against the row edge
def widened(tmp_path, w):
    text = open("cells/iso0_1/iso0_1.spice").read().replace("w=0.94", "w=%g" % w)
    path = tmp_path / "iso0_1.spice"
    path.write_text(text)
    return str(path)


def test_pfet_width_at_lvtn_limit_builds(tmp_path):
    build("iso0_1", str(tmp_path / "iso0_1.gds"), widened(tmp_path, 0.945))


def test_pfet_width_past_lvtn_limit_refused(tmp_path):
    with pytest.raises(RuntimeError, match="push lvtn"):
        build("iso0_1", str(tmp_path / "iso0_1.gds"), widened(tmp_path, 0.95))


def test_missing_schematic_stops_the_build(tmp_path):
    with pytest.raises(RuntimeError, match="did not build"):
        build("iso0_1", str(tmp_path / "iso0_1.gds"), str(tmp_path / "none.spice"))
    assert not (tmp_path / "iso0_1.gds").exists()
