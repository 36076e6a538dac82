# ---------------------------------------------------------------------------
# ss_ctrl_sequences.py   cocotb SEL loop and SEL-Ko order sequences
# ---------------------------------------------------------------------------

import glob
import importlib.util
import json
import os
import re

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK = os.path.join(ROOT, "block", "ss_ctrl")
MODELS = [os.path.join(BLOCK, "platform_cells.v")] + sorted(glob.glob(os.path.join(ROOT, "views", "verilog", "*.v")))
PIPELINES = 2

_spec = importlib.util.spec_from_file_location("ss_ctrl_pipelines", os.path.join(BLOCK, "pipelines.py"))
models = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(models)


# ---------------------------------------------------------------- times
def ps(nanoseconds):
    return round(nanoseconds * 1000)


RST_FALL     = ps(25.0)
SLP_IN_FALL  = ps(30.0)
PHASE        = ps(40.0)
STAGE        = ps(0.5)
FAST         = ps(3.0)
SLOW         = ps(9.0)

# VDDL is a supply and is not simulated. It is taken as stable 20 ns after
# power-up starts, and rst and then slp_in fall after it.
VDDL_STABLE  = ps(20.0)

# Bit strings list pipeline 0 first, so "10" selects pipeline 0 only.
LOOP_REQUESTS = ("10", "11")
LOOP_DATA     = ("10", "01")

# ---------------------------------------------------------------- order cases
# SEL times run from the slp_in edge to sel_l, first for the pipeline that
# completes first (3 ns from slp to ko_l, the other 9 ns). A falling SEL
# crosses lsh_1 as a fall (1.733 ns at tt) and Ko as a rise (0.218 ns), so
# sel_l must fall about 1.5 ns ahead of ko_l to reach th22s_1 first, and
# Ko(first) arrives there at 3.418 ns. The narrow break stays above
# th22s_1's rise from B (0.234 ns), because the cell model's inertial delay
# swallows a shorter overlap and the case would then show nothing.
#
# On wake the first Ko falls at th22s_1 at 5.587 ns (SEL at 0.5 ns, lsh_1
# rise, slpgen_1, 3 ns, lsh_1 fall), so the other SEL is in time up to
# 5.369 ns at sel_l.
ORDER_CASES = [
    # name                             phase   first   other   fault
    ("rule met",                       "null",  0.5,    0.5,   None),
    ("rule met narrowly",              "null",  1.6,    1.6,   None),
    ("rule broken narrowly",           "null",  2.0,    2.0,   "false RFD"),
    ("rule broken",                    "null",  5.0,    5.0,   "false RFD"),
    ("SEL together",                   "wake",  0.5,    0.5,   None),
    ("SEL bit by bit, in time",        "wake",  0.5,    5.2,   None),
    ("SEL bit by bit, narrowly late",  "wake",  0.5,    6.0,   "early RFN"),
    ("SEL bit by bit, late",           "wake",  0.5,    7.0,   "early RFN"),
]
EDGES = {("null", None): "r", ("null", "false RFD"): "rfr", ("wake", None): "f", ("wake", "early RFN"): "frf"}
ARCS = [("lsh_1", "A"), ("slpgen_1", "A"), ("slpgen_1", "B_N"), ("th22s_1", "A"), ("th22s_1", "B"),
        ("th22s_1", "SLEEP")]

# ---------------------------------------------------------------- hazard cases
# The ports are driven directly, without the stage and pipeline models,
# because both hazards come from the order of input edges. Times are in ns.
# The met cases keep 3.0 ns, more than the ss Liberty asks of rst (2.773 ns)
# and of a Ko lead (2.463 ns), and move both Ko together for SEL 11, within
# the 0.954 ns of lead that ff allows there.
#
# rst falls a given time after sel_l or ko_l of one pipeline falls, from
# rst high, SEL 11 and that pipeline alone RFD.
RST_CASES = [
    # name                          port     after   edges  fault
    ("rst after SEL fall, broken",  "sel_l",  0.5,   "rf",  "false RFD"),
    ("rst after SEL fall, met",     "sel_l",  3.0,   "",    None),
    ("rst after Ko fall, broken",   "ko_l",   0.5,   "rf",  "false RFD"),
    ("rst after Ko fall, met",      "ko_l",   3.0,   "",    None),
]

