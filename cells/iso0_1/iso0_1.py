# ---------------------------------------------------------------------------
# iso0_1.py   isolation cell PCell, X = A held low while SLEEP
# ---------------------------------------------------------------------------

from paddock.gates import InvertedInputGate


class Iso0(InvertedInputGate):
    NAME = "iso0_1"
    PINS = {"A": "INPUT", "SLEEP": "INPUT", "X": "OUTPUT"}
    FUNCTIONS = {"X": "A&!SLEEP"}
    ISOLATION = {"A": "data", "SLEEP": "enable"}
    SECOND = "SLEEP"
    DEVICES_N = ("XMN0", "XMN1", "XMN2")
    DEVICES_P = ("XMP0", "XMP1", "XMP2")
    PARALLEL = "n"
