# ---------------------------------------------------------------------------
# test_kit_comparison.py   Liberty reading, interpolation and targets of the kit study
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import tomllib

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
  voltage_unit : "1V";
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
  power_lut_template ("grid_2x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  power_lut_template ("turned_power") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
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
      internal_power () {
        related_pin : "A";
        rise_power ("grid_2x2") {
          values ("0.0125, 0.02", "0.03, 0.04");
        }
        fall_power ("grid_2x2") {
          values ("0.0225, 0.03", "0.04, 0.05");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("grid_2x2") {
          values ("0.009, 0.02", "0.03, 0.04");
        }
        fall_power ("grid_2x2") {
          values ("-0.001, 0.03", "0.04, 0.05");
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
      internal_power () {
        related_pin : "B";
        rise_power ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.01, 0.02", "0.03, 0.06");
        }
        fall_power ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("-0.006, -0.006", "-0.006, -0.006");
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power ("turned_power") {
          index_1 ("0.005, 0.02");
          index_2 ("0.05, 0.2");
          values ("0.025, 0.025", "0.025, 0.025");
        }
        fall_power ("grid_2x2") {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.02");
          values ("0.004, 0.004", "0.004, 0.004");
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
    ('related_pin : "SLEEP";', 'related_pin : "A";', "2 arcs from A to X"),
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
    iso, slp = study.PAIRS[:2]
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


# ---------------------------------------------------------------- th22s_1 and lsh_1 pairs
def pair_named(ours, hd):
    found = [pair for pair in study.PAIRS if pair.ours.name == ours and pair.hd.short == hd]
    assert len(found) == 1
    return found[0]


AND3B = pair_named("th22s_1", "and3b_1")
MAJ3 = pair_named("th22s_1", "maj3_1")
LSBUF = pair_named("lsh_1", "lpflow_lsbuf_lh_isowell_tap_1")


def test_and3b_takes_sleep_on_its_inverted_input():
    cell = AND3B.hd
    study.function_check("(!A_N&B&C)", AND3B.function, cell.pins, "and3b_1", cell.tied, cell.held)
    with pytest.raises(StudyError, match="differs"):
        study.function_check("(!A_N&B&C)", AND3B.function, {"A": "A_N", "B": "C", "SLEEP": "B"}, "and3b_1")


def test_maj3_matches_only_with_c_and_sleep_held_low():
    cell = MAJ3.hd
    study.function_check("(A&B) | (A&C) | (B&C)", MAJ3.function, cell.pins, "maj3_1", cell.tied, cell.held)
    with pytest.raises(StudyError, match="differs"):
        study.function_check("(A&B) | (A&C) | (B&C)", MAJ3.function, cell.pins, "maj3_1", {"C": 1}, cell.held)
    with pytest.raises(StudyError, match="differs"):
        study.function_check("(A&B) | (A&C) | (B&C)", MAJ3.function, cell.pins, "maj3_1", cell.tied,
                             {"SLEEP": 1})


def test_th22s_isolating_leakage_covers_every_data_state():
    states = AND3B.leakage_states()
    assert len(states) == 4
    assert all(state["SLEEP"] == 1 for state in states)
    assert sorted((state["A"], state["B"]) for state in states) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [row[3:] for row in study.rows(AND3B) if row[1][0] == "leakage"] == [("within", "below")] * 4
    assert [row[3:] for row in study.rows(LSBUF) if row[1][0] == "leakage"] == [(None, None)] * 2


def test_maj3_is_planned_with_c_held_as_a_supply():
    cell = study.kit_class(MAJ3.hd, MAJ3)
    assert cell.PINS == {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}
    plan = char.plan(cell, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"])
    assert [(arc.pin, arc.states) for arc in plan.arcs] == [("A", [{"B": 1}]), ("B", [{"A": 1}])]
    assert "C" in plan.supplies
    corner = study.kit_corner(char.Corner("tt_025C_1v80", "tt", 1.8, 25.0), MAJ3.hd)
    assert corner.supply("C") == 0.0
    with pytest.raises(char.CharError, match="no parameter c"):
        char.Corner("tt_025C_1v80", "tt", 1.8, 25.0).supply("C")


def test_a_pin_tied_high_is_held_at_the_corner_supply():
    cell = study.Cell("made_maj3_1", "hd", {"A": "A", "B": "B"}, tied={"C": 1}, held={"SLEEP": 0},
                      function="(A&B)|(A&C)|(B&C)")
    corner = study.kit_corner(char.Corner("ss_100C_1v60", "ss", 1.6, 100.0), cell)
    assert corner.supply("C") == 1.6
    assert study.kit_class(cell, MAJ3).FUNCTIONS == {"X": "(A&B)|(A&1)|(B&1)"}


def test_the_level_shifter_input_is_driven_from_vddl():
    cell = study.kit_class(LSBUF.hd, LSBUF)
    plan = char.plan(cell, ["A", "LOWLVPWR", "VGND", "VPB", "VPWR", "X"])
    corner = study.kit_corner(char.Corner("tt_025C_1v80", "tt", 1.8, 25.0, {"vddl": 1.2}))
    assert corner.supply("LOWLVPWR") == 1.2
    assert plan.level("A", corner) == 1.2
    assert plan.supplies == ["LOWLVPWR", "VGND", "VPB", "VPWR"]
    bare = study.kit_corner(char.Corner("tt_025C_1v80", "tt", 1.8, 25.0))
    with pytest.raises(char.CharError, match="no parameter lowlvpwr"):
        plan.level("A", bare)


def test_kit_leakage_is_taken_in_our_pins():
    result = {"leakage": [{"state": {"A": a, "B": b}, "watts": (1 + a + 2 * b) * 1e-12}
                          for a in (0, 1) for b in (0, 1)]}
    found = study.run_leakage(result, MAJ3.hd)
    assert found == {study.leak_key({"A": a, "B": b}): pytest.approx(1 + a + 2 * b) for a in (0, 1) for b in (0, 1)}


def test_kit_leakage_in_other_pins_fails():
    result = {"leakage": [{"state": {"A": 0, "B": 0, "C": 0}, "watts": 1e-12}]}
    with pytest.raises(StudyError, match="leakage in pins A, B, C, not A, B"):
        study.run_leakage(result, MAJ3.hd)


def char_result():
    grid = [[0.001 * (10 * i + j) for j in range(len(char.LOADS_PF))] for i in range(len(char.SLEWS_NS))]
    arc = {"pin": "A", "cell_rise": grid, "cell_fall": [[2 * value for value in row] for row in grid],
           "rise_transition": [[3 * value for value in row] for row in grid],
           "fall_transition": [[4 * value for value in row] for row in grid],
           "rise_power": [[5 * value for value in row] for row in grid],
           "fall_power": [[-6 * value for value in row] for row in grid]}
    return {"arcs": [arc], "capacitance": {"A": {"rise": 0.006, "fall": 0.0055}}}


def test_the_level_shifter_timing_is_taken_at_the_study_point():
    found = study.run_timing(char_result(), LSBUF.hd)
    point = 0.001 * (10 * char.SLEWS_NS.index(0.1) + char.LOADS_PF.index(0.01)) * 1e3
    assert found[("delay", "A", "rise")] == pytest.approx(point)
    assert found[("delay", "A", "fall")] == pytest.approx(2 * point)
    assert found[("transition", "A", "rise")] == pytest.approx(3 * point)
    assert found[("transition", "A", "fall")] == pytest.approx(4 * point)
    assert found[("energy", "A", "rise")] == pytest.approx(5 * point)
    assert found[("energy", "A", "fall")] == pytest.approx(-6 * point)
    assert found[("capacitance", "A")] == pytest.approx(6.0)
    assert sorted(found) == sorted(study.timing_keys(LSBUF.hd))


@pytest.mark.parametrize("garble, message", [
    (lambda result: result["arcs"].clear(), "0 arcs"),
    (lambda result: result["arcs"].append(dict(result["arcs"][0])), "2 arcs"),
    (lambda result: result["arcs"][0].pop("fall_transition"), "no fall_transition"),
    (lambda result: result["capacitance"].clear(), "no capacitance"),
    (lambda result: result["arcs"][0].pop("fall_power"), "no fall_power"),
])
def test_a_garbled_level_shifter_run_fails(garble, message):
    result = char_result()
    garble(result)
    with pytest.raises(StudyError, match=message):
        study.run_timing(result, LSBUF.hd)


def made_figures(pair, ours_values, hd_values):
    """Figures at both corners where every delay and leakage takes the given values."""
    figures = {}
    for corner in study.CORNERS:
        for cell, values in ((pair.ours, ours_values), (pair.hd, hd_values), (pair.hs, hd_values)):
            if cell is None:
                continue
            found = study.Figures()
            for _, key, _, _, _ in study.rows(pair):
                found[key] = values.get(key, 100.0)
            if cell is not pair.ours:
                for pin in cell.held:
                    for edge in ("rise", "fall"):
                        found[("delay", pin, edge)] = Gap("no pin", False)
            figures[(corner, cell.key)] = found
    return figures


def delay_target(pair, ours, hd):
    found = study.targets(made_figures(pair, ours, hd), [pair])
    return [item for item in found if "no slower" in item[0] and item[1] == study.TYPICAL][0]


def test_an_arc_that_maj3_lacks_carries_no_target():
    label, _, result, worst = delay_target(MAJ3, {("delay", "SLEEP", "rise"): 900.0}, {})
    assert label == "th22s_1, every arc no slower than hd maj3_1"
    assert result == "met"
    assert delay_target(MAJ3, {("delay", "B", "fall"): 101.0}, {})[2:] == ("not met", "B to X fall, 1.01 times")


def test_a_sleep_arc_of_and3b_carries_its_target():
    assert delay_target(AND3B, {("delay", "SLEEP", "fall"): 101.0}, {})[2:] == ("not met",
                                                                              "SLEEP to X fall, 1.01 times")
    assert delay_target(AND3B, {}, {})[2] == "met"


@pytest.mark.parametrize("ours, worst", [
    ({("delay", "A", "rise"): 130.0, ("delay", "B", "rise"): 120.0}, "A to X rise, 1.30 times"),
    ({("delay", "A", "rise"): 120.0, ("delay", "B", "rise"): 130.0}, "B to X rise, 1.30 times"),
])
def test_the_slowest_th22s_arc_is_named_in_either_order(ours, worst):
    assert delay_target(AND3B, ours, {})[2:] == ("not met", worst)


def test_a_failed_maj3_figure_leaves_its_target_undecided():
    figures = made_figures(MAJ3, {}, {})
    figures[(study.TYPICAL, MAJ3.hd.name)][("delay", "A", "rise")] = Gap("no Liberty")
    found = [item for item in study.targets(figures, [MAJ3]) if item[1] == study.TYPICAL]
    assert found[0][2] == "undecided"


def leakage_target(pair, ours, hd):
    found = study.targets(made_figures(pair, ours, hd), [pair])
    return [item for item in found if "within" in item[0] and item[1] == study.TYPICAL][0]


def test_th22s_slept_leakage_within_ten_times_and_just_past():
    states = AND3B.leakage_states()
    hd = {study.leak_key(state): 1.0 for state in states}
    ours = {study.leak_key(state): 10.0 for state in states}
    label, _, result, _ = leakage_target(AND3B, ours, hd)
    assert label == "th22s_1, isolating leakage within 10 times hd and3b_1 at every state of A and B"
    assert result == "met"
    ours[study.leak_key(states[2])] = 10.01
    assert leakage_target(AND3B, ours, hd)[2:] == ("not met", "SLEEP = 1 and A = 1 and B = 0, 10 times")


@pytest.mark.parametrize("first, last, worst", [
    (50.0, 20.0, "SLEEP = 1 and A = 0 and B = 0, 50 times"),
    (20.0, 50.0, "SLEEP = 1 and A = 1 and B = 1, 50 times"),
])
def test_the_leakiest_slept_state_is_named_in_either_order(first, last, worst):
    states = MAJ3.leakage_states()
    hd = {study.leak_key(state): 1.0 for state in states}
    ours = {study.leak_key(state): 5.0 for state in states}
    ours[study.leak_key(states[0])], ours[study.leak_key(states[-1])] = first, last
    assert leakage_target(MAJ3, ours, hd)[2:] == ("not met", worst)


def test_no_hs_target_is_listed_without_an_hs_cell():
    found = study.targets(made_figures(LSBUF, {}, {}), [LSBUF])
    assert not [item for item in found if "hs" in item[0].split(", ", 1)[1].split()]
    assert [item[0] for item in found if item[1] == study.TYPICAL] == [
        "lsh_1, every arc no slower than hd lpflow_lsbuf_lh_isowell_tap_1"]


def test_th22s_has_an_hs_counterpart_of_each_hd_cell():
    assert AND3B.hs.name == "sky130_fd_sc_hs__and3b_1" and AND3B.hs.pins == AND3B.hd.pins
    assert MAJ3.hs.name == "sky130_fd_sc_hs__maj3_1" and MAJ3.hs.tied == {"C": 0}
    found = [item[0] for item in study.targets(made_figures(MAJ3, {}, {}), [MAJ3]) if item[1] == study.SLOW]
    assert "th22s_1, isolating leakage below hs at every state of A and B" in found


def test_the_th22s_deck_holds_b_high_and_sleep_low():
    check = [item for item in study.CHECKS if item["cell"] == "th22s_1"][0]
    deck = study.check_deck("models.lib", "th22s_1.spice", ["A", "B", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
                            check)
    assert "v_b b 0 DC 1.8" in deck
    assert "v_sleep sleep 0 DC 0" in deck
    assert "val=0.9 rise=1 targ v(x) val=0.9 rise=1" in deck
    with pytest.raises(StudyError, match="port C of th22s_1 has no level"):
        study.check_deck("models.lib", "th22s_1.spice", ["A", "B", "C", "VGND", "VPWR", "X"], check)


# ---------------------------------------------------------------- switching energy
HALF_TT = 0.5 * 10 * 1.8 * 1.8
SLEEP_RISE = '''      internal_power () {
        related_pin : "SLEEP";
        rise_power ("grid_2x2") {
          values ("0.009, 0.02", "0.03, 0.04");
        }
'''
A_FALL = '''        fall_power ("grid_2x2") {
          values ("0.0225, 0.03", "0.04, 0.05");
        }
'''
POWER_GRID = ('power_lut_template ("grid_2x2") {\n    variable_1 : input_transition_time;\n'
              '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.1, 0.3");')


def test_our_energy_is_read_at_its_grid_point_with_half_the_load_moved():
    found = study.liberty_figures(library(), PAIR.ours, PAIR, study.TYPICAL)
    assert found[("energy", "A", "rise")] == pytest.approx(12.5 + HALF_TT)
    assert found[("energy", "A", "fall")] == pytest.approx(22.5 - HALF_TT)
    assert found[("energy", "SLEEP", "rise")] == pytest.approx(9.0 + HALF_TT)
    assert found[("energy", "SLEEP", "fall")] == pytest.approx(-1.0 - HALF_TT)


def test_kit_energy_is_interpolated_as_it_stands():
    found = study.liberty_figures(library(), PAIR.hs, PAIR, study.TYPICAL)
    assert found[("energy", "A", "rise")] == pytest.approx(1e3 * (4 * 0.01 + 2 * 0.02 + 2 * 0.03 + 0.06) / 9)
    assert found[("energy", "A", "fall")] == pytest.approx(-6.0)
    assert found[("energy", "SLEEP", "rise")] == pytest.approx(25.0)
    assert found[("energy", "SLEEP", "fall")] == pytest.approx(4.0)


def test_half_the_load_moves_each_edge_its_own_way():
    assert study.half_load(10.0, "rise", 1.6) == pytest.approx(10.0 + 12.8)
    assert study.half_load(10.0, "fall", 1.6) == pytest.approx(10.0 - 12.8)


@pytest.mark.parametrize("old, new, message", [
    (SLEEP_RISE, '      internal_power () {\n        related_pin : "SLEEP";\n', "SLEEP to X has no rise_power table"),
    (A_FALL, "", "A to X has no fall_power table"),
    ('related_pin : "SLEEP";\n        rise_power', 'related_pin : "B";\n        rise_power',
     "0 internal_power groups from SLEEP"),
    ('related_pin : "SLEEP";\n        rise_power', 'related_pin : "A";\n        rise_power',
     "2 internal_power groups from A"),
    ('"0.0125, 0.02"', '"0.0125, 0.0x2"', "not a number"),
    ('"0.0125, 0.02"', '"0.0125"', "values are not 2 x 2"),
    ('rise_power ("grid_2x2") {\n          values ("0.0125', 'rise_power ("grid_3x3") {\n          values ("0.0125',
     "A to X rise_power names no template of its library"),
    (POWER_GRID, POWER_GRID + '\n    index_2 ("0.01, 0.03");\n  }\n  power_lut_template ("grid_2x2") {',
     "names 2 templates grid_2x2, not one"),
    (POWER_GRID, POWER_GRID.replace("total_output_net_capacitance", "output_net_transition"), "has variables"),
    (POWER_GRID, POWER_GRID.replace('"0.1, 0.3"', '"0.05, 0.3"'), "rise_power has no grid point"),
])
def test_a_missing_or_garbled_energy_table_fails(old, new, message):
    assert LIBERTY.count(old) >= 1
    text = LIBERTY.replace(old, new, 1)
    with pytest.raises(StudyError, match=re.escape(message)):
        study.liberty_figures(library(text), PAIR.ours, PAIR, study.TYPICAL)


@pytest.mark.parametrize("old, new, message", [
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "voltage_unit 1mV, not 1V"),
    ('  voltage_unit : "1V";\n', "", "0 voltage_unit attributes"),
    ('voltage_unit : "1V";', 'voltage_unit : "1V";\n  internal_power_unit : "1fJ";', "internal_power_unit 1fJ"),
])
def test_an_energy_unit_that_is_not_pj_fails(old, new, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        study.check_units(library(LIBERTY.replace(old, new, 1)), study.TYPICAL)


def test_an_energy_unit_named_as_pj_passes():
    study.check_units(library(LIBERTY.replace('voltage_unit : "1V";',
                                              'voltage_unit : "1V";\n  internal_power_unit : "1pJ";', 1)),
                      study.TYPICAL)


def test_the_energy_check_passes_within_ten_percent_and_fails_past_it():
    assert study.check_delay(28.7 * 1.099, 28.7, 6.3)
    assert study.check_delay(28.7 * 0.901, 28.7, 6.3)
    assert not study.check_delay(28.7 * 1.11, 28.7, 6.3)
    assert not study.check_delay(28.7 * 2, 28.7, 6.3)
    assert not study.check_delay(28.7 / 2, 28.7, 6.3)


@pytest.mark.parametrize("edge, other", [(28.7, 26.0), (26.0, 28.7)])
def test_the_energy_check_fails_a_swapped_edge_in_either_order(edge, other):
    assert study.check_delay(edge, edge, other)
    assert not study.check_delay(other, edge, other)


def test_the_energy_deck_takes_half_the_load_off_each_edge():
    rise = "\n".join(study.energy_lines(1.8, 0.5, 4.1667, "rise"))
    fall = "\n".join(study.energy_lines(1.8, 0.5, 4.1667, "fall"))
    assert "integ i(v_vpwr) from=0.5n to=4.1667n" in rise
    assert "let energy = -1.8 * q_supply + 1.8 * i_rest * 3.6667e-9 - 1.62e-14" in rise
    assert "+ 1.62e-14" in fall


def test_the_energy_deck_is_written_only_for_an_energy_check():
    ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert "kitcheck energy" not in study.check_deck("models.lib", "iso0_1.spice", ports, study.CHECK)
    energy = [check for check in study.CHECKS if check["kind"] == "energy"]
    assert [check["cell"] for check in energy] == ["iso0_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1"]
    for check in energy:
        assert "kitcheck energy" in study.check_deck("models.lib", "cell.spice", ports, check)


def test_the_energy_line_is_read_or_refused():
    out = "kitcheck delay 3.3e-10\nkitcheck energy 2.87e-14\n"
    assert study.check_result(out, "") == pytest.approx(3.3e-10)
    assert study.check_result(out, "", "energy") == pytest.approx(2.87e-14)
    with pytest.raises(StudyError, match="0 energy lines"):
        study.check_result("kitcheck delay 3.3e-10\n", "", "energy")
    with pytest.raises(StudyError, match="not one readable line"):
        study.check_result("kitcheck energy 2.8x7e-14\n", "", "energy")


def test_an_energy_figure_carries_no_target():
    energy = [(rule, hs_rule) for _, key, _, rule, hs_rule in study.rows(PAIR) if key[0] == "energy"]
    assert energy == [(None, None)] * 4


# ---------------------------------------------------------------- leakage, area and Liberty checks
LEAK = [check for check in study.CHECKS if check["kind"] == "leakage"][0]


def test_the_leakage_deck_counts_every_source_at_an_operating_point():
    ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    deck = study.check_deck("models.lib", "iso0_1.spice", ports, LEAK)
    assert "v_a a 0 DC 1.8" in deck and "v_sleep sleep 0 DC 1.8" in deck
    assert "\nop\n" in deck and "tran" not in deck
    assert ".option gmin=1e-15" in deck
    assert ("let leakage = (-1.8 * i(v_a)) + (-1.8 * i(v_sleep)) + (-1.8 * i(v_vpb)) + (-1.8 * i(v_vpwr))"
            in deck)
    with pytest.raises(StudyError, match="port LOWLVPWR of iso0_1 has no level"):
        study.check_deck("models.lib", "iso0_1.spice", ports + ["LOWLVPWR"], LEAK)


def test_the_leakage_line_is_read_or_refused():
    assert study.check_result("kitcheck leakage 1.9e-09\n", "", "leakage") == pytest.approx(1.9e-9)
    with pytest.raises(StudyError, match="0 leakage lines"):
        study.check_result("kitcheck delay 1.9e-09\n", "", "leakage")
    with pytest.raises(StudyError, match="ngspice reported"):
        study.check_result("singular matrix\nkitcheck leakage 1.9e-09\n", "", "leakage")


def leakage_figures(value):
    figures = {(study.TYPICAL, "iso0_1"): study.Figures()}
    figures[(study.TYPICAL, "iso0_1")][study.leak_key({"A": 1, "SLEEP": 1})] = value
    return figures


@pytest.mark.parametrize("separate, result", [
    (1914.0 * 1.099, "pass"),
    (1914.0 * 0.901, "pass"),
    (1914.0 * 1.11, "fail"),
    (1914.0 / 2, "fail"),
    (Gap("ngspice exited with 1"), "undecided"),
])
def test_the_leakage_check_holds_within_ten_percent(separate, result):
    failures = []
    row = study.check_row(leakage_figures(1914.0), separate, failures, dict(LEAK, cell="iso0_1"))
    assert row[-1] == result
    assert bool(failures) == (result != "pass")


def test_the_area_check_holds_within_half_a_percent():
    assert study.check_area(9.5904, 9.5904)
    assert study.check_area(9.5904, 9.5904 * 1.0049)
    assert study.check_area(9.5904, 9.5904 * 0.9951)
    assert not study.check_area(9.5904, 9.5904 * 1.006)
    assert not study.check_area(9.5904, 2 * 9.5904)
    assert not study.check_area(0.0, 0.0)


def test_the_bench_stands_within_a_quarter_of_the_kit_liberty():
    assert study.check_liberty(124.9, 100.0)
    assert study.check_liberty(75.1, 100.0)
    assert not study.check_liberty(125.1, 100.0)
    assert not study.check_liberty(74.9, 100.0)
    assert not study.check_liberty(200.0, 100.0)
    assert not study.check_liberty(100.0, 0.0)


@pytest.mark.parametrize("when, result", [
    ("(B&!C)", True),
    ("(!B&C)", False),
    ("(B&!C) | (!B&C)", True),
    ("C", False),
])
def test_a_conditional_timing_group_is_kept_only_where_it_can_hold_with_c_at_0(when, result):
    assert study.paths.may_hold(when, {"C": 0}, "maj3_1") is result


@pytest.mark.parametrize("first, second, rise", [
    ("(!A_N)", "(A_N)", 1e3 * (4 * 0.1 + 2 * 0.2 + 2 * 0.3 + 0.6) / 9),
    ("(A_N)", "(!A_N)", 200.0),
])
def test_of_two_conditional_groups_the_one_that_holds_with_the_tie_is_read(first, second, rise):
    text = LIBERTY.replace('timing () {\n        related_pin : "B";',
                           'timing () {\n        related_pin : "B";\n        when : "%s";' % first, 1)
    text = text.replace('timing () {\n        related_pin : "A_N";',
                        'timing () {\n        related_pin : "B";\n        when : "%s";' % second, 1)
    cell = study.Cell("made_and2b_1", "hs", {"A": "B"}, tied={"A_N": 0}, held={"SLEEP": 0})
    pair = study.Pair(PAIR.ours, PAIR.hd, cell, "A&!SLEEP")
    found = study.liberty_figures(library(text), cell, pair, study.TYPICAL)
    assert found[("delay", "A", "rise")] == pytest.approx(rise)
    both = text.replace('when : "(A_N)";', 'when : "(!A_N)";')
    with pytest.raises(StudyError, match="2 arcs from B to X"):
        study.liberty_figures(library(both), cell, pair, study.TYPICAL)


NETLIST = """* made
.subckt made_iso_1 A SLEEP VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A a_1 12.5
C0 A VGND 1e-16
.ends
"""


def test_an_extracted_netlist_must_hold_its_cell_capacitance_and_resistance(tmp_path):
    path = tmp_path / "made_iso_1.spice"
    path.write_text(NETLIST)
    assert study.checked_netlist(str(path), "made_iso_1", "signoff extract") == str(path)
    path.write_text(NETLIST.replace("C0 A VGND 1e-16\n", ""))
    with pytest.raises(StudyError, match="holds no capacitance"):
        study.checked_netlist(str(path), "made_iso_1", "signoff extract")
    path.write_text(NETLIST.replace("R0 A a_1 12.5\n", ""))
    with pytest.raises(StudyError, match="holds no wire resistance"):
        study.checked_netlist(str(path), "made_iso_1", "signoff extract")
    path.write_text(NETLIST.replace("made_iso_1", "made_iso_2"))
    with pytest.raises(StudyError, match="no subcircuit of that name"):
        study.checked_netlist(str(path), "made_iso_1", "signoff extract")
    with pytest.raises(StudyError, match="wrote no netlist"):
        study.checked_netlist(str(tmp_path / "none.spice"), "made_iso_1", "signoff extract")


# ---------------------------------------------------------------- extraction of the kit cells
class Done:
    def __init__(self, returncode, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def fake_extract(calls, returncode=0, write=True):
    """A stand-in for signoff extract that writes NETLIST for each cell it is asked for."""
    def run(command, **options):
        calls.append(command)
        folder = command[command.index("--to") + 1]
        cells = command[3:command.index("-j")]
        if write:
            for name in cells:
                with open(os.path.join(folder, name + ".spice"), "w") as handle:
                    handle.write(NETLIST.replace("made_iso_1", name))
        return Done(returncode, "wrote %d netlists\n" % len(cells))
    return run


def test_each_family_is_extracted_by_its_own_configuration(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "FOLDER", str(tmp_path))
    monkeypatch.setattr(study.subprocess, "run", fake_extract(calls))
    failures = []
    found = study.kit_netlists(failures, 4)
    assert failures == []
    assert [command[:3] for command in calls] == [["signoff", "extract", "signoff/kit_hd.toml"],
                                                  ["signoff", "extract", "signoff/platform_gates.toml"]]
    hd = list(dict.fromkeys(cell.name for _, cell in study.unique_cells("hd")))
    hs = list(dict.fromkeys(cell.name for _, cell in study.unique_cells("hs")))
    assert calls[0][3:3 + len(hd)] == hd
    assert calls[1][3:3 + len(hs)] == hs
    assert calls[0][-1] != calls[1][-1]
    assert sorted(found) == sorted({cell.name for _, cell in study.unique_cells() if cell.family != "ours"})
    assert all(os.path.isfile(path) for path in found.values())


def test_a_failed_extraction_leaves_its_family_without_netlists(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "FOLDER", str(tmp_path))
    monkeypatch.setattr(study.subprocess, "run", fake_extract([], returncode=1))
    failures = []
    found = study.kit_netlists(failures, 4)
    for family in ("hd", "hs"):
        assert any("exited with 1 on the %s cells" % family in item for item in failures)
        assert all(isinstance(found[cell.name], Gap) for _, cell in study.unique_cells(family))


@pytest.mark.parametrize("family, first", [
    ("hd", "sky130_fd_sc_hd__lpflow_inputiso0p_1"),
    ("hs", "sky130_fd_sc_hs__and2b_1"),
])
def test_an_extraction_that_writes_no_netlist_fails(tmp_path, monkeypatch, family, first):
    monkeypatch.setattr(study, "FOLDER", str(tmp_path))
    monkeypatch.setattr(study.subprocess, "run", fake_extract([], write=False))
    with pytest.raises(StudyError, match="signoff extract wrote no netlist of %s" % first):
        study.extract(family, [cell for _, cell in study.unique_cells(family)], 1)


def unwired_extract(cells):
    """A stand-in for signoff extract whose netlists of cells hold no resistor."""
    extract = fake_extract([])

    def run(command, **options):
        done = extract(command, **options)
        folder = command[command.index("--to") + 1]
        for name in command[3:command.index("-j")]:
            if name not in cells:
                continue
            path = os.path.join(folder, name + ".spice")
            with open(path) as handle:
                text = handle.read()
            with open(path, "w") as handle:
                handle.write(text.replace("R0 A a_1 12.5\n", ""))
        return done
    return run


def test_an_hd_netlist_with_capacitance_only_leaves_the_hd_cells_without_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "FOLDER", str(tmp_path))
    monkeypatch.setattr(study.subprocess, "run",
                        unwired_extract({cell.name for _, cell in study.unique_cells("hd")}))
    failures = []
    found = study.kit_netlists(failures, 4)
    assert len(failures) == 1 and "holds no wire resistance" in failures[0]
    assert all(isinstance(found[cell.name], Gap) for _, cell in study.unique_cells("hd"))
    assert all(isinstance(found[cell.name], str) for _, cell in study.unique_cells("hs"))


def test_a_cell_extracted_with_capacitance_only_needs_no_resistor(tmp_path, monkeypatch):
    unwired = set(study.CAPACITANCE_ONLY)
    monkeypatch.setattr(study, "FOLDER", str(tmp_path))
    monkeypatch.setattr(study.subprocess, "run", unwired_extract(unwired))
    cells = list({cell.name: cell for _, cell in study.unique_cells("hd")}.values())
    found = study.extract("hd", cells, 1)
    assert sorted(found) == sorted(cell.name for cell in cells)
    assert unwired <= set(found)


@pytest.mark.parametrize("family", ["hd", "hs"])
def test_the_extraction_configuration_lists_every_cell_of_its_family(family):
    with open(os.path.join(ROOT, study.EXTRACTION[family]), "rb") as handle:
        library = tomllib.load(handle)["library"]
    names = {cell.name for _, cell in study.unique_cells(family)}
    assert names <= set(library["cells"])
    assert library["parasitics"] == "rc"
    kinds = study.parasitics(family)
    assert {name for name in names if kinds[name] != "rc"} == names & set(study.CAPACITANCE_ONLY)


def write_config(tmp_path, text):
    path = tmp_path / "made.toml"
    path.write_text(text)
    return str(path)


def test_parasitics_are_read_with_each_cell_override(tmp_path, monkeypatch):
    monkeypatch.setitem(study.EXTRACTION, "hd", write_config(tmp_path, """
[library]
cells      = ["made_a_1", "made_b_1"]
parasitics = "rc"

[[cell]]
name       = "made_b_1"
parasitics = "c"
"""))
    assert study.parasitics("hd") == {"made_a_1": "rc", "made_b_1": "c"}


def test_parasitics_default_to_capacitance_only(tmp_path, monkeypatch):
    monkeypatch.setitem(study.EXTRACTION, "hd", write_config(tmp_path, '[library]\ncells = ["made_a_1"]\n'))
    assert study.parasitics("hd") == {"made_a_1": "c"}


def test_a_missing_or_garbled_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(study.EXTRACTION, "hd", str(tmp_path / "none.toml"))
    with pytest.raises(StudyError, match="No such file"):
        study.parasitics("hd")
    monkeypatch.setitem(study.EXTRACTION, "hd", write_config(tmp_path, '[library\ncells = ["made_a_1"]\n'))
    with pytest.raises(StudyError, match="made.toml"):
        study.parasitics("hd")


def test_every_kit_family_has_an_extraction_of_its_own():
    families = {cell.family for _, cell in study.unique_cells()} - {"ours"}
    assert set(study.EXTRACTION) == families
    assert len(set(study.EXTRACTION.values())) == len(families)
    assert "signoff/paddock.toml" not in study.EXTRACTION.values()


# ---------------------------------------------------------------- commit of the run
def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *words], cwd=folder,
                   check=True, capture_output=True)


def test_the_document_names_its_commit_and_any_change(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", str(tmp_path))
    git(tmp_path, "init", "-q")
    (tmp_path / "made.py").write_text("one\n")
    (tmp_path / "out.rst").write_text("old\n")
    git(tmp_path, "add", "made.py", "out.rst")
    git(tmp_path, "commit", "-q", "-m", "made")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    (tmp_path / "out.rst").write_text("new\n")
    (tmp_path / "loose.txt").write_text("not tracked\n")
    assert study.revision(str(tmp_path / "out.rst")) == head
    (tmp_path / "made.py").write_text("two\n")
    assert study.revision(str(tmp_path / "out.rst")) == head + ", with changes to made.py not committed"


def test_no_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", str(tmp_path))
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(StudyError, match="git names no commit"):
        study.revision(str(tmp_path / "out.rst"))


# ---------------------------------------------------------------- tied pins driven for the Liberty check
def test_a_free_run_drives_the_tied_pin_with_the_cell_function():
    cell = study.kit_class(MAJ3.hd, MAJ3, free=True)
    assert cell.PINS == {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"}
    assert cell.FUNCTIONS == {"X": "(A&B)|(A&C)|(B&C)"}
    plan = char.plan(cell, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"])
    assert [(arc.pin, arc.states) for arc in plan.arcs][0] == ("A", [{"B": 0, "C": 1}, {"B": 1, "C": 0}])


def reference_with(cell, corner, conditional):
    found = {(corner, cell.name): study.Figures()}
    for pin in conditional:
        found[(corner, cell.name)][("conditional", pin)] = True
    return found


def test_a_free_run_stands_only_where_the_liberty_takes_every_side_state():
    tt, ss = study.TYPICAL, study.SLOW
    assert study.free_run(MAJ3.hd, reference_with(MAJ3.hd, tt, []), tt)
    assert study.free_run(MAJ3.hd, reference_with(MAJ3.hd, ss, ["A"]), ss)
    assert not study.free_run(MAJ3.hs, reference_with(MAJ3.hs, tt, ["A", "B"]), tt)
    assert not study.free_run(MAJ3.hs, reference_with(MAJ3.hs, ss, []), ss)
    assert not study.free_run(AND3B.hd, reference_with(AND3B.hd, tt, []), tt)
    assert not study.free_run(LSBUF.hd, reference_with(LSBUF.hd, tt, []), tt)


def bench_tables(liberty_fall, bench_fall, free_fall):
    cells = {(corner, cell.key): cell for corner in study.CORNERS for _, cell in study.unique_cells()}
    figures, reference, free = ({key: study.Figures() for key in cells} for _ in range(3))
    for key, cell in cells.items():
        for table, value in ((reference, 100.0), (figures, 100.0), (free, 100.0)):
            for timing in study.timing_keys(cell):
                table[key][timing] = value
    key = (study.TYPICAL, MAJ3.hd.name)
    reference[key][("delay", "B", "fall")] = liberty_fall
    figures[key][("delay", "B", "fall")] = bench_fall
    free[key][("delay", "B", "fall")] = free_fall
    return figures, reference, free


def maj3_fall_row(rows):
    return [row for row in rows if row[0] == "hd maj3_1, C driven" and row[1] == study.TYPICAL
            and row[2] == "B to X fall delay (ps)"][0]


@pytest.mark.parametrize("free_fall, result", [(124.9, "pass"), (75.1, "pass"), (125.1, "fail"), (200.0, "fail")])
def test_the_liberty_check_of_maj3_reads_the_run_with_c_driven(free_fall, result):
    failures = []
    rows = study.reference_rows(*bench_tables(100.0, 100.0, free_fall), failures)
    assert maj3_fall_row(rows)[-1] == result
    assert any("maj3_1, C driven B to X fall" in item for item in failures) == (result == "fail")
    failures = []
    rows = study.reference_rows(*bench_tables(100.0, free_fall, 100.0), failures)
    assert maj3_fall_row(rows)[-1] == "pass"


def test_an_energy_table_is_read_against_its_power_template_not_a_timing_one():
    # grid_2x2 names a timing and a power template; the power one is turned here
    turned = POWER_GRID.replace("variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;",
                                "variable_1 : total_output_net_capacitance;\n    variable_2 : input_transition_time;")
    assert turned != POWER_GRID
    made = library(LIBERTY.replace(POWER_GRID, turned, 1))
    power = [item for item in made.cell("made_and2b_1").child("pin", "X").children("internal_power")
             if item.simple("related_pin") == "B"][0].child("rise_power")
    assert study.table(made, power, "made", power=True).slews == [0.005, 0.02]
    assert study.table(made, power, "made").slews == [0.05, 0.2]
    sleep = [item for item in made.cell("made_and2b_1").child("pin", "X").children("internal_power")
             if item.simple("related_pin") == "A_N"][0].child("rise_power")
    with pytest.raises(StudyError, match="names no template"):
        study.table(made, sleep, "made")


# ---------------------------------------------------------------- notes
def test_the_notes_name_each_cell_extracted_with_capacitance_only():
    names = [cell.name for _, cell in study.unique_cells() if cell.family != "ours"]
    text = " ".join(study.notes({name: "made.spice" for name in names}, "0000000"))
    for name in study.CAPACITANCE_ONLY:
        assert "%s alone is extracted with capacitance only" % name in text
    assert "signoff/kit_hd.toml" in text and "signoff/paddock.toml" not in text


# ---------------------------------------------------------------- th12s_1 and th23s_1 pairs
OR2 = pair_named("th12s_1", "or2_1")
O21BA = pair_named("th12s_1", "o21ba_1")
TH23_MAJ3 = pair_named("th23s_1", "maj3_1")
MAJ3_FUNCTION = "(A&B) | (A&C) | (B&C)"


def test_o21ba_takes_sleep_on_its_inverted_input():
    cell = O21BA.hd
    study.function_check("((A1|A2)&!B1_N)", O21BA.function, cell.pins, "o21ba_1", cell.tied, cell.held)
    with pytest.raises(StudyError, match="differs"):
        study.function_check("((A1|A2)&!B1_N)", O21BA.function, {"A": "B1_N", "B": "A2", "SLEEP": "A1"},
                             "o21ba_1")
    assert O21BA.hs.name == "sky130_fd_sc_hs__o21ba_1" and O21BA.hs.pins == cell.pins


def test_or2_matches_only_with_sleep_held_low():
    cell = OR2.hd
    study.function_check("(A|B)", OR2.function, cell.pins, "or2_1", cell.tied, cell.held)
    with pytest.raises(StudyError, match="differs"):
        study.function_check("(A|B)", OR2.function, cell.pins, "or2_1", cell.tied, {"SLEEP": 1})
    assert OR2.hs is None


def test_maj3_of_th23s_takes_every_input_with_sleep_held_low():
    cell = TH23_MAJ3.hd
    study.function_check(MAJ3_FUNCTION, TH23_MAJ3.function, cell.pins, "maj3_1", cell.tied, cell.held)
    with pytest.raises(StudyError, match="differs"):
        study.function_check(MAJ3_FUNCTION, TH23_MAJ3.function, cell.pins, "maj3_1", cell.tied, {"SLEEP": 1})
    plan = char.plan(study.kit_class(cell, TH23_MAJ3), ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"])
    assert [arc.pin for arc in plan.arcs] == ["A", "B", "C"]
    assert "C" not in plan.supplies


def test_th12s_and_th23s_slept_leakage_covers_every_data_state():
    for pair, count in ((OR2, 4), (O21BA, 4), (TH23_MAJ3, 8)):
        states = pair.leakage_states()
        assert len(states) == count and all(state["SLEEP"] == 1 for state in states)
        assert len({study.leak_key(state) for state in states}) == count


def test_the_two_matches_of_maj3_keep_their_figures_apart():
    assert MAJ3.hd.name == TH23_MAJ3.hd.name
    assert MAJ3.hd.key != TH23_MAJ3.hd.key and MAJ3.hs.key != TH23_MAJ3.hs.key
    assert re.fullmatch(r"[\w.]+", TH23_MAJ3.hd.folder)
    keys = [cell.key for _, cell in study.unique_cells()]
    assert len(keys) == len(set(keys))
    assert MAJ3.hd.key in keys and TH23_MAJ3.hd.key in keys


def test_maj3_is_extracted_once_for_both_matches(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(study, "FOLDER", str(tmp_path))
    monkeypatch.setattr(study.subprocess, "run", fake_extract(calls))
    study.kit_netlists([], 4)
    for command in calls:
        assert len(command) == len(set(command))
    assert sum("sky130_fd_sc_hd__maj3_1" in command for command in calls) == 1


def test_th23s_slept_leakage_below_hs_and_just_past():
    states = TH23_MAJ3.leakage_states()
    theirs = {study.leak_key(state): 2.0 for state in states}
    ours = {study.leak_key(state): 1.99 for state in states}
    found = [item for item in study.targets(made_figures(TH23_MAJ3, ours, theirs), [TH23_MAJ3])
             if "below hs" in item[0] and item[1] == study.TYPICAL]
    assert found[0][0] == "th23s_1, isolating leakage below hs at every state of A and B and C"
    assert found[0][2] == "met"
    ours[study.leak_key(states[5])] = 2.0
    found = [item for item in study.targets(made_figures(TH23_MAJ3, ours, theirs), [TH23_MAJ3])
             if "below hs" in item[0] and item[1] == study.TYPICAL]
    assert found[0][2:] == ("not met", "SLEEP = 1 and A = 1 and B = 0 and C = 1, 1.00 times")


def conditional(first, second, function="(!A_N&B)"):
    text = LIBERTY.replace('timing () {\n        related_pin : "B";',
                           'timing () {\n        related_pin : "B";\n        when : "%s";' % first, 1)
    text = text.replace('timing () {\n        related_pin : "A_N";',
                        'timing () {\n        related_pin : "B";\n        when : "%s";' % second, 1)
    return text.replace('function : "(!A_N&B)";', 'function : "%s";' % function)


@pytest.mark.parametrize("first, second", [("(!A_N)", "(A_N)"), ("(A_N)", "(!A_N)")])
def test_with_no_pin_tied_the_slowest_conditional_group_is_read_in_either_order(first, second):
    cell = study.Cell("made_and2b_1", "hs", {"A": "B"}, held={"SLEEP": 0})
    pair = study.Pair(PAIR.ours, PAIR.hd, cell, "A&!SLEEP")
    found = study.liberty_figures(library(conditional(first, second, "(B)")), cell, pair, study.TYPICAL)
    assert found[("delay", "A", "rise")] == pytest.approx(1e3 * (4 * 0.1 + 2 * 0.2 + 2 * 0.3 + 0.6) / 9)
    assert found[("conditional", "A")]


def test_a_tie_that_no_conditional_group_can_hold_fails():
    cell = study.Cell("made_and2b_1", "hs", {"A": "B"}, tied={"A_N": 0}, held={"SLEEP": 0})
    pair = study.Pair(PAIR.ours, PAIR.hd, cell, "A&!SLEEP")
    with pytest.raises(StudyError, match="0 arcs from B to X with A_N = 0"):
        study.liberty_figures(library(conditional("(A_N)", "(A_N)")), cell, pair, study.TYPICAL)


def test_a_run_of_chosen_cells_refuses_a_cell_without_a_pair(capsys):
    assert study.main(["--cells", "th12s_1", "nand2_1"]) == 1
    assert "no pair of nand2_1" in capsys.readouterr().err
    assert [pair.ours.name for pair in study.PAIRS].count("th12s_1") == 2


def test_a_run_of_chosen_cells_keeps_only_their_pairs_and_checks(monkeypatch):
    seen = {}

    def fake_study(out, jobs):
        seen["pairs"] = [(pair.ours.name, pair.hd.short) for pair in study.PAIRS]
        seen["checks"] = [check["cell"] for check in study.CHECKS]
        seen["out"] = out
        return 0

    pairs, checks = list(study.PAIRS), list(study.CHECKS)
    monkeypatch.setattr(study, "study", fake_study)
    assert study.main(["--cells", "th12s_1", "th23s_1"]) == 0
    assert seen["pairs"] == [("th12s_1", "or2_1"), ("th12s_1", "o21ba_1"), ("th23s_1", "maj3_1")]
    assert seen["checks"] == []
    assert seen["out"] != study.OUT
    assert study.PAIRS == pairs and study.CHECKS == checks


def test_the_document_is_written_for_every_pair():
    figures = {}
    for pair in study.PAIRS:
        for corner in study.CORNERS:
            for cell in pair.cells():
                figures.setdefault((corner, cell.key), study.Figures())
    text = study.document(figures, [], [], [])
    assert "The cells iso0_1, slpgen_1, th22s_1, th12s_1, th23s_1 and lsh_1 are compared" in " ".join(text.split())
    assert "sky130_fd_sc_hd__maj3_1 (three inputs)" in text
