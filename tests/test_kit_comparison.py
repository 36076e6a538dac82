# ---------------------------------------------------------------------------
# test_kit_comparison.py   Liberty reading, interpolation and targets of the kit study
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import re

import pytest

from paddock import char

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

_spec = importlib.util.spec_from_file_location("kit_comparison",
                                               os.path.join(ROOT, "doc", "studies", "kit_comparison.py"))
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)
StudyError = study.StudyError
Gap = study.Gap


# ---------------------------------------------------------------- interpolation
SLEWS = [0.1, 0.3]
LOADS = [0.01, 0.03]
ROWS = [[1.0, 2.0],
        [3.0, 5.0]]


@pytest.mark.parametrize("slew, load, want", [
    (0.1,  0.01,  1.0),
    (0.1,  0.03,  2.0),
    (0.3,  0.01,  3.0),
    (0.3,  0.03,  5.0),
])
def test_grid_points_are_the_table_entries(slew, load, want):
    assert study.bilinear(SLEWS, LOADS, ROWS, slew, load) == want


@pytest.mark.parametrize("slew, load, want", [
    (0.2,  0.02,  2.75),
    (0.15, 0.01,  1.5),
    (0.3,  0.02,  4.0),
    (0.15, 0.025, 0.75 * 0.25 * 1 + 0.75 * 0.75 * 2 + 0.25 * 0.25 * 3 + 0.25 * 0.75 * 5),
])
def test_between_points_is_bilinear(slew, load, want):
    assert study.bilinear(SLEWS, LOADS, ROWS, slew, load) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("slew, load", [
    (0.099, 0.02),
    (0.301, 0.02),
    (0.2,   0.0099),
    (0.2,   0.0301),
])
def test_a_point_outside_the_table_is_refused(slew, load):
    with pytest.raises(StudyError, match="outside the table"):
        study.bilinear(SLEWS, LOADS, ROWS, slew, load)


def test_an_index_that_does_not_rise_is_refused():
    with pytest.raises(StudyError, match="not rising"):
        study.bilinear([0.3, 0.1], LOADS, ROWS, 0.2, 0.02)


# ---------------------------------------------------------------- Liberty reading
LIBERTY = r'''/* made.lib   a two-cell Liberty for the tests */
library ("made_tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template ("grid_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template ("turned_2x2") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("made_iso_1") {
    area : 9.5904;
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.5;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 7.25;
    }
    leakage_power () {
      when : "SLEEP";
      value : 99;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0052;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0045;
    }
    pin ("X") {
      direction : output;
      function : "(A&!SLEEP)";
      timing () {
        related_pin : "A";
        cell_rise ("grid_2x2") {
          values ("0.25, 0.45", \
                  "0.35, 0.55");
        }
        rise_transition ("grid_2x2") {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall ("grid_2x2") {
          values ("0.2, 0.3", "0.4, 0.5");
        }
        fall_transition ("grid_2x2") {
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
      timing () {
        related_pin : "SLEEP";
        cell_rise ("grid_2x2") {
          values ("0.15, 0.25", "0.35, 0.45");
        }
        rise_transition ("grid_2x2") {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall ("grid_2x2") {
          values ("0.05, 0.15", "0.25, 0.35");
        }
        fall_transition ("grid_2x2") {
          values ("0.04, 0.05", "0.06, 0.07");
        }
      }
    }
  }
  cell ("made_and2b_1") {
    area : 11.1888;
    pin ("A_N") {
      direction : input;
      capacitance : 0.00254;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00243;
    }
    pin ("X") {
      direction : output;
      function : "(!A_N&B)";
      timing () {
        related_pin : "B";
        cell_rise ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.2", "0.3, 0.6");
        }
        rise_transition ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall ("turned_2x2") {
          index_1 ("0.005, 0.02");
          index_2 ("0.05, 0.2");
          values ("0.1, 0.3", "0.2, 0.6");
        }
        fall_transition ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A_N";
        cell_rise ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
  }
}
'''

PAIR = study.Pair(study.Cell("made_iso_1", "ours", {"A": "A", "SLEEP": "SLEEP"}),
                  study.Cell("made_inputiso_1", "hd", {"A": "A", "SLEEP": "SLEEP"}),
                  study.Cell("made_and2b_1", "hs", {"A": "B", "SLEEP": "A_N"}),
                  "A&!SLEEP", isolating="SLEEP", data="A")


def library(text=LIBERTY):
    return study.Library(text, "made.lib")


def test_our_cell_is_read_at_its_grid_point():
    found = study.liberty_figures(library(), PAIR.ours, PAIR, study.TYPICAL)
    assert found["area"] == 9.5904
    assert found[("delay", "A", "rise")] == pytest.approx(250.0)
    assert found[("delay", "A", "fall")] == pytest.approx(200.0)
    assert found[("transition", "SLEEP", "fall")] == pytest.approx(40.0)
    assert found[("capacitance", "A")] == pytest.approx(5.2)


