#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# header_study.py   th22s_1 output header widths against its first drawing
# ---------------------------------------------------------------------------
#
# Run it with the project's venv (build/venv/bin/python), which holds paddock.

import argparse
import dataclasses
import io
import itertools
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import tarfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from paddock import char, runs, schematic, template  # noqa: E402
from paddock.lef import LefError, read_cell        # noqa: E402
from paddock.rst import list_table                 # noqa: E402

# ---------------------------------------------------------------- settings
CELL          = "th22s_1"
FIRST_COMMIT  = "b28246a"
TYPICAL       = "tt_025C_1v80"
SLOW          = "ss_100C_1v60"
CORNERS       = (TYPICAL, SLOW)
WIDTHS_UM     = (1.88, 2.82, 3.76)
HEADER_L_UM   = 0.15
HEADER_MODEL  = "sky130_fd_pr__pfet_01v8_hvt"
HEADER_NAME   = "XMP5"
HEADER_NODE   = "h"
SLEW_NS       = 0.1
LOAD_PF       = 0.01
RISE_BOUND    = 0.15
PIN           = "A"
OUTPUT        = "X"
SLEEP         = "SLEEP"
SUPPLY        = "VPWR"
WELL          = "VPB"
DATA          = ("A", "B")
OUT           = os.path.join(ROOT, "doc", "studies", "header_study.rst")
FOLDER        = os.path.join(ROOT, "build", "study", "header")



class StudyError(Exception):
    pass


@dataclass
class Missing:
    reason: str


@dataclass(frozen=True)
class Candidate:
    name: str
    width: float = None             # header width in um, None for the first drawing

    @property
    def label(self):
        if self.width is None:
            return "no header (%s)" % FIRST_COMMIT
        return "header %.2f um" % self.width


@dataclass
class Figures:
    rise: float                     # ps, A to X
    fall: float                     # ps, A to X
    leakage: dict                   # pW by (A, B), SLEEP = 1


def candidates(widths):
    found = [Candidate("first")]
    for width in sorted(set(widths)):
        found.append(Candidate("header_%.2f" % width, width))
    return found


# ---------------------------------------------------------------- schematics
def slept_states():
    return [dict(zip(DATA, values), **{SLEEP: 1}) for values in itertools.product((0, 1), repeat=len(DATA))]


def other_end(device, node):
    if device.drain == node:
        return device.source
    if device.source == node:
        return device.drain
    raise StudyError("%s does not touch %s" % (device.name, node))


def output_pfet(parsed):
    found = [device for device in parsed.devices.values()
             if schematic.model(device).kind == "pfet" and OUTPUT in (device.drain, device.source)]
    if len(found) != 1:
        raise StudyError("%s has %d pfets on %s, not one" % (parsed.name, len(found), OUTPUT))
    return found[0]


def with_header(parsed, width):
    """Devices of parsed with the output header at width, added where the schematic has none."""
    devices = dict(parsed.devices)
    output = output_pfet(parsed)
    node = other_end(output, OUTPUT)
    if node == SUPPLY:
        taken = {name for device in devices.values()
                 for name in (device.drain, device.gate, device.source, device.body, device.name)}
        if HEADER_NODE in taken or HEADER_NAME in taken:
            raise StudyError("%s already uses %s or %s" % (parsed.name, HEADER_NODE, HEADER_NAME))
        moved = {"drain": HEADER_NODE} if output.drain == SUPPLY else {"source": HEADER_NODE}
        devices[output.name] = dataclasses.replace(output, **moved)
        header = schematic.Device(HEADER_NAME, HEADER_NODE, SLEEP, SUPPLY, WELL, HEADER_MODEL, width, HEADER_L_UM)
    else:
        found = [device for device in devices.values()
                 if device.gate == SLEEP and {device.drain, device.source} == {node, SUPPLY}
                 and schematic.model(device).kind == "pfet"]
        if len(found) != 1:
            raise StudyError("%s has %d pfets gated by %s from %s to %s, not one"
                             % (parsed.name, len(found), SLEEP, SUPPLY, node))
        header = dataclasses.replace(found[0], w=width)
    try:
        schematic.model(header)
    except ValueError as error:
        raise StudyError("header of %g um: %s" % (width, error))
    devices[header.name] = header
    return devices


