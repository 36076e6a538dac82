# ---------------------------------------------------------------------------
# test_makefile.py   build inputs from outside the tree
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join("tests", "fixtures", "kit")
TARGET = "build/lib/platform_tt_025C_1v80.lib"


def tree(tmp_path):
    """The Makefile with the files that the platform gates' rules read."""
    tmp_path.mkdir(exist_ok=True)
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path)
    for folder in ("paddock", "signoff", KIT):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def make(folder, flow_home):
    environment = dict(os.environ, FLOW_HOME=flow_home)
    return subprocess.run(["make", "--no-print-directory", TARGET], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_missing_kit_netlist_is_named(tmp_path):
    folder = tree(tmp_path)
    os.remove(folder / KIT / "sky130_fd_sc_hs__or2_1.spice")
    done = make(folder, os.environ.get("FLOW_HOME", "/nonexistent"))
    assert done.returncode != 0
    assert "make: tests/fixtures/kit/sky130_fd_sc_hs__or2_1.spice is missing" in done.stderr
    assert not (folder / "build").exists()


def test_missing_platform_gds_is_named(tmp_path):
    folder = tree(tmp_path / "tree")
    home = tmp_path / "flow"
    home.mkdir()
    done = make(folder, str(home))
    assert done.returncode != 0
    assert "make: %s/platforms/sky130hs/gds/sky130_fd_sc_hs.gds is missing" % home in done.stderr


def test_unset_flow_home_is_named(tmp_path):
    done = make(tree(tmp_path), "")
    assert done.returncode != 0
    assert "sky130_fd_sc_hs.gds is missing (FLOW_HOME is not set)" in done.stderr
