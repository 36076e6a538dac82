# ---------------------------------------------------------------------------
# test_liberty.py   Liberty writer and the Verilog models read from it
# ---------------------------------------------------------------------------

import json
import os
import re

import pytest

from paddock import char, liberty, platform_cells, schematic, verilog
from paddock.build import build, cell_class
from paddock.verilog import VerilogError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("iso0_1", "lsh_1", "slpgen_1", "th22s_1")
TT = char.Corner("tt_025C_1v80", "tt", 1.8, 25.0, {"vddl": 1.2})
FF = char.Corner("ff_n40C_1v95", "ff", 1.95, -40.0, {"vddl": 1.32})
MIDDLE = verilog.POINT


# ---------------------------------------------------------------- results as paddock.char writes them
def grid(base):
    """A 5 x 5 table whose every entry is distinct."""
    return [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(len(char.LOADS_PF))]
            for i in range(len(char.SLEWS_NS))]


TABLES = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.05, "fall_transition": 0.04,
          "rise_power": 0.003, "fall_power": 0.002}


def result(name, corner=TT):
    if name in platform_cells.CELLS:
        ports = char.netlist_ports(platform_cells.CELLS[name].schematic(), name)
    else:
        ports = schematic.read(os.path.join(ROOT, "cells", name, name + ".spice")).ports
    cell = char.plan(char.describe(name), ports)
    arcs = []
    for number, arc in enumerate(cell.arcs):
        item = {"pin": arc.pin, "output": arc.output, "sense": arc.sense, "states": [arc.states[0]] * 2,
                "charge": [-9e-15, 9e-15]}
        item.update({kind: grid(base + 0.3 * number) for kind, base in TABLES.items()})
        arcs.append(item)

    # The first pin draws more on its rise, every other pin more on its fall.
    capacitance = {pin: {"rise": 0.0052 - 0.0004 * bool(index), "fall": 0.0050}
                   for index, pin in enumerate(cell.inputs)}
    inputs = {pin: [[2e-15 * (slew + 1), 2e-14, 4e-9, -5e-15, 5e-15] for slew in range(len(char.SLEWS_NS))]
              for pin in cell.inputs if char.quiet_state(cell, pin) is not None}
    leakage = [{"state": state, "watts": 1e-9 * (index + 1)} for index, state in enumerate(cell.states())]
    return {"cell": name, "corner": corner.name, "ports": ports, "inputs_order": cell.inputs,
            "outputs_order": cell.outputs, "leakage": leakage, "arcs": arcs, "inputs": inputs,
            "capacitance": capacitance}


def library(names=CELLS, corner=TT):
    results = [result(name, corner) for name in names]
    supplies = []
    for item in results:
        supplies += [port for port in item["ports"] if port in liberty.SUPPLY_PINS and port not in supplies]
    lines = liberty.header(corner, supplies)
    for item in results:
        lines += liberty.cell_lines(cell_class(item["cell"]), item, corner, 10.0)
    return "\n".join(lines + ["}", ""])


@pytest.fixture(scope="module")
def text():
    return library()


def written(tmp_path, body, name="paddock_tt_025C_1v80.lib"):
    path = tmp_path / name
    path.write_text(body)
    return str(path)


def body(text, keyword, name):
    """Text of one group, found by its brace depth."""
    match = re.search(r'\b%s \("%s"\) \{' % (keyword, re.escape(name)), text)
    assert match, (keyword, name)
    depth, index = 1, match.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[match.end():index - 1]


# ---------------------------------------------------------------- read back
@pytest.mark.parametrize("name", CELLS)
def test_read_back_functions_arcs_and_middle_values(tmp_path, text, name):
    cells = verilog.read(written(tmp_path, text))
    assert sorted(cells) == sorted(CELLS)
    inputs, outputs = cells[name]
    want = result(name)
    assert inputs == want["inputs_order"]
    assert list(outputs) == ["X"]
    function, arcs = outputs["X"]
    assert function == "(%s)" % cell_class(name).FUNCTIONS["X"]
    assert arcs == [(arc["pin"], arc["sense"], arc["cell_rise"][2][2], arc["cell_fall"][2][2])
                    for arc in want["arcs"]]
    assert MIDDLE == (2, 2)


def test_middle_value_is_the_centre_of_the_grid(tmp_path, text):
    _, arcs = verilog.read(written(tmp_path, text))["th22s_1"][1]["X"]
    assert [(pin, rise, fall) for pin, _, rise, fall in arcs] == [
        ("A", 0.122, 0.222), ("B", 0.422, 0.522), ("SLEEP", 0.722, 0.822)]


def test_module_assigns_and_specifies(tmp_path, text):
    inputs, outputs = verilog.read(written(tmp_path, text))["iso0_1"]
    lines = verilog.module("iso0_1", inputs, outputs, "paddock_tt_025C_1v80.lib").splitlines()
    assert "module iso0_1 (X, A, SLEEP);" in lines
    assert "  assign X = (A&~SLEEP);" in lines
    specify = lines[lines.index("  specify") + 1:lines.index("  endspecify")]
    assert specify == ["    (A +=> X) = (0.122, 0.222);", "    (SLEEP -=> X) = (0.422, 0.522);"]


