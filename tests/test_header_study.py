# ---------------------------------------------------------------------------
# test_header_study.py   choice, reading and figures of the header study
# ---------------------------------------------------------------------------

import importlib.util
import itertools
import json
import math
import os
import re
import subprocess

import pytest

from paddock import char, schematic
from paddock.build import build
from paddock.libread import Library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "header_study")

_spec = importlib.util.spec_from_file_location("header_study", os.path.join(ROOT, "doc", "studies", "header_study.py"))
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)
StudyError = study.StudyError

RESULT = os.path.join(CASES, "th22s_1_tt.json")
TT = "tt_025C_1v80"


def git_show(path):
    done = subprocess.run(["git", "show", "%s:%s" % (study.FIRST_COMMIT, path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, "git can't show %s of %s: %s" % (path, study.FIRST_COMMIT, done.stderr)
    return done.stdout


# ---------------------------------------------------------------- the 15 % limit
@pytest.mark.parametrize("rise, chosen", [
    (200.0, 1.88),
    (229.9, 1.88),
    (230.0, 1.88),
    (230.1, None),
    (240.0, None),
])
def test_limit_met_and_missed(rise, chosen):
    assert study.choose(200.0, {1.88: rise})[0] == chosen


def test_limit_follows_the_bound():
    assert study.choose(200.0, {1.88: 220.0}, bound=0.10)[0] == 1.88
    assert study.choose(200.0, {1.88: 220.1}, bound=0.10)[0] is None


# ---------------------------------------------------------------- unequal delays in both orders
@pytest.mark.parametrize("rises, chosen", [
    ({1.88: 240.0, 2.82: 225.0, 3.76: 215.0}, 2.82),
    ({3.76: 215.0, 2.82: 225.0, 1.88: 240.0}, 2.82),
    ({1.88: 225.0, 2.82: 240.0}, 1.88),
    ({2.82: 240.0, 1.88: 225.0}, 1.88),
    ({1.88: 229.0, 2.82: 221.0}, 1.88),
    ({2.82: 221.0, 1.88: 229.0}, 1.88),
])
def test_narrowest_that_meets_is_chosen(rises, chosen):
    assert study.choose(200.0, rises)[0] == chosen


@pytest.mark.parametrize("rises, fastest", [
    ({1.88: 260.0, 2.82: 250.0}, 2.82),
    ({2.82: 250.0, 1.88: 260.0}, 2.82),
    ({1.88: 250.0, 2.82: 260.0}, 1.88),
    ({2.82: 260.0, 1.88: 250.0}, 1.88),
    ({3.76: 250.0, 1.88: 250.0}, 1.88),
])
def test_fastest_when_none_meets(rises, fastest):
    assert study.choose(200.0, rises) == (None, fastest)


def test_choice_text_names_the_narrowest_and_the_miss():
    text = study.choice_text(200.0, {1.88: 240.0, 2.82: 225.0, 3.76: 215.0})
    assert text.startswith("The 2.82 um header is chosen")
    assert "+12.5 %" in text and "The narrower 1.88 um header misses it at +20.0 %." in text


def test_choice_text_lists_every_narrower_miss():
    text = study.choice_text(200.0, {0.94: 270.0, 1.88: 240.0, 2.82: 225.0})
    assert "miss it, at +35.0 % (0.94 um) and +20.0 % (1.88 um)." in text


def test_choice_text_says_plainly_that_none_meets():
    text = study.choice_text(200.0, {1.88: 260.0, 2.82: 250.0})
    assert text.startswith("No header candidate meets the limit")
    assert "2.82 um header at 250 ps (+25.0 %)" in text and "by 10.0 points" in text


# ---------------------------------------------------------------- a figure that is missing or garbled
@pytest.mark.parametrize("first, rises, words", [
    (200.0, {}, "no header candidate"),
    (math.nan, {1.88: 220.0}, "first drawing"),
    (0.0, {1.88: 220.0}, "first drawing"),
    (200.0, {1.88: None}, "1.88 um header"),
    (200.0, {1.88: -1.0}, "1.88 um header"),
    (200.0, {1.88: math.inf}, "1.88 um header"),
    (200.0, {1.88: "220"}, "1.88 um header"),
    (200.0, {0.0: 220.0}, "header width"),
])
def test_garbled_rise_refused(first, rises, words):
    with pytest.raises(StudyError, match=words):
        study.choose(first, rises)


def test_candidate_without_figures_leaves_no_choice():
    chosen = study.candidates([1.88, 2.82])
    figures = {(candidate, TT): study.Figures(200.0, 400.0, {}) for candidate in chosen}
    figures[(chosen[1], TT)] = study.Missing("build failed")
    found = study.rises_at(chosen, figures)
    assert isinstance(found, study.Missing) and "header 1.88 um" in found.reason


# ---------------------------------------------------------------- reading a characterisation result
def garbled(tmp_path, change):
    with open(RESULT) as handle:
        result = json.load(handle)
    change(result)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))
    return str(path)


def test_result_read_in_ps_and_pw():
    found = study.read_result(RESULT, TT)
    assert found.rise == pytest.approx(270.0)
    assert found.fall == pytest.approx(490.0)
    assert found.leakage == pytest.approx({(0, 0): 4.0, (0, 1): 3.0, (1, 0): 2.0, (1, 1): 1.0})


def test_missing_result_refused(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        study.read_result(str(tmp_path / "none.json"), TT)


def test_truncated_result_refused(tmp_path):
    path = tmp_path / "result.json"
    with open(RESULT) as handle:
        path.write_text(handle.read()[:500])
    with pytest.raises(StudyError, match="not JSON"):
        study.read_result(str(path), TT)


def drop_state(result, state):
    result["leakage"] = [item for item in result["leakage"] if item["state"] != state]


def set_leak(result, state, value):
    for item in result["leakage"]:
        if item["state"] == state:
            item["watts"] = value


def set_delay(result, edge, value):
    result["arcs"][0]["cell_" + edge][2][2] = value


@pytest.mark.parametrize("change, words", [
    (lambda result: result.update(corner="ss_100C_1v60"), "not of th22s_1 at tt"),
    (lambda result: result.update(cell="iso0_1"), "not of th22s_1 at tt"),
    (lambda result: result.update(arcs=result["arcs"][1:]), "0 arcs from A to X"),
    (lambda result: result.update(arcs=result["arcs"][:1] * 2), "2 arcs from A to X"),
    (lambda result: result["arcs"][0].update(cell_rise=result["arcs"][0]["cell_rise"][:2]), "no point"),
    (lambda result: result["arcs"][0].pop("cell_fall"), "no point"),
    (lambda result: set_delay(result, "rise", 0.0), "rise delay is 0.0"),
    (lambda result: set_delay(result, "fall", None), "fall delay is None"),
    (lambda result: set_delay(result, "fall", "0.49"), "fall delay is '0.49'"),
    (lambda result: drop_state(result, {"A": 1, "B": 0, "SLEEP": 1}), "0 leakage figures at A=1 B=0 SLEEP=1"),
    (lambda result: result["leakage"].append(dict(result["leakage"][1])), "2 leakage figures at A=0 B=0 SLEEP=1"),
    (lambda result: set_leak(result, {"A": 1, "B": 1, "SLEEP": 1}, 0.0), "leakage at A=1 B=1 SLEEP=1 is 0.0"),
    (lambda result: set_leak(result, {"A": 0, "B": 1, "SLEEP": 1}, -1e-12), "is -1e-12"),
    (lambda result: result.pop("leakage"), "0 leakage figures"),
])
def test_garbled_result_refused(tmp_path, change, words):
    with pytest.raises(StudyError, match=re.escape(words)):
        study.read_result(garbled(tmp_path, change), TT)


def test_result_that_is_not_an_object_refused(tmp_path):
    path = tmp_path / "result.json"
    path.write_text("[]")
    with pytest.raises(StudyError, match="no characterisation result"):
        study.read_result(str(path), TT)


def test_char_that_fails_fails_the_run(tmp_path):
    with pytest.raises(StudyError, match="paddock.char exited with 1"):
        study.characterise(str(tmp_path / "none.spice"), TT, str(tmp_path / "char" / "tt.json"))


# ---------------------------------------------------------------- header in the schematic
def test_header_added_in_series_with_the_output_pfet(tmp_path):
    path = study.header_schematic(os.path.join(CASES, "first.spice"), 2.82, str(tmp_path / "th22s_1.spice"))
    devices = schematic.read(path).devices
    header, output = devices["XMP5"], devices["XMP4"]
    assert (header.drain, header.gate, header.source, header.body) == ("h", "SLEEP", "VPWR", "VPB")
    assert (header.model, header.w, header.l) == ("sky130_fd_pr__pfet_01v8_hvt", 2.82, 0.15)
    assert (output.drain, output.gate, output.source) == ("X", "Z", "h")
    assert len(devices) == 11


def test_header_present_is_resized(tmp_path):
    path = study.header_schematic(os.path.join(CASES, "header.spice"), 3.76, str(tmp_path / "th22s_1.spice"))
    devices = schematic.read(path).devices
    original = schematic.read(os.path.join(CASES, "header.spice")).devices
    assert devices["XMP5"].w == 3.76
    assert {name: device for name, device in devices.items() if name != "XMP5"} == \
        {name: device for name, device in original.items() if name != "XMP5"}


def test_header_under_the_least_width_refused(tmp_path):
    with pytest.raises(StudyError, match="under the 0.42 um least"):
        study.header_schematic(os.path.join(CASES, "first.spice"), 0.40, str(tmp_path / "th22s_1.spice"))


@pytest.mark.parametrize("old, new, words", [
    ("XMP4 X Z VPWR", "XMP4 Y Z VPWR", "0 pfets on X"),
    ("XMP2 Z A VPWR", "XMP2 X A VPWR", "2 pfets on X"),
    ("XMP1 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "XMP1 Z B VPWR VPB nokit_pfet", "not one of the thin-oxide"),
])
def test_schematic_without_one_output_pfet_or_with_a_foreign_model_refused(tmp_path, old, new, words):
    source = tmp_path / "source.spice"
    with open(os.path.join(CASES, "first.spice")) as handle:
        source.write_text(handle.read().replace(old, new))
    with pytest.raises(StudyError, match=words):
        study.header_schematic(str(source), 1.88, str(tmp_path / "th22s_1.spice"))


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(StudyError, match="can't be read"):
        study.header_schematic(str(tmp_path / "none.spice"), 1.88, str(tmp_path / "th22s_1.spice"))


# ---------------------------------------------------------------- netlist and width
def test_netlist_without_resistance_refused(tmp_path):
    path = tmp_path / "th22s_1.spice"
    path.write_text(".subckt th22s_1 A X\nC0 A 0 1f\n.ends\n")
    with pytest.raises(StudyError, match="holds no wire resistance"):
        study.checked_netlist(str(path))
    path.write_text(".subckt th22s_1 A X\nC0 A 0 1f\nR0 A X 10\n.ends\n")
    assert study.checked_netlist(str(path)) == str(path)


@pytest.mark.parametrize("text, words", [
    (".subckt iso0_1 A X\nC0 A 0 1f\nR0 A X 10\n.ends\n", "th22s_1 holds no subcircuit of that name"),
    (".subckt th22s_1 A X\nR0 A X 10\n.ends\n", "holds no capacitance"),
])
def test_netlist_of_another_cell_or_without_capacitance_refused(tmp_path, text, words):
    path = tmp_path / "th22s_1.spice"
    path.write_text(text)
    with pytest.raises(StudyError, match=words):
        study.checked_netlist(str(path))


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(StudyError, match="wrote no netlist of th22s_1"):
        study.checked_netlist(str(tmp_path / "none.spice"))


def test_width_in_sites_of_a_drawn_cell(tmp_path):
    out = str(tmp_path / "iso0_1.gds")
    build("iso0_1", out)
    assert study.sites(out) == 6


def test_garbled_layout_refused(tmp_path):
    path = tmp_path / "th22s_1.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(StudyError, match="not a GDS stream"):
        study.sites(str(path))


# ---------------------------------------------------------------- figures against other runs
# The study's own code characterises the first drawing's schematic, and its
# slept leakage is held to a plain operating point of the same schematic and
# to the first drawing's Liberty, which came from its extracted netlist.
@pytest.fixture(scope="module")
def first_drawing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("first_drawing")
    source = folder / "th22s_1.spice"
    source.write_text(git_show("cells/th22s_1/th22s_1.spice"))
    return str(source), study.characterise(str(source), TT, str(folder / "char" / "tt.json"))


SLEPT = [dict(zip(("A", "B"), values), SLEEP=1) for values in itertools.product((0, 1), repeat=2)]


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, first_drawing):
    """W that every source delivers to the cell in each slept state, from plain ngspice ops."""
    source, _ = first_drawing
    folder = tmp_path_factory.mktemp("operating_points")
    supplies = {"vpwr": 1.8, "vpb": 1.8, "sleep": 1.8, "vgnd": 0.0, "vnb": 0.0}
    lines = ["* slept leakage of th22s_1",
             '.lib "%s" tt' % char.models_path(),
             '.include "%s"' % source,
             ".temp 25",
             ".option gmin=1e-15"]
    lines += ["v_%s %s 0 DC %g" % (name, name, value) for name, value in supplies.items()]
    lines += ["v_a a 0 DC 0", "v_b b 0 DC 0", "x_dut a b sleep vgnd vnb vpb vpwr x th22s_1", ".control"]
    for index, state in enumerate(SLEPT):
        volts = dict(supplies, a=1.8 * state["A"], b=1.8 * state["B"])
        lines += ["alter @v_a[dc] = %g" % volts["a"], "alter @v_b[dc] = %g" % volts["b"], "op",
                  "let watts = %s" % " + ".join("(-%g * i(v_%s))" % (value, name)
                                                for name, value in volts.items() if value),
                  'echo "watts %d $&watts"' % index, "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = folder / "op.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(char.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^watts (\d) (%s)\s*$" % char.NUMBER, done.stdout, re.M)
    assert [int(index) for index, _ in found] == list(range(len(SLEPT))), done.stdout
    return [float(value) for _, value in found]


@pytest.mark.parametrize("index", range(len(SLEPT)), ids=["A%dB%d" % (state["A"], state["B"]) for state in SLEPT])
def test_slept_leakage_against_an_operating_point(first_drawing, operating_points, index):
    _, figures = first_drawing
    state = SLEPT[index]
    assert figures.leakage[(state["A"], state["B"])] == pytest.approx(operating_points[index] * 1e12, rel=0.05)


def test_slept_leakage_against_the_first_liberty(first_drawing):
    _, figures = first_drawing
    library = Library(git_show("views/lib/paddock_%s.lib" % TT), "first Liberty")
    assert library.header.simple("leakage_power_unit") == "1nW"
    found = {}
    for item in library.cell("th22s_1").children("leakage_power"):
        holds = [state for state in SLEPT if char.evaluate(item.simple("when"), state)]
        if len(holds) == 1:
            found.setdefault((holds[0]["A"], holds[0]["B"]), []).append(item.number("value") * 1e3)
    assert sorted(found) == sorted(figures.leakage)
    assert all(len(values) == 1 for values in found.values())
    for key, values in found.items():
        assert figures.leakage[key] == pytest.approx(values[0], rel=0.05)


# ---------------------------------------------------------------- document
def test_document_names_commit_command_and_widths():
    chosen = study.candidates([2.82, 1.88])
    assert [candidate.width for candidate in chosen] == [None, 1.88, 2.82]
    prepared = {chosen[0]: ("first.spice", 10), chosen[1]: ("a.spice", 11), chosen[2]: study.Missing("no layout")}
    figures = {}
    for corner in study.CORNERS:
        figures[(chosen[0], corner)] = study.Figures(200.0, 400.0, {(a, b): 5000.0 for a in (0, 1) for b in (0, 1)})
        figures[(chosen[1], corner)] = study.Figures(220.0, 401.0, {(a, b): 1.5 for a in (0, 1) for b in (0, 1)})
        figures[(chosen[2], corner)] = study.Missing("no layout")
    text = study.document(chosen, prepared, figures, "No header is chosen.", "abc1234", "python3 header_study.py")
    assert "at commit abc1234 with the\ncommand ``python3 header_study.py``" in text
    assert "Headers of 1.88 and 2.82 um" in text
    assert "     - 10 (4.80 um)" in text and "     - 11 (5.28 um)" in text
    assert "     - +10.0 %" in text and "     - 1.50" in text
    assert "   * - header 2.82 um\n     - tt_025C_1v80\n     - no layout" in text
