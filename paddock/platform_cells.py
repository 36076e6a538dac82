# ---------------------------------------------------------------------------
# platform_cells.py   sky130hs gates characterised beside our cells
# ---------------------------------------------------------------------------

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(ROOT, "tests", "fixtures", "kit")


class PlatformCell:
    NAME = ""
    PINS = {}
    FUNCTIONS = {}
    LEVELS = {}
    ISOLATION = {}
    AREA = 0.0                      # um2, from the platform LEF's SIZE

    @classmethod
    def netlist(cls):
        return os.path.join(KIT, cls.NAME + ".spice")


# ---------------------------------------------------------------- gates
class And2(PlatformCell):
    NAME = "sky130_fd_sc_hs__and2_1"
    PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A&B"}
    AREA = 2.40 * 3.33


class Or2(PlatformCell):
    NAME = "sky130_fd_sc_hs__or2_1"
    PINS = {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A|B"}
    AREA = 2.40 * 3.33


CELLS = {cell.NAME: cell for cell in (And2, Or2)}

