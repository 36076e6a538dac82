# ---------------------------------------------------------------------------
# platform.py   sky130hs platform copy with the kit's layer map
# ---------------------------------------------------------------------------
#
# The installed sky130hs.lyt has a LEF/DEF section without the kit's layer
# map, so the GDS that the flow streams carries routing on layers 3/0, 5/0
# and so on. The copy takes the LEF/DEF section of the sky130hd platform's
# .lyt, which maps every routing, via, pin and label layer.

import argparse
import os
import re
import shutil
import sys

SECTION = re.compile(r"[ \t]*<lefdef>.*?</lefdef>[ \t]*\n", re.S)


def lefdef(text, path):
    found = SECTION.findall(text)
    if len(found) != 1:
        raise SystemExit("platform: %s holds %d LEF/DEF sections, not one" % (path, len(found)))
    return found[0]


def copy(flow_home, out):
    source = os.path.join(flow_home, "platforms", "sky130hs")
    donor = os.path.join(flow_home, "platforms", "sky130hd", "sky130hd.lyt")
    if not os.path.isdir(source):
        raise SystemExit("platform: the sky130hs platform %s is missing" % source)
    if not os.path.isfile(donor):
        raise SystemExit("platform: the sky130hd layer map %s is missing" % donor)
    if os.path.exists(out):
        shutil.rmtree(out)
    shutil.copytree(source, out)

    target = os.path.join(out, "sky130hs.lyt")
    with open(target) as handle:
        text = handle.read()
    with open(donor) as handle:
        section = lefdef(handle.read(), donor)
    lefdef(text, target)
    with open(target, "w") as handle:
        handle.write(SECTION.sub(lambda match: section, text, count=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copies the sky130hs platform with the kit's layer map.")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("platform: FLOW_HOME is not set")
    copy(flow_home, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
