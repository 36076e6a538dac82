# ---------------------------------------------------------------------------
# test_fold.py   folded fingers, stack nets and refused sizes
# ---------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess

import pytest

from paddock import readback, schematic
from paddock.build import BuildError, build
from paddock.build import main as build_main
from paddock.stack import fold

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PULL_UPS = ["XMP1", "XMP2"]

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

[[corner]]
name    = "ss_100C_1v60"
process = "ss"
vdd     = 1.6
temp    = 100
params  = {{vddl = 1.08}}
"""


# ---------------------------------------------------------------- helpers
def variant(tmp_path, cell, devices=(), drop=(), changes=None, **sizes):
    """Copy of a cell's schematic with the named devices changed or dropped.

    sizes apply to every device named in devices; changes maps a device to
    its own fields."""
    parsed = schematic.read(os.path.join(ROOT, "cells", cell, cell + ".spice"))
    changes = dict(changes or {})
    for name in devices:
        changes[name] = dict(sizes)
    lines = [".subckt %s %s" % (parsed.name, " ".join(parsed.ports))]
    for device in parsed.devices.values():
        if device.name in drop:
            continue
        if device.name in changes:
            device = dataclasses.replace(device, **changes[device.name])
        lines.append("%s %s %s %s %s %s w=%g l=%g" % (device.name, device.drain, device.gate, device.source,
                                                     device.body, device.model, device.w, device.l))
    lines.append(".ends")
    path = tmp_path / ("%s.spice" % cell)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def refused(tmp_path, cell, source, words):
    out = tmp_path / ("%s.gds" % cell)
    with pytest.raises(BuildError, match=words) as caught:
        build(cell, str(out), source)
    assert "\n" not in str(caught.value)
    assert not out.exists()


def extract(tmp_path, cell, layout, source):
    """signoff extract on one drawn cell against its schematic. Returns the run."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the layout can't be matched")
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "fold.toml").write_text(EXTRACT_CONFIG.format(cell=cell, layout=layout, schematic=source))
    return subprocess.run(["signoff", "extract", "signoff/fold.toml", cell], cwd=folder,
                          capture_output=True, text=True)


def built_and_matched(tmp_path, cell, source):
    out = str(tmp_path / ("%s.gds" % cell))
    build(cell, out, source)
    assert readback.check(out) == []
    run = extract(tmp_path, cell, out, source)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "wrote build/extracted/%s.spice" % cell in run.stdout


# ---------------------------------------------------------------- finger counts
@pytest.mark.parametrize("w, widest, count, finger", [
    (0.42, 0.465, 1, 0.42),
    (0.465, 0.465, 1, 0.465),
    (0.84, 0.465, 2, 0.42),
    (0.93, 0.465, 2, 0.465),
    (1.5, 0.5, 3, 0.5),
    (2.0, None, 1, 2.0),
])
def test_fold_takes_the_least_count(w, widest, count, finger):
    assert fold(w, widest, 0.42) == (count, pytest.approx(finger))


@pytest.mark.parametrize("w, words", [
    (0.47, "under the model's 0.42 um least"),
    (0.83, "under the model's 0.42 um least"),
    (0.935, "off the 0.005 um grid"),
    (0.95, "off the 0.005 um grid"),
])
def test_fold_refuses_fingers_that_cannot_be_drawn(w, words):
    with pytest.raises(ValueError, match=words):
        fold(w, 0.465, 0.42)


# ---------------------------------------------------------------- lsh_1 pull-ups
# The first four widths are those at which a review found the unfolded
# generator drawing Q onto the VPWR rail (0.61 um) or a rail without its mcon
# (0.85 um). Each must now build a layout that matches, or be refused.
@pytest.mark.parametrize("w, builds", [
    (0.60, False), (0.61, False), (0.85, True), (0.95, False),
    (0.465, True), (0.47, False), (0.93, True), (0.935, False),
])
def test_lsh_pull_up_width_matches_or_is_refused(tmp_path, w, builds):
    source = variant(tmp_path, "lsh_1", PULL_UPS, w=w)
    if builds:
        built_and_matched(tmp_path, "lsh_1", source)
    else:
        refused(tmp_path, "lsh_1", source, "XMP1 w = %g um in \\d fingers" % w)


def test_lsh_pull_ups_of_the_fault_sizes_match(tmp_path):
    source = variant(tmp_path, "lsh_1", changes={"XMP1": dict(w=0.84, l=0.15), "XMP2": dict(w=0.84, l=0.55)})
    built_and_matched(tmp_path, "lsh_1", source)


def test_lsh_pull_ups_folded_unlike_refused(tmp_path):
    source = variant(tmp_path, "lsh_1", ["XMP2"], w=0.84)
    refused(tmp_path, "lsh_1", source, "fold into 1 and 2 fingers")


def test_lsh_product_size_matches(tmp_path):
    built_and_matched(tmp_path, "lsh_1", os.path.join(ROOT, "cells", "lsh_1", "lsh_1.spice"))


# ---------------------------------------------------------------- schematic against the drawn stacks
@pytest.mark.parametrize("cell, device", [("lsh_1", "XMP2"), ("th22s_1", "XMN3"), ("iso0_1", "XMP0")])
def test_missing_device_named_in_one_line(tmp_path, capsys, cell, device):
    out = tmp_path / ("%s.gds" % cell)
    source = variant(tmp_path, cell, drop=[device])
    assert build_main([cell, "-o", str(out), "--schematic", source]) == 1
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    assert message.startswith("build: PCell %s did not build: %s: " % (cell, cell))
    assert "draws %s, which %s does not hold" % (device, os.path.relpath(source)) in message
    assert "KeyError" not in message
    assert not out.exists()


def test_device_off_its_neighbour_refused(tmp_path):
    # the Q pull-up's source moved off the VPWR node that it shares with the NQ pull-up
    source = variant(tmp_path, "lsh_1", ["XMP2"], source="VDDL")
    refused(tmp_path, "lsh_1", source, "XMP1 and XMP2 share no net")


def test_uncontacted_node_reaching_another_device_refused(tmp_path):
    # th22s_1's node between B and A is left uncontacted; a third device on it
    # would be cut off in the layout
    source = variant(tmp_path, "th22s_1", ["XMN4"], source="m1")
    refused(tmp_path, "th22s_1", source, "has no contact, but m1 also reaches XMN4")


def test_stack_end_asked_for_a_foreign_net_refused(tmp_path):
    # lsh_1's output pfet is drawn with VPWR at its left end
    source = variant(tmp_path, "lsh_1", ["XMP3"], source="VDDL")
    refused(tmp_path, "lsh_1", source, "does not reach VPWR")


# ---------------------------------------------------------------- room on the row
# Standard-threshold nfets carry no lvtn, so only the rail's li1 stops them.
# At 0.97 um a third licon fits in each column and AN's strip, which
# overhangs its licons at the ends, reaches within 5 nm of the rail's li1.
def test_nfet_strip_into_the_rail_refused(tmp_path):
    source = variant(tmp_path, "iso0_1", ["XMN0", "XMN1", "XMN2"], model="sky130_fd_pr__nfet_01v8", w=0.97)
    refused(tmp_path, "iso0_1", source, "strip of AN at y 0.090..")


def test_nfet_strip_just_clear_of_the_rail_matches(tmp_path):
    source = variant(tmp_path, "iso0_1", ["XMN0", "XMN1", "XMN2"], model="sky130_fd_pr__nfet_01v8", w=0.965)
    built_and_matched(tmp_path, "iso0_1", source)