def write_schematic(parsed, devices, path):
    lines = ["* %s with its output header resized by header_study.py" % parsed.name,
             ".subckt %s %s" % (parsed.name, " ".join(parsed.ports))]
    for device in devices.values():
        lines.append("%s %s %s %s %s %s w=%g l=%g" % (device.name, device.drain, device.gate, device.source,
                                                     device.body, device.model, device.w, device.l))
    lines.append(".ends")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def header_schematic(source, width, path):
    try:
        parsed = schematic.read(source)
    except (OSError, ValueError) as error:
        raise StudyError("%s can't be read (%s)" % (source, error))
    try:
        devices = with_header(parsed, width)
    except ValueError as error:
        raise StudyError("%s: %s" % (source, error))
    return write_schematic(parsed, devices, path)


# ---------------------------------------------------------------- first drawing
def first_tree(folder):
    """The cells and paddock folders of the first drawing's commit, unpacked into folder."""
    try:
        done = subprocess.run(["git", "archive", "--format=tar", FIRST_COMMIT, "cells", "paddock"], cwd=ROOT,
                              stdin=subprocess.DEVNULL, capture_output=True)
    except OSError as error:
        raise StudyError("git can't be started: %s" % error)
    if done.returncode != 0:
        raise StudyError("git archive of %s failed: %s" % (FIRST_COMMIT, done.stderr.decode(errors="replace").strip()))
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with tarfile.open(fileobj=io.BytesIO(done.stdout)) as archive:
        archive.extractall(folder, filter="data")
    return folder


# ---------------------------------------------------------------- layout, extraction and width
def run(name, command, cwd, log, env=None):
    try:
        done = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise StudyError("%s can't be started: %s" % (name, error))
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise StudyError("%s exited with %d (%s), see %s" % (name, done.returncode, last, os.path.relpath(log, ROOT)))
    return done


def build(tree, source, gds, log):
    if os.path.exists(gds):
        os.remove(gds)
    env = dict(os.environ, PYTHONPATH=tree)
    command = [sys.executable, "-m", "paddock.build", CELL, "-o", gds, "--schematic", source]
    run("paddock.build", command, tree, log, env)
    if not os.path.isfile(gds):
        raise StudyError("paddock.build wrote no %s" % os.path.relpath(gds, ROOT))
    return gds


def extract(folder, gds, source):
    """Netlist that signoff extract writes from gds, matched against source, with wire R and C."""
    config = os.path.join(folder, "signoff", "header.toml")
    os.makedirs(os.path.dirname(config), exist_ok=True)
    with open(config, "w") as handle:
        handle.write(runs.EXTRACT_CONFIG.format(cell=CELL, layout=os.path.abspath(gds), schematic=os.path.abspath(source)))
    netlist = os.path.join(folder, "extracted", CELL + ".spice")
    if os.path.exists(netlist):
        os.remove(netlist)
    command = ["signoff", "extract", "signoff/header.toml", CELL, "-j", "1",
               "--to", os.path.join(folder, "extracted"), "--out", os.path.join(folder, "signoff_out")]
    run("signoff extract", command, folder, os.path.join(folder, "extract.log"))
    return checked_netlist(netlist)


def checked_netlist(path):
    """path, once it holds the cell's subcircuit with wire R and C."""
    try:
        return runs.checked_netlist(path, CELL, "signoff extract")
    except runs.RunError as error:
        raise StudyError(str(error))


