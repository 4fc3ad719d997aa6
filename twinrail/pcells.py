# ==============================================================================
# pcells.py: terminal shapes of the kit's PCells
# ==============================================================================
# Read from the SG13_dev PCells of the kit's KLayout library, in um about the
# placement point. Boxes are (x1, y1, x2, y2).

NPN_PITCH = 1.85

# npn13G2, one emitter, about the emitter centre
NPN_ACTIV = (-3.15, -3.13, 3.15, 3.58)
NPN_TRANS = (-2.45, -2.43, 2.45, 2.88)
NPN_PSD   = (-3.35, -3.33, 3.35, 3.78)


def npn_terminals(x, y, nx=1):
    """Layer and box of the collector and base strips on Metal1 and the
    emitter plate on Metal2 of an npn13G2 placed at (x, y)."""
    span = (nx - 1) * NPN_PITCH
    return {
        "C": ("Metal1", (x - 0.925, y + 1.01, x + 0.925 + span, y + 1.25) if nx == 1 else
                        (x - 0.925, y + 1.02, x + 0.925 + span, y + 1.46)),
        "B": ("Metal1", (x - 0.975, y - 1.26, x + 0.975 + span, y - 1.02)),
        "E": ("Metal2", (x - 0.925, y - 0.785, x + 0.925 + span, y + 0.77)),
    }


def rppd_terminals(x, y, w, l):
    """Layer and box of the two Metal1 heads of a vertical rppd whose body
    has its lower left corner at (x, y). Head 1 lies below the body."""
    return {
        "1": ("Metal1", (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)),
        "2": ("Metal1", (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)),
    }