def test_main_writes_every_cell(tmp_path, text):
    path = written(tmp_path, text)
    out = tmp_path / "verilog"
    assert verilog.main([path] + list(CELLS) + ["-o", str(out)]) == 0
    assert sorted(os.listdir(out)) == sorted(name + ".v" for name in CELLS)
    model = (out / "slpgen_1.v").read_text()
    assert "  assign X = (A|~B_N);" in model
    assert "    (B_N -=> X) = (0.422, 0.522);" in model


# ---------------------------------------------------------------- cell attributes
def test_level_shifter_attributes(text):
    lsh = body(text, "cell", "lsh_1")
    assert "is_level_shifter : true;" in lsh
    assert "level_shifter_type : LH;" in lsh
    assert "is_isolation_cell" not in lsh
    vddl = body(lsh, "pg_pin", "VDDL")
    assert 'voltage_name : "VDDL";' in vddl
    assert "pg_type : primary_power;" in vddl
    pin = body(lsh, "pin", "A")
    assert 'related_power_pin : "VDDL";' in pin
    assert "input_voltage_range (1.08, 1.32);" in pin
    assert 'related_power_pin : "VPWR";' in body(lsh, "pin", "X")
    assert 'voltage_map ("VDDL", 1.2);' in text


def test_isolation_attributes(text):
    iso = body(text, "cell", "iso0_1")
    assert "is_isolation_cell : true;" in iso
    assert "is_level_shifter" not in iso
    assert "isolation_cell_data_pin : true;" in body(iso, "pin", "A")
    assert "isolation_cell_enable_pin : true;" in body(iso, "pin", "SLEEP")
    assert "isolation_cell" not in body(iso, "pin", "X")
    assert 'related_power_pin : "VPWR";' in body(iso, "pin", "A")


@pytest.mark.parametrize("name", ["slpgen_1", "th22s_1"])
def test_plain_cells_carry_neither(text, name):
    cell = body(text, "cell", name)
    assert "isolation" not in cell and "level_shifter" not in cell and "VDDL" not in cell


def test_leakage_in_nanowatts_by_state(text):
    iso = body(text, "cell", "iso0_1")
    found = re.findall(r'when : "([^"]*)";\s*value : ([^;]*);', iso)
    assert found == [("!A&!SLEEP", "1"), ("!A&SLEEP", "2"), ("A&!SLEEP", "3"), ("A&SLEEP", "4")]
    assert "cell_leakage_power : 2.5;" in iso


def test_capacitance_is_the_greater_of_rise_and_fall(text):
    iso = body(text, "cell", "iso0_1")
    a, sleep = body(iso, "pin", "A"), body(iso, "pin", "SLEEP")
    assert "      capacitance : 0.0052;" in a
    assert "rise_capacitance : 0.0052;" in a and "fall_capacitance : 0.005;" in a
    assert "      capacitance : 0.005;" in sleep
    assert "rise_capacitance : 0.0048;" in sleep and "fall_capacitance : 0.005;" in sleep


def test_input_energy_less_leakage():
    rises, falls = liberty.input_energy(result("iso0_1"), TT, "A")
    for index, slew in enumerate(char.SLEWS_NS):
        rise, fall, stop = char.window(slew)
        assert rises[index] == pytest.approx((2e-15 * (index + 1) - 4e-9 * (fall - rise) * 1e-9) * 1e12)
        assert falls[index] == pytest.approx((2e-14 - 4e-9 * (stop - fall) * 1e-9) * 1e12)


def test_pin_without_quiet_state_has_no_input_power(text):
    assert "internal_power" not in body(body(text, "cell", "lsh_1"), "pin", "A")
    assert "internal_power" in body(body(text, "cell", "iso0_1"), "pin", "A")


# ---------------------------------------------------------------- whole file from results
def test_write_takes_area_from_the_gds(tmp_path, monkeypatch):
    build("iso0_1", str(tmp_path / "build" / "gds" / "iso0_1.gds"))
    monkeypatch.setattr(char, "ROOT", str(tmp_path))
    source = tmp_path / "iso0_1.json"
    source.write_text(json.dumps(result("iso0_1")))
    out = tmp_path / "paddock_tt_025C_1v80.lib"
    liberty.write("tt_025C_1v80", [str(source)], str(out))
    assert "area : 9.5904;" in body(out.read_text(), "cell", "iso0_1")
    assert list(verilog.read(str(out))) == ["iso0_1"]


def test_platform_gates_need_no_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "ROOT", str(tmp_path))
    sources = []
    for name in platform_cells.CELLS:
        source = tmp_path / (name + ".json")
        source.write_text(json.dumps(result(name, FF)))
        sources.append(str(source))
    out = tmp_path / "platform_ff_n40C_1v95.lib"
    liberty.write("ff_n40C_1v95", sources, str(out), prefix="platform")
    text = out.read_text()
    assert 'library ("platform_ff_n40C_1v95")' in text and "nom_voltage : 1.95;" in text
    for name, function in (("sky130_fd_sc_hs__and2_1", "(A&B)"), ("sky130_fd_sc_hs__or2_1", "(A|B)")):
        cell = body(text, "cell", name)
        assert "area : 7.9920;" in cell
        assert 'function : "%s";' % function in cell


