# ---------------------------------------------------------------------------
# test_pin_access.py   met1 access points of library and drawn pins
# ---------------------------------------------------------------------------

import os
import random

import klayout.db as db
import pytest

from paddock import gates, pin_access, template
from paddock.build import ROOT, build
from paddock.layers import LAYERS
from paddock.stack import nm

CELLS = sorted(name for name in os.listdir(os.path.join(ROOT, "cells")) if os.path.isdir(os.path.join(ROOT, "cells", name)))
WIDTH = 2880
HEIGHT = 3330
STEP = 5


# ---------------------------------------------------------------- library cells
@pytest.fixture(scope="session")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pin_access")
    paths = {}

    def built(name):
        if name not in paths:
            paths[name] = str(folder / (name + ".gds"))
            build(name, paths[name])
        return paths[name]
    return built


@pytest.mark.parametrize("name", CELLS)
def test_library_pins_have_two_points(library, name):
    findings = pin_access.check(library(name))
    assert findings == [], "%s: %s" % (name, "; ".join(findings))


def test_sleep_counted_by_hand(library):
    # SLEEP is drawn on li1 track 5 (x 2.640) from PIN_Y 1.295 - 0.085 = 1.210 to
    # 1.665 + 0.085 = 1.750, exactly one mcon (0.170) wide. The met1 tracks at
    # y 1.295 and 1.665 hold an mcon (1.210..1.380, 1.580..1.750) inside it, and
    # 0.925 and 2.035 fall off its ends. Both pads (x 2.495..2.785, y 1.150..1.440
    # and 1.520..1.810) are over 0.9 um from the rails at 0.245 and 3.085 and
    # 0.095 um inside the cell's right edge at 2.880, past the 0.070 um that
    # half of m1.2 asks, and the nearest rail mcons are 1.1 um away.
    assert (nm(gates.PIN_Y[0]), nm(gates.PIN_Y[1])) == (1210, 1750)
    assert pin_access.count(library("iso0_1"))["SLEEP"] == [(2640, 1295), (2640, 1665)]


# ---------------------------------------------------------------- drawn cases
def pin(name, left, bottom, right, top, label=True, drawing=True, pin_shape=True):
    """Shapes of one li1 pin, labelled at its centre."""
    box = db.Box(left, bottom, right, top)
    shapes = [("li1.drawing", box)] if drawing else []
    if pin_shape:
        shapes.append(("li1.pin", box))
    if label:
        shapes.append(("li1.label", db.Text(name, db.Trans(box.center().x, box.center().y))))
    return shapes


def column(name, x, bottom, top):
    """A pin one li1 width wide, centred on x."""
    return pin(name, x - 85, bottom, x + 85, top)


