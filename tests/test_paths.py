# ---------------------------------------------------------------------------
# test_paths.py   path delays summed from Liberty tables
# ---------------------------------------------------------------------------

import os
import re

import pytest

from paddock import paths
from paddock.libread import LibertyError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TWO = os.path.join(ROOT, "tests", "cases", "paths", "two.lib")


@pytest.fixture
def libraries():
    return paths.read([TWO])


def test_grid_point(libraries):
    steps = paths.path(libraries, [paths.Stage("buf", "A")], "rise", 0.1, 0.01)
    assert (steps[0].edge, steps[0].delay_ns, steps[0].out_slew_ns) == ("rise", 1.0, 0.1)


def test_hand_sum_through_two_stages(libraries):
    # buf, A rising at 0.1 ns into inv's A (0.03 pF): cell_rise at slew 0.1
    # and 0.03 pF is 2.0, and rise_transition there is 0.2 ns.
    # inv, A rising at 0.2 ns, X falling into 0.02 pF: 0.2 ns lies halfway
    # between the rows of cell_fall (5.0, 6.0 at 0.1 ns; 7.0, 8.0 at 0.3 ns),
    # which gives 6.0 at 0.01 pF and 7.0 at 0.03 pF, so 6.5 at 0.02 pF.
    # The sum is 8.5 ns.
    steps = paths.path(libraries, [paths.Stage("buf", "A"), paths.Stage("inv", "A")], "rise", 0.1, 0.02)
    assert [step.edge for step in steps] == ["rise", "fall"]
    assert [round(step.delay_ns, 9) for step in steps] == [2.0, 6.5]
    assert paths.total(steps) == pytest.approx(8.5)


@pytest.mark.parametrize("edge, first, second", [("rise", "rise", "fall"), ("fall", "fall", "rise")])
def test_sense_turns_the_edge(libraries, edge, first, second):
    steps = paths.path(libraries, [paths.Stage("buf", "A"), paths.Stage("inv", "A")], edge, 0.1, 0.01)
    assert [step.edge for step in steps] == [first, second]


def test_larger_of_rise_and_fall_capacitance(libraries):
    assert paths.capacitance(libraries, "buf", "A") == 0.02
    assert paths.capacitance(libraries, "inv", "A") == 0.03


def test_extra_load_adds_to_the_next_pin(libraries):
    steps = paths.path(libraries, [paths.Stage("inv", "A", extra_pf=0.01), paths.Stage("buf", "A")], "fall", 0.1, 0.01)
    assert steps[0].load_pf == pytest.approx(0.03)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.02), (0.3001, 0.02), (0.2, 0.0099), (0.2, 0.0301)])
def test_point_just_off_the_table_refused(libraries, slew, load):
    with pytest.raises(LibertyError, match="outside the table"):
        paths.path(libraries, [paths.Stage("buf", "A")], "rise", slew, load)


@pytest.mark.parametrize("stage, words", [
    (paths.Stage("nand", "A"), "no Liberty given holds cell nand"),
    (paths.Stage("buf", "B"), "0 arcs from B to X"),
    (paths.Stage("buf", "A", "Y"), "no output pin Y"),
])
def test_unknown_cell_or_pin_refused(libraries, stage, words):
    with pytest.raises(LibertyError, match=words):
        paths.path(libraries, [stage], "rise", 0.1, 0.01)


def test_garbled_liberty_refused(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(open(TWO).read().replace('values ("1.0, 2.0", "3.0, 4.0");', 'values ("1.0, 2.0");'))
    with pytest.raises(LibertyError, match="values are not 2 x 2"):
        paths.path(paths.read([str(path)]), [paths.Stage("buf", "A")], "rise", 0.1, 0.01)


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(LibertyError, match="can't be read"):
        paths.read([str(tmp_path / "absent.lib")])


def test_command_line(capsys):
    assert paths.main(["--lib", TWO, "--edge", "rise", "--slew", "0.1", "--load", "0.02", "buf:A", "inv:A"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "total 8.5000 ns"
    assert paths.main(["--lib", TWO, "--edge", "rise", "--slew", "0.1", "--load", "0.02", "buf"]) == 1


# ---------------------------------------------------------------- two Liberty files
GATE = os.path.join(ROOT, "tests", "cases", "paths", "gate.lib")


@pytest.mark.parametrize("order", [(TWO, GATE), (GATE, TWO)])
def test_sum_over_two_files(order):
    # buf, A rising at 0.1 ns into and2's A (0.02 pF): cell_rise 1.5 ns and
    # rise_transition 0.15 ns. and2 at slew 0.15 ns (a quarter of the way to
    # 0.3) and 0.02 pF: 2.5 on the first row, 4.5 on the second, so 3.0 ns.
    libraries = paths.read(list(order))
    steps = paths.path(libraries, [paths.Stage("buf", "A"), paths.Stage("and2", "A")], "rise", 0.1, 0.02)
    assert [round(step.delay_ns, 9) for step in steps] == [1.5, 3.0]


@pytest.mark.parametrize("order", [(TWO, GATE), (GATE, TWO)])
def test_cell_in_both_files_refused(order):
    libraries = paths.read(list(order))
    with pytest.raises(LibertyError, match="inv is in more than one Liberty given"):
        paths.path(libraries, [paths.Stage("inv", "A")], "rise", 0.1, 0.01)


def test_cell_in_neither_file_refused():
    libraries = paths.read([TWO, GATE])
    with pytest.raises(LibertyError, match="no Liberty given holds cell or2"):
        paths.path(libraries, [paths.Stage("buf", "A"), paths.Stage("or2", "A")], "rise", 0.1, 0.01)


def test_command_line_with_two_files(capsys):
    assert paths.main(["--lib", TWO, "--lib", GATE, "--edge", "rise", "--slew", "0.1", "--load", "0.02",
                       "buf:A", "and2:A"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "total 4.5000 ns"
    assert paths.main(["--lib", TWO, "--lib", GATE, "--edge", "rise", "--slew", "0.1", "--load", "0.02",
                       "inv:A"]) == 1
    assert "more than one Liberty" in capsys.readouterr().err


# ---------------------------------------------------------------- units
@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit 1ps, not 1ns"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "not (1, pf)"),
])
def test_other_units_fail(tmp_path, old, new, message):
    with open(TWO) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "units.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=re.escape(message)):
        paths.read([str(path)])


def test_a_when_that_can_not_be_read_fails():
    with pytest.raises(paths.LibertyError, match="can't evaluate when"):
        paths.may_hold("(B&!C", {"C": 0}, "cell maj3_1")