def sites(gds):
    try:
        layout, _, boundary, _, _ = read_cell(gds)
    except LefError as error:
        raise StudyError(str(error))
    width = boundary.width() * layout.dbu
    count = template.width_in_sites(width)
    if count is None:
        raise StudyError("%s is %g um wide, which is not whole sites" % (os.path.relpath(gds, ROOT), width))
    return count


# ---------------------------------------------------------------- characterisation
def grid_point():
    try:
        return char.SLEWS_NS.index(SLEW_NS), char.LOADS_PF.index(LOAD_PF)
    except ValueError:
        raise StudyError("paddock.char's grid has no point at %g ns and %g pF" % (SLEW_NS, LOAD_PF))


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError("%s is %r, not a positive number" % (what, value))
    return float(value)


def read_result(path, corner):
    """Figures of one paddock.char result of th22s_1 at corner."""
    where = os.path.relpath(path, ROOT)
    try:
        with open(path) as handle:
            result = json.load(handle)
    except OSError as error:
        raise StudyError("%s can't be read (%s)" % (where, error.strerror))
    except ValueError as error:
        raise StudyError("%s is not JSON (%s)" % (where, error))
    if not isinstance(result, dict):
        raise StudyError("%s holds no characterisation result" % where)
    if result.get("cell") != CELL or result.get("corner") != corner:
        raise StudyError("%s is of %s at %s, not of %s at %s"
                         % (where, result.get("cell"), result.get("corner"), CELL, corner))

    arcs = [arc for arc in result.get("arcs") or [] if isinstance(arc, dict)
            and arc.get("pin") == PIN and arc.get("output") == OUTPUT]
    if len(arcs) != 1:
        raise StudyError("%s has %d arcs from %s to %s, not one" % (where, len(arcs), PIN, OUTPUT))
    slew, load = grid_point()
    delays = {}
    for edge in ("rise", "fall"):
        what = "%s %s to %s %s delay" % (where, PIN, OUTPUT, edge)
        try:
            value = arcs[0]["cell_" + edge][slew][load]
        except (KeyError, IndexError, TypeError):
            raise StudyError("%s has no point at %g ns and %g pF" % (what, SLEW_NS, LOAD_PF))
        delays[edge] = positive(value, what) * 1e3

    leakage = {}
    entries = result.get("leakage") or []
    for state in slept_states():
        found = [item.get("watts") for item in entries if isinstance(item, dict) and item.get("state") == state]
        text = " ".join("%s=%d" % item for item in sorted(state.items()))
        if len(found) != 1:
            raise StudyError("%s has %d leakage figures at %s, not one" % (where, len(found), text))
        leakage[tuple(state[pin] for pin in DATA)] = positive(found[0], "%s leakage at %s" % (where, text)) * 1e12
    return Figures(delays["rise"], delays["fall"], leakage)


def characterise(netlist, corner, out):
    """paddock.char on netlist at corner, in its own run folder beside out."""
    os.makedirs(os.path.dirname(out), exist_ok=True)
    log = os.path.splitext(out)[0] + ".out"
    command = [sys.executable, "-m", "paddock.char", CELL, corner, "--netlist", os.path.abspath(netlist), "-o", out]
    run("paddock.char", command, ROOT, log, dict(os.environ, PYTHONPATH=ROOT, OMP_NUM_THREADS="1"))
    return read_result(out, corner)


# ---------------------------------------------------------------- choice
def within(rise, first, bound=RISE_BOUND):
    """True where rise is no more than bound above first. The margin absorbs rounding of the product."""
    return rise <= first * (1 + bound) * (1 + 1e-12)


def choose(first, rises, bound=RISE_BOUND):
    """(smallest width whose rise is within bound of first, or None; the width with the fastest rise).

    rises maps each header width to its rise. A candidate without a figure
    leaves no choice, because a narrower one might have met the bound."""
    if not rises:
        raise StudyError("no header candidate to choose from")
    positive(first, "rise of the first drawing")
    for width, rise in rises.items():
        positive(width, "header width")
        positive(rise, "rise with the %g um header" % width)
    met = sorted(width for width, rise in rises.items() if within(rise, first, bound))
    fastest = min(rises, key=lambda width: (rises[width], width))
    return (met[0] if met else None), fastest


