# ==============================================================================
# layers.py: SG13G2 layer numbers used by the project
# ==============================================================================
# Numbers as in the kit's KLayout layer properties (sg13g2.lyp).

DRAWING = 0
PIN     = 2
TEXT    = 25

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "TRANS":      (26, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Substrate":  (40, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "TEXT":       (63, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "EXTBlock":   (111, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# cut between each metal and the one above it
CUTS = {
    ("Metal1", "Metal2"):    "Via1",
    ("Metal2", "Metal3"):    "Via2",
    ("Metal3", "Metal4"):    "Via3",
    ("Metal4", "Metal5"):    "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}


def number(name):
    """GDS layer number of a layer name."""
    return LAYERS[name][0]


def pin(name):
    return number(name), PIN


def text(name):
    return number(name), TEXT
