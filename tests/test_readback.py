# ---------------------------------------------------------------------------
# test_readback.py   template readback on built and edited layouts
# ---------------------------------------------------------------------------

import random

import klayout.db as db
import pytest

from paddock import readback, template
from paddock.build import build
from paddock.layers import LAYERS
from paddock.stack import nm

CELLS = ("iso0_1", "slpgen_1", "th22s_1", "lsh_1")
STEP = 5
EDGES = ("left", "bottom", "right", "top")


# ---------------------------------------------------------------- inputs
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("readback")
    paths = {name: str(folder / (name + ".gds")) for name in CELLS}
    for name, path in paths.items():
        build(name, path)
    return paths


def edited(source, out, *changes):
    """Copy of a GDS with each change(layout, top) applied."""
    layout = db.Layout()
    layout.read(source)
    for change in changes:
        change(layout, layout.top_cell())
    layout.write(str(out))
    return str(out)


def shapes(layout, top, name):
    return top.shapes(layout.layer(*LAYERS[name]))


def nudge(box, edge, delta):
    sides = [box.left, box.bottom, box.right, box.top]
    sides[EDGES.index(edge)] += delta
    return db.Box(*sides)


def reshape(name, change, pick=lambda box: True):
    """Edit that rewrites the first box on a layer that pick accepts."""
    def edit(layout, top):
        for shape in shapes(layout, top, name).each():
            if shape.is_box() and pick(shape.box):
                shape.box = change(shape.box)
                return
        raise AssertionError("no %s box to edit" % name)
    return edit


def add(name, box=None, text=None):
    def edit(layout, top):
        shapes(layout, top, name).insert(box if text is None else db.Text(text, db.Trans(*box)))
    return edit


def drop_text(name, label):
    def edit(layout, top):
        layer = shapes(layout, top, name)
        for shape in [shape for shape in layer.each() if shape.is_text() and shape.text_string == label]:
            layer.erase(shape)
    return edit


def rail(net):
    low = nm(template.VGND_RAIL[0] if net == "VGND" else template.VPWR_RAIL[0])
    return lambda box: box.bottom == low


def fails(path, words):
    findings = readback.check(path)
    assert any(words in finding for finding in findings), findings


