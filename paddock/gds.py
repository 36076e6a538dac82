# ---------------------------------------------------------------------------
# gds.py   opens a generated cell's flat GDS
# ---------------------------------------------------------------------------

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
DBU = 0.001


class GdsError(Exception):
    pass


def read(path):
    """Layout of a GDS file, with its format confirmed from the header."""
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GdsError("file can't be opened (%s)" % error.strerror)
    if head != GDS_HEADER:
        raise GdsError("file is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError("GDS can't be read (%s)" % str(error).split(" in Layout.read")[0])
    return layout


def one_top(layout):
    """The one top cell of a layout."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError("GDS holds %d top cells, not one" % len(tops))
    return tops[0]


def flat_top(layout):
    """The one top cell of a flat layout in nm units."""
    top = one_top(layout)
    if abs(layout.dbu - DBU) > 1e-9:
        raise GdsError("database unit %g um, not %g um" % (layout.dbu, DBU))
    if not top.is_leaf():
        raise GdsError("%s holds cell instances, not a flat layout" % top.name)
    return top
