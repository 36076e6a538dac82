# ---------------------------------------------------------------------------
# test_ss_ctrl.py   SS controller model and block model test
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK = os.path.join(ROOT, "block", "ss_ctrl")
CASES = os.path.join(ROOT, "tests", "cases", "ss_ctrl")
SIM = os.path.join(ROOT, "build", "sim", "ss_ctrl")

_spec = importlib.util.spec_from_file_location("ss_ctrl_model", os.path.join(BLOCK, "model.py"))
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)


# ---------------------------------------------------------------- model by hand
# Vectors are integers with pipeline i on bit i, so 0b01 is SEL(0) = 1 and
# SEL(1) = 0. The data rails are left at NULL unless a case needs them.
def outputs(rst=0, slp_in=0, sel=0, ko=0, d_t=0, d_f=0):
    return model.ss_ctrl(rst, slp_in, sel, ko, d_t, d_f)


def test_one_selected_pipeline_completes():
    # SEL(0) = 1 wakes pipeline 0 only, so slp(0) = 0 and slp(1) = 1.
    # Ko(0) = 1 makes TH22(0) = 1, so Ko_Comb = 1 with the product at 0.
    result = outputs(sel=0b01, ko=0b01)
    assert result["slp"] == 0b10
    assert result["ko_comb"] == 1


def test_both_selected_one_complete():
    # TH22(0) = SEL(0) Ko(0) = 1 while Ko(1) = 0 keeps the product at 0,
    # so the Ko(0) term alone gives Ko_Comb = 1.
    result = outputs(sel=0b11, ko=0b01)
    assert result["slp"] == 0b00
    assert result["ko_comb"] == 1


def test_none_selected_waits_for_every_pipeline():
    # Both TH22 terms are 0 with SEL = 0 and the product needs Ko(1) too.
    assert outputs(sel=0b00, ko=0b01)["ko_comb"] == 0
    assert outputs(sel=0b00, ko=0b11)["ko_comb"] == 1


def test_reset_sleeps_the_terms():
    # rst forces both TH22 terms to 0, which leaves only the product, and
    # Ko(1) = 0 holds that at 0.
    assert outputs(rst=1, sel=0b11, ko=0b01)["ko_comb"] == 0
    assert outputs(rst=0, sel=0b11, ko=0b01)["ko_comb"] == 1


def test_slp_in_sleeps_every_pipeline():
    # slp_in = 1 gives slp(i) = 1 whatever SEL(i), so every rail is clamped
    # to NULL although both pipelines carry DATA.
    result = outputs(slp_in=1, sel=0b11, d_t=0b01, d_f=0b10)
    assert result == {"slp": 0b11, "ko_comb": 0, "q_t": 0, "q_f": 0}


def test_rails_pass_only_for_awake_pipelines():
    # Pipeline 0 carries DATA1 and pipeline 1 DATA0. Only pipeline 1 is
    # selected, so q_t(0) is clamped and q_f(1) passes.
    result = outputs(sel=0b10, d_t=0b01, d_f=0b10)
    assert (result["q_t"], result["q_f"]) == (0b00, 0b10)
    result = outputs(sel=0b01, d_t=0b01, d_f=0b10)
    assert (result["q_t"], result["q_f"]) == (0b01, 0b00)


def test_model_refuses_a_vector_too_wide():
    with pytest.raises(ValueError, match="sel"):
        outputs(sel=0b100)
    with pytest.raises(ValueError, match="rst"):
        outputs(rst=2)


# ---------------------------------------------------------------- simulation
# The runner and the instance count are the routed test's own.
_spec = importlib.util.spec_from_file_location("ss_ctrl_routed_test", os.path.join(BLOCK, "routed_test.py"))
routed = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(routed)
instances = routed.instances
RELEASE_1 = routed.RELEASE_1
SOURCES = [os.path.join(BLOCK, "ss_ctrl.v")] + routed.MODELS


def icarus():
    try:
        return routed.icarus()
    except routed.RoutedTestError as error:
        pytest.fail(str(error))


