# ---------------------------------------------------------------------------
# test_lef.py   LEF writer checks on built iso0_1 and slpgen_1
# ---------------------------------------------------------------------------

import random

import klayout.db as db
import pytest

from paddock import lef
from paddock.build import build, cell_class
from paddock.layers import LAYERS

SIGNALS = {"iso0_1": ["A", "SLEEP", "X"], "slpgen_1": ["A", "B_N", "X"]}


# ---------------------------------------------------------------- helpers
@pytest.fixture(scope="module")
def lef_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_gds")
    paths = {}
    for name in SIGNALS:
        paths[name] = folder / (name + ".gds")
        build(name, str(paths[name]))
    return paths


def parse(path):
    """Size, site, symmetry, pins and obstructions of a one-macro LEF."""
    macro = {"pins": {}, "obs": {}}
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key in ("SIZE", "SITE", "SYMMETRY"):
            macro[key] = " ".join(words[1:])
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"layers": {}}
            target = pin["layers"]
        elif key in ("DIRECTION", "USE"):
            pin[key] = words[1]
        elif key == "OBS":
            target = macro["obs"]
        elif key == "LAYER":
            shapes = target.setdefault(words[1], db.Region())
        elif key == "RECT":
            shapes.insert(db.Box(*[round(float(word) * 1000) for word in words[1:5]]))
    return macro


def layer_region(gds, name):
    """Shapes of one layer, copied out of the layout."""
    layout = db.Layout()
    layout.read(str(gds))

    # A Region built straight from the iterator only refers to the layout,
    # which is freed on return, so the shapes are inserted into a new one.
    region = db.Region()
    region.insert(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))
    return region


def net_of(gds, label):
    """The merged li1 shape under a li1 label."""
    layout = db.Layout()
    layout.read(str(gds))
    texts = db.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["li1.label"])))
    return layer_region(gds, "li1.drawing").merged().interacting(texts.with_text(label, False))


def write(gds, folder, name="iso0_1"):
    out = folder / (name + ".lef")
    lef.write(str(gds), str(out), cell_class(name))
    return out


def refused(gds, folder, reason):
    out = folder / "refused.lef"
    with pytest.raises(lef.LefError, match=reason):
        lef.write(str(gds), str(out), cell_class("iso0_1"))
    assert lef.main(["iso0_1", str(gds), "-o", str(out)]) == 1
    assert not out.exists()


def edited(gds, folder, change):
    """A copy of gds after change(layout, top)."""
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def move_label(name, dx, dy):
    def change(layout, top):
        for shape in top.shapes(layout.layer(*LAYERS["li1.label"])).each():
            if shape.is_text() and shape.text.string == name:
                shape.text = db.Text(name, db.Trans(shape.text.x + dx, shape.text.y + dy))
    return change


def add_label(layer, name, x, y):
    def change(layout, top):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(name, db.Trans(x, y)))
    return change


def drop_label(layer, name):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS[layer]))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == name:
                shapes.erase(shape)
    return change


def clear_boundary(layout, top):
    top.shapes(layout.layer(*LAYERS["areaid.standardc"])).clear()


def add_top_cell(layout, top):
    layout.create_cell("spare").shapes(layout.layer(*LAYERS["li1.drawing"])).insert(db.Box(0, 0, 170, 170))


def label_point(gds, label):
    layout = db.Layout()
    layout.read(str(gds))
    for shape in layout.top_cell().shapes(layout.layer(*LAYERS["li1.label"])).each():
        if shape.is_text() and shape.text.string == label:
            return db.Point(shape.text.x, shape.text.y)
    raise AssertionError("%s has no %s label" % (gds, label))


def edge_offset(gds):
    """x step that takes the A label onto the left edge of its net."""
    return net_of(gds, "A").bbox().left - label_point(gds, "A").x


# ---------------------------------------------------------------- abstracts
@pytest.mark.parametrize("name", SIGNALS)
def test_abstract(lef_gds, tmp_path, name):
    macro = parse(write(lef_gds[name], tmp_path, name))
    pins = macro["pins"]
    assert (macro["SIZE"], macro["SITE"], macro["SYMMETRY"]) == ("2.880 BY 3.330", "unit", "X Y")
    assert list(pins) == SIGNALS[name] + ["VGND", "VPWR"]
    assert "VPB" not in pins and "VNB" not in pins

    for pin, direction in cell_class(name).PINS.items():
        assert (pins[pin]["DIRECTION"], pins[pin]["USE"]) == (direction, "SIGNAL")
    for pin, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        assert pins[pin]["USE"] == use
        assert list(pins[pin]["layers"]) == ["met1"]

    # li1 coverage
    covered = db.Region()
    for pin in pins.values():
        covered += pin["layers"].get("li1", db.Region())
    covered += macro["obs"].get("li1", db.Region())
    assert (covered ^ layer_region(lef_gds[name], "li1.drawing")).is_empty()


