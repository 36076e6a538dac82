#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# second_review_cases.py   steps the SS equations through the second review's cases
# ---------------------------------------------------------------------------
#
# Bit strings list pipeline 0 first, so SEL = 10 selects pipeline 0 only.
# Ko(i) = 1 is RFD and 0 is RFN.

import sys


# ---------------------------------------------------------------- equations

def sleep(select, sleep_in):
    return int(not select or sleep_in)


def th22(a, b):
    # The plan's th22s_1 has no hysteresis, so the term is a plain AND.
    return a & b


def ko_comb(select, ko):
    product = int(all(ko))
    terms = [th22(s, k) for s, k in zip(select, ko)]
    return int(product or any(terms)), product, terms


def bits(values):
    return "".join(str(v) for v in values)


# ---------------------------------------------------------------- case 1, closed loop

# Where the stage that produces SEL takes its sleep from. A slept stage
# outputs NULL, which reads as SEL = 0.
SOURCES = {
    "pipeline's own first stage, slept by slp(i)":
        lambda i, slp, sleep_in, request: 0 if slp[i] else request[i],
    "first stage of pipeline 0, slept by slp(0)":
        lambda i, slp, sleep_in, request: 0 if slp[0] else request[i],
    "shared stage, slept by slp_in":
        lambda i, slp, sleep_in, request: 0 if sleep_in else request[i],
}

LOOP_STEPS = [
    ("power-up",           1, (1, 0)),
    ("slp_in falls",       0, (1, 0)),
    ("slp_in rises",       1, (1, 1)),
    ("slp_in falls",       0, (1, 1)),
]


def settle(source, select, sleep_in, request):
    """Iterates slp and SEL until neither moves."""
    count = len(select)
    for _ in range(4 * count + 4):
        slp = [sleep(select[i], sleep_in) for i in range(count)]
        following = [source(i, slp, sleep_in, request) for i in range(count)]
        if following == select:
            return select, slp
        select = following
    raise RuntimeError("slp and SEL do not settle")


def study_loop(name, source):
    print("  SEL from the %s" % name)
    print("    %-14s %6s %7s %4s %4s %3s %7s" % ("step", "slp_in", "request", "SEL", "slp", "Ko", "Ko_Comb"))

    # Start as awake as possible, so that only slp_in can put it to sleep.
    select = list(LOOP_STEPS[0][2])
    stuck = []
    for label, sleep_in, request in LOOP_STEPS:
        select, slp = settle(source, select, sleep_in, request)

        # A slept pipeline holds NULL (RFD). An awake one holds DATA (RFN)
        # once slp_in is low.
        ko = [1 if slp[i] or sleep_in else 0 for i in range(len(slp))]
        comb = ko_comb(select, ko)[0]
        print("    %-14s %6d %7s %4s %4s %3s %7d" % (label, sleep_in, bits(request), bits(select), bits(slp), bits(ko), comb))

        if not sleep_in:
            stuck += [i for i in range(len(slp)) if request[i] and slp[i]]

    if stuck:
        print("    requested and never woken: pipeline %s" % ", ".join(str(i) for i in sorted(set(stuck))))
    else:
        print("    every requested pipeline wakes")
    print()
    return bool(stuck)


# ---------------------------------------------------------------- case 2, event sequences

# Each sequence holds a start state, a list of (time, event, changes) and
# the handshake it should give: the Ko_Comb value it ends on and the
# condition under which that value is reached. Times are in arbitrary units.
def all_rfd(select, ko):
    return all(ko)


def selected_rfn(final_select):
    return lambda select, ko: all(k == 0 for s, k in zip(final_select, ko) if s)


