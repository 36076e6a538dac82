# ---------------------------------------------------------------------------
# test_ss_ctrl_sequences.py   SEL loop, SEL-Ko order and hazard tests
# ---------------------------------------------------------------------------

import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK = os.path.join(ROOT, "block", "ss_ctrl")
CASES = os.path.join(ROOT, "tests", "cases", "ss_ctrl")
RTL = os.path.join(BLOCK, "ss_ctrl.v")
FLAT = os.path.join(CASES, "flat.v")
COMMAND = os.path.join(BLOCK, "routed_sequences.py")
VIEWS = os.path.join(ROOT, "views", "verilog")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sequences = load("ss_ctrl_sequences", os.path.join(ROOT, "tests", "ss_ctrl_sequences.py"))
command = load("ss_ctrl_routed_sequences", COMMAND)


def run(netlist, folder):
    return subprocess.run([sys.executable, COMMAND, str(netlist), "--build", str(folder)],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def record(folder):
    with open(os.path.join(str(folder), "record.json")) as handle:
        return json.load(handle)


def flat_copy(tmp_path, *edits):
    """flat.v with each (old, new) pair replaced wherever it occurs."""
    with open(FLAT) as handle:
        text = handle.read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "edited.v"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- path sums by hand
# Round delays in ps, so each sum can be followed on paper.
DELAYS = {
    ("lsh_1", "A"):      (200, 1700),
    ("slpgen_1", "A"):   (100, 150),
    ("slpgen_1", "B_N"): (120, 130),
    ("th22s_1", "A"):    (250, 450),
    ("th22s_1", "B"):    (230, 400),
    ("th22s_1", "SLEEP"): (300, 350),
}


def test_null_path_sums():
    # Ko(first) reaches th22s_1 at 100 + 3000 + 200 = 3300 ps and SEL at
    # 2000 + 1700 = 3700 ps, so the rule is broken by 400 ps. th22s_1 rises
    # at 3300 + 230 and falls at 3700 + 450, a pulse of 620 ps.
    assert sequences.path_sums(DELAYS, "null", 2000, 2000, 3000) == (-400, 620, True, 100)


def test_null_break_inside_the_rise_is_not_visible():
    # Broken by 200 ps, under th22s_1's 230 ps rise from B.
    margin, width, visible, _ = sequences.path_sums(DELAYS, "null", 1800, 1800, 3000)
    assert (margin, width, visible) == (-200, 420, False)


def test_null_margin_takes_the_later_sel():
    # Unequal SEL times in both orders give the same margin.
    assert sequences.path_sums(DELAYS, "null", 500, 1000, 3000)[0] == 600
    assert sequences.path_sums(DELAYS, "null", 1000, 500, 3000)[0] == 600


def test_wake_path_sums():
    # slp(first) falls 200 + 130 = 330 ps after its sel_l, and its Ko falls
    # at th22s_1 at 500 + 330 + 3000 + 1700 = 5530 ps. The other SEL arrives
    # at 6000 + 200 = 6200 ps, 670 ps late. Ko_Comb falls at 5530 + 400 and
    # rises at 6200 + 250, an early RFN of 520 ps.
    assert sequences.path_sums(DELAYS, "wake", 500, 6000, 3000) == (-670, 520, True, 330)
    assert sequences.path_sums(DELAYS, "wake", 500, 500, 3000)[:3] == (4830, -4980, False)


def rst_case(port, after):
    return {"kind": "rst", "port": port, "time": after}


def step_case(rst, sel, lead):
    return {"kind": "step", "rst": rst, "sel": sel, "time": lead}


def test_rst_after_sel_fall_sums():
    # SEL reaches th22s_1's A at 1700 ps and rst falls at 500, so the term
    # rises at 500 + 300 and falls at 1700 + 450.
    assert sequences.hazard_sums(DELAYS, rst_case("sel_l", 500)) == (-1200, "0", [(800, "1"), (2150, "0")])


def test_rst_after_ko_fall_just_past_the_sleep_rise():
    # th22s_1 rises 300 ps after SLEEP falls, so the term shows only while
    # the shifted Ko falls more than 300 ps after rst.
    assert sequences.hazard_sums(DELAYS, rst_case("ko_l", 1399)) == (-301, "0", [(1699, "1"), (2100, "0")])
    assert sequences.hazard_sums(DELAYS, rst_case("ko_l", 1401)) == (-299, "0", [])
    assert sequences.hazard_sums(DELAYS, rst_case("ko_l", 1800)) == (100, "0", [])


def test_ko_step_product_just_past_the_shifter_skew():
    # The fall reaches and2_1 at 1700 ps and the rise at lead + 200.
    assert sequences.hazard_sums(DELAYS, step_case(0, "00", 0)) == (-1500, "0", [(200, "1"), (1700, "0")])
    assert sequences.hazard_sums(DELAYS, step_case(0, "00", 1499)) == (-1, "0", [(1699, "1"), (1700, "0")])
    assert sequences.hazard_sums(DELAYS, step_case(0, "00", 1501)) == (1, "0", [])
    assert sequences.hazard_sums(DELAYS, step_case(1, "11", 0)) == (-1500, "0", [(200, "1"), (1700, "0")])


def test_ko_step_one_selected_gives_one_edge():
    # The falling term holds ko_comb until 1700 + 400, and the rising term
    # takes it at the shifted rise, so neither order leaves a pulse.
    assert sequences.hazard_sums(DELAYS, step_case(0, "10", 0)) == (None, "1", [(2100, "0")])
    assert sequences.hazard_sums(DELAYS, step_case(0, "10", 3000)) == (None, "1", [(2100, "0")])
    assert sequences.hazard_sums(DELAYS, step_case(0, "01", 0)) == (None, "0", [(200, "1")])
    assert sequences.hazard_sums(DELAYS, step_case(0, "01", 3000)) == (None, "0", [(3430, "1")])


def test_ko_step_both_selected():
    # Falling term down at 2100 ps, rising term up at lead + 200 + 230.
    assert sequences.hazard_sums(DELAYS, step_case(0, "11", 0)) == (1500, "1", [])
    assert sequences.hazard_sums(DELAYS, step_case(0, "11", 3000)) == (-1500, "1", [(2100, "0"), (3430, "1")])

    # A break of the order at the inputs is covered by th22s_1's rise
    # being faster than its fall.
    assert sequences.hazard_sums(DELAYS, step_case(0, "11", 1600)) == (-100, "1", [])


def test_pulse_names():
    assert sequences.pulse("0", [(200, "1"), (1700, "0")]) == ("false RFD", 1500)
    assert sequences.pulse("1", [(2100, "0"), (3430, "1")]) == ("false RFN", 1330)
    assert sequences.pulse("1", [(2100, "0")]) == (None, None)
    assert sequences.pulse("0", [(1, "1"), (2, "0"), (3, "1")]) == (None, None)


def test_cases_state_the_sums():
    # Every written case gives the edges and fault that the cell delays give.
    delays = sequences.cell_delays()
    for case in sequences.hazard_cases():
        margin, before, edges = sequences.hazard_sums(delays, case)
        pattern = "".join("r" if level == "1" else "f" for _, level in edges)
        assert (pattern, sequences.pulse(before, edges)[0]) == (case["edges"], case["fault"]), case["case"]
        if margin is not None:
            assert (margin > 0) == (case["fault"] is None), case["case"]


# ---------------------------------------------------------------- cell delays
def copy_views(tmp_path, cell=None, old=None, new=None):
    paths = []
    for name in sorted(os.listdir(VIEWS)):
        with open(os.path.join(VIEWS, name)) as handle:
            text = handle.read()
        if name == "%s.v" % cell:
            assert old in text
            text = text.replace(old, new)
        path = tmp_path / name
        path.write_text(text)
        paths.append(str(path))
    return paths


def test_views_give_every_arc():
    delays = sequences.cell_delays()
    for arc in sequences.ARCS:
        rise, fall = delays[arc]
        assert 0 < rise < 3000 and 0 < fall < 3000


def test_garbled_specify_line_fails(tmp_path):
    paths = copy_views(tmp_path, "lsh_1", "(A +=> X) = (", "(A +=> X) = (0.1 ")
    with pytest.raises(ValueError, match="unparsed specify line of lsh_1"):
        sequences.cell_delays(paths)


def test_missing_arc_fails(tmp_path):
    paths = copy_views(tmp_path, "th22s_1", "    (B +=> X)", "    (C +=> X)")
    with pytest.raises(ValueError, match="no specify delay for th22s_1 B"):
        sequences.cell_delays(paths)


def test_delays_on_a_platform_gate_fail(tmp_path):
    gate = tmp_path / "gate.v"
    gate.write_text("module sky130_fd_sc_hs__or2_1 (X, A, B);\n  specify\n    (A +=> X) = (0.1, 0.1);\n"
                    "  endspecify\nendmodule\n")
    with pytest.raises(ValueError, match="or2_1 carries delays"):
        sequences.cell_delays(copy_views(tmp_path) + [str(gate)])


# ---------------------------------------------------------------- simulation
@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl") / "sim"
    done = run(RTL, folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done, record(folder)


def test_rtl_passes(rtl):
    done, result = rtl
    assert "PASS, both loops, all 16 order cases and all 28 hazard cases as specified" in done.stdout
    assert result["loop_slp_in"]["result"] == "wakes"
    assert result["loop_slp"]["result"] == "deadlock"

    # both orders alike
    cases = {case["case"]: case for case in result["order"]}
    for case in result["order"]:
        mirror = cases[case["case"].replace("pipeline %d" % case["first"], "pipeline %d" % (1 - case["first"]))]
        assert (case["edges"], case["width_ns"]) == (mirror["edges"], mirror["width_ns"])
        if case["fault"]:
            assert case["width_ns"] > 0

    hazards = {case["case"]: case for case in result["hazards"]}
    for case in result["hazards"]:
        index = int(case["case"][-1]) if case["kind"] == "rst" else int(case["case"].split()[-2])
        mirror = hazards[case["case"].replace("pipeline %d" % index, "pipeline %d" % (1 - index))]
        assert (case["edges"], case["edge_ns"]) == (mirror["edges"], mirror["edge_ns"])
    assert sum(1 for case in result["hazards"] if case["fault"]) == 10


@pytest.mark.parametrize("garble", [
    lambda result: result.pop("order"),
    lambda result: result["order"][3].pop("edges"),
    lambda result: result["order"][6].update(edges="r", problems=[]),
    lambda result: result["loop_slp"].update(result="wakes"),
    lambda result: result["loop_slp_in"]["phases"].pop(),
    lambda result: result["order"].pop(),
    lambda result: result.pop("hazards"),
    lambda result: result["hazards"][0].pop("edge_ns"),
    lambda result: result["hazards"][2].update(edges="rf", fault="false RFD", width_ns=1.0, problems=[]),
    lambda result: result["hazards"][9]["edge_ns"].pop(),
    lambda result: result["hazards"].pop(),
])
def test_garbled_or_short_record_fails(rtl, monkeypatch, capsys, garble):
    tests = command.COCOTB_TESTS
    result = json.loads(json.dumps(rtl[1]))
    assert command.verdict(result, tests, 0) == []
    garble(result)
    monkeypatch.setattr(command, "simulate", lambda netlist, folder: (result, tests, 0))
    assert command.main([RTL]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_failed_cocotb_test_fails(rtl):
    assert command.verdict(rtl[1], 4, 1) == ["cocotb ran 4 tests with 1 failures, not 4 passing"]
    assert command.verdict(rtl[1], 3, 0) == ["cocotb ran 3 tests with 0 failures, not 4 passing"]


def test_flat_netlist_passes(tmp_path):
    done = run(FLAT, tmp_path / "sim")
    assert done.returncode == 0, done.stdout + done.stderr


def test_zero_delay_build_fails(tmp_path):
    # Without specify delays slp follows its cause in the same step, which
    # the order test's slp-delay check finds in every case.
    result, _, _ = command.simulate(RTL, str(tmp_path / "sim"), specify=False)
    assert len(result["order"]) == command.ORDER_CASES
    for case in result["order"]:
        assert any(problem.startswith("slp delays [0.0, 0.0] ns") for problem in case["problems"]), case["case"]
    assert any("slp delays [0.0, 0.0] ns" in problem for problem in command.case_problems(result, "order"))


def test_exchanged_th22_inputs_fail(tmp_path):
    # SEL and Ko exchanged on pipeline 0's th22s_1. The function is the
    # same, so the model test passes, but every pulse edge that pipeline 0's
    # term makes now comes through the other pin. That is both edges of the
    # false RFD and of the early RFN with pipeline 0 first, and the closing
    # rise of the early RFN with pipeline 1 first.
    netlist = flat_copy(tmp_path, (".A(sel[0]),\n    .B(ko[0]),", ".A(ko[0]),\n    .B(sel[0]),"))
    done = run(netlist, tmp_path / "sim")
    assert done.returncode == 1
    assert "null, rule broken, pipeline 0 first: false RFD 3.465 ns wide" in done.stdout
    failing = {case["case"] for case in record(tmp_path / "sim")["order"] if case["problems"]}
    assert failing == {"null, rule broken narrowly, pipeline 0 first", "null, rule broken, pipeline 0 first",
                       "wake, SEL bit by bit, narrowly late, pipeline 0 first",
                       "wake, SEL bit by bit, late, pipeline 0 first",
                       "wake, SEL bit by bit, narrowly late, pipeline 1 first",
                       "wake, SEL bit by bit, late, pipeline 1 first"}

    # Of the hazard cases, those in which pipeline 0's term makes an edge
    # of ko_comb move by the difference of the two pins' delays.
    failing = {case["case"] for case in record(tmp_path / "sim")["hazards"] if case["problems"]}
    assert failing == {"rst after SEL fall, broken, pipeline 0", "rst after Ko fall, broken, pipeline 0",
                       "Ko step, falling one selected, together, pipeline 0 falls",
                       "Ko step, falling one selected, fall 3.0 ns ahead, pipeline 0 falls",
                       "Ko step, rising one selected, fall 3.0 ns ahead, pipeline 1 falls",
                       "Ko step, both selected, fall 3.0 ns ahead, pipeline 0 falls",
                       "Ko step, both selected, fall 3.0 ns ahead, pipeline 1 falls"}


def test_sleep_that_ignores_sel_fails_both_loops(tmp_path):
    # With B_N tied high, slp follows slp_in alone, so the own-stage loop
    # wakes and the shared loop wakes pipeline 1 unasked.
    netlist = flat_copy(tmp_path, (".B_N(sel[0])", ".B_N(1'b1)"), (".B_N(sel[1])", ".B_N(1'b1)"))
    done = run(netlist, tmp_path / "sim")
    assert done.returncode == 1
    assert "stage slept by slp(i): wakes, not deadlock" in done.stdout
    assert "stage slept by slp_in: pipelines woken [[0, 1], [0, 1]], not [[0], [0, 1]]" in done.stdout


def test_missing_iverilog_fails(tmp_path):
    done = subprocess.run([sys.executable, COMMAND, RTL, "--build", str(tmp_path / "sim")], capture_output=True,
                          text=True, cwd=ROOT, timeout=60, env=dict(os.environ, PATH=str(tmp_path)))
    assert done.returncode == 1
    assert "iverilog is not on PATH" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "6_final.v", tmp_path / "sim")
    assert done.returncode == 1
    assert "6_final.v does not exist" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    done = run(os.path.join(CASES, "garbled.v"), tmp_path / "sim")
    assert done.returncode == 1
    assert "iverilog did not compile" in done.stderr