def test_platform_gate_area_is_read_from_the_platform_lef():
    # and2_1 and or2_1 are 5 sites of 0.48 um in a 3.33 um row
    for cell in platform_cells.CELLS.values():
        assert cell.area() == pytest.approx(5 * 0.48 * 3.33)


def test_platform_gates_without_flow_home_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "ROOT", str(tmp_path))
    source = tmp_path / "sky130_fd_sc_hs__and2_1.json"
    source.write_text(json.dumps(result("sky130_fd_sc_hs__and2_1", FF)))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(liberty.LibertyError, match="FLOW_HOME is not set"):
        liberty.write("ff_n40C_1v95", [str(source)], str(tmp_path / "out.lib"), prefix="platform")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match="sky130_fd_sc_hs_merged.lef can't be read"):
        liberty.write("ff_n40C_1v95", [str(source)], str(tmp_path / "out.lib"), prefix="platform")


@pytest.mark.parametrize("corner, content, words", [
    ("ss_100C_1v60", None, "holds corner tt_025C_1v80"),
    ("nokit", None, "no corner nokit"),
    ("tt_025C_1v80", '{"cell": "iso0_1", ', "can't be read"),
])
def test_write_refuses_wrong_results(tmp_path, capsys, corner, content, words):
    source = tmp_path / "iso0_1.json"
    source.write_text(content or json.dumps(result("iso0_1")))
    out = tmp_path / "out.lib"
    assert liberty.main([corner, str(source), "-o", str(out)]) == 1
    assert words in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- garbled Liberty files
def first_value(text, kind, value):
    """text with the first entry of the first table of a kind replaced."""
    start = text.index('%s ("%s")' % (kind, liberty.TEMPLATE))
    row = text.index('"', text.index("values", start)) + 1
    end = text.index(",", row)
    return text[:row] + value + text[end:]


def drop_closing(text, keyword, name):
    """text with the closing brace of one group removed."""
    start = text.index('%s ("%s")' % (keyword, name))
    inner = body(text[start:], keyword, name)
    end = text.index(inner, start) + len(inner)
    return text[:end] + text[end + 1:]


GARBLED = {
    "library unclosed":          lambda text: text.rstrip()[:-1],
    "cell unclosed":             lambda text: drop_closing(text, "cell", "slpgen_1"),
    "pin unclosed":              lambda text: drop_closing(text, "pin", "SLEEP"),
    "word in cell_rise":         lambda text: first_value(text, "cell_rise", "fast"),
    "two points in a number":    lambda text: first_value(text, "cell_fall", "0.1.2"),
    "nan in cell_rise":          lambda text: first_value(text, "cell_rise", "nan"),
    "cell_rise of two rows":     lambda text: re.sub(r'(cell_rise \("table_5x5"\) \{.*?values \( \\\n(?:[^\n]*\n){2})'
                                                     r'(?:[^\n]*\n){3}', r"\1", text, count=1, flags=re.S),
    "no cell_fall":              lambda text: text.replace('cell_fall ("table_5x5")', 'cell_flal ("table_5x5")', 1),
    "no library group":          lambda text: text.replace('library ("', 'librari ("', 1),
    "two library groups":        lambda text: text + text,
    "direction inout":           lambda text: text.replace("direction : input;", "direction : inout;", 1),
    "direction missing":         lambda text: text.replace("direction : output;", "", 1),
    "unknown timing sense":      lambda text: text.replace("timing_sense : positive_unate;",
                                                           "timing_sense : sideways_unate;", 1),
    "timing sense missing":      lambda text: text.replace("timing_sense : negative_unate;", "", 1),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_liberty_refused_by_read(tmp_path, text, name):
    garbled = GARBLED[name](text)
    assert garbled != text
    with pytest.raises(VerilogError):
        verilog.read(written(tmp_path, garbled))


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_liberty_fails_the_command(tmp_path, capsys, text, name):
    out = tmp_path / "verilog"
    code = verilog.main([written(tmp_path, GARBLED[name](text))] + list(CELLS) + ["-o", str(out)])
    assert code == 1
    assert capsys.readouterr().err.startswith("verilog: ")


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(VerilogError, match="can't be read"):
        verilog.read(str(tmp_path / "none.lib"))


def test_cell_missing_from_the_liberty(tmp_path, capsys, text):
    out = tmp_path / "verilog"
    assert verilog.main([written(tmp_path, text), "iso0_1", "absent_1", "-o", str(out)]) == 1
    assert "holds no cell absent_1" in capsys.readouterr().err
    assert not (out / "absent_1.v").exists()


def test_function_with_unknown_operator_refused():
    with pytest.raises(VerilogError, match="operator"):
        verilog.module("odd_1", ["A", "B"], {"X": ("(A+B)", [])}, "odd.lib")
