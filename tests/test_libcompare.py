# ---------------------------------------------------------------------------
# test_libcompare.py   platform-gate delays against the platform's Liberty
# ---------------------------------------------------------------------------

import os

import pytest

from paddock import libcompare, paths
from paddock.libread import LibertyError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "libcompare")
OURS = os.path.join(CASES, "ours.lib")
THEIRS = os.path.join(CASES, "theirs.lib")

# flat tables of ours.lib
A_RISE = '"0.190, 0.190", "0.190, 0.190"'
A_FALL = '"0.090, 0.090", "0.090, 0.090"'
B_RISE = '"0.209, 0.209", "0.209, 0.209"'
A_RISE_SLEW = '"0.078, 0.078", "0.078, 0.078"'
A_FALL_SLEW = '"0.038, 0.038", "0.038, 0.038"'


def flat(value):
    return '"%s, %s", "%s, %s"' % ((value,) * 4)


def variant(tmp_path, changes, source=OURS):
    text = open(source).read()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / os.path.basename(source)
    path.write_text(text)
    return str(path)


def run(capsys, ours=OURS, theirs=THEIRS):
    status = libcompare.main([ours, theirs, "and2"])
    return status, capsys.readouterr()


# ---------------------------------------------------------------- agreement
def test_every_arc_and_table_compared():
    figures = libcompare.compare(*paths.read([OURS, THEIRS]), ["and2"])
    found = {(figure.pin, figure.table): round(figure.share, 4) for figure in figures}
    assert found == {("A", "cell_rise"): -0.05, ("A", "cell_fall"): -0.1,
                     ("A", "rise_transition"): -0.025, ("A", "fall_transition"): -0.05,
                     ("B", "cell_rise"): -0.05, ("B", "cell_fall"): 0.05,
                     ("B", "rise_transition"): -0.0238, ("B", "fall_transition"): -0.0455}


def test_agreement_passes(capsys):
    status, out = run(capsys)
    assert status == 0
    assert out.out.splitlines()[-1] == "furthest and2 A to X cell_fall, -10.0 %, within 25 %"


# ---------------------------------------------------------------- tolerance
@pytest.mark.parametrize("value, status", [
    ("0.2502", 1), ("0.2498", 0),           # slower than 0.200 by just over and just under 25 %
    ("0.1498", 1), ("0.1502", 0),           # faster by just over and just under 25 %
])
def test_tolerance_edge(tmp_path, capsys, value, status):
    ours = variant(tmp_path, [(A_RISE, flat(value))])
    found, out = run(capsys, ours)
    assert found == status
    if status:
        assert "and2 A to X cell_rise" in out.err and "outside 25 %" in out.err


@pytest.mark.parametrize("a_rise, b_rise, named", [
    ("0.140", "0.198", "and2 A to X cell_rise, -30.0 %"),
    ("0.180", "0.154", "and2 B to X cell_rise, -30.0 %"),
])
def test_furthest_arc_named_in_either_order(tmp_path, capsys, a_rise, b_rise, named):
    ours = variant(tmp_path, [(A_RISE, flat(a_rise)), (B_RISE, flat(b_rise))])
    status, out = run(capsys, ours)
    assert status == 1
    assert named in out.err


def test_factor_of_two_refused(tmp_path, capsys):
    ours = variant(tmp_path, [(A_FALL, flat("0.180"))])
    assert run(capsys, ours)[0] == 1


@pytest.mark.parametrize("changes", [
    [(A_RISE, flat("0.100")), (A_FALL, flat("0.200"))],
    [(A_RISE_SLEW, flat("0.040")), (A_FALL_SLEW, flat("0.080"))],
])
def test_swapped_edges_refused(tmp_path, capsys, changes):
    status, out = run(capsys, variant(tmp_path, changes))
    assert status == 1
    assert "and2 A to X" in out.err


# ---------------------------------------------------------------- inputs that must fail
@pytest.mark.parametrize("change, words", [
    (("timing_sense : positive_unate;\n        cell_rise (\"t2\") { values (\"0.209",
      "timing_sense : negative_unate;\n        cell_rise (\"t2\") { values (\"0.209"), "is negative_unate in"),
    (("related_pin : \"B\";", "related_pin : \"C\";"), "has arcs from ['A', 'C']"),
    (("cell (\"and2\")", "cell (\"or2\")"), "holds 0 cells and2"),
    ((A_RISE, flat("0")), "cell_rise is not positive"),
])
def test_mismatched_libraries_refused(tmp_path, capsys, change, words):
    ours = variant(tmp_path, [change])
    status, out = run(capsys, ours)
    assert status == 1
    assert words in out.err


@pytest.mark.parametrize("side", ["ours", "theirs"])
@pytest.mark.parametrize("garble, words", [
    ("row", "values are not 2 x 2"),
    ("cut", "is not closed"),
])
def test_garbled_liberty_refused(tmp_path, capsys, side, garble, words):
    source = OURS if side == "ours" else THEIRS
    text = open(source).read()
    if garble == "row":
        first = text.index('cell_rise ("t2") { values (')
        row_end = text.index('", "', first) + 1
        text = text[:row_end] + text[text.index(");", row_end):]
    else:
        text = text[:text.index('related_pin : "B";')]
    garbled = tmp_path / os.path.basename(source)
    garbled.write_text(text)
    ours, theirs = (str(garbled), THEIRS) if side == "ours" else (OURS, str(garbled))
    status, out = run(capsys, ours, theirs)
    assert status == 1
    assert out.err.startswith("libcompare: ") and words in out.err


def test_missing_liberty_refused(tmp_path, capsys):
    status, out = run(capsys, str(tmp_path / "absent.lib"))
    assert status == 1
    assert "can't be read" in out.err


def test_no_delay_is_no_pass():
    with pytest.raises(LibertyError, match="nothing was compared"):
        libcompare.worst([])
    with pytest.raises(LibertyError, match="no cell to compare"):
        libcompare.compare(*paths.read([OURS, THEIRS]), [])
