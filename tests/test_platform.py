# ---------------------------------------------------------------------------
# test_platform.py   row template against the sky130hs platform cells
# ---------------------------------------------------------------------------

import os
import random
from types import SimpleNamespace

import klayout.db as db
import pytest

from paddock import gds, readback, template
from paddock.stack import nm

PLATFORM_GDS = ("platforms", "sky130hs", "gds", "sky130_fd_sc_hs.gds")
TAP = template.TAP_CELL
LOGIC = "sky130_fd_sc_hs__inv_1"
WIDE = "sky130_fd_sc_hs__and3b_1"
METALS = ("li1", "met1", "met2")

# The tap cell's implants are swapped around its taps and and3b_1's psdm is
# notched around its devices, so the implant edges come from inv_1 only.
ROW = ("ROW_HEIGHT", "RAIL_LAYER", "VGND_RAIL", "VPWR_RAIL", "NWELL_Y", "NWELL_OVERHANG")
COMPARED = {
    TAP:   ROW + ("SITE_WIDTH",),
    LOGIC: ROW + ("NSDM_Y", "PSDM_Y"),
    WIDE:  ROW,
}


# ---------------------------------------------------------------- platform GDS
def platform_path():
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set, so the sky130hs platform GDS can't be found")
    return os.path.join(home, *PLATFORM_GDS)


def read_platform(path):
    """Layout of the platform GDS, failing the test where it can't be read."""
    try:
        layout = gds.read(path)
    except gds.GdsError as error:
        pytest.fail("platform GDS %s: %s" % (path, error))
    if abs(layout.dbu - gds.DBU) > 1e-9:
        pytest.fail("platform GDS %s has a database unit of %g um, not %g um" % (path, layout.dbu, gds.DBU))
    return layout


def platform_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        pytest.fail("platform GDS holds no cell %s" % name)
    return readback.Shapes(layout, cell)


def platform_cells():
    layout = read_platform(platform_path())
    return {name: platform_cell(layout, name) for name in COMPARED}


# ---------------------------------------------------------------- measuring
def y_span(box):
    return (box.bottom, box.top)


def rails(shapes):
    """Layer holding the VGND and VPWR labels, and each rail's y span on it."""
    for metal in METALS:
        labels = dict((text, point) for text, point in shapes.texts(metal + ".label") if text in readback.SUPPLIES)
        if len(labels) == len(readback.SUPPLIES):
            drawing = shapes.region(metal + ".drawing").merged()
            return metal, {net: [y_span(polygon.bbox()) for polygon in drawing.each() if polygon.inside(point)]
                           for net, point in labels.items()}
    return None, {}


def measure(shapes):
    """Row values of one platform cell in nm, keyed as in template.py."""
    boundary = shapes.region(template.BOUNDARY_LAYER).bbox()
    nwell = shapes.region("nwell.drawing").bbox()
    layer, spans = rails(shapes)
    return {
        "WIDTH":          boundary.width(),
        "ROW_HEIGHT":     boundary.height(),
        "SITE_WIDTH":     boundary.width(),
        "RAIL_LAYER":     layer,
        "VGND_RAIL":      spans.get("VGND"),
        "VPWR_RAIL":      spans.get("VPWR"),
        "NWELL_Y":        y_span(nwell),
        "NWELL_OVERHANG": (boundary.left - nwell.left, nwell.right - boundary.right),
        "NSDM_Y":         y_span(shapes.region("nsdm.drawing").bbox()),
        "PSDM_Y":         y_span(shapes.region("psdm.drawing").bbox()),
    }


# ---------------------------------------------------------------- comparing
def expected(values):
    """Template values in nm, in the form that measure() gives them."""
    span = lambda pair: (nm(pair[0]), nm(pair[1]))
    return {
        "ROW_HEIGHT":     nm(values.ROW_HEIGHT),
        "SITE_WIDTH":     nm(values.SITE_WIDTH),
        "RAIL_LAYER":     values.RAIL_LAYER,
        "VGND_RAIL":      [span(values.VGND_RAIL)],
        "VPWR_RAIL":      [span(values.VPWR_RAIL)],
        "NWELL_Y":        span(values.NWELL_Y),
        "NWELL_OVERHANG": (nm(values.NWELL_OVERHANG),) * 2,
        "NSDM_Y":         span(values.NSDM_Y),
        "PSDM_Y":         span(values.PSDM_Y),
    }


def mismatches(values, cells):
    """Findings where the template values differ from the platform cells. Empty means they match."""
    want = expected(values)
    findings = []
    for name, keys in COMPARED.items():
        found = measure(cells[name])
        for key in keys:
            if found[key] != want[key]:
                unit = "" if key == "RAIL_LAYER" else " nm"
                findings.append("%s %s: platform %s%s, template %s%s" % (name, key, found[key], unit, want[key], unit))
        if name != TAP and found["WIDTH"] % want["SITE_WIDTH"]:
            findings.append("%s width %d nm is not whole %d nm sites" % (name, found["WIDTH"], want["SITE_WIDTH"]))
    return findings


def template_values(**changes):
    values = dict((key, getattr(template, key)) for key in dir(template) if key.isupper())
    values.update(changes)
    return SimpleNamespace(**values)


# ---------------------------------------------------------------- template against platform
def test_template_matches_platform():
    assert mismatches(template, platform_cells()) == []


def test_rail_pins_differ_on_purpose():
    # The platform pins only the part of each rail inside the boundary. The
    # template pins the whole rail, as the platform's own LEF ports do.
    cells = platform_cells()
    for name in COMPARED:
        pins = [y_span(polygon.bbox()) for polygon in cells[name].region("met1.pin").merged().each()]
        assert sorted(pins) == [(0, 245), (3085, 3330)], "%s met1.pin spans %s" % (name, pins)
    assert (nm(template.VGND_RAIL[0]), nm(template.VPWR_RAIL[1])) == (-245, 3575)


@pytest.mark.parametrize("changes, key", (
    (dict(NWELL_OVERHANG=0.23), "NWELL_OVERHANG"),
    (dict(NWELL_Y=(template.NWELL_Y[0] + 0.015, template.NWELL_Y[1])), "NWELL_Y"),
    (dict(ROW_HEIGHT=template.ROW_HEIGHT + 0.005), "ROW_HEIGHT"),
    (dict(SITE_WIDTH=0.46), "SITE_WIDTH"),
    (dict(RAIL_LAYER="met2"), "RAIL_LAYER"),
    (dict(VPWR_RAIL=(3.085, 3.58)), "VPWR_RAIL"),
    (dict(PSDM_Y=(1.665, 3.52)), "PSDM_Y"),
))
def test_moved_value_is_caught(changes, key):
    findings = mismatches(template_values(**changes), platform_cells())
    assert any(key in finding for finding in findings), findings


# ---------------------------------------------------------------- platform that can't be read
def test_no_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pytest.fail.Exception, match="FLOW_HOME is not set"):
        platform_path()


def test_missing_platform_gds(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="can't be opened"):
        read_platform(str(tmp_path / "absent.gds"))


def test_garbled_platform_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(pytest.fail.Exception, match="not a GDS stream"):
        read_platform(str(path))


def test_missing_cell(tmp_path):
    path = str(tmp_path / "empty.gds")
    db.Layout().write(path)
    with pytest.raises(pytest.fail.Exception, match="no cell " + LOGIC):
        platform_cell(read_platform(path), LOGIC)
