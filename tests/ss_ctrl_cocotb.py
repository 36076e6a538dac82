# ---------------------------------------------------------------------------
# ss_ctrl_cocotb.py   cocotb testbench of ss_ctrl against model.py
# ---------------------------------------------------------------------------

import importlib.util
import json
import os

import cocotb
from cocotb.triggers import Timer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PIPELINES = 2
WIDTH = 1

# Every cell delay in the Verilog models is under 3 ns and the deepest path
# (lsh_1, th22s_1, two or2_1) is four cells, so 20 ns settles every output.
SETTLE_NS = 20

_spec = importlib.util.spec_from_file_location("ss_ctrl_model", os.path.join(ROOT, "block", "ss_ctrl", "model.py"))
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

SIZES = {"slp": PIPELINES, "ko_comb": 1, "q_t": PIPELINES * WIDTH, "q_f": PIPELINES * WIDTH}


# ---------------------------------------------------------------- stimulus
def cases():
    """rst low first, then the reset cases, as (rst, slp_in, sel, ko)."""
    for rst in (0, 1):
        for slp_in in (0, 1):
            for sel in range(1 << PIPELINES):
                for ko in range(1 << PIPELINES):
                    yield rst, slp_in, sel, ko


def rails(count):
    """DATA1 on the odd pipelines and DATA0 on the even ones, swapped on
    every other case, as (d_t, d_f)."""
    true = 0
    for pipeline in range(PIPELINES):
        if (pipeline + count) % 2:
            true |= ((1 << WIDTH) - 1) << (pipeline * WIDTH)
    return true, true ^ ((1 << (PIPELINES * WIDTH)) - 1)


def vector(name, value, size):
    if size == 1:
        return "%s %d" % (name, value)
    return "%s[%d:0] %s" % (name, size - 1, format(value, "0%db" % size))


# ---------------------------------------------------------------- test
@cocotb.test()
async def block_matches_model(dut):
    applied = 0
    matched = 0
    mismatches = []
    awake_high = set()
    slept_driven = set()

    for rst, slp_in, sel, ko in cases():
        d_t, d_f = rails(applied)
        dut.rst.value = rst
        dut.slp_in.value = slp_in
        dut.sel_l.value = sel
        dut.ko_l.value = ko
        dut.d_t_l.value = d_t
        dut.d_f_l.value = d_f
        await Timer(SETTLE_NS, unit="ns")
        applied += 1

        expected = model.ss_ctrl(rst, slp_in, sel, ko, d_t, d_f, PIPELINES, WIDTH)
        inputs = ", ".join([vector("rst", rst, 1), vector("slp_in", slp_in, 1),
                            vector("sel_l", sel, PIPELINES), vector("ko_l", ko, PIPELINES),
                            vector("d_t_l", d_t, PIPELINES * WIDTH), vector("d_f_l", d_f, PIPELINES * WIDTH)])
        before = len(mismatches)
        for name in model.OUTPUTS:
            size = SIZES[name]
            found = str(getattr(dut, name).value)
            wanted = format(expected[name], "0%db" % size)
            if found != wanted:
                label = name if size == 1 else "%s[%d:0]" % (name, size - 1)
                mismatches.append("output %s differs: block %s, model %s (%s)" % (label, found, wanted, inputs))
        matched += len(mismatches) == before

        # rail coverage
        for index in range(PIPELINES * WIDTH):
            slept = (expected["slp"] >> (index // WIDTH)) & 1
            for name, value in (("q_t", d_t), ("q_f", d_f)):
                if (value >> index) & 1:
                    (slept_driven if slept else awake_high).add("%s[%d]" % (name, index))

    record = {
        "applied": applied,
        "matched": matched,
        "mismatches": mismatches,
        "awake_high": sorted(awake_high),
        "slept_driven": sorted(slept_driven),
    }
    with open(os.environ["SS_CTRL_RECORD"], "w") as handle:
        json.dump(record, handle, indent=1)

    assert not mismatches, "%d mismatches, the first: %s" % (len(mismatches), mismatches[0])
