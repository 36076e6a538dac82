# ---------------------------------------------------------------------------
# test_cell_figures.py   datasheet tables of delay, energy and leakage
# ---------------------------------------------------------------------------

import importlib.util
import os
import re

import pytest

from paddock.libread import Parser

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VIEWS = os.path.join(ROOT, "views", "lib")

_spec = importlib.util.spec_from_file_location("cell_figures", os.path.join(ROOT, "doc", "cell_figures.py"))
cell_figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cell_figures)
LibertyError = cell_figures.LibertyError


def typical_text():
    with open(os.path.join(VIEWS, "paddock_tt_025C_1v80.lib")) as handle:
        return handle.read()


def edited(tmp_path, old, new, count=1):
    """A copy of views/lib with the tt Liberty edited."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in cell_figures.CORNERS:
        with open(os.path.join(VIEWS, "paddock_%s.lib" % corner)) as handle:
            text = handle.read()
        if corner == "tt_025C_1v80":
            assert old in text
            text = text.replace(old, new, count)
        (folder / ("paddock_%s.lib" % corner)).write_text(text)
    return folder


def run(folder, tmp_path):
    return cell_figures.main(["--lib-dir", str(folder), "-o", str(tmp_path / "out.rst")])


# ---------------------------------------------------------------- figures
def test_typical_iso0_1_arc_reads_the_table_point():
    library = cell_figures.paths.Library(typical_text(), "tt")
    rows = cell_figures.cell_rows(library, "iso0_1")
    assert rows[0][:2] == ["iso0_1", "A to X"]
    # the kit comparison study reads 333.8 ps rising and 205.3 ps falling from the same Liberty
    assert float(rows[0][2]) == pytest.approx(0.334, abs=0.001)
    assert float(rows[0][3]) == pytest.approx(0.205, abs=0.001)


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_leakage_range_in_both_orders(first, second):
    text = ('cell ("c") { leakage_power () { when : "A"; value : %g; } '
            'leakage_power () { when : "!A"; value : %g; } }' % (first, second))
    group = Parser(text).group("c")
    least, greatest = cell_figures.leakage(group, "c")
    assert least[0] == 2.0 and greatest[0] == 5.0
    assert greatest[1] == ("!A" if second > first else "A")


# ---------------------------------------------------------------- bad input
def test_whole_run_writes_every_corner(tmp_path):
    assert cell_figures.main(["-o", str(tmp_path / "out.rst")]) == 0
    text = (tmp_path / "out.rst").read_text()
    for corner in cell_figures.CORNERS:
        assert "at %s" % corner in text
    with open(cell_figures.OUT) as handle:
        assert handle.read() == text, "doc/cell_figures.rst is older than views/lib: rerun doc/cell_figures.py"


def test_missing_internal_power_fails(tmp_path, capsys):
    text = typical_text()
    start = text.index('cell ("slpgen_1")')
    power = text.index("internal_power () {\n        related_pin", start)
    folder = edited(tmp_path, text[power:power + 40], "internal_power () {\n        related_xx")
    assert run(folder, tmp_path) == 1
    assert "no internal_power" in capsys.readouterr().err


def test_other_time_unit_fails(tmp_path, capsys):
    folder = edited(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"')
    assert run(folder, tmp_path) == 1
    assert "time_unit 1ps" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    text = typical_text()
    match = re.search(r'cell_rise \("table_5x5"\) \{\n\s+index_1[^\n]*\n\s+index_2[^\n]*\n\s+values \( \\\n\s+"(\d)', text)
    folder = edited(tmp_path, match.group(0), match.group(0)[:-1] + "x")
    assert run(folder, tmp_path) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_liberty_fails(tmp_path, capsys):
    folder = tmp_path / "empty"
    folder.mkdir()
    assert run(folder, tmp_path) == 1
    assert "can't be read" in capsys.readouterr().err
