# ---------------------------------------------------------------------------
# template.py   row template read by every cell generator
# ---------------------------------------------------------------------------
#
# Values in um. They match the sky130hs platform cells, so that the
# library's cells abut the platform's in one row.

import re

# ---------------------------------------------------------------- row
ROW_HEIGHT = 3.33
SITE_NAME = "unit"
SITE_WIDTH = 0.48
BOUNDARY_LAYER = "areaid.standardc"

# ---------------------------------------------------------------- rails
RAIL_LAYER = "met1"
VGND_RAIL = (-0.245, 0.245)
VPWR_RAIL = (3.085, 3.575)

# ---------------------------------------------------------------- wells and implants
NWELL_Y = (1.66, 3.52)
NWELL_OVERHANG = 0.19
NSDM_Y = (-0.19, 1.66)
PSDM_Y = (1.66, 3.52)

# ---------------------------------------------------------------- routing tracks
LI1_X = (0.24, 0.48)
LI1_Y = (0.185, 0.37)
MET1_Y = (0.185, 0.37)
MET2_X = (0.24, 0.48)

# ---------------------------------------------------------------- pins
PIN_LAYER = "li1"
VDDL_PIN_LAYER = "met2"

# ---------------------------------------------------------------- taps
TAP_CELL = "sky130_fd_sc_hs__tapvpwrvgnd_1"
PHYSICAL_CELL = re.compile(r"^(%s|sky130_fd_sc_hs__fill_\d+)$" % re.escape(TAP_CELL))   # no devices, no function
TAP_SPACING_MAX = 14.0


def track(tracks, index):
    """Position of track number index of an (offset, pitch) pair."""
    offset, pitch = tracks
    return round(offset + pitch * index, 3)


def on_track(tracks, value, tolerance=0.0005):
    """True where value lies on one of the tracks."""
    offset, pitch = tracks
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) * pitch <= tolerance


def width_in_sites(width):
    """Whole sites in a cell width, or None where the width is not whole sites."""
    sites = round(width / SITE_WIDTH)
    if abs(sites * SITE_WIDTH - width) > 0.0005:
        return None
    return sites
