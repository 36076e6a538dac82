# ---------------------------------------------------------------------------
# platform_cells.py   sky130hs gates characterised beside our cells
# ---------------------------------------------------------------------------

import os

from paddock.lef import LefError, macro_area

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(ROOT, "tests", "fixtures", "kit")


class PlatformCell:
    NAME = ""
    PINS = {}
    FUNCTIONS = {}
    LEVELS = {}
    ISOLATION = {}

    @classmethod
    def schematic(cls):
        """The kit netlist, which carries no wiring. It is characterised only as signoff extract writes it."""
        return os.path.join(KIT, cls.NAME + ".spice")

    @classmethod
    def area(cls):
        """um2 of the gate's SIZE in the platform's LEF."""
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise LefError("FLOW_HOME is not set, so the platform LEF of %s can't be read" % cls.NAME)
        path = os.path.join(home, "platforms", "sky130hs", "lef", "sky130_fd_sc_hs_merged.lef")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise LefError("%s can't be read (%s)" % (path, error.strerror))
        return macro_area(text, cls.NAME, os.path.basename(path))


# ---------------------------------------------------------------- gates
class And2(PlatformCell):
    NAME = "sky130_fd_sc_hs__and2_1"
    PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A&B"}


class Or2(PlatformCell):
    NAME = "sky130_fd_sc_hs__or2_1"
    PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A|B"}


CELLS = {cell.NAME: cell for cell in (And2, Or2)}