@pytest.mark.parametrize("name", SIGNALS)
def test_output_pin_is_its_net(lef_gds, tmp_path, name):
    pin = parse(write(lef_gds[name], tmp_path, name))["pins"]["X"]["layers"]
    assert list(pin) == ["li1"]
    assert (pin["li1"] ^ net_of(lef_gds[name], "X")).is_empty()


def test_deterministic(lef_gds, tmp_path):
    first = write(lef_gds["iso0_1"], tmp_path).read_text()
    second = write(lef_gds["iso0_1"], tmp_path).read_text()
    assert first == second


def test_second_label_on_a_net(lef_gds, tmp_path):
    plain = write(lef_gds["iso0_1"], tmp_path).read_text()
    gds = edited(lef_gds["iso0_1"], tmp_path, add_label("li1.label", "X", 2160, 1500))
    assert write(gds, tmp_path).read_text() == plain


# ---------------------------------------------------------------- label edge
def test_label_on_edge_is_inside(lef_gds, tmp_path):
    gds = edited(lef_gds["iso0_1"], tmp_path, move_label("A", edge_offset(lef_gds["iso0_1"]), 0))
    pin = parse(write(gds, tmp_path))["pins"]["A"]["layers"]["li1"]
    assert (pin ^ net_of(lef_gds["iso0_1"], "A")).is_empty()


def test_label_past_edge_fails(lef_gds, tmp_path):
    offset = edge_offset(lef_gds["iso0_1"]) - 5
    point = label_point(lef_gds["iso0_1"], "A") + db.Vector(offset, 0)
    assert not any(polygon.inside(point) for polygon in layer_region(lef_gds["iso0_1"], "li1.drawing").each())
    gds = edited(lef_gds["iso0_1"], tmp_path, move_label("A", offset, 0))
    refused(gds, tmp_path, "label A on li1 lies on no li1 shape")


# ---------------------------------------------------------------- refused inputs
# The Y label sits on the internal AN wire in the channel, so it reaches
# the pin-name check rather than the shared-net check.
EDITS = {
    "no boundary":     (clear_boundary, "no areaid.standardc boundary"),
    "unknown label":   (add_label("li1.label", "Y", 1000, 1355), "label Y that is not one of its pins"),
    "unlabelled X":    (drop_label("li1.label", "X"), "no labelled shape for pin X"),
    "unlabelled VGND": (drop_label("met1.label", "VGND"), "no labelled shape for pin VGND"),
    "shorted labels":  (add_label("li1.label", "A", 2160, 1500), "labels (A and X|X and A) lie on one li1 shape"),
    "two top cells":   (add_top_cell, "holds 2 top cells, not one"),
}


def test_missing_gds_fails(tmp_path):
    refused(tmp_path / "absent.gds", tmp_path, "can't be read")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    refused(path, tmp_path, "can't be read")


@pytest.mark.parametrize("case", EDITS)
def test_edited_gds_fails(lef_gds, tmp_path, case):
    change, reason = EDITS[case]
    refused(edited(lef_gds["iso0_1"], tmp_path, change), tmp_path, reason)


# ---------------------------------------------------------------- macro area
MADE_LEF = """MACRO made_iso_1
  CLASS CORE ;
  SIZE 2.880 BY 3.330 ;
END made_iso_1
MACRO made_iso_10
  SIZE 9.000 BY 3.330 ;
END made_iso_10
"""


def test_the_lef_area_is_width_times_height_of_that_macro():
    assert lef.macro_area(MADE_LEF, "made_iso_1", "made.lef") == pytest.approx(2.88 * 3.33)
    assert lef.macro_area(MADE_LEF, "made_iso_10", "made.lef") == pytest.approx(9.0 * 3.33)


@pytest.mark.parametrize("text, message", [
    (MADE_LEF.replace("made_iso_1\n", "made_iso_2\n", 1), "0 macros made_iso_1"),
    (MADE_LEF.replace("  SIZE 2.880 BY 3.330 ;\n", ""), "0 SIZE lines"),
    (MADE_LEF.replace("2.880", "2.8x0"), "not a number"),
])
def test_a_garbled_lef_fails(text, message):
    with pytest.raises(lef.LefError, match=message):
        lef.macro_area(text, "made_iso_1", "made.lef")