def test_our_leakage_takes_the_group_of_exactly_that_state():
    found = study.liberty_figures(library(), PAIR.ours, PAIR, study.TYPICAL)
    assert found[study.leak_key({"SLEEP": 1, "A": 0})] == pytest.approx(500.0)
    assert found[study.leak_key({"SLEEP": 1, "A": 1})] == pytest.approx(7250.0)


def test_a_kit_cell_is_read_through_its_pin_match_and_interpolated():
    found = study.liberty_figures(library(), PAIR.hs, PAIR, study.TYPICAL)
    # B to X, a third of the way along both slew and load
    assert found[("delay", "A", "rise")] == pytest.approx(1e3 * (4 * 0.1 + 2 * 0.2 + 2 * 0.3 + 0.6) / 9)
    assert found[("delay", "A", "fall")] == pytest.approx(1e3 * (4 * 0.1 + 2 * 0.2 + 2 * 0.3 + 0.6) / 9)
    assert found[("delay", "SLEEP", "rise")] == pytest.approx(200.0)
    assert found[("delay", "SLEEP", "fall")] == pytest.approx(300.0)
    assert found[("capacitance", "SLEEP")] == pytest.approx(2.54)
    assert found["function"] == "(!A_N&B)"


def test_a_cell_name_matches_whole():
    with pytest.raises(StudyError, match="holds 0 cells made_and2b"):
        library().cell("made_and2b")


def test_a_pin_match_that_breaks_the_function_fails():
    swapped = study.Cell("made_and2b_1", "hs", {"A": "A_N", "SLEEP": "B"})
    with pytest.raises(StudyError, match="differs"):
        study.liberty_figures(library(), swapped, PAIR, study.TYPICAL)


def test_our_table_without_the_point_fails():
    text = LIBERTY.replace('index_1 ("0.1, 0.3");', 'index_1 ("0.05, 0.3");', 1)
    with pytest.raises(StudyError, match="no grid point"):
        study.liberty_figures(library(text), PAIR.ours, PAIR, study.TYPICAL)


def test_units_and_conditions_are_checked():
    study.check_units(library(), study.TYPICAL)
    with pytest.raises(StudyError, match="not at ss_100C_1v60"):
        study.check_units(library(), study.SLOW)
    with pytest.raises(StudyError, match="slew_upper_threshold_pct_fall"):
        study.check_units(library(LIBERTY.replace("slew_upper_threshold_pct_fall : 80",
                                                  "slew_upper_threshold_pct_fall : 90")), study.TYPICAL)
    with pytest.raises(StudyError, match="capacitive_load_unit"):
        study.check_units(library(LIBERTY.replace("(1, pf)", "(1, ff)")), study.TYPICAL)


@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n  cell (\"made_and2b_1\")", "    }\n  cell (\"made_and2b_1\")", "not closed"),
    ('      capacitance : 0.0052;\n    }', '      capacitance : 0.0052;\n    }\n    }', "followed by pin"),
    ('"0.25, 0.45"', '"0.25"', "values are not 2 x 2"),
    ('"0.35, 0.55"', '"0.35, 0.5x5"', "not a number"),
    ("area : 9.5904;", "area : 9.5904", "where ; was expected"),
    ('"0.15, 0.25"', '"0.15, 0.25', "0.35 in an argument list"),
    ('"0.15, 0.25", "0.35, 0.45"', '"0.15, 0.25", \\ "0.35, 0.45"', "unparsed Liberty text"),
    ('cell_rise ("grid_2x2") {\n          values ("0.15', 'cell_rise ("grid_3x3") {\n          values ("0.15',
     "names no template"),
    ('related_pin : "SLEEP";', 'related_pin : "A";', "2 timing groups from A"),
    ('      value : 7.25;\n', '      value : 7.25;\n    }\n    leakage_power () {\n      when : "A&SLEEP";\n'
                               '      value : 8;\n', "2 leakage values"),
    ('      when : "A&SLEEP";\n      value : 7.25;', '      when : "A&!SLEEP";\n      value : 7.25;',
     "0 leakage values"),
    ("    area : 9.5904;\n", "", "0 area attributes"),
])
def test_a_garbled_liberty_fails(old, new, message):
    assert LIBERTY.count(old) >= 1
    text = LIBERTY.replace(old, new, 1)
    with pytest.raises(StudyError, match=re.escape(message)):
        study.liberty_figures(library(text), PAIR.ours, PAIR, study.TYPICAL)


def test_a_last_cell_that_is_not_closed_fails():
    text = LIBERTY[:LIBERTY.rindex("}")]
    library(text).cell("made_iso_1")
    with pytest.raises(StudyError, match="the end of the text"):
        library(text).cell("made_and2b_1")


def test_text_that_is_no_liberty_fails():
    with pytest.raises(StudyError, match="library group"):
        library("cells (made) { }")
    with pytest.raises(StudyError):
        library("")


# ---------------------------------------------------------------- targets
def test_no_slower_passes_equal_and_fails_one_percent_slower():
    assert study.judge("no slower", [(200.0, 200.0)])[0] == "met"
    assert study.judge("no slower", [(202.0, 200.0)])[0] == "not met"
    assert study.judge("no slower", [(199.9, 200.0)])[0] == "met"


