# ---------------------------------------------------------------------------
# slpgen_1.py   sleep generator PCell, X = A + NOT B_N
# ---------------------------------------------------------------------------

from paddock.gates import InvertedInputGate


class Slpgen(InvertedInputGate):
    NAME = "slpgen_1"
    PINS = {"A": "INPUT", "B_N": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A|!B_N"}
    SECOND = "B_N"
    DEVICES_N = ("XMN0", "XMN1", "XMN2")
    DEVICES_P = ("XMP0", "XMP1", "XMP2")
    PARALLEL = "p"