def percent(rise, first):
    return 100.0 * (rise / first - 1)


def choice_text(first, rises, bound=RISE_BOUND):
    chosen, fastest = choose(first, rises, bound)
    limit = "%g %%" % (100 * bound)
    if chosen is None:
        return ("No header candidate meets the limit. Every A to X rise at %s lies more than %s above the "
                "first drawing's %.0f ps. The fastest is the %.2f um header at %.0f ps (%+.1f %%), which "
                "misses the limit by %.1f points."
                % (TYPICAL, limit, first, fastest, rises[fastest], percent(rises[fastest], first),
                   percent(rises[fastest], first) - 100 * bound))
    text = ("The %.2f um header is chosen, because it is the narrowest whose A to X rise at %s (%.0f ps, "
            "%+.1f %%) lies within %s of the first drawing's %.0f ps."
            % (chosen, TYPICAL, rises[chosen], percent(rises[chosen], first), limit, first))
    narrower = [width for width in sorted(rises) if width < chosen]
    if len(narrower) == 1:
        text += " The narrower %.2f um header misses it at %+.1f %%." % (
            narrower[0], percent(rises[narrower[0]], first))
    elif narrower:
        text += " The narrower headers miss it, at %s." % " and ".join(
            "%+.1f %% (%.2f um)" % (percent(rises[width], first), width) for width in narrower)
    return text


# ---------------------------------------------------------------- run
def run_folder(candidate, schematic_only):
    return os.path.join(FOLDER, "schematic" if schematic_only else "drawn", candidate.name)


def prepare(candidate, schematic_only):
    """(netlist, width in sites or None) of one candidate."""
    folder = run_folder(candidate, schematic_only)
    os.makedirs(folder, exist_ok=True)
    if candidate.width is None:
        tree = first_tree(os.path.join(folder, "tree"))
        source = os.path.join(tree, "cells", CELL, CELL + ".spice")
    else:
        tree = ROOT
        source = header_schematic(os.path.join(ROOT, "cells", CELL, CELL + ".spice"), candidate.width,
                                  os.path.join(folder, CELL + ".spice"))
    if schematic_only:
        return source, None
    gds = build(tree, source, os.path.join(folder, CELL + ".gds"), os.path.join(folder, "build.log"))
    return extract(folder, gds, source), sites(gds)


def study(chosen, jobs, schematic_only):
    """Netlists, widths and figures of every candidate, with a Missing wherever a step failed."""
    prepared, figures = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {candidate: pool.submit(prepare, candidate, schematic_only) for candidate in chosen}
        for candidate, future in futures.items():
            try:
                prepared[candidate] = future.result()
            except StudyError as error:
                prepared[candidate] = Missing(str(error))
        futures = {}
        for candidate, corner in itertools.product(chosen, CORNERS):
            if isinstance(prepared[candidate], Missing):
                figures[(candidate, corner)] = prepared[candidate]
                continue
            out = os.path.join(run_folder(candidate, schematic_only), "char", corner + ".json")
            futures[(candidate, corner)] = pool.submit(characterise, prepared[candidate][0], corner, out)
        for key, future in futures.items():
            try:
                figures[key] = future.result()
            except StudyError as error:
                figures[key] = Missing(str(error))
    return prepared, figures


def revision(out):
    """Short hash of HEAD, with a note of the tracked files other than out that differ from it."""
    try:
        return runs.revision(ROOT, out)
    except runs.RunError as error:
        raise StudyError(str(error))


# ---------------------------------------------------------------- document
def state_label(state):
    return " ".join("%s=%d" % item for item in zip(DATA, state))


