# ---------------------------------------------------------------------------
# routed_test.py   model test of ss_ctrl on a routed netlist
# ---------------------------------------------------------------------------

import argparse
import glob
import json
import os
import re
import shutil
import sys

from paddock.template import PHYSICAL_CELL

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TESTS = os.path.join(ROOT, "tests")
MODELS = [os.path.join(ROOT, "block", "ss_ctrl", "platform_cells.v")] \
    + sorted(glob.glob(os.path.join(ROOT, "views", "verilog", "*.v")))
BUILD = os.path.join(ROOT, "build", "sim", "ss_ctrl_routed")

CASES = 64
RAILS = ["q_f[0]", "q_f[1]", "q_t[0]", "q_t[1]"]
RELEASE_1 = {
    "lsh_1":                   8,
    "iso0_1":                  4,
    "slpgen_1":                2,
    "th22s_1":                 2,
    "sky130_fd_sc_hs__and2_1": 1,
    "sky130_fd_sc_hs__or2_1":  2,
}
PHYSICAL = PHYSICAL_CELL


class RoutedTestError(Exception):
    pass


def tail(path, size=4000):
    if not os.path.exists(path):
        return ""
    with open(path, errors="replace") as handle:
        return handle.read()[-size:]


def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RoutedTestError("%s is not on PATH, the model test needs Icarus Verilog" % tool)
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RoutedTestError("cocotb is not installed (%s)" % error)
    return get_runner("icarus")


def instances(folder):
    """Instance count of each cell in the compiled block."""
    counts = {}
    with open(os.path.join(folder, "sim.vvp")) as handle:
        for line in handle:
            found = re.search(r'\.scope module, "[^"]+" "(\w+)" .*, S_', line)
            if found:
                counts[found.group(1)] = counts.get(found.group(1), 0) + 1
    return counts


def compile_netlist(netlist, folder, build_args=()):
    """An Icarus runner with the netlist and the cell models built, once the netlist holds the release-1 cells."""
    if not os.path.isfile(netlist):
        raise RoutedTestError("netlist %s does not exist" % netlist)
    runner = icarus()
    log = os.path.join(folder, "build.log")
    try:
        runner.build(sources=[netlist] + MODELS, hdl_toplevel="ss_ctrl", build_dir=folder, clean=True,
                     always=True, timescale=("1ns", "1ps"), build_args=list(build_args), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise RoutedTestError("iverilog did not compile %s (%s)\n%s" % (netlist, error, tail(log)))
    counts = {cell: count for cell, count in instances(folder).items() if not PHYSICAL.match(cell)}
    if counts != RELEASE_1:
        raise RoutedTestError("%s holds %s, not the release-1 cells %s" % (netlist, counts, RELEASE_1))
    return runner


def run_bench(runner, folder, module, variable, **options):
    """Path of the record that a cocotb module leaves, and the runner's failure or None."""
    record = os.path.join(folder, "record.json")
    log = os.path.join(folder, "test.log")
    if TESTS not in sys.path:
        sys.path.insert(0, TESTS)
    failure = None
    try:
        runner.test(test_module=module, hdl_toplevel="ss_ctrl", build_dir=folder, test_dir=folder, seed=1,
                    extra_env={variable: record}, log_file=log, **options)
    except (RuntimeError, SystemExit) as error:
        failure = "the simulation failed (%s)\n%s" % (error, tail(log))
    if not os.path.exists(record):
        raise RoutedTestError("the simulation ended without a record\n%s" % tail(log))
    return record, failure


def simulate(netlist, folder):
    """The record that the cocotb testbench leaves, with the runner's failure under failure."""
    runner = compile_netlist(netlist, folder)
    record, failure = run_bench(runner, folder, "ss_ctrl_cocotb", "SS_CTRL_RECORD")
    with open(record) as handle:
        result = json.load(handle)
    result["failure"] = failure
    return result


def problems(result):
    """What keeps a record from passing."""
    found = []
    applied, matched = result["applied"], result["matched"]
    if applied != CASES:
        found.append("%d cases applied instead of %d" % (applied, CASES))
    if result["mismatches"] or matched != applied:
        found.append("%d cases differ from the model" % (applied - matched))
    for name in ("awake_high", "slept_driven"):
        if result[name] != RAILS:
            found.append("%s covers %s, not every rail" % (name, result[name]))
    if result.get("failure"):
        found.append(result["failure"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the SS controller's model test on a routed netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--build", default=BUILD, help="simulation folder, emptied first")
    args = parser.parse_args(argv)

    try:
        result = simulate(os.path.abspath(args.netlist), os.path.abspath(args.build))
    except RoutedTestError as error:
        print("routed_test: %s" % error, file=sys.stderr)
        return 1

    applied, matched, mismatches = result["applied"], result["matched"], result["mismatches"]
    print("routed_test: %d cases applied, %d match the model" % (applied, matched))
    for line in mismatches[:12]:
        print("  " + line)

    # verdict
    found = problems(result)
    if found:
        print("routed_test: FAIL, %s" % ", ".join(found))
        return 1
    print("routed_test: PASS, all %d cases match the model" % CASES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
