# ---------------------------------------------------------------------------
# pins.py   block pins copied onto the drawing datatype
# ---------------------------------------------------------------------------
#
# The flow streams a block's pins on the pin datatype (16) alone, so the
# port labels would stand on no drawn metal. Each pin shape of met1 to met5
# in the top cell is copied to the drawing datatype (20).

import argparse
import sys

import klayout.db as db

from paddock import gds

METALS = range(68, 73)
PIN, DRAWING = 16, 20


def copy_pins(source, out):
    try:
        layout = gds.read(source)
        top = gds.one_top(layout)
    except gds.GdsError as error:
        raise SystemExit("pins: %s: %s" % (source, error))
    copied = 0
    for number in METALS:
        index = layout.find_layer(number, PIN)
        if index is None:
            continue
        shapes = db.Region(top.shapes(index))
        top.shapes(layout.layer(number, DRAWING)).insert(shapes)
        copied += shapes.count()
    if not copied:
        raise SystemExit("pins: %s has no pin shape on met1 to met5" % source)
    layout.write(out)
    return copied


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copies a routed block's pins onto the drawing datatype.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    print("pins: %d pin shapes copied to drawing" % copy_pins(args.gds, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
