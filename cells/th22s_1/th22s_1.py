# ---------------------------------------------------------------------------
# th22s_1.py   MTNCL 2-of-2 gate PCell, X = A B, held low while SLEEP
# ---------------------------------------------------------------------------

from paddock.mtncl import ThresholdGate


class Th22s(ThresholdGate):
    NAME = "th22s_1"
    PINS = {"A": "INPUT", "B": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A&B&!SLEEP"}
    SET = "A&B"
