# ---------------------------------------------------------------------------
# build.py   writes a cell's flat GDS from its PCell
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import inspect
import os
import sys

import klayout.db as db

from paddock.cell import LIBRARY, RowCell
from paddock.stack import MosStack

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BuildError(RuntimeError):
    pass


def cell_class(name):
    """The RowCell subclass in cells/NAME/NAME.py."""
    folder = os.path.join(ROOT, "cells", name)
    if not os.path.isdir(folder):
        raise BuildError("no cell %s: cells/%s does not exist" % (name, name))
    path = os.path.join(folder, name + ".py")
    if not os.path.isfile(path):
        raise BuildError("cells/%s holds no %s.py" % (name, name))
    spec = importlib.util.spec_from_file_location("paddock_cells_" + name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    found = [item for item in vars(module).values()
             if inspect.isclass(item) and issubclass(item, RowCell) and getattr(item, "NAME", None) == name]
    if len(found) != 1:
        raise BuildError("cells/%s/%s.py defines %d cell PCells named %s" % (name, name, len(found), name))
    return found[0]


# KLayout crashed when a library was registered again under the same name
# while layouts still held variants of the old one, so one library serves
# the whole process and later builds only add their cells to it.
LIBRARY_OBJECT = None
BUILDS = 0


def register(names):
    """Registers the stack PCell and the named cells in the one library."""
    global LIBRARY_OBJECT
    fresh = LIBRARY_OBJECT is None
    if fresh:
        LIBRARY_OBJECT = db.Library()
        LIBRARY_OBJECT.description = "paddock-sleep cells"
        LIBRARY_OBJECT.layout().register_pcell("mos_stack", MosStack())
    layout = LIBRARY_OBJECT.layout()
    for name in names:
        if layout.pcell_declaration(name) is None:
            layout.register_pcell(name, cell_class(name)())
    if fresh:
        LIBRARY_OBJECT.register(LIBRARY)
    return LIBRARY_OBJECT


def build(name, out, schematic=""):
    register([name])
    layout = db.Layout()
    layout.dbu = 0.001
    del RowCell.FAILURES[:]
    global BUILDS
    BUILDS += 1
    variant = layout.create_cell(name, LIBRARY, {"schematic": schematic, "build": BUILDS})
    if variant is None or RowCell.FAILURES:
        raise BuildError("PCell %s did not build: %s" % (name, "; ".join(RowCell.FAILURES) or "no cell"))
    top = layout.create_cell("flat")
    top.copy_tree(variant)
    top.flatten(True)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    top.name = name
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(top.cell_index())
    layout.write(out, options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes a cell's flat GDS.")
    parser.add_argument("cell")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--schematic", default="")
    args = parser.parse_args(argv)
    if os.path.exists(args.out):
        os.remove(args.out)
    try:
        build(args.cell, args.out, args.schematic)
    except BuildError as error:
        print("build: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