def drawn(path, *shapes, left=0, right=WIDTH, rail_top=245, boundary=True):
    """A flat cell with rails, rail mcons on every li1 track, and the given shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def put(name, shape):
        top.shapes(layout.layer(*LAYERS[name])).insert(shape)

    if boundary:
        put("areaid.standardc", db.Box(left, 0, right, HEIGHT))
    put("met1.drawing", db.Box(0, -245, WIDTH, rail_top))
    put("met1.drawing", db.Box(0, 3085, WIDTH, 3575))
    for x in range(240, WIDTH, 480):
        for y in (0, HEIGHT):
            put("mcon.drawing", db.Box(x - 85, y - 85, x + 85, y + 85))
    for name, shape in shapes:
        put(name, shape)
    layout.write(str(path))
    return str(path)


def test_two_points_pass(tmp_path):
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1750))
    assert pin_access.count(path) == {"P": [(1200, 1295), (1200, 1665)]}
    assert pin_access.check(path) == []


def test_one_point_fails(tmp_path):
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1650))
    assert pin_access.count(path) == {"P": [(1200, 1295)]}
    assert pin_access.check(path) == ["pin P has 1 access point, fewer than 2"]


# ---------------------------------------------------------------- one rule at a time, at it and 5 nm past it
@pytest.mark.parametrize("past", (0, STEP))
def test_mcon_past_li1(tmp_path, past):
    # the mcon of y 1.665 ends at 1.750, the li1's top in the case at the rule
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1750 - past))
    assert pin_access.count(path)["P"] == [(1200, 1295), (1200, 1665)][: 2 - bool(past)]


@pytest.mark.parametrize("past", (0, STEP))
def test_pad_to_rail(tmp_path, past):
    # the pad of y 0.555 starts at 0.410, so 0.140 above a rail top of 0.270
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 470, 1010), rail_top=270 + past)
    assert pin_access.count(path)["P"] == [(1200, 555), (1200, 925)][bool(past):]


@pytest.mark.parametrize("past", (0, STEP))
def test_pad_to_right_edge(tmp_path, past):
    # the pad of x 2.640 ends at 2.785, so 0.070 inside an edge at 2.855
    path = drawn(tmp_path / "x.gds", *pin("P", 2075, 1210, 2725, 1380), right=2855 - past)
    assert pin_access.count(path)["P"] == [(2160, 1295), (2640, 1295)][: 2 - bool(past)]


@pytest.mark.parametrize("past", (0, STEP))
def test_pad_to_left_edge(tmp_path, past):
    # the pad of x 0.240 starts at 0.095, so 0.070 inside an edge at 0.025
    path = drawn(tmp_path / "x.gds", *pin("P", 155, 1210, 805, 1380), left=25 + past)
    assert pin_access.count(path)["P"] == [(240, 1295), (720, 1295)][bool(past):]


@pytest.mark.parametrize("past", (0, STEP))
def test_mcon_to_mcon(tmp_path, past):
    # the mcon of (1.200, 1.665) ends at x 1.285, so 0.190 left of another at 1.475
    other = db.Box(1475 - past, 1580, 1645 - past, 1750)
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1750), ("mcon.drawing", other))
    assert pin_access.count(path)["P"] == [(1200, 1295), (1200, 1665)][: 2 - bool(past)]


# ---------------------------------------------------------------- worst pin
@pytest.mark.parametrize("reverse", (False, True))
@pytest.mark.parametrize("more, fewer", (("P", "Q"), ("Q", "P")))
def test_worst_pin(tmp_path, more, fewer, reverse):
    pins = [column(more, 1200, 1210, 2120), column(fewer, 2160, 1210, 1750)]
    if reverse:
        pins.reverse()
    path = drawn(tmp_path / "x.gds", *pins[0], *pins[1])
    points = pin_access.count(path)
    assert (len(points[more]), len(points[fewer])) == (3, 2)
    assert pin_access.worst(points) == fewer


@pytest.mark.parametrize("reverse", (False, True))
def test_worst_pin_tie(tmp_path, reverse):
    pins = [column("P", 1200, 1210, 1750), column("Q", 2160, 1210, 1750)]
    if reverse:
        pins.reverse()
    assert pin_access.worst(pin_access.count(drawn(tmp_path / "x.gds", *pins[0], *pins[1]))) == "P"


# ---------------------------------------------------------------- layouts that can't be counted
def fails(path, words):
    findings = pin_access.check(path)
    assert any(words in finding for finding in findings), findings
    with pytest.raises(pin_access.PinAccessError):
        pin_access.count(path)


def test_missing_layout(tmp_path):
    fails(str(tmp_path / "absent.gds"), "can't be opened")


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    fails(str(path), "not a GDS stream")


def test_no_boundary(tmp_path):
    fails(drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1750), boundary=False), "no areaid.standardc boundary")


def test_unlabelled_pin(tmp_path):
    unnamed = pin("Q", 2075, 1210, 2245, 1750, label=False)
    fails(drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1750), *unnamed), "li1.pin at x 2.075..2.245 y 1.210..1.750 carries no label")


def test_label_off_any_pin(tmp_path):
    stray = ("li1.label", db.Text("Q", db.Trans(2160, 1480)))
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 1750), stray)
    fails(path, "label Q at (2.160, 1.480) lies off li1")
    fails(path, "label Q at (2.160, 1.480) lies on no li1.pin shape")


def test_label_on_li1_without_pin(tmp_path):
    fails(drawn(tmp_path / "x.gds", *pin("P", 1115, 1210, 1285, 1750, pin_shape=False)), "lies on no li1.pin shape")


def test_label_on_pin_without_li1(tmp_path):
    fails(drawn(tmp_path / "x.gds", *pin("P", 1115, 1210, 1285, 1750, drawing=False)), "lies off li1")


def test_no_signal_pin(tmp_path):
    fails(drawn(tmp_path / "x.gds"), "no signal pin label")


# ---------------------------------------------------------------- command line
def test_cli_pass(tmp_path, capsys):
    path = drawn(tmp_path / "x.gds", *column("P", 1200, 1210, 2120), *column("Q", 2160, 1210, 1750))
    assert pin_access.main([path]) == 0
    assert capsys.readouterr().out == "pass case: P 3, Q 2; worst Q 2\n"


def test_cli_fail(tmp_path, capsys):
    good = drawn(tmp_path / "good.gds", *column("P", 1200, 1210, 1750))
    poor = drawn(tmp_path / "poor.gds", *column("P", 1200, 1210, 1650))
    assert pin_access.main([good, poor, "--points"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "pass case: P 2; worst P 2",
        "    P        (1.200, 1.295) (1.200, 1.665)",
        "fail case: P 1; worst P 1, fewer than 2",
        "    P        (1.200, 1.295)",
    ]


def test_cli_uncountable(tmp_path, capsys):
    assert pin_access.main([drawn(tmp_path / "x.gds")]) == 1
    assert "no signal pin label" in capsys.readouterr().out


def test_cli_unreadable(tmp_path):
    good = drawn(tmp_path / "good.gds", *column("P", 1200, 1210, 1750))
    assert pin_access.main([good, str(tmp_path / "absent.gds")]) == 2
