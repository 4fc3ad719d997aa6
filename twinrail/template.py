# ==============================================================================
# template.py: row cell template numbers
# ==============================================================================
# Lengths in um unless named otherwise. Every number here is checked by the
# kit's DRC on the drawn cells and by twinrail/templatecheck.py.

# grid and row
GRID            = 0.005
TRACK_PITCH     = 0.48
SITE_TRACKS     = 4
SITE_WIDTH      = SITE_TRACKS * TRACK_PITCH
ROW_HEIGHT      = 30.24
SITE_NAME       = "CmlSite"

# supply rails, centred on the bottom and top edges
RAIL_WIDTH      = 2.0
RAIL_LAYERS     = ("Metal1", "Metal3")
VEE_Y           = 0.0
VCC_Y           = ROW_HEIGHT

# TopMetal1 rails over the supply rails, fed by straps above the rows
TOP_LAYER       = "TopMetal1"
TOP_WIDTH       = 4.0

# Rail via stacks from Metal1 to TopMetal1. A stack is centred on a site
# centre and on the rail, so that stacks of two abutted or flipped rows either
# coincide exactly or stand a site apart.
STACK_PITCH_MAX = 10.0
STACK_EDGE_MAX  = 5.0
STACK_VIAS      = (3, 5)        # Via1 to Via4 cuts, columns by rows
STACK_TOP_VIAS  = (2, 2)        # TopVia1 cuts, columns by rows

# tail bias rail, at half height so that it stays put in flipped rows
VB_LAYER        = "Metal5"
VB_WIDTH        = 0.84
VB_Y            = ROW_HEIGHT / 2

# signal pins
PIN_LAYER       = "Metal2"
PIN_WIDTH       = 0.30
PIN_Y_LOW       = 5.0
PIN_Y_HIGH      = 25.0
PIN_X_OFFSET    = TRACK_PITCH / 2

# hardening
RING_WIDTH          = 1.0
COLLECTOR_SPACING   = 2.0
COPY_SPACING        = 10.0

# current density, derated to half of the kit's figure for 125 C
J_METAL1_MA_PER_UM  = 0.5
J_METAL_MA_PER_UM   = 1.0
J_TOPMETAL_MA_PER_UM = 7.5
I_CONT_MA           = 0.15
I_VIA_MA            = 0.2
I_TOPVIA_MA         = 0.7
J_RPPD_MA_PER_UM    = 0.6
RAIL_CURRENT_MA     = 1.8

# TopMetal1 rails are fed by straps this far apart
FEED_PITCH          = 200.0


def pin_x(track):
    """Centre of Metal2 pin track number `track`, counted from the cell's left edge."""
    return round(PIN_X_OFFSET + track * TRACK_PITCH, 3)


def site_centre(site):
    """Centre of site number `site`, counted from the cell's left edge."""
    return round((site + 0.5) * SITE_WIDTH, 3)