# ko_l of one pipeline falls and the other's rises a lead later. SEL gives
# the falling pipeline's bit first. The rising Ko passes lsh_1 about 1.5 ns
# sooner, so together the shifted Ko read 11 for a while, and with a long
# lead they read 00.
STEP_CASES = [
    # name                     rst   sel    lead   edges  fault
    ("rst high",                1,   "11",  0.0,   "rf",  "false RFD"),
    ("rst high",                1,   "11",  3.0,   "",    None),
    ("none selected",           0,   "00",  0.0,   "rf",  "false RFD"),
    ("none selected",           0,   "00",  3.0,   "",    None),
    ("falling one selected",    0,   "10",  0.0,   "f",   None),
    ("falling one selected",    0,   "10",  3.0,   "f",   None),
    ("rising one selected",     0,   "01",  0.0,   "r",   None),
    ("rising one selected",     0,   "01",  3.0,   "r",   None),
    ("both selected",           0,   "11",  0.0,   "",    None),
    ("both selected",           0,   "11",  3.0,   "fr",  "false RFN"),
]
PULSES = {("0", "rf"): "false RFD", ("1", "fr"): "false RFN"}


# ---------------------------------------------------------------- cell delays
SPECIFY_LINE = re.compile(r"^\s*\((\w+) [+-]?=> (\w+)\) = \((\d+(?:\.\d+)?), (\d+(?:\.\d+)?)\);\s*$")


