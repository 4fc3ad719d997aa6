# ==============================================================================
# cml_bias.py: layout of the tail bias cell
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import blocks
from twinrail import template as tp
from twinrail.layout import CellBuilder, at, box, flipped, output_path

CELL  = "cml_bias"
SITES = 12

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

Y_BOTTOM = 3.5          # replica and its collector diode
Y_TOP    = 20.15        # follower and its collector diodes

X_LEFT, X_MIDDLE, X_RIGHT = 3.65, 10.55, 17.45

IREF_TRACK   = 7
TRUNK        = (6.9, 7.5)            # nvbf from the follower down to the replica base
TRUNK_BOTTOM = 1.9
SPINE        = (10.9, 11.9)          # nvbf across to the pull-down and RISO

PULLDOWN     = dict(w=1.0, l=10.0)
ISOLATION    = dict(w=1.0, l=0.89)
DEGENERATION = dict(w=1.0, l=0.5)
TAP          = (19.5, 1.4, 22.5, 2.2)

# The replica's degeneration sits on the last VEE stack, because two flipped
# rows put 1 mA into it.
RER_OFFSET   = (7.19, -2.57)

cell = CellBuilder(CELL, SITES)
cell.rails()
vb = cell.vb_rail()

tap_area, tap_perimeter = cell.ptap_strip(box(*TAP), tp.VEE_Y)
rpd = cell.rppd("RPD", 14.4, 0.93, **PULLDOWN)
riso = cell.rppd("RISO", 9.0, 11.9, **ISOLATION)

# ------------------------------------------------------------------------------
# Diode chain from VCC to the follower collector
# ------------------------------------------------------------------------------

qd1 = blocks.diode(cell, "QD1", at(X_RIGHT, Y_TOP))
blocks.extend(cell, "Metal1", qd1.device("QD1")["C"], tp.VCC_Y)

# nd1: QD1 emitter to the QD2 bar
qd2 = blocks.diode(cell, "QD2", at(X_MIDDLE, Y_TOP))
blocks.lead(cell, "Metal2", qd1["emitter"], qd2["bar"])
blocks.via_over(cell, qd2["bar"], qd1["emitter"], "Metal1", "Metal2")

# nfc: QD2 emitter to the follower collector on Metal3
qf = cell.npn("QF", X_LEFT, Y_TOP)
pad = blocks.collector_up(cell, qf)
emitter = qd2["emitter"]
cell.via_stack(emitter, "Metal2", "Metal3")
blocks.extend(cell, "Metal3", emitter, pad.top)
blocks.lead(cell, "Metal3", pad, emitter)

# ------------------------------------------------------------------------------
# IREF: follower base, replica collector diode and pin
# ------------------------------------------------------------------------------

iref_x = tp.pin_x(IREF_TRACK)
base = blocks.base_landing(cell, qf, iref_x)

# ------------------------------------------------------------------------------
# Replica with its degeneration, and its collector diode on the left
# ------------------------------------------------------------------------------

replica = blocks.tail(cell, ("QR", "RER"), at(X_MIDDLE, Y_BOTTOM), 1, DEGENERATION, RER_OFFSET, reach=0.7)
qdr = blocks.series_diode(cell, "QDR", flipped(X_LEFT, Y_BOTTOM), replica, reach=0.9)
landing = qdr["landing"]
trunk = blocks.join(cell, "Metal2", base, landing)
cell.signal_pin("IREF", box(trunk.left, landing.top, trunk.right, base.bottom))

# ------------------------------------------------------------------------------
# nvbf: follower emitter to pull-down, isolation resistor and replica base
# ------------------------------------------------------------------------------

emitter = qf["E"]
trunk = cell.rect("Metal2", box(TRUNK[0], TRUNK_BOTTOM, TRUNK[1], emitter.top))
blocks.lead(cell, "Metal2", emitter, trunk)
blocks.base_lead(cell, replica["base"], trunk)

head = blocks.head_pad(cell, rpd)
cell.rect("Metal2", box(trunk.left, SPINE[0], head.right, SPINE[1]))
cell.via_stack(riso["1"], "Metal1", "Metal2")
blocks.vb_tie(cell, riso["2"], vb)

cell.write(output_path(CELL))
print("%s: %d sites, tap area %.4f um2 perimeter %.4f um" % (CELL, SITES, tap_area, tap_perimeter))
