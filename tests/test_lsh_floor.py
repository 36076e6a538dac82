# ---------------------------------------------------------------------------
# test_lsh_floor.py   floor bench of lsh_1 on stand-in cells
# ---------------------------------------------------------------------------

import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "lsh_floor")

_spec = importlib.util.spec_from_file_location("lsh_floor", os.path.join(ROOT, "benches", "lsh_floor.py"))
lsh_floor = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lsh_floor)

CORNERS = {
    "tt_025C_1v80": ("1.8", "1.2"),
    "ss_100C_1v60": ("1.6", "1.08"),
}
LIMIT_V = 0.80


# ---------------------------------------------------------------- helpers
def case(name):
    return os.path.join(CASES, name + ".spice")


def environment(folder, stand_in, corner="tt_025C_1v80"):
    vdd, vddl = CORNERS[corner]
    return {
        "SIGNOFF_DIR":     str(folder),
        "SIGNOFF_HEADER":  case("header"),
        "SIGNOFF_NETLIST": case(stand_in),
        "SIGNOFF_CORNER":  corner,
        "SIGNOFF_VDD":     vdd,
        "SIGNOFF_VDDL":    vddl,
    }


def bench(capsys, environ, *argv):
    code = lsh_floor.main(list(argv), environ)
    out, err = capsys.readouterr()
    return code, out, err


def figure(code, out, err):
    assert code == 0, err
    values = [line.split("=")[1] for line in out.splitlines() if line.startswith("vddl_min_v = ")]
    assert len(values) == 1, out
    return float(values[0])


def refused(code, out, err):
    assert code != 0
    assert "vddl_min_v" not in out
    assert err.startswith("lsh_floor: ")
    return err


def verdicts(folder):
    with open(os.path.join(folder, "lsh_floor.log")) as handle:
        return [line.split()[-1] for line in handle if line.startswith("lsh_floor point ")]


# ---------------------------------------------------------------- floors found
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("stand_in, threshold", [("threshold_0v805", 0.805), ("threshold_0v795", 0.795)])
def test_floor_lands_just_above_threshold(tmp_path, capsys, corner, stand_in, threshold):
    value = figure(*bench(capsys, environment(tmp_path, stand_in, corner)))
    assert threshold < value <= threshold + 0.010
    assert (value > LIMIT_V) == (threshold > LIMIT_V)


@pytest.mark.parametrize("stand_in", ["rise_0v755_fall_0v785", "rise_0v785_fall_0v755"])
def test_floor_is_set_by_the_later_edge(tmp_path, capsys, stand_in):
    assert figure(*bench(capsys, environment(tmp_path, stand_in))) == 0.79


@pytest.mark.parametrize("stand_in", ["high_91pct", "low_9pct", "rises_in_4p7ns", "falls_in_4p7ns"])
def test_output_just_inside_rail_and_time_limits(tmp_path, capsys, stand_in):
    assert figure(*bench(capsys, environment(tmp_path, stand_in))) == 0.71


def test_deck_is_one_run_of_header_and_netlist(tmp_path, capsys):
    figure(*bench(capsys, environment(tmp_path, "threshold_0v805")))
    with open(os.path.join(tmp_path, "lsh_floor.sp")) as handle:
        deck = handle.read()
    assert deck.count('.include "%s"' % case("header")) == 1
    assert deck.count('.include "%s"' % case("threshold_0v805")) == 1
    assert "set num_threads=1" in deck
    assert deck.count(".control") == 1
    assert re.search(r"^Vvpwr\s+vpwr\s+0\s+DC\s+1\.8$", deck, re.MULTILINE)
    assert re.search(r"^Xdut\s+a\s+vddl\s+0\s+0\s+vpwr\s+vpwr\s+x\s+lsh_1$", deck, re.MULTILINE)
    assert re.search(r"^Cload\s+x\s+0\s+10f$", deck, re.MULTILINE)


# ---------------------------------------------------------------- no floor
@pytest.mark.parametrize("stand_in", [
    "threshold_1v50", "rise_only", "fall_only", "starts_high",
    "high_89pct", "low_11pct", "rises_in_5p3ns", "falls_in_5p3ns",
])
def test_fails_at_every_vddl(tmp_path, capsys, stand_in):
    err = refused(*bench(capsys, environment(tmp_path, stand_in)))
    assert "top of the range" in err
    assert verdicts(tmp_path) == ["0", "0"]


def test_switching_down_to_the_bottom_gives_no_floor(tmp_path, capsys):
    code, out, err = bench(capsys, environment(tmp_path, "threshold_0v25"))
    assert "0.30 V" in refused(code, out, err)
    assert out == ""


