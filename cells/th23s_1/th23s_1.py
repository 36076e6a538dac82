# ---------------------------------------------------------------------------
# th23s_1.py   MTNCL 2-of-3 gate PCell, X = A B + A C + B C, held low while SLEEP
# ---------------------------------------------------------------------------

from paddock.mtncl import ThresholdGate


class Th23s(ThresholdGate):
    NAME = "th23s_1"
    PINS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "(A&B|A&C|B&C)&!SLEEP"}
    SET = "A&B|C&(A|B)"
    SPREAD = 0.3
