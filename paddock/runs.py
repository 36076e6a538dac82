# ---------------------------------------------------------------------------
# runs.py   commit naming and extraction set-up of study runs
# ---------------------------------------------------------------------------

import os
import re
import subprocess

# One cell extracted by signoff extract, with wire resistance
EXTRACT_CONFIG = """\
kind = "cells"
kit  = "sky130"

[library]
cells      = ["{cell}"]
layout     = "{layout}"
schematic  = "{schematic}"
parasitics = "rc"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.8
temp    = 25
params  = {{vddl = 1.2}}
"""


class RunError(Exception):
    pass


def revision(root, out):
    """Short hash of HEAD, with a note of the tracked files other than out that differ from it."""
    commands = (["git", "rev-parse", "--short", "HEAD"], ["git", "status", "--porcelain", "--untracked-files=no"])
    try:
        head, status = (subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
                        for command in commands)
    except OSError as error:
        raise RunError("git can't be started: %s" % error)
    if head.returncode != 0 or status.returncode != 0:
        raise RunError("git names no commit of %s (%s)" % (root, (head.stderr + status.stderr).strip()))
    written = os.path.relpath(os.path.abspath(out), root)
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line[3:] != written)
    if changed:
        return "%s, with changes to %s not committed" % (head.stdout.strip(), ", ".join(changed))
    return head.stdout.strip()


def checked_netlist(path, name, source, wired=True):
    """path, once it holds name's subcircuit with at least one capacitor and, where wired, one resistor."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RunError("%s wrote no netlist of %s (%s)" % (source, name, error.strerror))
    if not re.search(r"^\.subckt %s\b" % re.escape(name), text, re.M | re.I):
        raise RunError("%s's netlist of %s holds no subcircuit of that name" % (source, name))
    if not re.search(r"^C\S*\s", text, re.M | re.I):
        raise RunError("%s's netlist of %s holds no capacitance" % (source, name))
    if wired and not re.search(r"^R\S*\s", text, re.M | re.I):
        raise RunError("%s's netlist of %s holds no wire resistance" % (source, name))
    return path
