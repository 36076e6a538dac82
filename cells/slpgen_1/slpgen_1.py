# ---------------------------------------------------------------------------
# slpgen_1.py   sleep generator PCell, X = A + NOT B_N
# ---------------------------------------------------------------------------

from paddock.gates import InvertedInputGate


class Slpgen(InvertedInputGate):
    NAME = "slpgen_1"
    PINS = {"A": "INPUT", "B_N": "INPUT", "X": "OUTPUT"}
    SECOND = "B_N"
    INVERTER = ("XMN0", "XMP0")
    PAIR_N = ("XMN1", "XMN2")
    PAIR_P = ("XMP1", "XMP2")
    PARALLEL = "p"
