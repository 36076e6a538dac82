# ---------------------------------------------------------------------------
# layers.py   kit layer names and their GDS numbers
# ---------------------------------------------------------------------------

LAYERS = {
    "nwell.drawing":    (64, 20),
    "nwell.label":      (64, 5),
    "nwell.pin":        (64, 16),
    "pwell.label":      (64, 59),
    "diff.drawing":     (65, 20),
    "tap.drawing":      (65, 44),
    "poly.drawing":     (66, 20),
    "licon1.drawing":   (66, 44),
    "npc.drawing":      (95, 20),
    "nsdm.drawing":     (93, 44),
    "psdm.drawing":     (94, 20),
    "lvtn.drawing":     (125, 44),
    "hvtp.drawing":     (78, 44),
    "li1.drawing":      (67, 20),
    "li1.label":        (67, 5),
    "li1.pin":          (67, 16),
    "mcon.drawing":     (67, 44),
    "met1.drawing":     (68, 20),
    "met1.label":       (68, 5),
    "met1.pin":         (68, 16),
    "via.drawing":      (68, 44),
    "met2.drawing":     (69, 20),
    "met2.label":       (69, 5),
    "met2.pin":         (69, 16),
    "areaid.standardc": (81, 4),
}


def layer(layout, name):
    """Index of a kit layer in a klayout.db Layout, created on first use."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