# ---------------------------------------------------------------- broken runs
def test_garbled_netlist_fails(tmp_path, capsys):
    assert "ngspice exited" in refused(*bench(capsys, environment(tmp_path, "garbled")))


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "ngspice cannot be started" in refused(*bench(capsys, environment(tmp_path, "threshold_0v805")))


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"])
def test_missing_variable_fails(tmp_path, capsys, name):
    environ = environment(tmp_path, "threshold_0v805")
    del environ[name]
    assert name in refused(*bench(capsys, environ))


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_VDD",     "1.8V"),
    ("SIGNOFF_VDDL",    "nan"),
    ("SIGNOFF_VDDL",    "0.31"),
    ("SIGNOFF_NETLIST", "no_such.spice"),
    ("SIGNOFF_NETLIST", case("header")),
    ("SIGNOFF_DIR",     "no_such_folder"),
])
def test_garbled_variable_fails(tmp_path, capsys, name, value):
    environ = environment(tmp_path, "threshold_0v805")
    environ[name] = value
    refused(*bench(capsys, environ))


# ---------------------------------------------------------------- parser
BENCH = {"vdd": 1.8, "top_mv": 1200}
SEARCH = [(1200, 1), (300, 0), (750, 0), (970, 1), (860, 1), (800, 0), (830, 1), (810, 1)]


def printed(mv, passed):
    return "lsh_floor point %d %g %g 0 %g 0 1.7E-08 %d" % (mv, mv / 1000, mv / 1000, 1.8 * passed, passed)


GOOD = ["Circuit: * lsh_floor   VDDL floor of lsh_1"] + [printed(*step) for step in SEARCH] + ["lsh_floor done 1 0 800 810"]


def test_parser_reads_a_clean_search():
    assert lsh_floor.replay(BENCH, *lsh_floor.parse("\n".join(GOOD), "")) == 810


@pytest.mark.parametrize("stdout, stderr", [
    ("", ""),
    ("\n".join(GOOD[:-1]), ""),
    ("\n".join(GOOD).replace("830 0.83 0.83 0 1.8", "830 0.83 0.83 0 "), ""),
    ("\n".join(GOOD).replace("830 0.83 0.83 0 1.8", "830 0.83 0.83 0 nan"), ""),
    ("\n".join(GOOD), "Error: measure  x_rise  find(AT) : out of interval"),
    ("\n".join(GOOD + ["doAnalyses: TRAN:  Timestep too small"]), ""),
    ("\n".join(GOOD[:4] + GOOD[5:]), ""),
    ("\n".join(GOOD[:-1] + [printed(820, 1), GOOD[-1]]), ""),
    ("\n".join(GOOD).replace("830 0.83 0.83 0 1.8 0 1.7E-08 1", "830 0.83 0.83 0 1.61 0 1.7E-08 1"), ""),
    ("\n".join(GOOD).replace("750 0.75 0.75", "750 1.2 0.75"), ""),
    ("\n".join(GOOD).replace("970 0.97 0.97 0 1.8 0 1.7E-08", "970 0.97 0.97 0 1.8 0 9E-09"), ""),
    ("\n".join(GOOD[:-1] + ["lsh_floor done 1 0 800 820"]), ""),
])
def test_garbled_output_fails(stdout, stderr):
    with pytest.raises(lsh_floor.BenchError):
        lsh_floor.replay(BENCH, *lsh_floor.parse(stdout, stderr))


# ---------------------------------------------------------------- confirmation
def test_confirm_passes_on_the_floor_found(tmp_path, capsys):
    code, out, err = bench(capsys, environment(tmp_path, "threshold_0v805"), "--confirm")
    assert figure(code, out, err) == 0.81
    assert "confirm at 0.83 V: switches both ways" in out
    assert "confirm at 0.79 V: does not switch both ways" in out
    assert out.count(": pass") == 2


@pytest.mark.parametrize("given, failing", [("0.85", "0.83 V"), ("0.78", "0.80 V")])
def test_confirm_catches_a_wrong_floor(tmp_path, capsys, given, failing):
    code, out, err = bench(capsys, environment(tmp_path, "threshold_0v805"), "--confirm", given)
    assert failing in refused(code, out, err)
    assert out.count(": FAIL") == 1


def test_confirm_refuses_a_garbled_floor(tmp_path, capsys):
    refused(*bench(capsys, environment(tmp_path, "threshold_0v805"), "--confirm", "0.8V"))
