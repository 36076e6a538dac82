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
PHYSICAL = re.compile(r"^sky130_fd_sc_hs__(tapvpwrvgnd_1|fill_\d+)$")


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


def simulate(netlist, folder):
    """The record that the cocotb testbench leaves."""
    if not os.path.isfile(netlist):
        raise RoutedTestError("netlist %s does not exist" % netlist)
    runner = icarus()

    # compile
    log = os.path.join(folder, "build.log")
    try:
        runner.build(sources=[netlist] + MODELS, hdl_toplevel="ss_ctrl", build_dir=folder, clean=True,
                     always=True, timescale=("1ns", "1ps"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise RoutedTestError("iverilog did not compile %s (%s)\n%s" % (netlist, error, tail(log)))
    counts = {cell: count for cell, count in instances(folder).items() if not PHYSICAL.match(cell)}
    if counts != RELEASE_1:
        raise RoutedTestError("%s holds %s, not the release-1 cells %s" % (netlist, counts, RELEASE_1))

    # simulate
    record = os.path.join(folder, "record.json")
    log = os.path.join(folder, "test.log")
    if TESTS not in sys.path:
        sys.path.insert(0, TESTS)
    try:
        runner.test(test_module="ss_ctrl_cocotb", hdl_toplevel="ss_ctrl", build_dir=folder, test_dir=folder, seed=1,
                    extra_env={"SS_CTRL_RECORD": record}, log_file=log)
    except (RuntimeError, SystemExit):
        pass
    if not os.path.exists(record):
        raise RoutedTestError("the simulation ended without a record\n%s" % tail(log))
    with open(record) as handle:
        return json.load(handle)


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
    problems = []
    if applied != CASES:
        problems.append("%d cases applied instead of %d" % (applied, CASES))
    if mismatches or matched != applied:
        problems.append("%d cases differ from the model" % (applied - matched))
    for name in ("awake_high", "slept_driven"):
        if result[name] != RAILS:
            problems.append("%s covers %s, not every rail" % (name, result[name]))
    if problems:
        print("routed_test: FAIL, %s" % ", ".join(problems))
        return 1
    print("routed_test: PASS, all %d cases match the model" % CASES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