@pytest.mark.parametrize("pairs, worst", [
    ([(202.0, 200.0), (100.0, 200.0)], 0),
    ([(100.0, 200.0), (202.0, 200.0)], 1),
])
def test_no_slower_picks_the_worst_arc_in_either_order(pairs, worst):
    assert study.judge("no slower", pairs) == ("not met", worst)


def test_below_hs_fails_equal_and_passes_just_below():
    assert study.judge("below", [(700.0, 700.0)])[0] == "not met"
    assert study.judge("below", [(math.nextafter(700.0, 0), 700.0)])[0] == "met"


@pytest.mark.parametrize("pairs, worst", [
    ([(700.0, 700.0), (300.0, 700.0)], 0),
    ([(300.0, 700.0), (700.0, 700.0)], 1),
])
def test_below_hs_holds_at_both_data_values_in_either_order(pairs, worst):
    assert study.judge("below", pairs) == ("not met", worst)


def test_within_ten_times_hd_passes_exactly_ten_and_fails_just_past():
    assert study.judge("within", [(2.5, 0.25)])[0] == "met"
    assert study.judge("within", [(math.nextafter(2.5, 3), 0.25)])[0] == "not met"
    assert study.judge("within", [(2.5 * 1.001, 0.25)])[0] == "not met"


@pytest.mark.parametrize("pairs, worst", [
    ([(2.6, 0.25), (1.0, 0.25)], 0),
    ([(1.0, 0.25), (2.6, 0.25)], 1),
])
def test_within_ten_times_hd_picks_the_worst_state_in_either_order(pairs, worst):
    assert study.judge("within", pairs) == ("not met", worst)


def test_a_missing_figure_leaves_the_target_undecided():
    assert study.judge("below", [(300.0, Gap("no netlist"))]) == ("undecided", None)
    assert study.judge("below", [(300.0, 700.0), (300.0, Gap("no netlist"))]) == ("undecided", None)
    assert study.judge("below", [(300.0, Gap("no Liberty at ss", failed=False))]) == ("none", None)
    assert study.judge("below", []) == ("undecided", None)
    assert study.judge("within", [(3.0, 0.0)]) == ("undecided", None)


def test_only_the_isolating_leakage_carries_targets():
    iso, slp = study.PAIRS
    assert [row[3:] for row in study.rows(iso) if row[1][0] == "leakage"] == [("within", "below")] * 2
    assert [row[3:] for row in study.rows(slp) if row[1][0] == "leakage"] == [(None, None)] * 4
    assert all(row[3] == "no slower" for row in study.rows(slp) if row[1][0] == "delay")


# ---------------------------------------------------------------- separate delay run
def test_the_separate_run_passes_within_ten_percent():
    assert study.check_delay(110.0, 100.0, 300.0)
    assert study.check_delay(90.0, 100.0, 300.0)
    assert not study.check_delay(111.0, 100.0, 300.0)
    assert not study.check_delay(200.0, 100.0, 300.0)
    assert not study.check_delay(50.0, 100.0, 30.0)


def test_the_separate_run_fails_a_swapped_edge():
    assert not study.check_delay(104.0, 100.0, 105.0)
    assert not study.check_delay(205.0, 100.0, 205.0)


def test_the_separate_deck_ramps_its_pin_over_the_full_swing():
    deck = study.check_deck("models.lib", "iso0_1.spice", ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
                            study.CHECK)
    ramp = study.SLEW_NS / (char.SLEW_HIGH - char.SLEW_LOW)
    assert "v_a a 0 PWL(0 0 0.5n 0 %gn 1.8)" % (0.5 + ramp) in deck
    assert "v_sleep sleep 0 DC 0" in deck
    assert "c_load x 0 10f" in deck
    assert "val=0.9 rise=1 targ v(x) val=0.9 rise=1" in deck


def test_the_separate_run_output_is_read_or_refused():
    assert study.check_result("kitcheck delay 3.3e-10\n", "") == pytest.approx(3.3e-10)
    with pytest.raises(StudyError, match="ngspice reported"):
        study.check_result("meas delay failed!\nkitcheck delay 3.3e-10\n", "")
    with pytest.raises(StudyError, match="0 delay lines"):
        study.check_result("", "")
    with pytest.raises(StudyError, match="not one readable line"):
        study.check_result("kitcheck delay 3.3e-10x\n", "")


# ---------------------------------------------------------------- kit cells for paddock.char
def test_a_kit_cell_is_planned_in_its_own_pins():
    cell = study.kit_class(PAIR.hs, PAIR)
    assert cell.FUNCTIONS == {"X": "B&!A_N"}
    plan = char.plan(cell, ["A_N", "B", "VGND", "VNB", "VPB", "VPWR", "X"])
    assert [(arc.pin, arc.sense) for arc in plan.arcs] == [("B", "positive_unate"), ("A_N", "negative_unate")]
