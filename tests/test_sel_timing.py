# ---------------------------------------------------------------------------
# test_sel_timing.py   timing requirements from the Liberty
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil

import pytest

from paddock.libread import LibertyError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VIEWS = os.path.join(ROOT, "views", "lib")

_spec = importlib.util.spec_from_file_location("sel_timing", os.path.join(ROOT, "doc", "studies", "sel_timing.py"))
sel_timing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sel_timing)


def terms(rise, fall, sel_fall=1.7, sleep=0.5):
    return {"slpgen_1": sleep, "lsh_1 Ko rise": rise, "lsh_1 Ko fall": fall, "lsh_1 SEL fall": sel_fall}


# ---------------------------------------------------------------- picks
def test_worst_in_both_orders():
    assert sel_timing.worst({"a": 1.0, "b": 2.0}, max) == ("b", 2.0)
    assert sel_timing.worst({"b": 2.0, "a": 1.0}, max) == ("b", 2.0)
    assert sel_timing.worst({"a": 1.0, "b": 2.0}, min) == ("a", 1.0)
    assert sel_timing.worst({"b": 2.0, "a": 1.0}, min) == ("a", 1.0)


def test_no_corner_fails():
    with pytest.raises(LibertyError, match="no corner"):
        sel_timing.worst({}, max)


def test_skews_of_both_directions():
    # Pipeline 0 falls in 1.6 against pipeline 1's rise of 0.3, and
    # pipeline 1 in 1.8 against 0.2, so the skews are 1.3 and 1.6.
    for rise, fall in (([0.2, 0.3], [1.6, 1.8]), ([0.3, 0.2], [1.8, 1.6])):
        found = sel_timing.requirements(terms(rise, fall))
        assert found["least lead"] == pytest.approx(1.6)
        assert found["most lead"] == pytest.approx(1.3)


def test_rst_takes_the_slowest_fall():
    assert sel_timing.requirements(terms([0.2, 0.2], [1.6, 1.8], sel_fall=1.7))["rst after fall"] == 1.8
    assert sel_timing.requirements(terms([0.2, 0.2], [1.8, 1.6], sel_fall=1.9))["rst after fall"] == 1.9


def test_sel_margin_takes_the_faster_ko_rise():
    # 0.5 + 0.2 - 1.7, whichever pipeline has the faster rise
    assert sel_timing.requirements(terms([0.2, 0.3], [1.6, 1.6]))["sel margin"] == pytest.approx(-1.0)
    assert sel_timing.requirements(terms([0.3, 0.2], [1.6, 1.6]))["sel margin"] == pytest.approx(-1.0)


# ---------------------------------------------------------------- runs
def test_views_give_the_bounds(capsys):
    assert sel_timing.main([]) == 0
    out = capsys.readouterr().out
    bounds = re.findall(r"^all corners: .* (at least|at most) ([0-9.]+) ns .*\((\w+)\)$", out, re.M)
    assert [(kind, corner) for kind, _, corner in bounds] == [
        ("at least", "ss_100C_1v60"), ("at least", "ss_100C_1v60"), ("at most", "ff_n40C_1v95")]
    assert all(0 < float(value) < 5 for _, value, _ in bounds)


def test_missing_liberty_fails(tmp_path, capsys):
    assert sel_timing.main(["--views", str(tmp_path)]) == 1
    assert "can't be read" in capsys.readouterr().err


def test_liberty_without_lsh_1_fails(tmp_path, capsys):
    for name in os.listdir(VIEWS):
        shutil.copy(os.path.join(VIEWS, name), tmp_path / name)
    path = tmp_path / "paddock_tt_025C_1v80.lib"
    text = path.read_text()
    assert 'cell ("lsh_1")' in text
    path.write_text(text.replace('cell ("lsh_1")', 'cell ("lsh_9")'))
    assert sel_timing.main(["--views", str(tmp_path)]) == 1
    assert "no Liberty given holds cell lsh_1" in capsys.readouterr().err


def test_missing_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert sel_timing.main([]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
