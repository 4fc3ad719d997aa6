# ==============================================================================
# cml_buf_2.py: layout of the 1 mA E2CL buffer
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import blocks
from twinrail.layout import CellBuilder, at, box, mirrored, output_path

CELL  = "cml_buf_2"
SITES = 13

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

Y_BOTTOM   = 3.5        # tail and series diode
Y_MIDDLE   = 11.83      # switch pair
Y_TOP      = 20.15      # input followers
Y_LOADS    = 25.1       # load bodies
Y_CROSSING = 18.5       # lower band of the output crossing

X_FOLLOWER = 5.35
X_TAIL     = 8.05
X_DIODE    = 16.8
Y_TRACK    = 22         # pin track of Y, Y_N on its mirror

# The cell is symmetric about its centre line above the tail. Stacks sit
# under the loads and the tail's degeneration, and the pull-downs reach
# theirs on Metal3, so that no 1 mA tap of two flipped rows runs along the
# Metal1 rail.
VCC_STACKS = [2, 5, 7, 10]
VEE_STACKS = [1, 2, 7, 10]
RING_SITE  = 7

FOLLOWER_PD  = dict(w=1.0, l=22.9)
LOAD         = dict(w=2.0, l=2.815)
DEGENERATION = dict(w=2.0, l=0.5)
RET_OFFSET   = (-5.6, -2.57)
VB_STACK     = (11.9, 1.9, 12.5)
NE_WIDTH     = 1.8

cell = CellBuilder(CELL, SITES)
cell.rails(VCC_STACKS, VEE_STACKS)
vb = cell.vb_rail()
axis = cell.width / 2

# ------------------------------------------------------------------------------
# Switch pair, loads and outputs
# ------------------------------------------------------------------------------

pair, ring_area, ring_perimeter = blocks.switch_pair(cell, ("QS1", "QS2"), at(axis, Y_MIDDLE), RING_SITE)
loads = blocks.load_pair(cell, ("RL2", "RL1"), at(axis, Y_LOADS), LOAD)
blocks.output_crossing(cell, pair, loads, axis, Y_TRACK, Y_CROSSING, ("Y", "Y_N"))

# ------------------------------------------------------------------------------
# Input followers, the right one mirrored
# ------------------------------------------------------------------------------

left = at(X_FOLLOWER, Y_TOP)
right = mirrored(axis) * left
blocks.input_follower(cell, ("QFA", "RFA"), left, FOLLOWER_PD, pair.device("QS1")["B"], "A",
                      VCC_STACKS[0], VEE_STACKS[1])
blocks.input_follower(cell, ("QFAN", "RFAN"), right, FOLLOWER_PD, pair.device("QS2")["B"], "A_N",
                      VCC_STACKS[-1], VEE_STACKS[-1])

# ------------------------------------------------------------------------------
# Tail, series diode and VB
# ------------------------------------------------------------------------------

tail = blocks.tail(cell, ("QT", "RET"), at(X_TAIL, Y_BOTTOM), 2, DEGENERATION, RET_OFFSET)
diode = blocks.series_diode(cell, "QDS", at(X_DIODE, Y_BOTTOM), tail)
blocks.join(cell, "Metal2", diode["landing"], pair["emitters"], width=NE_WIDTH)

stack = box(VB_STACK[0], VB_STACK[1], VB_STACK[2], tail["base"].top)
blocks.lead(cell, "Metal1", tail["base"], stack)
blocks.vb_tie(cell, stack, vb)

cell.write(output_path(CELL))
print("%s: %d sites, ring area %.4f um2 perimeter %.4f um" % (CELL, SITES, ring_area, ring_perimeter))
