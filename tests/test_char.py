# ---------------------------------------------------------------------------
# test_char.py   characteriser plan, parser and the study's comparison
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import tomllib

import pytest

from paddock import char, platform_cells, schematic
from paddock.build import cell_class
from paddock.cell import RowCell
from paddock.char import CharError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "char")
CELLS = ("iso0_1", "slpgen_1", "th22s_1", "lsh_1")
TT = char.Corner("tt_025C_1v80", "tt", 1.8, 25.0, {"vddl": 1.2})

_spec = importlib.util.spec_from_file_location("char_crosscheck",
                                               os.path.join(ROOT, "doc", "studies", "char_crosscheck.py"))
crosscheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crosscheck)


# ---------------------------------------------------------------- cells
def ports(name):
    return schematic.read(os.path.join(ROOT, "cells", name, name + ".spice")).ports


def real(name):
    return char.plan(cell_class(name), ports(name))


def made(name, pins, functions, levels=None):
    """A stand-in cell class with just what plan() reads."""
    return type("Made", (), {"NAME": name, "PINS": pins, "FUNCTIONS": functions, "LEVELS": levels or {},
                             "ISOLATION": {}})


SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
MAJORITY = made("maj3_1", {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"}, {"X": "A&B|A&C|B&C"})


def majority():
    return char.plan(MAJORITY, ["A", "B", "C", "X"] + SUPPLIES)


# ---------------------------------------------------------------- evaluate
@pytest.mark.parametrize("function, table", [
    ("A&!SLEEP",   {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    ("A|!B_N",     {(0, 0): 1, (0, 1): 0, (1, 0): 1, (1, 1): 1}),
    ("A^B",        {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A|B)",     {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
])
def test_two_input_truth_tables(function, table):
    names = re.findall(r"[A-Za-z_]\w*", function)
    for values, want in table.items():
        assert char.evaluate(function, dict(zip(names, values))) == want


def test_three_input_and():
    for a in (0, 1):
        for b in (0, 1):
            for sleep in (0, 1):
                want = int(a and b and not sleep)
                assert char.evaluate("A&B&!SLEEP", {"A": a, "B": b, "SLEEP": sleep}) == want


def test_and_binds_before_or():
    assert char.evaluate("A|B&C", {"A": 1, "B": 0, "C": 0}) == 1
    assert char.evaluate("(A|B)&C", {"A": 1, "B": 0, "C": 0}) == 0


def test_longer_pin_name_is_not_split():
    assert char.evaluate("B|!B_N", {"B": 0, "B_N": 1}) == 0
    assert char.evaluate("B|!B_N", {"B": 0, "B_N": 0}) == 1


def test_xor_chain_is_odd_parity():
    for values in ((1, 1, 1), (1, 0, 0), (0, 0, 1)):
        assert char.evaluate("A^B^C", dict(zip("ABC", values))) == 1
    for values in ((1, 1, 0), (0, 0, 0)):
        assert char.evaluate("A^B^C", dict(zip("ABC", values))) == 0


def test_unknown_pin_refused():
    with pytest.raises(CharError, match="not an input"):
        char.evaluate("A&D", {"A": 1})


def test_garbled_function_refused():
    with pytest.raises(CharError):
        char.evaluate("(A&B", {"A": 1, "B": 1})


# ---------------------------------------------------------------- plan
def arcs(cell):
    return [(arc.pin, arc.output, arc.sense, arc.states) for arc in cell.arcs]


def test_iso0_plan():
    cell = real("iso0_1")
    assert arcs(cell) == [("A", "X", "positive_unate", [{"SLEEP": 0}]),
                          ("SLEEP", "X", "negative_unate", [{"A": 1}])]
    assert (cell.inputs, cell.outputs, cell.supplies) == (["A", "SLEEP"], ["X"], SUPPLIES)


def test_slpgen_plan():
    assert arcs(real("slpgen_1")) == [("A", "X", "positive_unate", [{"B_N": 1}]),
                                      ("B_N", "X", "negative_unate", [{"A": 0}])]


def test_th22s_plan():
    assert arcs(real("th22s_1")) == [("A", "X", "positive_unate", [{"B": 1, "SLEEP": 0}]),
                                     ("B", "X", "positive_unate", [{"A": 1, "SLEEP": 0}]),
                                     ("SLEEP", "X", "negative_unate", [{"A": 1, "B": 1}])]


def test_lsh_plan_drives_a_from_vddl():
    cell = real("lsh_1")
    assert arcs(cell) == [("A", "X", "positive_unate", [{}])]
    assert cell.supplies == ["VDDL"] + SUPPLIES
    assert cell.level("A", TT) == 1.2


def test_every_sensitizing_side_state_is_kept():
    cell = char.plan(made("ao_1", {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"}, {"X": "A&(B|C)"}),
                     ["A", "B", "C", "X"] + SUPPLIES)
    assert arcs(cell) == [("A", "X", "positive_unate", [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]),
                          ("B", "X", "positive_unate", [{"A": 1, "C": 0}]),
                          ("C", "X", "positive_unate", [{"A": 1, "B": 0}])]


def test_non_unate_function_refused():
    cell = made("xor2_1", {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}, {"X": "A^B"})
    with pytest.raises(CharError, match="not unate"):
        char.plan(cell, ["A", "B", "X"] + SUPPLIES)


@pytest.mark.parametrize("functions", [{}, {"X": ""}])
def test_output_without_function_refused(functions):
    cell = made("buf_1", {"A": "INPUT", "X": "OUTPUT"}, functions)
    with pytest.raises(CharError, match="no function"):
        char.plan(cell, ["A", "X"] + SUPPLIES)


@pytest.mark.parametrize("missing", ["A", "X"])
def test_pin_off_the_netlist_refused(missing):
    cell = made("buf_1", {"A": "INPUT", "X": "OUTPUT"}, {"X": "A"})
    with pytest.raises(CharError, match="not a port"):
        char.plan(cell, [port for port in ["A", "X"] if port != missing] + SUPPLIES)


# ---------------------------------------------------------------- slowest side state
@pytest.mark.parametrize("delays, index", [
    ([1e-10, 2e-10], 1),
    ([2e-10, 1e-10], 0),
    ([2e-10, 2e-10], 0),
    ([1e-10, 3e-10, 3e-10], 1),
    ([5e-11], 0),
])
def test_slowest_picks_largest_then_first(delays, index):
    assert char.slowest(delays) == index


def test_slowest_of_nothing_refused():
    with pytest.raises(CharError):
        char.slowest([])


# ---------------------------------------------------------------- driver ramp
@pytest.mark.parametrize("slew", char.SLEWS_NS)
def test_ramp_is_slew_over_sixty_percent(slew):
    ramp = char.ramp_ns(slew)
    assert ramp == pytest.approx(slew / 0.6)
    assert (char.SLEW_HIGH - char.SLEW_LOW) * ramp == pytest.approx(slew)


def test_window_of_a_pulse():
    rise, fall, stop = char.window(0.12)
    assert rise == pytest.approx(0.2)
    assert fall == pytest.approx(0.2 + 0.2 + 5.0)
    assert stop == pytest.approx(fall + 0.2 + 5.0)


def test_pulse_text_matches_window():
    assert char.pulse(1.8, 0.12) == "[ 0 1.8 0.2n 0.2n 0.2n 5n 21.2n ]"


# ---------------------------------------------------------------- crafted ngspice output
ANALYSIS = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "", "Using SPARSE 1.3 as Direct Linear Solver", ""]
MEASURES = ["d_first             =  2.381727e-10 targ=  5.381727e-10 trig=  3.000000e-10",
            "q_first             =  -9.32393e-15 from=  2.00000e-10 to=  5.40000e-09"]
FIELDS = ("d_first", "s_first", "d_second", "s_second", "e_first", "e_second", "p_end", "q_first", "q_second")
COLUMN = {name: 3 + index for index, name in enumerate(FIELDS)}
INPUT_COLUMN = {"e_first": 1, "e_second": 2, "p_end": 3, "q_in_rise": 4, "q_in_fall": 5}


def text(value):
    return "%.6G" % value


def echoed(kind, fields):
    return " ".join([char.TAG, kind] + fields)


def point(i=2, j=2):
    """The nine measures of one transient, distinct across the grid."""
    return [1e-10 + 4e-11 * i + 2e-11 * j, 5e-11 + 2e-11 * i + 4e-11 * j,
            9e-11 + 3e-11 * i + 1e-11 * j, 4e-11 + 1e-11 * i + 5e-11 * j,
            3e-14 + 1e-15 * j, 2e-14 + 1e-15 * i, 4e-9, -9e-15, 8.1e-15]


def first_greatest(values):
    return values.index(max(values))


def crafted(cell, probes=None, tags=None, both=False, leak=1e-9):
    """ngspice's stdout for a clean run of the deck of a CellPlan.

    probes gives each arc's probe delays as (first, second) per side state,
    and tags the states written on its two sweeps (the slowest by default).
    The second sweep is left out where both tags agree, as the deck does,
    unless both is set.
    """
    probes, tags = probes or {}, tags or {}
    lines = ["", "Note: Compatibility modes selected: hs a", "", "",
             "Circuit: * %s at tt_025c_1v80, characterised by paddock.char" % cell.name, "",
             "option SCALE: Scale is set to 1e-06 for instance and model parameters"]

    # leakage
    for index, _ in enumerate(cell.states()):
        lines += ANALYSIS + ["No. of Data Rows : 1", echoed("leak", ["%d" % index, text(leak * (index + 1))])]

    # probes and sweeps
    for number, arc in enumerate(cell.arcs):
        edge = "rise" if arc.sense == "positive_unate" else "fall"
        delays = probes.get(number, [(2e-10, 1.8e-10)] * len(arc.states))
        for index, (first, second) in enumerate(delays):
            values = point()
            values[0], values[2] = first, second
            lines += ANALYSIS + ["No. of Data Rows : 2147"] + MEASURES
            lines.append(echoed("probe%d" % number, ["%d" % index, "%d" % index, edge] + [text(v) for v in values]))
        picks = tags.get(number, (first_greatest([row[0] for row in delays]),
                                  first_greatest([row[1] for row in delays])))
        for name, pick in zip(("first", "second"), picks):
            if name == "second" and pick == picks[0] and not both:
                continue
            for i in range(len(char.SLEWS_NS)):
                for j in range(len(char.LOADS_PF)):
                    lines += ANALYSIS + MEASURES
                    lines.append(echoed("sweep%d_%s" % (number, name), ["%d" % (i * len(char.LOADS_PF) + j),
                                        "%s" % pick, edge] + [text(v) for v in point(i, j)]))

    # input energy
    for pin in cell.inputs:
        if char.quiet_state(cell, pin) is None:
            continue
        for index in range(len(char.SLEWS_NS)):
            lines += ANALYSIS + [echoed("input_%s" % pin, ["%d" % index] + [text(v) for v in
                                        (2e-15 * (index + 1), 2e-14, 4e-9, -5e-15, 5e-15)])]
    lines.append("ngspice-45 done")
    return "\n".join(lines) + "\n"


def find(output, kind, index):
    prefix = "%s %s %d " % (char.TAG, kind, index)
    hits = [number for number, line in enumerate(output.split("\n")) if line.startswith(prefix)]
    assert len(hits) == 1, prefix
    return hits[0]


def edit(output, kind, index, column, value):
    """output with one field of one result line replaced, columns counted after the kind."""
    lines = output.split("\n")
    number = find(output, kind, index)
    fields = lines[number].split()
    fields[2 + column] = value
    lines[number] = " ".join(fields)
    return "\n".join(lines)


def drop(output, kind, index):
    lines = output.split("\n")
    del lines[find(output, kind, index)]
    return "\n".join(lines)


def reshape(output, kind, index, extra):
    """output with one result line a field short (extra < 0) or long (extra > 0)."""
    lines = output.split("\n")
    number = find(output, kind, index)
    fields = lines[number].split()
    lines[number] = " ".join(fields[:extra] if extra < 0 else fields + ["1E-12"] * extra)
    return "\n".join(lines)


# ---------------------------------------------------------------- results of a clean run
def test_case_file_is_a_clean_iso0_run():
    with open(os.path.join(CASES, "iso0_1_tt.txt")) as handle:
        output = handle.read()
    found = char.results(real("iso0_1"), TT, output)

    assert [item["watts"] for item in found["leakage"]] == [4.4599e-09, 5.80087e-10, 1.91312e-09, 7.17659e-09]
    assert found["leakage"][3]["state"] == {"A": 1, "SLEEP": 1}
    a, sleep = found["arcs"]
    assert (a["pin"], a["sense"], sleep["pin"], sleep["sense"]) == ("A", "positive_unate", "SLEEP", "negative_unate")
    assert a["cell_rise"][2][2] == pytest.approx(0.238173)
    assert a["cell_fall"][2][2] == pytest.approx(0.198359)
    assert sleep["cell_fall"][2][2] == pytest.approx(0.0941672)
    assert sleep["cell_rise"][2][2] == pytest.approx(0.156088)
    assert found["capacitance"]["A"] == pytest.approx({"rise": 9.32377e-15 / 1.8e-12, "fall": 9.32249e-15 / 1.8e-12})
    assert len(found["inputs"]["A"]) == len(found["inputs"]["SLEEP"]) == len(char.SLEWS_NS)


@pytest.mark.parametrize("name", CELLS)
def test_clean_output_of_each_cell_parses(name):
    cell = real(name)
    found = char.results(cell, TT, crafted(cell))
    assert [item["state"] for item in found["leakage"]] == cell.states()
    assert [item["pin"] for item in found["arcs"]] == [arc.pin for arc in cell.arcs]
    assert sorted(found["capacitance"]) == sorted(cell.inputs)
    for arc in found["arcs"]:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            assert [len(row) for row in arc[kind]] == [len(char.LOADS_PF)] * len(char.SLEWS_NS)


def test_edges_map_to_liberty_tables_in_ns():
    found = char.results(real("iso0_1"), TT, crafted(real("iso0_1")))
    a, sleep = found["arcs"]
    for i in range(len(char.SLEWS_NS)):
        for j in range(len(char.LOADS_PF)):
            values = [float(text(v)) * 1e9 for v in point(i, j)]
            assert a["cell_rise"][i][j] == pytest.approx(values[0])
            assert a["rise_transition"][i][j] == pytest.approx(values[1])
            assert a["cell_fall"][i][j] == pytest.approx(values[2])
            assert a["fall_transition"][i][j] == pytest.approx(values[3])
            assert sleep["cell_fall"][i][j] == pytest.approx(values[0])
            assert sleep["cell_rise"][i][j] == pytest.approx(values[2])


def test_internal_energy_less_leakage_and_load():
    found = char.results(real("iso0_1"), TT, crafted(real("iso0_1")))
    a = found["arcs"][0]
    e_first, e_second, leak = point()[4], point()[5], point()[6]
    rise, fall, stop = char.window(char.SLEWS_NS[2])
    load = char.LOADS_PF[2] * 1e-12
    assert a["rise_power"][2][2] == pytest.approx((e_first - leak * (fall - rise) * 1e-9 - load * 1.8 ** 2) * 1e12)
    assert a["fall_power"][2][2] == pytest.approx((e_second - leak * (stop - fall) * 1e-9) * 1e12)


def test_level_shifter_capacitance_over_vddl():
    found = char.results(real("lsh_1"), TT, crafted(real("lsh_1")))
    assert found["capacitance"]["A"] == pytest.approx({"rise": 9e-15 / 1.2e-12, "fall": 8.1e-15 / 1.2e-12})
    assert found["inputs"] == {}


# ---------------------------------------------------------------- slowest side state against the sweep's tag
SLOWER_1 = [(2e-10, 1.5e-10), (3e-10, 1.6e-10)]
SLOWER_0 = [(3e-10, 1.6e-10), (2e-10, 1.5e-10)]


@pytest.mark.parametrize("probes, slow", [(SLOWER_1, 1), (SLOWER_0, 0)])
def test_sweep_in_slowest_state_accepted(probes, slow):
    cell = majority()
    assert len(cell.arcs[0].states) == 2
    found = char.results(cell, TT, crafted(cell, probes={0: probes}))
    assert found["arcs"][0]["states"] == [cell.arcs[0].states[slow]] * 2


@pytest.mark.parametrize("probes, tag", [(SLOWER_1, 0), (SLOWER_0, 1)])
def test_sweep_in_faster_state_refused(probes, tag):
    cell = majority()
    with pytest.raises(CharError, match="slowest"):
        char.results(cell, TT, crafted(cell, probes={0: probes}, tags={0: (tag, tag)}))


SPLIT = [(3e-10, 1.5e-10), (2e-10, 1.6e-10)]


def test_edges_slowest_in_different_states():
    cell = majority()
    found = char.results(cell, TT, crafted(cell, probes={0: SPLIT}))
    assert found["arcs"][0]["states"] == cell.arcs[0].states


@pytest.mark.parametrize("tags, both, words", [
    ((0, 0), True, "slowest"),
    ((1, 0), False, "slowest"),
    ((1, 1), False, "slowest"),
    ((0, 0), False, "0 sweep points"),
])
def test_second_edge_in_wrong_state_refused(tags, both, words):
    cell = majority()
    with pytest.raises(CharError, match=words):
        char.results(cell, TT, crafted(cell, probes={0: SPLIT}, tags={0: tags}, both=both))


# ---------------------------------------------------------------- limits that results() applies
def iso0():
    return real("iso0_1")


def clean():
    return crafted(iso0())


# A slow input edge can move the output before the input's own 50 % point,
# so the least delay is minus half the ramp. Point 12 is at the middle slew.
EARLIEST_S = -char.DELAY_SHARE * char.ramp_ns(char.SLEWS_NS[2]) * 1e-9


@pytest.mark.parametrize("column", ["d_first", "d_second"])
@pytest.mark.parametrize("value", [EARLIEST_S * 0.9999, -1e-15, 0.0, 1e-15])
def test_delay_after_the_input_starts_accepted(column, value):
    found = char.results(iso0(), TT, edit(clean(), "sweep0_first", 12, COLUMN[column], text(value)))
    table = found["arcs"][0]["cell_rise" if column == "d_first" else "cell_fall"]
    assert table[2][2] == pytest.approx(float(text(value)) * 1e9)


@pytest.mark.parametrize("column", ["d_first", "d_second"])
@pytest.mark.parametrize("value", [EARLIEST_S * 1.0001, EARLIEST_S * 2])
def test_delay_before_the_input_starts_refused(column, value):
    with pytest.raises(CharError, match="before its input"):
        char.results(iso0(), TT, edit(clean(), "sweep0_first", 12, COLUMN[column], text(value)))


@pytest.mark.parametrize("column", ["s_first", "s_second"])
def test_slew_of_one_femtosecond_accepted(column):
    char.results(iso0(), TT, edit(clean(), "sweep1_first", 24, COLUMN[column], "1E-15"))


@pytest.mark.parametrize("column", ["s_first", "s_second"])
def test_slew_of_zero_refused(column):
    with pytest.raises(CharError, match="not positive"):
        char.results(iso0(), TT, edit(clean(), "sweep1_first", 24, COLUMN[column], "0"))


def test_tiny_leakage_accepted():
    found = char.results(iso0(), TT, edit(clean(), "leak", 1, 1, "1E-18"))
    assert found["leakage"][1]["watts"] == 1e-18


@pytest.mark.parametrize("value", ["0", "-1E-18", "-2.5E-09"])
def test_leakage_at_or_below_zero_refused(value):
    with pytest.raises(CharError, match="not positive"):
        char.results(iso0(), TT, edit(clean(), "leak", 1, 1, value))


# The capacitance comes from the sweep point at the probe's slew and the
# least load, index 10 of the 5 x 5 grid.
CHARGE_POINT = char.PROBE[0] * len(char.LOADS_PF)


@pytest.mark.parametrize("column, value", [("q_first", "-1E-21"), ("q_second", "1E-21")])
def test_tiny_pin_charge_accepted(column, value):
    found = char.results(iso0(), TT, edit(clean(), "sweep0_first", CHARGE_POINT, COLUMN[column], value))
    assert 0 < min(found["capacitance"]["A"].values()) < 1e-8


@pytest.mark.parametrize("column, value", [("q_first", "0"), ("q_second", "0"), ("q_first", "9E-15"),
                                           ("q_second", "-8.1E-15")])
def test_no_pin_charge_gives_no_capacitance(column, value):
    with pytest.raises(CharError, match="no charge"):
        char.results(iso0(), TT, edit(clean(), "sweep0_first", CHARGE_POINT, COLUMN[column], value))


@pytest.mark.parametrize("value", ["1E+999", "-1E+999", "nan", "inf", "-nan"])
@pytest.mark.parametrize("kind, index, column", [
    ("leak", 2, 1),
    ("probe1", 0, COLUMN["d_first"]),
    ("sweep0_first", 12, COLUMN["e_first"]),
    ("input_SLEEP", 3, INPUT_COLUMN["p_end"]),
])
def test_non_finite_number_refused(value, kind, index, column):
    with pytest.raises(CharError):
        char.results(iso0(), TT, edit(clean(), kind, index, column, value))


# ---------------------------------------------------------------- broken output
def cut(output, share):
    return output[:int(len(output) * share)]


BROKEN = {
    "empty":                 lambda out: "",
    "cut in half":           lambda out: cut(out, 0.5),
    "cut inside a line":     lambda out: out[:out.index(echoed("sweep1_first", ["7"])) + 40],
    "cut before the inputs": lambda out: out[:out.index(echoed("input_SLEEP", ["3"]))],
    "24 sweep points":       lambda out: drop(out, "sweep0_first", 24),
    "26 sweep points":       lambda out: out.replace(echoed("input_A", ["0"]), "\n".join(
                                 [out.split("\n")[find(out, "sweep0_first", 3)], echoed("input_A", ["0"])]), 1),
    "probe missing":         lambda out: drop(out, "probe1", 0),
    "leakage state missing": lambda out: drop(out, "leak", 3),
    "leakage state twice":   lambda out: edit(out, "leak", 3, 0, "2"),
    "input point missing":   lambda out: drop(out, "input_A", 4),
    "leak a field short":    lambda out: reshape(out, "leak", 0, -1),
    "leak a field long":     lambda out: reshape(out, "leak", 0, 1),
    "probe a field short":   lambda out: reshape(out, "probe0", 0, -1),
    "probe a field long":    lambda out: reshape(out, "probe0", 0, 1),
    "sweep a field short":   lambda out: reshape(out, "sweep1_first", 12, -1),
    "sweep a field long":    lambda out: reshape(out, "sweep1_first", 12, 1),
    "input a field short":   lambda out: reshape(out, "input_A", 2, -1),
    "input a field long":    lambda out: reshape(out, "input_A", 2, 1),
    "failed measure, leak":  lambda out: edit(out, "leak", 1, 1, "$&leak"),
    "failed measure, probe": lambda out: edit(out, "probe0", 0, COLUMN["d_first"], "$&d_first"),
    "failed measure, sweep": lambda out: edit(out, "sweep0_first", 5, COLUMN["d_first"], "$&d_first"),
    "failed measure, input": lambda out: edit(out, "input_A", 1, INPUT_COLUMN["q_in_rise"], "$&q_in_rise"),
    "failed! in stdout":     lambda out: out.replace("ngspice-45 done", " meas tran d_first trig v(a) val=0.9 rise=1 "
                                                     "targ v(x) val=0.9 rise=1 failed!\nngspice-45 done"),
    "Error in stdout":       lambda out: out.replace("ngspice-45 done", "Error: measure  d_first  trig(TARG) : "
                                                     "out of interval\nngspice-45 done"),
    "timestep too small":    lambda out: out.replace("ngspice-45 done", "doAnalyses: TRAN:  Timestep too small"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_output_refused(name):
    with pytest.raises(CharError):
        char.results(iso0(), TT, BROKEN[name](clean()))


@pytest.mark.parametrize("stderr", ["Error: &d_first: no such variable.", "Error: measure  d_first  trig(TARG) : "
                                    "out of interval", "warning: singular matrix:  check node x"])
def test_trouble_on_stderr_refused(stderr):
    with pytest.raises(CharError, match="ngspice reported"):
        char.results(iso0(), TT, clean(), stderr)


def test_failed_measure_as_ngspice_45_prints_it():
    # ngspice 45 echoes an empty field for a measure that failed, and says
    # so on both streams.
    output = edit(clean(), "sweep0_first", 9, COLUMN["d_first"], "")
    output = output.replace("ngspice-45 done", " meas tran d_first trig v(a) val=0.9 rise=1 targ v(x) val=0.9 "
                            "rise=1 failed!\nngspice-45 done")
    with pytest.raises(CharError):
        char.results(iso0(), TT, output, "Error: &d_first: no such variable.")
    with pytest.raises(CharError):
        char.results(iso0(), TT, output.replace("failed!", ""))


@pytest.mark.parametrize("field", ["$chosen", "1.5", "x"])
def test_garbled_sweep_state_refused(field):
    with pytest.raises(CharError):
        char.results(iso0(), TT, edit(clean(), "sweep0_first", 4, 1, field))


@pytest.mark.parametrize("field", ["25", "-1", "$&index"])
def test_garbled_sweep_index_refused(field):
    with pytest.raises(CharError):
        char.results(iso0(), TT, edit(clean(), "sweep0_first", 4, 0, field))


def test_sweep_point_twice_and_one_missing_refused():
    with pytest.raises(CharError):
        char.results(iso0(), TT, edit(clean(), "sweep0_first", 4, 0, "3"))


# ---------------------------------------------------------------- deck against the parser
def shapes(lines):
    """Kind and field count of each result line, with arc numbers and edges dropped."""
    found = set()
    for line in lines:
        words = line.split()
        found.add((re.sub(r"^(probe|sweep)\d+(_\w+)?$", r"\1", words[1]), len(words) - 2))
    return found


def test_deck_echoes_the_lines_the_helper_crafts():
    cell = iso0()
    deck = char.deck(cell, TT, "models.lib", "iso0_1.spice")
    echoes = [line[len('echo "'):-1] for line in deck.splitlines() if line.startswith('echo "%s ' % char.TAG)]
    printed = [line for line in clean().splitlines() if line.startswith(char.TAG + " ")]
    assert shapes(echoes) == shapes(printed)
    assert deck.count("\nop\n") == len(cell.states())
    assert "set num_threads=1" in deck


def test_missing_ngspice_refused(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice cannot be started"):
        char.run(iso0(), TT, os.path.join(ROOT, "cells", "iso0_1", "iso0_1.spice"), str(tmp_path / "run"))


def test_unknown_corner_writes_no_results(tmp_path, capsys):
    out = tmp_path / "iso0_1.json"
    assert char.main(["iso0_1", "nokit", "--netlist", os.path.join(ROOT, "cells", "iso0_1", "iso0_1.spice"),
                      "-o", str(out)]) == 1
    assert not out.exists()
    assert capsys.readouterr().err.startswith("char: iso0_1: no corner nokit")


# ---------------------------------------------------------------- cross-check comparison
@pytest.mark.parametrize("ours, theirs, ok", [
    (1.999, 1.0, True), (2.001, 1.0, False),
    (1.0, 1.999, True), (1.0, 2.001, False),
    (0.501, 1.0, True), (0.499, 1.0, False),
    (1.0, 0.501, True), (1.0, 0.499, False),
    (2.0, 1.0, True), (0.5, 1.0, True),
])
def test_crosscheck_ratio_bounds(ours, theirs, ok):
    ratio, passed = crosscheck.compare(ours, theirs)
    assert ratio == pytest.approx(ours / theirs)
    assert passed is ok


@pytest.mark.parametrize("ours, theirs", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (1.0, -1.0),
                                          (float("nan"), 1.0), (1.0, float("inf"))])
def test_crosscheck_refuses_values_that_give_no_ratio(ours, theirs):
    assert crosscheck.compare(ours, theirs)[1] is False


LIBERTY = """\
library ("paddock_tt_025C_1v80") {
  cell ("iso0_1") {
    leakage_power () {
      when : "!A&SLEEP";
      value : 0.58;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 7.17659;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00517987;
      rise_capacitance : 0.00517987;
      fall_capacitance : 0.00517916;
    }
    pin ("X") {
      direction : output;
      max_capacitance : 0.05;
    }
  }
}
"""


def test_crosscheck_reads_liberty_values():
    assert crosscheck.leakage_nw(LIBERTY, "iso0_1", "A&SLEEP") == 7.17659
    assert crosscheck.capacitance_pf(LIBERTY, "iso0_1", "A") == {
        "capacitance": 0.00517987, "rise_capacitance": 0.00517987, "fall_capacitance": 0.00517916}


@pytest.mark.parametrize("text, call", [
    (LIBERTY.replace('"A&SLEEP"', '"A&!SLEEP"'), "leakage"),
    (LIBERTY.replace("value : 7.17659;", ""), "leakage"),
    (LIBERTY.replace("value : 7.17659;", "value : 7.1x;"), "leakage"),
    (LIBERTY.replace('"!A&SLEEP"', '"A&SLEEP"'), "leakage"),
    (LIBERTY.replace('cell ("iso0_1")', 'cell ("iso1_1")'), "leakage"),
    (LIBERTY.replace("      capacitance : 0.00517987;\n", ""), "capacitance"),
    (LIBERTY.replace("fall_capacitance : 0.00517916;", ""), "capacitance"),
    (LIBERTY.replace('pin ("A")', 'pin ("B")'), "capacitance"),
    (LIBERTY[:LIBERTY.index('    pin ("X")')], "capacitance"),
])
def test_crosscheck_missing_liberty_value_fails(text, call):
    with pytest.raises(crosscheck.CrossCheckError):
        if call == "leakage":
            crosscheck.leakage_nw(text, "iso0_1", "A&SLEEP")
        else:
            crosscheck.capacitance_pf(text, "iso0_1", "A")


def test_crosscheck_stops_on_a_missing_liberty_value(tmp_path, capsys):
    path = tmp_path / "lacking.lib"
    path.write_text(LIBERTY.replace('"A&SLEEP"', '"A"'))
    assert crosscheck.main(["--liberty", str(path), "--out", str(tmp_path / "runs")]) == 1
    assert "leakage" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_crosscheck_stops_on_a_missing_liberty(tmp_path, capsys):
    assert crosscheck.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path / "runs")]) == 1
    assert "can't be read" in capsys.readouterr().err


@pytest.mark.parametrize("stdout, stderr", [
    ("crosscheck A 0\n", ""),
    ("crosscheck A 0\ncrosscheck A 1E-12\ncrosscheck X 1\n", ""),
    ("crosscheck A 0\ncrosscheck X\n", ""),
    ("crosscheck A 0\ncrosscheck X nan\n", ""),
    ("crosscheck A 0\ncrosscheck X 1E+999\n", ""),
    ("crosscheck A 0\ncrosscheck X 1\n", "Error: v_x: no such vector."),
    ("", ""),
])
def test_crosscheck_parser_refuses_broken_runs(stdout, stderr):
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.parse(stdout, stderr, ["A", "X"])


def test_crosscheck_swing_mean():
    assert crosscheck.average([(0, 1.0), (1, 3.0), (2, 1.0)]) == pytest.approx(2.0)
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.average([(0, 1.0)])


# ---------------------------------------------------------------- corners of both limits files
def case(name):
    return os.path.join(CASES, name)


def test_corners_of_library_and_controller():
    table = char.corners()
    assert list(table) == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert table["ff_n40C_1v95"] == char.Corner("ff_n40C_1v95", "ff", 1.95, -40.0, {"vddl": 1.32})
    assert table["tt_025C_1v80"] == TT


def test_one_corner_in_two_files_with_equal_values_accepted():
    table = char.corners((char.LIMITS, case("corners_fast.toml")))
    assert sorted(table) == ["ff_n40C_1v95", "ss_100C_1v60", "tt_025C_1v80"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_corner_in_two_files_with_different_values_refused(order):
    files = [char.LIMITS, case("corners_clash.toml")]
    with pytest.raises(CharError, match="corner tt_025C_1v80 differs between"):
        char.corners([files[index] for index in order])


@pytest.mark.parametrize("name, words", [
    ("absent.toml", "can't be read"),
    ("corners_garbled.toml", "can't be read"),
    ("corners_short.toml", "without a usable 'vdd'"),
])
def test_unreadable_limits_refused(name, words):
    with pytest.raises(CharError, match=words):
        char.corners((char.LIMITS, case(name)))


def test_signoff_corners_match_the_limits():
    with open(os.path.join(ROOT, "signoff", "paddock.toml"), "rb") as handle:
        listed = tomllib.load(handle)["corner"]
    table = char.corners()
    assert [item["name"] for item in listed] == list(table)
    for item in listed:
        if "vdd" in item:
            copy = char.Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]),
                               dict(item.get("params", {})))
            assert copy == table[item["name"]]


# ---------------------------------------------------------------- platform gates
@pytest.mark.parametrize("name, sense, states", [
    ("sky130_fd_sc_hs__and2_1", "positive_unate", [[{"B": 1}], [{"A": 1}]]),
    ("sky130_fd_sc_hs__or2_1", "positive_unate", [[{"B": 0}], [{"A": 0}]]),
])
def test_platform_gate_plan(name, sense, states):
    netlist = char.describe(name).schematic()
    cell = char.plan(char.describe(name), char.netlist_ports(netlist, name))
    assert cell.inputs == ["A", "B"] and cell.outputs == ["X"]
    assert cell.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert [(arc.pin, arc.sense) for arc in cell.arcs] == [("A", sense), ("B", sense)]
    assert [arc.states for arc in cell.arcs] == states


def test_our_cell_described_by_its_pcell():
    found = char.describe("iso0_1")
    assert found.NAME == "iso0_1" and issubclass(found, RowCell)



# Extracted form: the kit's ports, wire resistors to Magic's __label nets
# and a .subckt line continued onto a second line.
EXTRACTED = """* sky130_fd_sc_hs__and2_1, extracted by Magic
.subckt sky130_fd_sc_hs__and2_1 A B VGND VNB
+ VPB VPWR X
X0 VGND__label3xt0 B__label6xt0 a_143_136 VNB__label0xt2 sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X5 X__label7xt0 a_56_136 VPWR__label2xt2 VPB__label1xt0 sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
Rw0 VGND VGND__label3xt0 223.618
Rw5 X X__label7xt0 26.3844
Cw0 A__label4xt0 B__label6xn0 3.026e-17
.ends sky130_fd_sc_hs__and2_1
"""


def test_extracted_platform_gate_plans_as_its_kit_netlist(tmp_path):
    name = "sky130_fd_sc_hs__and2_1"
    path = tmp_path / (name + ".spice")
    path.write_text(EXTRACTED)
    kit = char.netlist_ports(char.describe(name).schematic(), name)
    assert char.netlist_ports(str(path), name) == kit == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    cell = char.plan(char.describe(name), char.netlist_ports(str(path), name))
    assert cell.supplies == SUPPLIES
    deck = char.deck(cell, TT, "models.lib", str(path))
    assert "x_dut a b vgnd vnb vpb vpwr x %s" % name in deck
    assert "__label" not in deck


def test_ports_stop_at_the_first_line_that_does_not_continue(tmp_path):
    path = tmp_path / "and2.spice"
    path.write_text(EXTRACTED.replace("+ VPB VPWR X\n", "").replace(" VNB\n", " VNB VPB VPWR X\n", 1))
    assert char.netlist_ports(str(path), "sky130_fd_sc_hs__and2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


@pytest.mark.parametrize("text, words", [
    (EXTRACTED.replace("hs__and2_1 A", "hs__and2_2 A"), "holds no subcircuit sky130_fd_sc_hs__and2_1"),
    (EXTRACTED.replace("+ VPB VPWR X\n", ""), "pin X is not a port"),
    (None, "can't be read"),
])
def test_extracted_netlist_missing_or_garbled_refused(tmp_path, text, words):
    name = "sky130_fd_sc_hs__and2_1"
    path = tmp_path / (name + ".spice")
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=words):
        char.plan(char.describe(name), char.netlist_ports(str(path), name))


def test_the_extraction_configuration_lists_every_platform_gate():
    with open(os.path.join(ROOT, "signoff", "platform_gates.toml"), "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    assert set(platform_cells.CELLS) <= set(listed)