def show(value, digits=0):
    return "none" if isinstance(value, Missing) else "%.*f" % (digits, value)


def leak_text(value):
    if isinstance(value, Missing):
        return "none"
    return "%.*f" % (2 if value < 10 else 1 if value < 100 else 0, value)


def section(number, title):
    heading = "%d. %s" % (number, title)
    return [heading, "=" * len(heading), ""]


def figure_rows(chosen, figures, corner):
    first = figures[(chosen[0], corner)]
    body = []
    for candidate in chosen:
        found = figures[(candidate, corner)]
        if isinstance(found, Missing):
            body.append([candidate.label, "none", "none", "none"] + ["none"] * 4)
            continue
        against = ("" if candidate.width is None or isinstance(first, Missing)
                   else "%+.1f %%" % percent(found.rise, first.rise))
        body.append([candidate.label, show(found.rise), show(found.fall), against]
                    + [leak_text(found.leakage[state]) for state in sorted(found.leakage)])
    return body


def document(chosen, prepared, figures, choice, commit, command):
    widths = ["%.2f" % candidate.width for candidate in chosen if candidate.width is not None]
    header_widths = " and ".join([", ".join(widths[:-1]), widths[-1]] if len(widths) > 1 else widths)
    lines = [".. header_study.rst   generated by doc/studies/header_study.py, do not edit",
             "",
             "==========================",
             "Output header of th22s_1",
             "==========================",
             "",
             "th22s_1 drives X through an lvt output pfet (0.94/0.35 um), which is off across the whole",
             "supply while SLEEP holds X low. In the first drawing nothing lies in series with it, so the",
             "cell leaks as much slept as awake. The redrawn cell places a pfet_01v8_hvt header, gated by",
             "SLEEP, between VPWR and the output pfet's source (node h). A wider header adds less to the A",
             "to X rise and more to the cell's width. Headers of %s um are compared here with" % header_widths,
             "the first drawing, each drawn by paddock.build, extracted by signoff extract with wire",
             "resistance and capacitance, and characterised by paddock.char.",
             ""]

    lines += section(1, "Candidates")
    lines += ["The candidates are listed below. The first drawing is the layout and schematic of commit",
              "%s. Each header is %.2f um long and the rest of the schematic is that of the" % (
                  FIRST_COMMIT, HEADER_L_UM),
              "commit named in Section 5.",
              ""]
    body = []
    for candidate in chosen:
        found = prepared[candidate]
        width = "none" if candidate.width is None else "%.2f / %.2f" % (candidate.width, HEADER_L_UM)
        if isinstance(found, Missing):
            body.append([candidate.label, width, "none"])
        else:
            body.append([candidate.label, width, "%d (%.2f um)" % (found[1], found[1] * template.SITE_WIDTH)])
    lines += list_table(["Candidate", "Header W / L (um)", "Cell width (sites)"], body, (30, 25, 45))

    number = 2
    for corner in CORNERS:
        lines += section(number, "Figures at %s" % corner)
        lines += ["The figures at %s are listed below. Delays are in ps at an input slew of %g ns and" % (
                      corner, SLEW_NS),
                  "a load of %g fF, and the rise is also given against the first drawing's. Slept" % (
                      LOAD_PF * 1e3),
                  "leakage is in pW with SLEEP = 1, in each state of A and B.",
                  ""]
        states = [state_label(state) for state in itertools.product((0, 1), repeat=len(DATA))]
        lines += list_table(["Candidate", "A to X rise", "A to X fall", "Rise against first"] + states,
                            figure_rows(chosen, figures, corner), (22, 10, 10, 10, 12, 12, 12, 12))
        number += 1

    lines += section(number, "Choice")
    lines += [choice, ""]
    number += 1

    lines += section(number, "Run")
    lines += ["This document was written by doc/studies/header_study.py at commit %s with the" % commit,
              "command ``%s``. The first drawing was built by the paddock folder of" % command,
              "commit %s from that commit's files, and every candidate was extracted with the same" % FIRST_COMMIT,
              "configuration and characterised by the paddock.char of the commit above, one ngspice thread",
              "for each run.",
              ""]
    failures = [(candidate, corner, figures[(candidate, corner)]) for candidate in chosen for corner in CORNERS
                if isinstance(figures[(candidate, corner)], Missing)]
    if failures:
        lines += ["The runs below gave no figures.", ""]
        lines += list_table(["Candidate", "Corner", "Reason"],
                            [[candidate.label, corner, missing.reason] for candidate, corner, missing in failures],
                            (25, 15, 60))
    return "\n".join(lines).rstrip() + "\n"


