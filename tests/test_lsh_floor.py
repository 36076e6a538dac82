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


def environment(folder, stand_in, corner="tt_025C_1v80", vddl=None):
    vdd, corner_vddl = CORNERS[corner]
    vddl = vddl or corner_vddl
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


def simulated(folder):
    with open(os.path.join(folder, "lsh_floor.log")) as handle:
        return [(int(line.split()[2]), line.split()[-1]) for line in handle if line.startswith("lsh_floor point ")]


def verdicts(folder):
    return [verdict for _, verdict in simulated(folder)]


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


# The old bisection's first midpoint at tt was 0.75 V, inside the window, so
# it closed in on 0.75 V. At ss its first midpoint was 0.69 V and it found
# 0.81 V, so only tt shows the difference.
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("stand_in", ["window_0v75", "window_0v79"])
def test_window_under_a_failing_step_is_no_floor(tmp_path, capsys, corner, stand_in):
    assert figure(*bench(capsys, environment(tmp_path, stand_in, corner))) == 0.81
    assert simulated(tmp_path)[-2:] == [(810, "1"), (800, "0")]
    assert verdicts(tmp_path).count("0") == 1


@pytest.mark.parametrize("stand_in, floor", [("threshold_0v305", 0.31), ("threshold_1v195", 1.20)])
def test_floor_at_either_end_of_the_range(tmp_path, capsys, stand_in, floor):
    assert figure(*bench(capsys, environment(tmp_path, stand_in))) == floor


def test_vddl_off_the_grid_steps_onto_it(tmp_path, capsys):
    assert figure(*bench(capsys, environment(tmp_path, "threshold_0v805", vddl="1.085"))) == 0.81
    assert [mv for mv, _ in simulated(tmp_path)[:3]] == [1085, 1080, 1070]


def test_deck_is_one_run_of_header_and_netlist(tmp_path, capsys):
    figure(*bench(capsys, environment(tmp_path, "threshold_0v805")))
    with open(os.path.join(tmp_path, "lsh_floor.sp")) as handle:
        deck = handle.read()
    assert deck.count('.include "%s"' % case("header")) == 1
    assert deck.count('.include "%s"' % case("threshold_0v805")) == 1
    assert "set num_threads=1" in deck
    assert deck.count(".control") == 1
    assert deck.count("tran 5p") == 2
    assert re.search(r"^repeat 90$", deck, re.MULTILINE)
    assert re.search(r"^Vvpwr\s+vpwr\s+0\s+DC\s+1\.8$", deck, re.MULTILINE)
    assert re.search(r"^Xdut\s+a\s+vddl\s+0\s+0\s+vpwr\s+vpwr\s+x\s+lsh_1$", deck, re.MULTILINE)
    assert re.search(r"^Cload\s+x\s+0\s+10f$", deck, re.MULTILINE)


# ---------------------------------------------------------------- no floor
@pytest.mark.parametrize("stand_in", [
    "threshold_1v205", "threshold_1v50", "rise_only", "fall_only", "starts_high",
    "high_89pct", "low_11pct", "rises_in_5p3ns", "falls_in_5p3ns",
])
def test_fails_at_every_vddl(tmp_path, capsys, stand_in):
    err = refused(*bench(capsys, environment(tmp_path, stand_in)))
    assert "top of the range" in err
    assert verdicts(tmp_path) == ["0"]


@pytest.mark.parametrize("stand_in", ["threshold_0v295", "threshold_0v25"])
def test_switching_down_to_the_bottom_gives_no_floor(tmp_path, capsys, stand_in):
    code, out, err = bench(capsys, environment(tmp_path, stand_in))
    assert "0.30 V" in refused(code, out, err)
    assert out == ""
    assert verdicts(tmp_path) == ["1"] * 91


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


def test_stray_option_is_refused(capsys):
    with pytest.raises(SystemExit):
        lsh_floor.main(["--confirm"], {})
    capsys.readouterr()


