# ---------------------------------------------------------------------------
# test_thresholds.py   delay and slew thresholds held to 50 % and 20/80 %
# ---------------------------------------------------------------------------

import os
import re

import pytest

from paddock import char, libread, liberty, schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
CELLS = ("iso0_1", "slpgen_1", "th22s_1", "lsh_1")

# ---------------------------------------------------------------- thresholds, percent
DELAY = 50
SLEW_LOW = 20
SLEW_HIGH = 80
WANT = {
    "input_threshold_pct_rise":      DELAY,
    "input_threshold_pct_fall":      DELAY,
    "output_threshold_pct_rise":     DELAY,
    "output_threshold_pct_fall":     DELAY,
    "slew_lower_threshold_pct_rise": SLEW_LOW,
    "slew_lower_threshold_pct_fall": SLEW_LOW,
    "slew_upper_threshold_pct_rise": SLEW_HIGH,
    "slew_upper_threshold_pct_fall": SLEW_HIGH,
}


class Unread(Exception):
    pass


# ---------------------------------------------------------------- Liberty header
def lib_path(corner):
    return os.path.join(ROOT, "views", "lib", "paddock_%s.lib" % corner)


def header_thresholds(text):
    """The eight threshold attributes of a library's header, as numbers."""
    try:
        header = libread.Library(text, "header").header
        found = {name: header.number(name) for name in WANT}
    except libread.LibertyError as error:
        raise Unread(str(error))
    stray = ["%s : %s" % (name, value) for name, value in header.attributes if "threshold_pct" in name and name not in WANT]
    if stray:
        raise Unread("unread threshold lines: %s" % "; ".join(stray))
    return found


def read_thresholds(path):
    try:
        with open(path) as handle:
            return header_thresholds(handle.read())
    except OSError as error:
        raise Unread("%s can't be read (%s)" % (path, error.strerror))


# ---------------------------------------------------------------- ngspice deck
MEAS = re.compile(r"^meas tran (\w+) (.*)$")
CROSSING = re.compile(r"^trig v\((\w+)\) val=(\S+) (rise|fall)=1 targ v\((\w+)\) val=(\S+) (rise|fall)=1$")
INTEGRAL = re.compile(r"^integ i\(\w+\) from=\S+ to=\S+$")


def share(volts, level):
    return round(100 * float(volts) / level, 4)


def deck_thresholds(cell, corner, deck):
    """Every threshold, in percent of its pin's swing, that the deck's
    crossing measurements use, as (kind, edge, percent)."""
    pins = {pin.lower(): pin for pin in cell.inputs}
    outputs = {pin.lower() for pin in cell.outputs}
    found, delays, slews = set(), 0, 0
    for line in deck.splitlines():
        meas = MEAS.match(line.strip())
        if not meas:
            if line.strip().startswith("meas"):
                raise Unread("unread measurement %r" % line)
            continue
        name, rest = meas.groups()
        if INTEGRAL.match(rest):
            continue
        crossing = CROSSING.match(rest)
        if not crossing:
            raise Unread("unread measurement %r" % line)
        trigger, trigger_volts, trigger_edge, target, target_volts, target_edge = crossing.groups()
        if name.startswith("d_") and trigger in pins and target in outputs:
            found.add(("input", trigger_edge, share(trigger_volts, cell.level(pins[trigger], corner))))
            found.add(("output", target_edge, share(target_volts, corner.vdd)))
            delays += 1
        elif name.startswith("s_") and trigger == target and trigger in outputs and trigger_edge == target_edge:
            low, high = sorted((share(trigger_volts, corner.vdd), share(target_volts, corner.vdd)))
            if (share(trigger_volts, corner.vdd) == low) != (trigger_edge == "rise"):
                raise Unread("slew measurement %r runs against its edge" % line)
            found.add(("slew_lower", trigger_edge, low))
            found.add(("slew_upper", trigger_edge, high))
            slews += 1
        else:
            raise Unread("unread measurement %r" % line)
    if not delays or delays != slews:
        raise Unread("%d delay and %d slew measurements" % (delays, slews))
    return found


def wanted():
    return {(name.split("_threshold")[0], name.rsplit("_", 1)[1], float(value)) for name, value in WANT.items()}


def plan(name):
    ports = schematic.read(os.path.join(ROOT, "cells", name, name + ".spice")).ports
    return char.plan(char.describe(name), ports)


