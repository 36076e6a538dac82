# ---------------------------------------------------------------------------
# iso0_1.py   isolation cell PCell, X = A held low while SLEEP
# ---------------------------------------------------------------------------

from paddock.gates import InvertedInputGate


class Iso0(InvertedInputGate):
    NAME = "iso0_1"
    PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
    SECOND = "SLEEP"
    INVERTER = ("XMN0", "XMP0")
    PAIR_N = ("XMN1", "XMN2")
    PAIR_P = ("XMP1", "XMP2")
    PARALLEL = "n"
