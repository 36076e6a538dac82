# ---------------------------------------------------------------------------
# test_mtncl.py   threshold gate generator: function, networks, columns
# ---------------------------------------------------------------------------

import os

import pytest

from paddock import build as builder
from paddock import lef, mtncl, readback, route, schematic
from paddock.build import BuildError, build, cell_class
from test_generators import built_and_matched, variant

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "mtncl")
INPUTS = ["A", "B"]


# ---------------------------------------------------------------- set function
@pytest.mark.parametrize("text, tree", [
    ("A&B", ("and", (("pin", "A"), ("pin", "B")))),
    ("A|B", ("or", (("pin", "A"), ("pin", "B")))),
    ("A & (B | A)", ("and", (("pin", "A"), ("or", (("pin", "B"), ("pin", "A")))))),
])
def test_function_parsed(text, tree):
    assert mtncl.parse(text, INPUTS) == tree


@pytest.mark.parametrize("text, words", [
    ("", "the set function is empty"),
    ("   ", "the set function is empty"),
    ("A&", "an operand is missing at character 3"),
    ("A&&B", "'&' is no pin at character 3"),
    ("(A|B", "'\\)' is missing at character 5"),
    ("A B", "'B' is not expected at character 3"),
    ("A+B", "'\\+' is not expected at character 2"),
    ("A&C", "names C, which is not an input of the schematic"),
    ("A&SLEEP", "names SLEEP, which is not an input"),
])
def test_function_refused(text, words):
    with pytest.raises(mtncl.GateError, match=words) as caught:
        mtncl.parse(text, INPUTS)
    assert "\n" not in str(caught.value)


def test_dual_and_canonical():
    function = mtncl.parse("A&B|C&(A|B)", ["A", "B", "C"])
    assert mtncl.text(mtncl.canonical(mtncl.dual(function))) == "(A&B|C)&(A|B)"
    assert mtncl.canonical(mtncl.parse("B&A", INPUTS)) == mtncl.canonical(mtncl.parse("A&B", INPUTS))
    assert mtncl.canonical(mtncl.parse("A|B", INPUTS)) != mtncl.canonical(mtncl.parse("A&B", INPUTS))


# ---------------------------------------------------------------- refusals through the build
def declaration(cell):
    builder.register([cell])
    return builder.LIBRARY_OBJECT.layout().pcell_declaration(cell)


def refused(tmp_path, words, cell="th22s_1", source="", function=None):
    out = tmp_path / ("%s.gds" % cell)
    pcell = declaration(cell)
    kept = pcell.SET
    if function is not None:
        pcell.SET = function
    try:
        with pytest.raises(BuildError, match=words) as caught:
            build(cell, str(out), source)
    finally:
        pcell.SET = kept
    assert "\n" not in str(caught.value)
    assert str(caught.value).startswith("PCell %s did not build: %s: " % (cell, cell))
    assert not out.exists()


@pytest.mark.parametrize("function, words", [
    ("", "the set function is empty"),
    ("A&D", "names D, which is not an input of the schematic \\(A, B\\)"),
    ("A&(B", "is not a series-parallel expression: '\\)' is missing"),
])
def test_bad_function_builds_nothing(tmp_path, function, words):
    refused(tmp_path, words, function=function)


def test_missing_set_device_refused(tmp_path):
    refused(tmp_path, "set network: the devices between Z and m2 do not reduce to one series-parallel network",
            source=variant(tmp_path, "th22s_1", drop=["XMN2"]))


def test_missing_header_refused(tmp_path):
    refused(tmp_path, "no pfet gated by SLEEP from VPWR \\(the output header\\)",
            source=variant(tmp_path, "th22s_1", drop=["XMP5"]))


def test_missing_sleep_nfet_refused(tmp_path):
    refused(tmp_path, "no nfet gated by SB from VGND \\(the sleep nfet\\)",
            source=variant(tmp_path, "th22s_1", drop=["XMN3"]))


def test_extra_device_refused(tmp_path):
    source = variant(tmp_path, "th22s_1")
    text = open(source).read().replace(".ends", "XMN9 Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35\n.ends")
    open(source, "w").write(text)
    refused(tmp_path, "set network: XMN9 reaches VGND, outside the network from Z to m2", source=source)


