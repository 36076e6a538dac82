# ---------------------------------------------------------------------------
# test_null_path.py   null_path bench on a behavioural controller
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "null_path.sp")
CASES = os.path.join(ROOT, "tests", "cases", "null_path")

CORNERS = {
    "tt_025C_1v80": ("1.8", "1.2"),
    "ss_100C_1v60": ("1.6", "1.08"),
    "ff_n40C_1v95": ("1.95", "1.32"),
}
LIMIT = 0.1
CLEAN = {"shared": 0, "leak_both": 0, "leak0": 0, "leak1": 0,
         "droop_both": 0, "droop0": 0, "droop1": 0, "delay": "10p"}
TOGETHER = ("slept_data0", "slept_data1", "awake_data0", "awake_data1")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


# ---------------------------------------------------------------- helpers
def simulate(folder, netlist="stand_in", corner="tt_025C_1v80", **changes):
    """Run the deck as signoff does, with the stand-in in place of the extracted block."""
    vdd, vddl = CORNERS[corner]
    parameters = dict(CLEAN, **changes)
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    header = [
        ".param vdd=%s" % vdd,
        ".param vddl=%s" % vddl,
        ".param " + " ".join("%s=%s" % item for item in parameters.items()),
        ".include %s" % os.path.join(CASES, netlist + ".spice"),
    ]
    deck = os.path.join(str(folder), "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines[:1] + header + lines[1:]) + "\n")
    with open(os.path.join(str(folder), ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")

    run = subprocess.run(["ngspice", "-b", deck], cwd=str(folder), capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return run.returncode, figures


def figures(folder, **arguments):
    code, found = simulate(folder, **arguments)
    assert code == 0
    assert {"slept_q_frac", "awake_error_frac"} <= set(found)
    return found


# ---------------------------------------------------------------- clean block
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_clean_block_meets_both_rows(tmp_path, corner):
    found = figures(tmp_path, corner=corner)
    assert found["slept_q_frac"] < 0.01
    assert found["awake_error_frac"] < 0.01


# ---------------------------------------------------------------- both clamps on slp0
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_shared_clamps_fail_only_in_the_lone_windows(tmp_path, corner):
    found = figures(tmp_path, corner=corner, shared=1)
    vdd = float(CORNERS[corner][0])
    for name in TOGETHER:
        assert found[name] < 0.01 * vdd, name
    assert found["slept1_data1"] == pytest.approx(vdd, rel=0.01)
    assert found["awake1_data0"] == pytest.approx(vdd, rel=0.01)
    assert found["slept_q_frac"] > LIMIT
    assert found["awake_error_frac"] > LIMIT


# ---------------------------------------------------------------- worst over the windows
@pytest.mark.parametrize("changes, expected", [
    ({"leak_both": 0.11},                0.11),
    ({"leak_both": 0.09},                0.09),
    ({"leak0": 0.11, "leak1": 0.05},     0.11),
    ({"leak0": 0.05, "leak1": 0.11},     0.11),
    ({"leak0": 0.09, "leak1": 0.05},     0.09),
    ({"leak_both": 0.05, "leak1": 0.11}, 0.11),
])
def test_slept_figure_is_the_worst_window(tmp_path, changes, expected):
    found = figures(tmp_path, **changes)
    assert found["slept_q_frac"] == pytest.approx(expected, abs=0.002)
    assert (found["slept_q_frac"] > LIMIT) == (expected > LIMIT)
    assert found["awake_error_frac"] < 0.01


@pytest.mark.parametrize("changes, expected", [
    ({"droop_both": 0.11},                 0.11),
    ({"droop_both": 0.09},                 0.09),
    ({"droop0": 0.11, "droop1": 0.05},     0.11),
    ({"droop0": 0.05, "droop1": 0.11},     0.11),
    ({"droop0": 0.05, "droop1": 0.09},     0.09),
    ({"droop_both": 0.05, "droop0": 0.11}, 0.11),
])
def test_awake_figure_is_the_worst_window(tmp_path, changes, expected):
    found = figures(tmp_path, **changes)
    assert found["awake_error_frac"] == pytest.approx(expected, abs=0.002)
    assert (found["awake_error_frac"] > LIMIT) == (expected > LIMIT)
    assert found["slept_q_frac"] < 0.01


# ---------------------------------------------------------------- window start, 5 ns after the last edge
def test_rails_settled_in_4p9ns_pass(tmp_path):
    found = figures(tmp_path, delay="4.9n")
    assert found["slept_q_frac"] < LIMIT
    assert found["awake_error_frac"] < LIMIT


def test_rails_settled_in_5p1ns_fail(tmp_path):
    found = figures(tmp_path, delay="5.1n")
    vdd = float(CORNERS["tt_025C_1v80"][0])
    for name in ("slept0_data0", "slept1_data1", "awake_data0", "awake_data1"):
        assert found[name] > LIMIT * vdd, name
    assert found["slept_q_frac"] > LIMIT
    assert found["awake_error_frac"] > LIMIT


# ---------------------------------------------------------------- inputs that can't run
@pytest.mark.parametrize("netlist", ["no_controller", "garbled", "missing"])
def test_unusable_netlist_gives_no_figure(tmp_path, netlist):
    code, found = simulate(tmp_path, netlist=netlist)
    assert code != 0
    assert "slept_q_frac" not in found
    assert "awake_error_frac" not in found
