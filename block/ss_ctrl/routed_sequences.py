# ---------------------------------------------------------------------------
# routed_sequences.py   SEL loop, SEL-Ko order and hazard tests of a netlist
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import json
import os
import sys
from pathlib import Path

BLOCK = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(BLOCK))
BUILD = os.path.join(ROOT, "build", "sim", "ss_ctrl_sequences")

_spec = importlib.util.spec_from_file_location("ss_ctrl_routed_test", os.path.join(BLOCK, "routed_test.py"))
routed_test = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(routed_test)
RoutedTestError = routed_test.RoutedTestError

COCOTB_TESTS = 4
ORDER_CASES  = 16
HAZARD_CASES = 28
LOOP_WOKEN   = {"loop_slp_in": [[0], [0, 1]], "loop_slp": [[], []]}
LOOP_EDGES   = {"loop_slp_in": ["f", "r", "f", "r"], "loop_slp": ["", "", "", ""]}
LOOP_RESULT  = {"loop_slp_in": "wakes", "loop_slp": "deadlock"}
LOOP_NAMES   = {"loop_slp_in": "stage slept by slp_in", "loop_slp": "stage slept by slp(i)"}


def simulate(netlist, folder, specify=True):
    """The record of the sequence testbench and cocotb's (tests, failures)."""
    runner = routed_test.compile_netlist(netlist, folder, ["-gspecify"] if specify else [])
    results = os.path.join(folder, "results.xml")
    record, _ = routed_test.run_bench(runner, folder, "ss_ctrl_sequences", "SS_CTRL_SEQUENCES_RECORD",
                                      results_xml=results)
    if not os.path.exists(results):
        raise RoutedTestError("the simulation ended without cocotb's results\n%s"
                              % routed_test.tail(os.path.join(folder, "test.log")))
    from cocotb_tools.check_results import get_results
    try:
        tests, failed = get_results(Path(results))
    except RuntimeError as error:
        raise RoutedTestError("cocotb's results can't be read (%s)" % error)
    with open(record) as handle:
        return json.load(handle), tests, failed


# ---------------------------------------------------------------- verdict
def loop_problems(record, key):
    if key not in record:
        return ["the loop with the %s left no record" % LOOP_NAMES[key]]
    loop = record[key]
    problems = ["%s: %s" % (LOOP_NAMES[key], problem) for problem in loop["problems"]]
    woken = [phase["woken"] for phase in loop["phases"] if phase["phase"] == "data"]
    edges = [phase["edges"] for phase in loop["phases"]]
    if loop["result"] != LOOP_RESULT[key]:
        problems.append("%s: %s, not %s" % (LOOP_NAMES[key], loop["result"], LOOP_RESULT[key]))
    if woken != LOOP_WOKEN[key]:
        problems.append("%s: pipelines woken %s, not %s" % (LOOP_NAMES[key], woken, LOOP_WOKEN[key]))
    if edges != LOOP_EDGES[key]:
        problems.append("%s: ko_comb edges per phase %s, not %s" % (LOOP_NAMES[key], edges, LOOP_EDGES[key]))
    return problems


# Each case must give its expected edges, fault and width, and a hazard
# case also its edge times.
CASE_FIGURES = {"order": ("edges", "fault", "width_ns"), "hazards": ("edges", "edge_ns", "fault", "width_ns")}
CASE_COUNTS  = {"order": ORDER_CASES, "hazards": HAZARD_CASES}
CASE_TESTS   = {"order": "order test", "hazards": "hazard test"}


def case_problems(record, section):
    cases = record.get(section)
    if cases is None:
        return ["the %s left no record" % CASE_TESTS[section]]
    problems = []
    if len(cases) != CASE_COUNTS[section]:
        problems.append("%d %s cases, not %d" % (len(cases), CASE_TESTS[section].split()[0], CASE_COUNTS[section]))
    for case in cases:
        problems += ["%s: %s" % (case["case"], problem) for problem in case["problems"]]
        figures = CASE_FIGURES[section]
        if any(case[name] != case["expected_" + name] for name in figures):
            problems.append("%s: %s" % (case["case"], ", ".join("%s %r" % (name, case[name]) for name in figures)))
    return problems


def verdict(record, tests, failed):
    problems = loop_problems(record, "loop_slp_in") + loop_problems(record, "loop_slp") \
        + case_problems(record, "order") + case_problems(record, "hazards")
    if tests != COCOTB_TESTS or failed:
        problems.append("cocotb ran %d tests with %d failures, not %d passing" % (tests, failed, COCOTB_TESTS))
    return problems


def report(record):
    for key in ("loop_slp_in", "loop_slp"):
        if key in record:
            loop = record[key]
            woken = " then ".join(" ".join(str(index) for index in phase["woken"]) or "none"
                                  for phase in loop["phases"] if phase["phase"] == "data")
            edges = " ".join(phase["edges"] or "-" for phase in loop["phases"])
            print("routed_sequences: loop with the %s: %s, pipelines woken %s, ko_comb edges per phase %s"
                  % (LOOP_NAMES[key], loop["result"], woken, edges))

    # delays that the cell models must give
    delays = sorted({(case["phase"], delay) for case in record.get("order", []) for delay in case["slp_ns"]
                     if delay is not None})
    if delays:
        print("routed_sequences: slp delay %s" % ", ".join(
            "%.3f ns from %s" % (delay, "slp_in" if phase == "null" else "sel_l") for phase, delay in delays))

    print("routed_sequences: %-68s %7s %5s  %-10s %8s" % ("order case", "margin", "edges", "fault", "width"))
    for case in record.get("order", []):
        width = "%.3f ns" % case["width_ns"] if case["width_ns"] is not None else ""
        print("routed_sequences: %-68s %7.3f %5s  %-10s %8s"
              % (case["case"], case["margin_ns"], case["edges"], case["fault"] or "none", width))

    print("routed_sequences: %-68s %7s %5s  %-10s %8s" % ("hazard case", "margin", "edges", "fault", "width"))
    for case in record.get("hazards", []):
        margin = "%.3f" % case["margin_ns"] if case["margin_ns"] is not None else "-"
        width = "%.3f ns" % case["width_ns"] if case["width_ns"] is not None else ""
        print("routed_sequences: %-68s %7s %5s  %-10s %8s"
              % (case["case"], margin, case["edges"] or "-", case["fault"] or "none", width))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the SEL loop, SEL-Ko order and hazard tests on an SS "
                                                 "controller netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--build", default=BUILD, help="simulation folder, emptied first")
    args = parser.parse_args(argv)

    try:
        record, tests, failed = simulate(os.path.abspath(args.netlist), os.path.abspath(args.build))
    except RoutedTestError as error:
        print("routed_sequences: %s" % error, file=sys.stderr)
        return 1

    try:
        report(record)
        problems = verdict(record, tests, failed)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        print("routed_sequences: FAIL, the record is garbled (%s: %s)" % (type(error).__name__, error))
        return 1
    if problems:
        for problem in problems[:20]:
            print("  " + problem)
        print("routed_sequences: FAIL, %d problems" % len(problems))
        return 1
    print("routed_sequences: PASS, both loops, all %d order cases and all %d hazard cases as specified"
          % (ORDER_CASES, HAZARD_CASES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