def rises_at(chosen, figures, corner=TYPICAL):
    """(first drawing's rise, rises by header width), or a Missing naming the first gap."""
    for candidate in chosen:
        if isinstance(figures[(candidate, corner)], Missing):
            return Missing("%s at %s has no figures" % (candidate.label, corner))
    first = figures[(chosen[0], corner)].rise
    return first, {candidate.width: figures[(candidate, corner)].rise for candidate in chosen[1:]}


def summary(chosen, prepared, figures):
    lines = []
    for corner in CORNERS:
        lines.append(corner)
        for candidate in chosen:
            found = figures[(candidate, corner)]
            if isinstance(found, Missing):
                lines.append("  %-22s no figures: %s" % (candidate.label, found.reason))
                continue
            drawn = prepared[candidate]
            width = "%2d sites" % drawn[1] if drawn[1] is not None else "not drawn"
            leak = "  ".join("%s %s" % (state_label(state), leak_text(found.leakage[state]))
                             for state in sorted(found.leakage))
            lines.append("  %-22s %-9s rise %4.0f ps  fall %4.0f ps  slept pW: %s"
                         % (candidate.label, width, found.rise, found.fall, leak))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares output header widths of th22s_1 with its first drawing.")
    parser.add_argument("--out", default=OUT, help="the rst document to write")
    parser.add_argument("--jobs", type=int, default=1, help="builds and ngspice runs at a time")
    parser.add_argument("--widths", type=float, nargs="+", default=WIDTHS_UM, help="header widths in um")
    parser.add_argument("--schematic-only", action="store_true",
                        help="characterise the schematics without layout, and write no document")
    args = parser.parse_args(argv)

    try:
        commit = revision(args.out)
    except StudyError as error:
        print("header_study: %s" % error, file=sys.stderr)
        return 1
    chosen = candidates(args.widths)
    prepared, figures = study(chosen, args.jobs, args.schematic_only)
    failures = ["%s: %s" % (key[0].label if isinstance(key, tuple) else key.label, value.reason)
                for key, value in list(prepared.items()) + list(figures.items()) if isinstance(value, Missing)]

    rises = rises_at(chosen, figures)
    if isinstance(rises, Missing):
        choice = "No header is chosen, because %s." % rises.reason
    else:
        try:
            choice = choice_text(*rises)
        except StudyError as error:
            choice = "No header is chosen, because %s." % error
            failures.append(str(error))

    print("header_study at %s%s" % (commit, ", schematics only" if args.schematic_only else ""))
    for line in summary(chosen, prepared, figures):
        print(line)
    print(choice)
    if not args.schematic_only:
        python = os.path.relpath(sys.executable, ROOT)
        command = " ".join([python if not python.startswith("..") else "python3",
                            "doc/studies/header_study.py"] + [shlex.quote(item) for item in (argv or sys.argv[1:])])
        with open(args.out, "w") as handle:
            handle.write(document(chosen, prepared, figures, choice, commit, command))
        print("wrote %s" % os.path.relpath(args.out, ROOT))
    for failure in dict.fromkeys(failures):
        print("header_study: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
