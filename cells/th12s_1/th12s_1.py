# ---------------------------------------------------------------------------
# th12s_1.py   MTNCL 1-of-2 gate PCell, X = A + B, held low while SLEEP
# ---------------------------------------------------------------------------

from paddock.mtncl import ThresholdGate


class Th12s(ThresholdGate):
    NAME = "th12s_1"
    PINS = {"A": "INPUT", "B": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "(A|B)&!SLEEP"}
    SET = "A|B"
    SPREAD = 0.2