SEQUENCES = [
    {
        "name": "NULL, SEL = 11, pipeline 0 first, SEL falls between",
        "stated": True,
        "start": {"sel": (1, 1), "ko": (0, 0)},
        "events": [
            (0, "slp_in rises", {}),
            (2, "Ko(0) rises",  {"ko": {0: 1}}),
            (3, "SEL falls",    {"sel": {0: 0, 1: 0}}),
            (5, "Ko(1) rises",  {"ko": {1: 1}}),
        ],
        "target": 1,
        "reached": all_rfd,
    },
    {
        "name": "NULL, SEL = 11, pipeline 1 first, SEL falls between",
        "stated": True,
        "start": {"sel": (1, 1), "ko": (0, 0)},
        "events": [
            (0, "slp_in rises", {}),
            (2, "Ko(1) rises",  {"ko": {1: 1}}),
            (3, "SEL falls",    {"sel": {0: 0, 1: 0}}),
            (5, "Ko(0) rises",  {"ko": {0: 1}}),
        ],
        "target": 1,
        "reached": all_rfd,
    },
    {
        "name": "NULL, SEL = 11, SEL falls after both",
        "stated": True,
        "start": {"sel": (1, 1), "ko": (0, 0)},
        "events": [
            (0, "slp_in rises", {}),
            (2, "Ko(0) rises",  {"ko": {0: 1}}),
            (5, "Ko(1) rises",  {"ko": {1: 1}}),
            (6, "SEL falls",    {"sel": {0: 0, 1: 0}}),
        ],
        "target": 1,
        "reached": all_rfd,
    },
    {
        "name": "NULL, SEL = 11, SEL falls before either Ko (rule met)",
        "stated": False,
        "start": {"sel": (1, 1), "ko": (0, 0)},
        "events": [
            (0, "slp_in rises", {}),
            (1, "SEL falls",    {"sel": {0: 0, 1: 0}}),
            (2, "Ko(0) rises",  {"ko": {0: 1}}),
            (5, "Ko(1) rises",  {"ko": {1: 1}}),
        ],
        "target": 1,
        "reached": all_rfd,
    },
    {
        "name": "NULL, SEL = 10, SEL falls after Ko(0)",
        "stated": False,
        "start": {"sel": (1, 0), "ko": (0, 1)},
        "events": [
            (0, "slp_in rises", {}),
            (2, "Ko(0) rises",  {"ko": {0: 1}}),
            (3, "SEL falls",    {"sel": {0: 0}}),
        ],
        "target": 1,
        "reached": all_rfd,
    },
    {
        "name": "DATA, SEL rises to 11 bit by bit",
        "stated": False,
        "start": {"sel": (0, 0), "ko": (1, 1)},
        "events": [
            (0, "slp_in falls",  {}),
            (1, "SEL(0) rises",  {"sel": {0: 1}}),
            (3, "Ko(0) falls",   {"ko": {0: 0}}),
            (4, "SEL(1) rises",  {"sel": {1: 1}}),
            (6, "Ko(1) falls",   {"ko": {1: 0}}),
        ],
        "target": 0,
        "reached": selected_rfn((1, 1)),
    },
    {
        "name": "DATA, SEL rises to 11 at once (rule met)",
        "stated": False,
        "start": {"sel": (0, 0), "ko": (1, 1)},
        "events": [
            (0, "slp_in falls",  {}),
            (1, "SEL rises",     {"sel": {0: 1, 1: 1}}),
            (3, "Ko(0) falls",   {"ko": {0: 0}}),
            (6, "Ko(1) falls",   {"ko": {1: 0}}),
        ],
        "target": 0,
        "reached": selected_rfn((1, 1)),
    },
]


def step_sequence(sequence):
    select = list(sequence["start"]["sel"])
    ko = list(sequence["start"]["ko"])
    start_value = ko_comb(select, ko)[0]
    print("  %s" % sequence["name"])
    print("    %4s %-14s %4s %3s %7s %8s %7s %8s" % ("t", "event", "SEL", "Ko", "product", "TH22", "Ko_Comb", "expected"))

    wrong = []
    edges = 0
    previous = start_value
    met = False
    last_time = None
    for time, label, changes in sequence["events"]:
        if last_time is not None and time < last_time:
            raise ValueError("%s: events out of order" % sequence["name"])
        last_time = time

        for index, value in changes.get("sel", {}).items():
            select[index] = value
        for index, value in changes.get("ko", {}).items():
            ko[index] = value

        value, product, terms = ko_comb(select, ko)
        met = met or sequence["reached"](select, ko)
        expected = sequence["target"] if met else start_value
        edges += value != previous
        previous = value
        mark = "" if value == expected else "  <- wrong"
        if value != expected:
            wrong.append(time)
        print("    %4d %-14s %4s %3s %7d %8s %7d %8d%s" % (time, label, bits(select), bits(ko), product, bits(terms), value, expected, mark))

    if value != sequence["target"]:
        wrong.append(last_time)
    print("    Ko_Comb edges: %d, wrong at t = %s" % (edges, ", ".join(str(t) for t in wrong) or "none"))
    print()
    return bool(wrong)


# ---------------------------------------------------------------- main

def main():
    print("case 1: SEL from the pipeline's own slept first stage never wakes it")
    print()
    loop_results = {name: study_loop(name, source) for name, source in SOURCES.items()}
    case_1 = loop_results["pipeline's own first stage, slept by slp(i)"]
    print("case 1: %s" % ("holds" if case_1 else "does not hold"))
    print()

    print("case 2: Ko_Comb returns to RFD while a selected pipeline is RFN")
    print()
    results = [(sequence, step_sequence(sequence)) for sequence in SEQUENCES]
    case_2 = any(wrong for sequence, wrong in results if sequence["stated"])
    print("case 2: %s" % ("holds" if case_2 else "does not hold"))
    print()

    print("summary")
    for name, stuck in loop_results.items():
        print("  case 1  %-54s %s" % (name, "never wakes" if stuck else "wakes"))
    for sequence, wrong in results:
        print("  case 2  %-54s %s" % (sequence["name"], "wrong handshake" if wrong else "right handshake"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
