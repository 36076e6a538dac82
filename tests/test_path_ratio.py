# ---------------------------------------------------------------------------
# test_path_ratio.py   controller delays over their Liberty path sums
# ---------------------------------------------------------------------------

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "path_ratio")
TYPICAL = os.path.join(ROOT, "views", "lib", "paddock_tt_025C_1v80.lib")
GATES = os.path.join(CASES, "gates.lib")
SLOW_GATES = os.path.join(CASES, "slow_gates.lib")
NETLIST = os.path.join(CASES, "cells.spice")

_spec = importlib.util.spec_from_file_location("path_ratio", os.path.join(ROOT, "benches", "path_ratio.py"))
path_ratio = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(path_ratio)


def wiring():
    with open(NETLIST) as handle:
        return handle.read()


def sleep_log(slp0=(0.5, 0.55), slp1=(0.5, 0.55), slew=0.03):
    return ("slp0_rise_ns = %g\nslp1_rise_ns = %g\nslp0_fall_ns = %g\nslp1_fall_ns = %g\n"
            "slew_rise_ns = %g\nslew_fall_ns = %g\n" % (slp0[0], slp1[0], slp0[1], slp1[1], slew, slew))


def sleep_ratios(text, libs=(TYPICAL,)):
    libraries = path_ratio.read(list(libs))
    measured = path_ratio.figures(text, path_ratio.wanted("sleep_fanout"))
    return path_ratio.ratios(libraries, wiring(), "sleep_fanout", measured)


# ---------------------------------------------------------------- wiring
def test_wire_takes_every_piece_and_no_other_net():
    # ko[0] has 1 fF to VGND and 4 fF between two of its own pieces, which
    # loads nothing. ko_l[0]'s 9 fF is another net.
    assert path_ratio.wire_pf(wiring(), "ko[0]") == pytest.approx(0.001, abs=1e-9)
    assert path_ratio.wire_pf(wiring(), "slp[0]") == pytest.approx(0.005, abs=1e-9)


def test_net_without_capacitance_fails():
    with pytest.raises(path_ratio.RatioError, match="no capacitance on net sel"):
        path_ratio.wire_pf(wiring(), "sel[0]")


def test_garbled_capacitor_fails():
    with pytest.raises(path_ratio.RatioError, match="no value"):
        path_ratio.wire_pf("C1 slp[0] VGND five\n", "slp[0]")


# ---------------------------------------------------------------- hand sum
def test_sleep_sum_matches_hand_interpolation():
    # slpgen_1 A to X in the tt Liberty, slew 0.03 ns, load 0.050 pF + 5 fF of wire + two iso0_1 SLEEP
    # pins of 2.43932 fF, 0.0598786 pF in all.
    # Slew weight (0.03 - 0.01) / 0.03 = 2/3, load weight (0.0598786 - 0.025) / 0.035 = 0.996533.
    # cell_rise rows 0.01 and 0.04 ns at that load: 0.517941 and 0.526754, so 0.523816 ns.
    # cell_fall rows: 0.571201 and 0.578126, so 0.575818 ns.
    sums, _ = sleep_ratios(sleep_log())
    assert sums["slp0_rise_sum_ns"] == pytest.approx(0.523816, abs=0.001)
    assert sums["slp0_fall_sum_ns"] == pytest.approx(0.575818, abs=0.001)


# ---------------------------------------------------------------- worst ratio
@pytest.mark.parametrize("slp0, slp1", [((0.6, 0.55), (0.5, 0.55)), ((0.5, 0.55), (0.6, 0.55))])
def test_greatest_ratio_is_picked_in_both_orders(slp0, slp1):
    sums, worst = sleep_ratios(sleep_log(slp0, slp1))
    slowest = "slp0" if slp0[0] > slp1[0] else "slp1"
    assert worst == pytest.approx(0.6 / sums["%s_rise_sum_ns" % slowest])


@pytest.mark.parametrize("fall0, fall1", [(0.9, 0.55), (0.55, 0.9)])
def test_a_falling_edge_can_be_the_worst(fall0, fall1):
    sums, worst = sleep_ratios(sleep_log((0.5, fall0), (0.5, fall1)))
    slowest = "slp0" if fall0 > fall1 else "slp1"
    assert worst == pytest.approx(0.9 / sums["%s_fall_sum_ns" % slowest])


def test_ko_path_takes_both_or2_stages():
    # every gate of slow_gates.lib is 0.2 ns slower on both edges, with the same slews and pins
    log = ("ko0_rise_ns = 0.6\nko0_fall_ns = 2.4\nko1_rise_ns = 0.6\nko1_fall_ns = 2.4\n"
           "slew_rise_ns = 0.03\nslew_fall_ns = 0.03\n")
    measured = path_ratio.figures(log, path_ratio.wanted("ko_path"))
    fast, _ = path_ratio.ratios(path_ratio.read([TYPICAL, GATES]), wiring(), "ko_path", measured)
    slow, _ = path_ratio.ratios(path_ratio.read([TYPICAL, SLOW_GATES]), wiring(), "ko_path", measured)
    for name in fast:
        assert slow[name] - fast[name] == pytest.approx(0.4, abs=1e-6)


# ---------------------------------------------------------------- bad input
def test_missing_figure_fails():
    text = sleep_log().replace("slp1_fall_ns = 0.55\n", "")
    with pytest.raises(path_ratio.RatioError, match="printed no slp1_fall_ns"):
        path_ratio.figures(text, path_ratio.wanted("sleep_fanout"))


def test_garbled_figure_fails():
    text = sleep_log().replace("slp1_fall_ns = 0.55", "slp1_fall_ns = O.55")
    with pytest.raises(path_ratio.RatioError, match="printed no slp1_fall_ns"):
        path_ratio.figures(text, path_ratio.wanted("sleep_fanout"))


def test_failed_measure_fails():
    text = sleep_log().replace("slp1_fall_ns = 0.55", "slp1_fall_ns = failed")
    with pytest.raises(path_ratio.RatioError, match="measure slp1_fall_ns failed"):
        path_ratio.figures(text, path_ratio.wanted("sleep_fanout"))


def test_negative_delay_fails():
    text = sleep_log().replace("slp1_fall_ns = 0.55", "slp1_fall_ns = -0.55")
    with pytest.raises(path_ratio.RatioError, match="not a positive time"):
        path_ratio.figures(text, path_ratio.wanted("sleep_fanout"))


def test_two_values_under_one_name_fail():
    text = sleep_log() + "slp0_rise_ns = 0.7\n"
    with pytest.raises(path_ratio.RatioError, match="printed twice"):
        path_ratio.figures(text, path_ratio.wanted("sleep_fanout"))


def test_command_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert path_ratio.main(["sleep_fanout", "--lib", TYPICAL]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_fails_on_missing_liberty(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(sleep_log())
    code = path_ratio.main(["sleep_fanout", "--log", str(log), "--netlist", NETLIST,
                            "--lib", str(tmp_path / "nothing.lib")])
    assert code == 1
    assert "can't be read" in capsys.readouterr().err


def test_command_prints_sums_and_ratio(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(sleep_log((0.49, 0.54), (0.49, 0.54)))
    assert path_ratio.main(["sleep_fanout", "--log", str(log), "--netlist", NETLIST, "--lib", TYPICAL]) == 0
    out = capsys.readouterr().out
    assert "slp0_rise_sum_ns = 0.5238" in out
    ratio = float(out.split("sleep_fanout_ratio = ")[1])
    assert ratio == pytest.approx(0.54 / 0.575818, abs=1e-4)