# ---------------------------------------------------------------- parser
BENCH = {"vdd": 1.8, "top_mv": 1200}
SWEEP = [(mv, 1) for mv in range(1200, 800, -10)] + [(800, 0)]


def printed(mv, passed):
    return "lsh_floor point %d %g %g 0 %g 0 1.7E-08 %d" % (mv, mv / 1000, mv / 1000, 1.8 * passed, passed)


def output(sweep, done):
    return "\n".join(["Circuit: * lsh_floor   VDDL floor of lsh_1"] + [printed(*step) for step in sweep] + [done])


GOOD = output(SWEEP, "lsh_floor done 41 810 800 0")


def test_parser_reads_a_clean_sweep():
    assert lsh_floor.replay(BENCH, *lsh_floor.parse(GOOD, "")) == 810


def test_parser_rounds_a_floor_off_the_grid_up():
    sweep = [(1085, 1), (1080, 0)]
    bench = dict(BENCH, top_mv=1085)
    assert lsh_floor.replay(bench, *lsh_floor.parse(output(sweep, "lsh_floor done 2 1085 1080 0"), "")) == 1090


@pytest.mark.parametrize("stdout, stderr", [
    # no figure
    (output([(1200, 0)], "lsh_floor done 1 0 1200 0"), ""),
    (output([(mv, 1) for mv in range(1200, 290, -10)], "lsh_floor done 91 300 300 1"), ""),

    # sequence
    ("", ""),
    (GOOD.rsplit("\n", 1)[0], ""),
    (output(SWEEP[:20] + SWEEP[21:], "lsh_floor done 40 810 800 0"), ""),
    (output(SWEEP[:-1], "lsh_floor done 40 810 810 1"), ""),
    (output(SWEEP + [(790, 0)], "lsh_floor done 42 810 790 0"), ""),
    (output(SWEEP + [(790, 1)], "lsh_floor done 41 810 800 0"), ""),
    (GOOD + "\n" + printed(790, 0), ""),
    (output(SWEEP[:20] + [SWEEP[21], SWEEP[20]] + SWEEP[22:], "lsh_floor done 41 810 800 0"), ""),
    (output(SWEEP[:20] + [SWEEP[20]] + SWEEP[20:], "lsh_floor done 42 810 800 0"), ""),

    # closing line
    (output(SWEEP, "lsh_floor done 41 800 800 0"), ""),
    (output(SWEEP, "lsh_floor done 40 810 800 0"), ""),
    (output(SWEEP, "lsh_floor done 41 810 800 1"), ""),
    (output(SWEEP, "lsh_floor done 41 810 800"), ""),
    (GOOD + "\nlsh_floor done 41 810 800 0", ""),

    # numbers
    (GOOD.replace("830 0.83 0.83 0 1.8", "830 0.83 0.83 0 "), ""),
    (GOOD.replace("830 0.83 0.83 0 1.8", "830 0.83 0.83 0 nan"), ""),
    (GOOD.replace("830 0.83 0.83 0 1.8", "830 0.83 0.83 0 1.8.0"), ""),
    (GOOD.replace("830 0.83 0.83 0 1.8 0 1.7E-08 1", "830 0.83 0.83 0 1.61 0 1.7E-08 1"), ""),
    (GOOD.replace("830 0.83 0.83 0 1.8 0 1.7E-08 1", "830 0.83 0.83 0 1.8 0 1.7E-08 0.5"), ""),
    (GOOD.replace("900 0.9 0.9", "900 1.2 0.9"), ""),
    (GOOD.replace("970 0.97 0.97 0 1.8 0 1.7E-08", "970 0.97 0.97 0 1.8 0 9E-09"), ""),

    # ngspice
    (GOOD, "Error: measure  x_rise  find(AT) : out of interval"),
    (GOOD + "\ndoAnalyses: TRAN:  Timestep too small", ""),
])
def test_garbled_output_fails(stdout, stderr):
    with pytest.raises(lsh_floor.BenchError):
        lsh_floor.replay(BENCH, *lsh_floor.parse(stdout, stderr))
