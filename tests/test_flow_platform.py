# ---------------------------------------------------------------------------
# test_flow_platform.py   sky130hs platform copy for the flow
# ---------------------------------------------------------------------------

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

_spec = importlib.util.spec_from_file_location("flow_platform", os.path.join(ROOT, "block", "flow", "platform.py"))
platform = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(platform)

LYT = "<technology>\n <name>{name}</name>\n  <lefdef>\n   <map>{map}</map>\n  </lefdef>\n</technology>\n"


def fake_flow(tmp_path, hs=True, hd=True):
    home = tmp_path / "flow"
    if hs:
        (home / "platforms" / "sky130hs").mkdir(parents=True)
        (home / "platforms" / "sky130hs" / "sky130hs.lyt").write_text(LYT.format(name="hs", map="none"))
    if hd:
        (home / "platforms" / "sky130hd").mkdir(parents=True)
        (home / "platforms" / "sky130hd" / "sky130hd.lyt").write_text(LYT.format(name="hd", map="met1 68/20"))
    return str(home)


def test_copy_takes_the_hd_layer_map(tmp_path):
    platform.copy(fake_flow(tmp_path), str(tmp_path / "out"))
    text = (tmp_path / "out" / "sky130hs.lyt").read_text()
    assert "<name>hs</name>" in text and "<map>met1 68/20</map>" in text and "none" not in text


@pytest.mark.parametrize("hs, hd, missing", [
    (False, True, os.path.join("platforms", "sky130hs")),
    (True, False, os.path.join("platforms", "sky130hd", "sky130hd.lyt")),
])
def test_missing_platform_file_is_named(tmp_path, hs, hd, missing):
    home = fake_flow(tmp_path, hs, hd)
    with pytest.raises(SystemExit, match="%s is missing" % os.path.join(home, missing)):
        platform.copy(home, str(tmp_path / "out"))