def build(folder, sources=SOURCES, parameters=None):
    runner = icarus()
    log = os.path.join(folder, "build.log")
    try:
        runner.build(sources=sources, hdl_toplevel="ss_ctrl", build_dir=folder, parameters=parameters or {},
                     clean=True, always=True, timescale=("1ns", "1ps"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        text = open(log).read() if os.path.exists(log) else ""
        pytest.fail("iverilog did not compile ss_ctrl (%s)\n%s" % (error, text))
    return runner


def test_block_matches_model():
    try:
        result = routed.simulate(SOURCES[0], SIM)
    except routed.RoutedTestError as error:
        pytest.fail(str(error))
    assert routed.problems(result) == [], "\n".join(result["mismatches"][:12])


# ---------------------------------------------------------------- failures
def test_missing_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        icarus()


def test_missing_cocotb_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(pytest.fail.Exception, match="cocotb is not installed"):
        icarus()


def test_garbled_verilog_fails(tmp_path):
    sources = [os.path.join(CASES, "garbled.v")] + SOURCES[1:]
    with pytest.raises(pytest.fail.Exception, match="iverilog did not compile ss_ctrl"):
        build(str(tmp_path), sources)


@pytest.mark.parametrize("pipelines, width", [(1, 1), (4, 1), (2, 0)])
def test_other_sizes_are_refused(tmp_path, pipelines, width):
    with pytest.raises(pytest.fail.Exception, match="only N = 2 with W of 1 or more is built"):
        build(str(tmp_path), parameters={"N": pipelines, "W": width})


def test_release_1_compiles_with_n_2_given(tmp_path):
    folder = str(tmp_path)
    build(folder, parameters={"N": 2, "W": 1})
    assert instances(folder) == RELEASE_1


def test_two_bits_add_a_rail_pair_per_bit(tmp_path):
    # Each added bit brings two lsh_1 and two iso0_1, one of each per rail.
    folder = str(tmp_path)
    build(folder, parameters={"N": 2, "W": 2})
    assert instances(folder) == dict(RELEASE_1, lsh_1=12, iso0_1=8)


# ---------------------------------------------------------------- flat netlist
# block/ss_ctrl/routed_test.py runs the same test on the flow's 6_final.v
# after place and route. Here it runs on a flat netlist of the same form
# (tests/cases/ss_ctrl/flat.v, with taps and fill), so that plain `make test`
# needs no flow.
ROUTED_TEST = os.path.join(BLOCK, "routed_test.py")
FLAT = os.path.join(CASES, "flat.v")


def routed_test(netlist, folder):
    return subprocess.run([sys.executable, ROUTED_TEST, str(netlist), "--build", str(folder)],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def flat_copy(tmp_path, *edits):
    """flat.v with each (old, new) pair replaced once, in turn."""
    with open(FLAT) as handle:
        text = handle.read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "edited.v"
    path.write_text(text)
    return path


def test_flat_netlist_passes(tmp_path):
    done = routed_test(FLAT, tmp_path / "sim")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "64 cases applied, 64 match the model" in done.stdout
    assert "PASS, all 64 cases match the model" in done.stdout


def test_swapped_connections_fail(tmp_path):
    # slp_in and SEL(0) exchanged on the sleep generator of pipeline 0
    netlist = flat_copy(tmp_path, (".A(slp_in),\n    .B_N(sel[0])", ".A(sel[0]),\n    .B_N(slp_in)"))
    done = routed_test(netlist, tmp_path / "sim")
    assert done.returncode == 1
    assert "64 cases applied, 32 match the model" in done.stdout
    assert "FAIL, 32 cases differ from the model" in done.stdout


def test_swapped_rails_fail(tmp_path):
    # The true and false rails of bit 0 are exchanged ahead of their clamps.
    # Pipeline 0 is awake in 16 cases (SEL(0) = 1, slp_in = 0), and the
    # rails carry DATA in every case, so those 16 differ.
    netlist = flat_copy(tmp_path, (".A(d_t[0]),", ".A(swap),"), (".A(d_f[0]),", ".A(d_t[0]),"),
                        (".A(swap),", ".A(d_f[0]),"))
    done = routed_test(netlist, tmp_path / "sim")
    assert done.returncode == 1
    assert "64 cases applied, 48 match the model" in done.stdout


def test_added_cell_fails(tmp_path):
    netlist = flat_copy(tmp_path, (" sky130_fd_sc_hs__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();",
                                   " lsh_1 spare (.X(), .A(rst));"))
    done = routed_test(netlist, tmp_path / "sim")
    assert done.returncode == 1
    assert "not the release-1 cells" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = routed_test(tmp_path / "6_final.v", tmp_path / "sim")
    assert done.returncode == 1
    assert "6_final.v does not exist" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    done = routed_test(os.path.join(CASES, "garbled.v"), tmp_path / "sim")
    assert done.returncode == 1
    assert "iverilog did not compile" in done.stderr