def corners():
    found = char.corners(char.LIMITS)
    return [found[name] for name in ("tt_025C_1v80", "ss_100C_1v60")]


# ---------------------------------------------------------------- committed and written Liberty
@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_committed_liberty_thresholds(corner):
    assert read_thresholds(lib_path(corner)) == WANT


def test_every_committed_liberty_is_checked():
    folder = os.path.join(ROOT, "views", "lib")
    assert sorted(name for name in os.listdir(folder) if name.endswith(".lib")) == \
        sorted(os.path.basename(lib_path(corner)) for corner in LIB_CORNERS)


def test_written_header_thresholds():
    for corner in corners():
        assert header_thresholds("\n".join(liberty.header(corner, ["VDDL"]) + ["}"])) == WANT


# ---------------------------------------------------------------- characteriser
def test_characteriser_constants():
    assert (100 * char.DELAY_SHARE, 100 * char.SLEW_LOW, 100 * char.SLEW_HIGH) == (DELAY, SLEW_LOW, SLEW_HIGH)


@pytest.mark.parametrize("name", CELLS)
def test_deck_measures_at_the_thresholds(name):
    cell = plan(name)
    for corner in corners():
        deck = char.deck(cell, corner, "models.lib", name + ".spice")
        assert deck_thresholds(cell, corner, deck) == wanted()


# ---------------------------------------------------------------- one step past
@pytest.mark.parametrize("name", WANT)
@pytest.mark.parametrize("step", (-1, 1))
def test_header_one_percent_off_fails(name, step):
    text = open(lib_path("tt_025C_1v80")).read()
    moved = re.sub(r"(%s : )(\d+)" % name, lambda match: match.group(1) + str(int(match.group(2)) + step), text)
    assert moved != text
    assert header_thresholds(moved) != WANT


@pytest.mark.parametrize("constant, step", (("DELAY_SHARE", -0.01), ("DELAY_SHARE", 0.01), ("SLEW_LOW", -0.01),
                                            ("SLEW_LOW", 0.01), ("SLEW_HIGH", -0.01), ("SLEW_HIGH", 0.01)))
def test_deck_one_percent_off_fails(monkeypatch, constant, step):
    monkeypatch.setattr(char, constant, getattr(char, constant) + step)
    cell = plan("lsh_1")
    corner = corners()[0]
    assert deck_thresholds(cell, corner, char.deck(cell, corner, "models.lib", "lsh_1.spice")) != wanted()


# ---------------------------------------------------------------- inputs that can't be read
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(Unread, match="can't be read"):
        read_thresholds(str(tmp_path / "paddock_tt_025C_1v80.lib"))


@pytest.mark.parametrize("change, words", (
    (lambda text: text.replace("  slew_upper_threshold_pct_fall : 80;\n", ""), "has 0 slew_upper_threshold_pct_fall"),
    (lambda text: text.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50;\n"
                               "  input_threshold_pct_rise : 50;"), "has 2 input_threshold_pct_rise"),
    (lambda text: text.replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 5O;"), "not a number"),
    (lambda text: text.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 50"), "where ; was expected"),
    (lambda text: text.replace("nom_voltage", "  slew_threshold_pct_rise : 40;\n  nom_voltage"), "unread threshold"),
))
def test_garbled_header_fails(change, words):
    text = open(lib_path("tt_025C_1v80")).read()
    assert change(text) != text
    with pytest.raises(Unread, match=words):
        header_thresholds(change(text))


@pytest.mark.parametrize("change, words", (
    (lambda deck: deck.replace(" rise=1 targ", " cross=1 targ", 1), "unread measurement"),
    (lambda deck: deck.replace("meas tran q_first integ", "meas tran q_first avg", 1), "unread measurement"),
    (lambda deck: re.sub(r"(meas tran s_first trig v\(x\) val=)(\S+)( rise=1 targ v\(x\) val=)(\S+)",
                         r"\g<1>\4\3\2", deck, count=1), "runs against its edge"),
    (lambda deck: "\n".join(line for line in deck.splitlines() if not line.startswith("meas tran s_")),
     "slew measurements"),
))
def test_garbled_deck_fails(change, words):
    cell = plan("iso0_1")
    corner = corners()[0]
    deck = char.deck(cell, corner, "models.lib", "iso0_1.spice")
    assert change(deck) != deck
    with pytest.raises(Unread, match=words):
        deck_thresholds(cell, corner, change(deck))