def cell_delays(paths=MODELS):
    """{(cell, pin): (rise, fall)} of the output in ps, from the specify
    blocks of the models."""
    delays = {}
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        for cell, body in re.findall(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
            block = re.search(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
            if not block:
                continue
            if cell.startswith("sky130_fd_sc_hs__"):
                raise ValueError("%s carries delays in %s, which the path sums leave out" % (cell, path))
            for line in block.group(1).splitlines():
                if not line.strip():
                    continue
                match = SPECIFY_LINE.match(line)
                if not match:
                    raise ValueError("%s: unparsed specify line of %s: %s" % (path, cell, line.strip()))
                delays[(cell, match.group(1))] = (round(float(match.group(3)) * 1000),
                                                  round(float(match.group(4)) * 1000))
    missing = [" ".join(arc) for arc in ARCS if arc not in delays]
    if missing:
        raise ValueError("no specify delay for %s" % ", ".join(missing))
    return delays


def path_sums(delays, phase, first_sel, other_sel, first_pipeline):
    """Margin of the order rule at th22s_1's inputs (positive when met),
    the width of the pulse that a break gives, whether that pulse gets past
    the cell models, and the slp delay, times in ps."""
    lsh_rise, lsh_fall = delays[("lsh_1", "A")]
    th22_a_rise, th22_a_fall = delays[("th22s_1", "A")]
    th22_b_rise, th22_b_fall = delays[("th22s_1", "B")]
    if phase == "null":
        ko_rise = delays[("slpgen_1", "A")][0] + first_pipeline + lsh_rise
        sel_fall = max(first_sel, other_sel) + lsh_fall
        margin = ko_rise - sel_fall
        width = first_sel + lsh_fall + th22_a_fall - ko_rise - th22_b_rise
        visible = -margin > th22_b_rise
        return margin, width, visible, delays[("slpgen_1", "A")][0]

    slp_fall = lsh_rise + delays[("slpgen_1", "B_N")][1]
    ko_fall = first_sel + slp_fall + first_pipeline + lsh_fall
    sel_rise = max(first_sel, other_sel) + lsh_rise
    margin = ko_fall - sel_rise
    width = other_sel + lsh_rise + th22_a_rise - ko_fall - th22_b_fall
    return margin, width, width > 0, slp_fall


def high_edges(intervals):
    """(ps, level) edges of the OR of signals each high over [start, end),
    with None for a start before the case or an end after it, and the level
    before the first edge."""
    def level(time):
        return any((start is None or start <= time) and (end is None or time < end) for start, end in intervals)

    before = level(float("-inf"))
    edges, previous = [], before
    for time in sorted({time for interval in intervals for time in interval if time is not None}):
        if level(time) != previous:
            previous = level(time)
            edges.append((time, "1" if previous else "0"))
    return ("1" if before else "0"), edges


def hazard_sums(delays, case):
    """Margin of the case's timing requirement (positive when met, None
    where none applies), ko_comb's level before the case and its edges from
    the cell delays, times in ps from the first move."""
    lsh_rise, lsh_fall = delays[("lsh_1", "A")]
    th22_b_rise, th22_b_fall = delays[("th22s_1", "B")]
    sleep_rise = delays[("th22s_1", "SLEEP")][0]

    if case["kind"] == "rst":
        pin = "A" if case["port"] == "sel_l" else "B"
        after = case["time"]
        margin = after - lsh_fall

        # th22s_1 drops its pending rise when the shifted input falls first
        if lsh_fall - after > sleep_rise:
            return margin, "0", [(after + sleep_rise, "1"), (lsh_fall + delays[("th22s_1", pin)][1], "0")]
        return margin, "0", []

    falling_at, rising_at = lsh_fall, case["time"] + lsh_rise
    high = []
    if rising_at < falling_at:
        high.append((rising_at, falling_at))
    if not case["rst"] and case["sel"][0] == "1":
        high.append((None, falling_at + th22_b_fall))
    if not case["rst"] and case["sel"][1] == "1":
        high.append((rising_at + th22_b_rise, None))

    if case["rst"] or case["sel"] == "00":
        margin = rising_at - falling_at
    elif case["sel"] == "11":
        margin = falling_at - rising_at
    else:
        margin = None
    return (margin,) + high_edges(high)


def pulse(before, edges):
    """Name and width in ps of a single pulse among the edges, or (None, None)."""
    pattern = "".join("r" if level == "1" else "f" for _, level in edges)
    name = PULSES.get((before, pattern))
    return (name, edges[1][0] - edges[0][0]) if name else (None, None)


# ---------------------------------------------------------------- bit strings
def vector(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def pattern(text):
    """Simulator text (bit 0 last) as a bit string with pipeline 0 first."""
    return text[::-1].lower()


def ns(picoseconds):
    return None if picoseconds is None else round(picoseconds / 1000, 3)


# ---------------------------------------------------------------- recorder
def now():
    return round(get_sim_time("ps"))


class Recorder:
    """Every change of the ports, as (ps, bit string with bit 0 first)."""

    PORTS = ("rst", "slp_in", "sel_l", "ko_l", "d_t_l", "d_f_l", "slp", "ko_comb", "q_t", "q_f")

    def __init__(self, dut):
        self.changes = {}
        for name in self.PORTS:
            handle = getattr(dut, name)
            self.changes[name] = [(now(), pattern(str(handle.value)))]
            cocotb.start_soon(self.watch(name, handle))

    async def watch(self, name, handle):
        while True:
            await handle.value_change
            self.changes[name].append((now(), pattern(str(handle.value))))

    def value(self, name, time):
        found = self.changes[name][0][1]
        for when, text in self.changes[name]:
            if when > time:
                break
            found = text
        return found

    def edges(self, name, index, start, end):
        """(ps, new level) of every change of bit index in [start, end)."""
        found = []
        previous = self.value(name, start - 1)[index]
        for when, text in self.changes[name]:
            if start <= when < end and text[index] != previous:
                found.append((when, text[index]))
                previous = text[index]
        return found


def merge_record(section, value):
    path = os.environ["SS_CTRL_SEQUENCES_RECORD"]
    record = {}
    if os.path.exists(path):
        with open(path) as handle:
            record = json.load(handle)
    record[section] = value
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


async def power_up(dut, stage, pipelines, request, data):
    """Holds rst and slp_in high from now and returns the time at which
    VDDL is taken as stable."""
    begin = now()
    dut.rst.value = 1
    dut.slp_in.value = 1
    stage.ask(vector(request))
    pipelines.give([int(bit) for bit in data])
    await Timer(RST_FALL, unit="ps")
    dut.rst.value = 0
    await Timer(SLP_IN_FALL - RST_FALL, unit="ps")
    return begin + VDDL_STABLE


def finish(dut, section, results):
    """Logs and records the cases of one test, and fails it on any problem."""
    for result in results:
        dut._log.info("%-56s edges %-3s %s%s", result["case"], result["edges"], result["fault"] or "",
                      " %.3f ns" % result["width_ns"] if result["width_ns"] is not None else "")
    merge_record(section, results)
    failed = ["%s: %s" % (result["case"], "; ".join(result["problems"])) for result in results if result["problems"]]
    assert not failed, "\n".join(failed)


# ---------------------------------------------------------------- loop test
def loop_phase(recorder, phase, start, end, request, data):
    state = {name: recorder.value(name, end - 1) for name in ("slp", "sel_l", "q_t", "q_f", "ko_comb")}
    edges = recorder.edges("ko_comb", 0, start, end)
    return {
        "phase":   phase,
        "request": request,
        "data":    data,
        "state":   state,
        "woken":   [index for index in range(PIPELINES) if state["slp"][index] == "0"],
        "edges":   "".join("r" if level == "1" else "f" for _, level in edges),
    }


def loop_expected(phase, request, data):
    if phase == "null":
        return {"slp": "11", "sel_l": "00", "q_t": "00", "q_f": "00", "ko_comb": "1"}
    awake = [bit == "1" for bit in request]
    return {
        "slp":     "".join("0" if up else "1" for up in awake),
        "sel_l":   request,
        "q_t":     "".join(bit if up else "0" for bit, up in zip(data, awake)),
        "q_f":     "".join(str(1 - int(bit)) if up else "0" for bit, up in zip(data, awake)),
        "ko_comb": "0",
    }


async def selecting_loop(dut, shared):
    recorder = Recorder(dut)
    if shared:
        sleeps = [(dut.slp_in, 0)] * PIPELINES
    else:
        sleeps = [(dut.slp, index) for index in range(PIPELINES)]
    stage = models.SelectingStage(dut, sleeps, [STAGE] * PIPELINES)
    pipelines = models.Pipelines(dut, [FAST, SLOW])
    stable = await power_up(dut, stage, pipelines, LOOP_REQUESTS[0], LOOP_DATA[0])

    # two DATA-NULL cycles, the next request given halfway through NULL
    phases = []
    for cycle, (request, data) in enumerate(zip(LOOP_REQUESTS, LOOP_DATA)):
        start = now()
        dut.slp_in.value = 0
        await Timer(PHASE, unit="ps")
        phases.append(loop_phase(recorder, "data", start, now(), request, data))

        start = now()
        dut.slp_in.value = 1
        await Timer(PHASE // 2, unit="ps")
        if cycle + 1 < len(LOOP_REQUESTS):
            stage.ask(vector(LOOP_REQUESTS[cycle + 1]))
            pipelines.give([int(bit) for bit in LOOP_DATA[cycle + 1]])
        await Timer(PHASE // 2, unit="ps")
        phases.append(loop_phase(recorder, "null", start, now(), request, data))

    # verdict
    problems = []
    end = now()
    if shared:
        for found in phases:
            wanted = loop_expected(found["phase"], found["request"], found["data"])
            for name, value in wanted.items():
                if found["state"][name] != value:
                    problems.append("%s phase of request %s: %s %s, not %s"
                                    % (found["phase"], found["request"], name, found["state"][name], value))
            edge = "f" if found["phase"] == "data" else "r"
            if found["edges"] != edge:
                problems.append("%s phase of request %s: ko_comb edges %r, not %r"
                                % (found["phase"], found["request"], found["edges"], edge))
    else:
        held = {"slp": "11", "sel_l": "00", "q_t": "00", "q_f": "00", "ko_comb": "1"}
        for name, value in held.items():
            moves = sum(len(recorder.edges(name, index, stable, end)) for index in range(len(value)))
            if moves or recorder.value(name, stable) != value:
                problems.append("%s left %s after power-up (%d edges)" % (name, value, moves))

    woken = [(set(found["woken"]), {index for index, bit in enumerate(found["request"]) if bit == "1"})
             for found in phases if found["phase"] == "data"]
    if all(awake >= requested for awake, requested in woken):
        result = "wakes"
    elif not any(awake for awake, _ in woken):
        result = "deadlock"
    else:
        result = "wakes in part"

    merge_record("loop_" + ("slp_in" if shared else "slp"), {
        "result":   result,
        "phases":   phases,
        "problems": problems,
    })
    assert not problems, "; ".join(problems)


@cocotb.test()
async def loop_with_stage_slept_by_slp_in(dut):
    await selecting_loop(dut, shared=True)


@cocotb.test()
async def loop_with_stage_slept_by_own_slp(dut):
    # The datasheet forbids this wiring, so the deadlock is the result that
    # the test requires.
    await selecting_loop(dut, shared=False)


# ---------------------------------------------------------------- order test
def order_cases():
    for name, phase, first_sel, other_sel, fault in ORDER_CASES:
        for first in range(PIPELINES):
            label = "%s, %s, pipeline %d first" % (phase, name, first)
            yield label, phase, first, ps(first_sel), ps(other_sel), fault


def order_result(recorder, delays, case, start, end):
    label, phase, first, first_sel, other_sel, fault = case
    other = 1 - first
    rising = phase == "null"
    margin, width, visible, slp_delay = path_sums(delays, phase, first_sel, other_sel, FAST)

    # ko_comb edges and the fault among them
    comb = recorder.edges("ko_comb", 0, start, end)
    edges = "".join("r" if level == "1" else "f" for _, level in comb)
    ko_edges = [recorder.edges("ko_l", index, start, end) for index in range(PIPELINES)]
    found, found_width = None, None
    for position, (when, level) in enumerate(comb):
        ko = recorder.value("ko_l", when)
        if rising and level == "1" and "0" in ko:
            found = "false RFD"
        elif not rising and level == "0" and "1" in ko:
            found = "early RFN"
        if found:
            if position + 1 < len(comb):
                found_width = comb[position + 1][0] - when
            break

    # slp delay from slp_in (NULL) or from each sel_l bit (wake)
    slp_delays = []
    for index in range(PIPELINES):
        slp_edges = recorder.edges("slp", index, start, end)
        cause = start if rising else (recorder.edges("sel_l", index, start, end) or [(None, None)])[0][0]
        slp_delays.append(slp_edges[0][0] - cause if slp_edges and cause is not None else None)

    # verdict
    problems = []
    wanted_start = {"null": {"sel_l": "11", "ko_l": "00", "slp": "00", "ko_comb": "0"},
                    "wake": {"sel_l": "00", "ko_l": "11", "slp": "11", "ko_comb": "1"}}[phase]
    for name, value in wanted_start.items():
        if recorder.value(name, start - 1) != value:
            problems.append("starts with %s %s, not %s" % (name, recorder.value(name, start - 1), value))
    if (fault is None) != (margin > 0) or (fault is not None and not visible):
        problems.append("the table's timing gives a margin of %.3f ns, which does not fit the case" % ns(margin))
    if edges != EDGES[(phase, fault)]:
        problems.append("ko_comb edges %r, not %r" % (edges, EDGES[(phase, fault)]))
    if found != fault:
        problems.append("%s found, not %s" % (found or "no fault", fault or "no fault"))
    if fault and found_width != width:
        problems.append("%s %s ns wide, the path sum gives %s ns" % (fault, ns(found_width), ns(width)))
    if len(ko_edges[first]) != 1 or len(ko_edges[other]) != 1 or ko_edges[first][0][0] >= ko_edges[other][0][0]:
        problems.append("ko_l edges %s, not one per pipeline with pipeline %d first" % (ko_edges, first))
    elif comb and comb[-1][0] <= ko_edges[other][0][0]:
        problems.append("the last ko_comb edge comes before the later ko_l")
    if slp_delays != [slp_delay] * PIPELINES:
        problems.append("slp delays %s ns, the cell models give %s ns"
                        % ([ns(delay) for delay in slp_delays], ns(slp_delay)))

    return {
        "case":           label,
        "phase":          phase,
        "first":          first,
        "sel_ns":         [ns(first_sel if index == first else other_sel) for index in range(PIPELINES)],
        "pipeline_ns":    [ns(FAST if index == first else SLOW) for index in range(PIPELINES)],
        "margin_ns":      ns(margin),
        "edges":          edges,
        "expected_edges": EDGES[(phase, fault)],
        "edge_ns":        [ns(when - start) for when, _ in comb],
        "ko_l_ns":        [[ns(when - start) for when, _ in found_edges] for found_edges in ko_edges],
        "fault":          found,
        "expected_fault": fault,
        "width_ns":       ns(found_width),
        "expected_width_ns": ns(width) if fault else None,
        "slp_ns":         [ns(delay) for delay in slp_delays],
        "expected_slp_ns": ns(slp_delay),
        "problems":       problems,
    }


@cocotb.test()
async def sel_ko_order(dut):
    delays = cell_delays()
    recorder = Recorder(dut)
    stage = models.SelectingStage(dut, [(dut.slp_in, 0)] * PIPELINES, [STAGE] * PIPELINES)
    pipelines = models.Pipelines(dut, [FAST, SLOW])
    await power_up(dut, stage, pipelines, "11", "10")

    results = []
    for case in order_cases():
        _, phase, first, first_sel, other_sel, _ = case
        sel = [first_sel if index == first else other_sel for index in range(PIPELINES)]

        # start state, NULL cases at DATA and wake cases at NULL
        stage.set_delays([STAGE] * PIPELINES)
        pipelines.set_delays([FAST if index == first else SLOW for index in range(PIPELINES)])
        dut.slp_in.value = 0 if phase == "null" else 1
        await Timer(PHASE, unit="ps")

        start = now()
        stage.set_delays(sel)
        dut.slp_in.value = 1 if phase == "null" else 0
        await Timer(PHASE, unit="ps")
        results.append(order_result(recorder, delays, case, start, now()))

    finish(dut, "order", results)


# ---------------------------------------------------------------- hazard test
def hazard_cases():
    for name, port, after, edges, fault in RST_CASES:
        for pipeline in range(PIPELINES):
            yield {"case": "%s, pipeline %d" % (name, pipeline), "kind": "rst", "port": port,
                   "pipeline": pipeline, "time": ps(after), "rst": 1, "sel": "11", "edges": edges, "fault": fault}
    for name, rst, sel, lead, edges, fault in STEP_CASES:
        for falling in range(PIPELINES):
            timing = "fall %.1f ns ahead" % lead if lead else "together"
            yield {"case": "Ko step, %s, %s, pipeline %d falls" % (name, timing, falling), "kind": "step",
                   "port": "ko_l", "pipeline": falling, "time": ps(lead), "rst": rst, "sel": sel,
                   "edges": edges, "fault": fault}


def hazard_stimulus(case):
    """Start levels of the inputs as bit strings, pipeline 0 first, and the
    moves as (ps, port, bit or None, level)."""
    first = case["pipeline"]
    other = 1 - first
    ko = ["0"] * PIPELINES
    ko[first] = "1"
    if case["kind"] == "rst":
        sel = case["sel"]
        moves = [(0, case["port"], first, 0), (case["time"], "rst", None, 0)]
    else:
        sel = ["0"] * PIPELINES
        sel[first], sel[other] = case["sel"][0], case["sel"][1]
        sel = "".join(sel)
        moves = [(0, "ko_l", first, 0), (case["time"], "ko_l", other, 1)]
    start = {"rst": str(case["rst"]), "slp_in": "0", "sel_l": sel, "ko_l": "".join(ko),
             "d_t_l": "00", "d_f_l": "00"}
    return start, moves


def hazard_result(recorder, delays, case, start, end):
    levels, moves = hazard_stimulus(case)
    margin, before, expected = hazard_sums(delays, case)
    expected_edges = "".join("r" if level == "1" else "f" for _, level in expected)
    expected_fault, expected_width = pulse(before, expected)

    # ko_comb edges and the pulse among them
    found = [(when - start, level) for when, level in recorder.edges("ko_comb", 0, start, end)]
    edges = "".join("r" if level == "1" else "f" for _, level in found)
    fault, width = pulse(recorder.value("ko_comb", start - 1), found)

    # input edges as planned
    applied = []
    for name in ("rst", "sel_l", "ko_l"):
        for index in range(len(levels[name])):
            applied += [(when - start, name, None if name == "rst" else index, int(level))
                        for when, level in recorder.edges(name, index, start, end)]
    planned = sorted(moves, key=lambda move: (move[0], move[1], move[2] or 0))

    # verdict
    problems = []
    for name, value in levels.items():
        if recorder.value(name, start - 1) != value:
            problems.append("starts with %s %s, not %s" % (name, recorder.value(name, start - 1), value))
    if recorder.value("ko_comb", start - 1) != before:
        problems.append("starts with ko_comb %s, the cell models give %s" % (recorder.value("ko_comb", start - 1),
                                                                           before))
    if sorted(applied, key=lambda move: (move[0], move[1], move[2] or 0)) != planned:
        problems.append("input edges %s, not %s" % (applied, planned))
    if (expected_edges, expected_fault) != (case["edges"], case["fault"]):
        problems.append("the cell delays give edges %r (%s), the table says %r (%s)"
                        % (expected_edges, expected_fault or "no fault", case["edges"], case["fault"] or "no fault"))
    if margin is not None and (case["fault"] is None) != (margin > 0):
        problems.append("the table's timing gives a margin of %.3f ns, which does not fit the case" % ns(margin))
    if edges != case["edges"]:
        problems.append("ko_comb edges %r, not %r" % (edges, case["edges"]))
    if fault != case["fault"]:
        problems.append("%s found, not %s" % (fault or "no fault", case["fault"] or "no fault"))
    if [when for when, _ in found] != [when for when, _ in expected]:
        problems.append("ko_comb edges at %s ns, the path sums give %s ns"
                        % ([ns(when) for when, _ in found], [ns(when) for when, _ in expected]))

    return {
        "case":              case["case"],
        "kind":              case["kind"],
        "time_ns":           ns(case["time"]),
        "margin_ns":         ns(margin),
        "edges":             edges,
        "expected_edges":    case["edges"],
        "edge_ns":           [ns(when) for when, _ in found],
        "expected_edge_ns":  [ns(when) for when, _ in expected],
        "fault":             fault,
        "expected_fault":    case["fault"],
        "width_ns":          ns(width),
        "expected_width_ns": ns(expected_width),
        "problems":          problems,
    }


@cocotb.test()
async def hazards(dut):
    delays = cell_delays()
    recorder = Recorder(dut)

    results = []
    for case in hazard_cases():
        levels, moves = hazard_stimulus(case)
        values = {name: vector(bits) for name, bits in levels.items()}
        for name, value in values.items():
            getattr(dut, name).value = value
        await Timer(PHASE, unit="ps")

        # moves at the same time go out in one write of each port
        start = now()
        for when, name, index, level in sorted(moves, key=lambda move: move[0]):
            if start + when > now():
                await Timer(start + when - now(), unit="ps")
            if index is None:
                values[name] = level
            else:
                values[name] = values[name] & ~(1 << index) | level << index
            getattr(dut, name).value = values[name]
        await Timer(start + PHASE - now(), unit="ps")
        results.append(hazard_result(recorder, delays, case, start, now()))

    finish(dut, "hazards", results)