# ---------------------------------------------------------------- built cells
@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(built, name):
    assert readback.check(built[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_width_sites_matches_boundary(built, name):
    layout = db.Layout()
    layout.read(built[name])
    width = layout.top_cell().bbox_per_layer(layout.layer(*LAYERS["areaid.standardc"])).width()
    assert readback.width_sites(built[name]) * nm(template.SITE_WIDTH) == width


# ---------------------------------------------------------------- one edge past the template
@pytest.mark.parametrize("delta", (-STEP, STEP))
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("net", ("VGND", "VPWR"))
def test_rail_edge_moved(built, tmp_path, net, edge, delta):
    path = edited(built["iso0_1"], tmp_path / "x.gds", reshape("met1.drawing", lambda box: nudge(box, edge, delta), rail(net)))
    fails(path, net + " rail")


def test_rail_moved_with_its_pin(built, tmp_path):
    move = lambda box: box.moved(0, STEP)
    path = edited(built["iso0_1"], tmp_path / "x.gds",
                  reshape("met1.drawing", move, rail("VPWR")), reshape("met1.pin", move, rail("VPWR")))
    fails(path, "VPWR rail")


@pytest.mark.parametrize("delta", (-STEP, STEP))
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("name", ("nwell.drawing", "nsdm.drawing", "psdm.drawing"))
def test_well_or_implant_edge_moved(built, tmp_path, name, edge, delta):
    path = edited(built["iso0_1"], tmp_path / "x.gds", reshape(name, lambda box: nudge(box, edge, delta)))
    fails(path, name + " spans")


@pytest.mark.parametrize("delta", (-STEP, STEP))
def test_pin_off_track(built, tmp_path, delta):
    path = edited(built["iso0_1"], tmp_path / "x.gds", reshape("li1.pin", lambda box: box.moved(delta, 0)))
    fails(path, "off the li1 tracks")


def test_width_not_whole_sites(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", reshape("areaid.standardc", lambda box: nudge(box, "right", STEP)))
    fails(path, "not a whole number of")
    with pytest.raises(readback.ReadbackError):
        readback.width_sites(path)


def test_boundary_off_origin(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", reshape("areaid.standardc", lambda box: box.moved(STEP, 0)))
    fails(path, "not at the origin")


def test_boundary_height(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", reshape("areaid.standardc", lambda box: nudge(box, "top", -STEP)))
    fails(path, "boundary height")


# ---------------------------------------------------------------- missing or stray shapes
def test_missing_boundary(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", lambda layout, top: shapes(layout, top, "areaid.standardc").clear())
    fails(path, "no areaid.standardc")


def test_missing_supply_label(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", drop_text("met1.label", "VGND"))
    fails(path, "no VGND label")


def test_missing_signal_label(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", drop_text("li1.label", "A"))
    fails(path, "carries no label")


def test_signal_label_off_li1(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", add("li1.label", (-1000, 1665), "B"))
    fails(path, "lies off li1")


def test_signal_label_on_met1(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", add("met1.label", (240, 0), "A"))
    fails(path, "signal labels go on li1")


def test_tap_in_cell(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", add("tap.drawing", db.Box(100, 100, 400, 400)))
    fails(path, "tap diffusion")


# ---------------------------------------------------------------- contacts
def drop(name, pick):
    def edit(layout, top):
        layer = shapes(layout, top, name)
        for shape in layer.each():
            if shape.is_box() and pick(shape.box):
                layer.erase(shape)
                return
        raise AssertionError("no %s box to drop" % name)
    return edit


def move(name, box, dx):
    def edit(layout, top):
        for shape in shapes(layout, top, name).each():
            if shape.is_box() and shape.box == box:
                shape.box = box.moved(dx, 0)
                return
        raise AssertionError("no %s box at %s to move" % (name, box))
    return edit


def nodes(path):
    """(node box, licon boxes inside it, gates beside it, its strip's box) of every diffusion node."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    region = lambda name: db.Region(shapes(layout, top, name)).merged()
    diff, poly, licons = region("diff.drawing"), region("poly.drawing"), region("licon1.drawing")
    found = []
    for strip in diff.each():
        for node in (db.Region(strip) - poly).merged().each():
            inside = [licon.bbox() for licon in licons.inside(db.Region(node)).each()]
            beside = (diff & poly).merged().interacting(db.Region(node).sized(1)).count()
            found.append((node.bbox(), sorted(inside, key=lambda box: box.bottom), beside, strip.bbox()))
    return found


def output_pfet(path):
    """Licon boxes of the output pfet's drain and source columns, and its diffusion.

    The drain is the pfet column under the li1 that carries the X label, and
    the source the node next to it, because th22s_1's strip goes on with its header."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    label = [shape.text_pos for shape in shapes(layout, top, "li1.label").each()
             if shape.is_text() and shape.text_string == "X"]
    li = db.Region(shapes(layout, top, "li1.drawing")).merged()
    net = [polygon for polygon in li.each() if polygon.inside(label[0])][0]
    middle = nm(template.ROW_HEIGHT) // 2
    found = nodes(path)
    drains = [(node, inside, strip) for node, inside, beside, strip in found
              if node.bottom > middle and inside and all(net.inside(box.center()) for box in inside)]
    assert len(drains) == 1, drains
    node, drain, strip = drains[0]
    others = sorted(((other, inside) for other, inside, beside, holder in found if holder == strip and other != node),
                    key=lambda item: abs(item[0].center().x - node.center().x))
    assert others and node.height() == others[0][0].height(), others
    return {"drain": (node, drain), "source": others[0]}


def strip_column(boxes, li):
    """Edit that deletes a column's licons, and the li1 box over them unless li is kept."""
    def edit(layout, top):
        licons = shapes(layout, top, "licon1.drawing")
        for shape in [shape for shape in licons.each() if shape.is_box() and shape.box in boxes]:
            licons.erase(shape)
        if li:
            return
        strips = shapes(layout, top, "li1.drawing")
        over = [shape for shape in strips.each()
                if shape.is_box() and all(shape.box.contains(box.p1) and shape.box.contains(box.p2) for box in boxes)]
        assert len(over) == 1, over
        strips.erase(over[0])
    return edit


def column_finding(boxes, node, held):
    want = readback.licons_across(node.height() / 1000)
    return "contact column at x %s, y %s..%s holds %s, %d fit" % (
        readback.um(boxes[0].center().x), readback.um(node.bottom), readback.um(node.top), held, want)


# Listed misses: th22s_1's output pfet shares its source node h with the
# header, so that node is inner and, with its column gone, reads as an
# uncontacted series node, as in test_inner_column_dropped_whole.
INNER_SOURCE = pytest.mark.xfail(strict=True, reason="th22s_1's output source h is an inner node beside the header")


@pytest.mark.parametrize("li", (True, False), ids=("li1_kept", "li1_deleted"))
@pytest.mark.parametrize("name, column", [
    ("th22s_1", "drain"), pytest.param("th22s_1", "source", marks=INNER_SOURCE),
    ("lsh_1", "drain"), ("lsh_1", "source")])
def test_output_column_dropped(built, tmp_path, name, column, li):
    node, boxes = output_pfet(built[name])[column]
    assert len(boxes) == 2
    fails(edited(built[name], tmp_path / "x.gds", strip_column(boxes, li)), column_finding(boxes, node, "no licon"))


@pytest.mark.parametrize("name", ("th22s_1", "lsh_1"))
def test_output_column_short_of_one(built, tmp_path, name):
    node, boxes = output_pfet(built[name])["drain"]
    path = edited(built[name], tmp_path / "x.gds", drop("licon1.drawing", lambda box: box == boxes[0]))
    fails(path, column_finding(boxes, node, "1 licon"))


def test_output_column_one_over(built, tmp_path):
    node, boxes = output_pfet(built["th22s_1"])["drain"]
    extra = db.Box(boxes[0].left, node.bottom + STEP, boxes[0].right, node.bottom + STEP + boxes[0].height())
    assert extra.top < boxes[0].bottom
    path = edited(built["th22s_1"], tmp_path / "x.gds", add("licon1.drawing", extra))
    fails(path, column_finding(boxes, node, "3 licons"))


def test_inner_column_short_of_one(built, tmp_path):
    inner = [(node, inside) for node, inside, beside, strip in nodes(built["th22s_1"]) if beside == 2 and inside]
    node, boxes = min(inner, key=lambda item: (item[0].bottom, item[0].left))
    path = edited(built["th22s_1"], tmp_path / "x.gds", drop("licon1.drawing", lambda box: box == boxes[0]))
    fails(path, column_finding(boxes, node, "1 licon"))


# Listed miss: an inner node of two gates that lost its whole column, li1
# strip included, looks like an uncontacted series node, so the readback
# passes it and only LVS finds the open.
@pytest.mark.xfail(strict=True, reason="an inner contact column dropped whole reads as an uncontacted series node")
def test_inner_column_dropped_whole(built, tmp_path):
    inner = [(node, inside) for node, inside, beside, strip in nodes(built["th22s_1"]) if beside == 2 and inside]
    node, boxes = min(inner, key=lambda item: (item[0].bottom, item[0].left))
    path = edited(built["th22s_1"], tmp_path / "x.gds", strip_column(boxes, li=False))
    fails(path, column_finding(boxes, node, "no licon"))


@pytest.mark.parametrize("name, bare", (("iso0_1", 1), ("slpgen_1", 1), ("th22s_1", 2), ("lsh_1", 0)))
def test_bare_inner_nodes_pass(built, name, bare):
    assert sum(1 for node, inside, beside, strip in nodes(built[name]) if not inside and beside == 2) == bare
    assert readback.check(built[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_licon_dropped_from_column(built, tmp_path, name):
    def edit(layout, top):
        diff = db.Region(shapes(layout, top, "diff.drawing"))
        drop("licon1.drawing", lambda box: (db.Region(box) - diff).is_empty())(layout, top)
    fails(edited(built[name], tmp_path / "x.gds", edit), "holds 1 licon, 2 fit")


def test_licons_in_two_columns(built, tmp_path):
    node, boxes = output_pfet(built["th22s_1"])["drain"]
    path = edited(built["th22s_1"], tmp_path / "x.gds", move("licon1.drawing", boxes[0], STEP))
    fails(path, "diffusion node at %s holds licons in 2 columns" % readback.span(node))


def test_licon_across_gate(built, tmp_path):
    node, boxes = output_pfet(built["th22s_1"])["drain"]
    shift = node.right - boxes[0].right + STEP
    path = edited(built["th22s_1"], tmp_path / "x.gds", move("licon1.drawing", boxes[0], shift))
    fails(path, "licon at %s is not inside one diffusion node" % readback.span(boxes[0].moved(shift, 0)))
    fails(path, column_finding(boxes[1:], node, "1 licon"))


def test_no_diffusion(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds", lambda layout, top: shapes(layout, top, "diff.drawing").clear())
    fails(path, "no diff.drawing")


@pytest.mark.parametrize("site", (0, -1), ids=("first", "last"))
@pytest.mark.parametrize("net", readback.SUPPLIES)
def test_rail_mcon_dropped(built, tmp_path, net, site):
    middle = nm(sum(template.VGND_RAIL if net == "VGND" else template.VPWR_RAIL)) // 2
    sites = readback.width_sites(built["th22s_1"])
    x = nm(template.track(template.LI1_X, range(sites)[site]))
    path = edited(built["th22s_1"], tmp_path / "x.gds",
                  drop("mcon.drawing", lambda box: box.bottom < middle < box.top and box.center().x == x))
    fails(path, "%s rail has no mcon at (%s, %s)" % (net, readback.um(x), readback.um(middle)))


def test_rail_mcon_off_track(built, tmp_path):
    path = edited(built["iso0_1"], tmp_path / "x.gds",
                  reshape("mcon.drawing", lambda box: box.moved(STEP, 0), lambda box: box.bottom < 0 < box.top))
    fails(path, "VGND rail has an mcon at")


# ---------------------------------------------------------------- VDDL pin
def vddl(x_shift=0, top_shift=0, label=True):
    x = nm(template.track(template.MET2_X, 1)) + x_shift
    box = db.Box(x - 70, 0, x + 70, nm(template.ROW_HEIGHT) + top_shift)
    edits = [add("met2.drawing", box), add("met2.pin", box)]
    if label:
        edits.append(add("met2.label", (x, 1665), "VDDL"))
    return edits


def test_vddl_pin_passes(built, tmp_path):
    assert readback.check(edited(built["iso0_1"], tmp_path / "x.gds", *vddl())) == []


@pytest.mark.parametrize("shape, words", (
    (dict(x_shift=STEP), "off the met2 tracks"),
    (dict(top_shift=-STEP), "VDDL pin spans"),
    (dict(top_shift=STEP), "VDDL pin spans"),
    (dict(label=False), "no VDDL label"),
))
def test_vddl_pin_past_template(built, tmp_path, shape, words):
    fails(edited(built["iso0_1"], tmp_path / "x.gds", *vddl(**shape)), words)


# ---------------------------------------------------------------- files that can't be checked
def test_missing_file(tmp_path):
    fails(str(tmp_path / "absent.gds"), "can't be opened")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    fails(str(path), "not a GDS stream")


def test_truncated_file(built, tmp_path):
    path = tmp_path / "truncated.gds"
    data = open(built["iso0_1"], "rb").read()
    path.write_bytes(data[: len(data) // 2])
    fails(str(path), "can't be read")


def test_empty_gds(tmp_path):
    path = str(tmp_path / "empty.gds")
    db.Layout().write(path)
    fails(path, "0 top cells")


def test_two_top_cells(built, tmp_path):
    fails(edited(built["iso0_1"], tmp_path / "x.gds", lambda layout, top: layout.create_cell("stray")), "2 top cells")


def test_not_flat(built, tmp_path):
    def nest(layout, top):
        child = layout.create_cell("child")
        shapes(layout, child, "li1.drawing").insert(db.Box(0, 0, 170, 170))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    fails(edited(built["iso0_1"], tmp_path / "x.gds", nest), "not a flat layout")


# ---------------------------------------------------------------- command line
def test_cli_pass(built, capsys):
    assert readback.main([built[name] for name in CELLS]) == 0
    lines = ["pass %s: width %d sites" % (name, readback.width_sites(built[name])) for name in CELLS]
    assert capsys.readouterr().out.splitlines() == lines


def test_cli_fail(built, tmp_path, capsys):
    path = edited(built["iso0_1"], tmp_path / "x.gds", drop_text("met1.label", "VGND"))
    assert readback.main([built["slpgen_1"], path]) == 1
    assert capsys.readouterr().out.splitlines()[1].startswith("fail iso0_1: ")


@pytest.mark.parametrize("damage", ("absent", "garbled"))
def test_cli_unreadable(built, tmp_path, capsys, damage):
    path = tmp_path / "x.gds"
    if damage == "garbled":
        path.write_bytes(random.Random(2).randbytes(4096))
    assert readback.main([built["iso0_1"], str(path)]) == 2
    assert capsys.readouterr().out.splitlines()[1].startswith("fail %s: " % path)