def test_set_network_of_another_function_refused(tmp_path):
    # B and A side by side from Z to m2 instead of in series
    source = variant(tmp_path, "th22s_1", changes={"XMN1": dict(source="m2"), "XMN2": dict(drain="Z")})
    refused(tmp_path, "the set network between Z and m2 is A\\|B, the function is A&B", source=source)


def test_hold_network_of_another_function_refused(tmp_path):
    source = variant(tmp_path, "th22s_1", changes={"XMP1": dict(drain="p1"), "XMP2": dict(source="p1")})
    refused(tmp_path, "the hold-0 network between VPWR and Z is A&B, the dual of the function is A\\|B", source=source)


def test_wrong_model_refused(tmp_path):
    source = variant(tmp_path, "th22s_1", ["XMP1"], model="sky130_fd_pr__pfet_01v8_lvt")
    refused(tmp_path, "XMP1 of the hold-0 and sleep pfets is a pfet_01v8_lvt, not pfet_01v8_hvt", source=source)


# ---------------------------------------------------------------- shorts between nets
@pytest.mark.parametrize("layer, b, where", [
    ("li", (100, 300, 270, 700), "\\(0.100, 0.300\\)"),
    ("li", (170, 0, 340, 500), "\\(0.170, 0.000\\)"),
    ("met1", (170, 500, 310, 640), "\\(0.170, 0.500\\)"),
])
def test_short_between_nets_refused(layer, b, where):
    plan = route.Plan()
    plan.add(layer, "A", (0, 0, 170, 500))
    plan.add(layer, "B", b)
    with pytest.raises(route.RouteError, match="^nets A and B touch on %s at %s$" % (layer, where)):
        mtncl.check_plan(plan, [], 2760, [], [])


def test_th22s_three_finger_header_builds(tmp_path):
    # a route over a stale view of the other nets once laid B's wire on A's pin here
    out = tmp_path / "th22s_1.gds"
    build("th22s_1", str(out), variant(tmp_path, "th22s_1", ["XMP5"], w=2.82))
    assert readback.check(str(out)) == []
    lef.write(str(out), str(tmp_path / "th22s_1.lef"), cell_class("th22s_1"))


# ---------------------------------------------------------------- column orders
def roles_of(path, inputs, function):
    read = schematic.read(path)
    roles = mtncl.identify(read.devices, read.ports, inputs, "X", mtncl.parse(function, inputs))
    return roles, read


def test_th22s_orders_need_no_break():
    roles, read = roles_of("cells/th22s_1/th22s_1.spice", INPUTS, "A&B")
    found = mtncl.orders(roles, read.devices, read.ports)
    assert found
    assert all(not any(order.breaks_n) and not any(order.breaks_p) for order in found)
    assert found[0].describe() == ("n: Z [B] m1 [A] m2 [SB] VGND [SLEEP] SB; "
                                   "p: Z [B] VPWR [A] Z [SB] VPWR [SLEEP] SB")


def test_orders_break_where_no_path_exists():
    # C sits at m's end of its branch here, which leaves four odd nodes on the n side
    roles, read = roles_of(os.path.join(CASES, "th23s_break.spice"), ["A", "B", "C"], "A&B|C&(A|B)")
    found = mtncl.orders(roles, read.devices, read.ports)
    assert found
    assert {sum(order.breaks_n) + sum(order.breaks_p) for order in found} == {1}


def test_orders_narrowest_first():
    roles, read = roles_of("cells/th23s_1/th23s_1.spice", ["A", "B", "C"], "A&B|C&(A|B)")
    found = mtncl.orders(roles, read.devices, read.ports)
    assert [order.pitch for order in found] == sorted(order.pitch for order in found)
    assert found[0].pitch == pytest.approx(1.745)


# ---------------------------------------------------------------- drawn devices against the schematic
def test_th22s_matches(tmp_path):
    built_and_matched(tmp_path, "th22s_1", os.path.abspath("cells/th22s_1/th22s_1.spice"))


def test_th12s_matches(tmp_path):
    built_and_matched(tmp_path, "th12s_1", os.path.abspath("cells/th12s_1/th12s_1.spice"))


def test_th23s_matches(tmp_path):
    built_and_matched(tmp_path, "th23s_1", os.path.abspath("cells/th23s_1/th23s_1.spice"))
