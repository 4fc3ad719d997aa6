# ==============================================================================
# cml_bias.py: layout of the tail bias cell
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import template as tp
from twinrail.layout import Box, CellBuilder, output_path

CELL = "cml_bias"
SITES = 12

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

Y_BOTTOM = 3.5          # replica and its collector diode
Y_TOP    = 20.15        # follower and its collector diodes

X_LEFT, X_MIDDLE, X_RIGHT = 3.65, 10.55, 17.45

# The replica's degeneration sits on the last VEE stack, because two flipped
# rows put 1 mA into it.
cell = CellBuilder(CELL, SITES)
cell.rails()
vb = cell.vb_rail()

qf = cell.npn("QF", X_LEFT, Y_TOP)
qd2 = cell.npn("QD2", X_MIDDLE, Y_TOP)
qd1 = cell.npn("QD1", X_RIGHT, Y_TOP)
qdr = cell.npn("QDR", X_LEFT, Y_BOTTOM)
qr = cell.npn("QR", X_MIDDLE, Y_BOTTOM)

rpd = cell.rppd("RPD", 14.4, 0.93, w=1.0, l=10.0)
rer = cell.rppd("RER", 17.74, 0.93, w=1.0, l=0.5)
riso = cell.rppd("RISO", 9.0, 11.9, w=1.0, l=0.89)

tap = Box(19.5, 1.4, 22.5, 2.2)
tap_area, tap_perimeter = cell.ptap_strip(tap)
cell.rect("Metal1", Box(tap.x1 + 0.05, 0.0, tap.x2 - 0.05, tap.y2 - 0.05))


def diode(device, bar_x1, bar_x2):
    """Join base to collector with a Metal1 bar beside the device.

    The collector strip alone is 0.24 um wide towards the bar, so a pad over
    the strip carries the collector current across.
    """
    base, collector = device["B"], device["C"]
    cell.rect("Metal1", Box(min(collector.x1, bar_x1), collector.y1, max(collector.x2, bar_x2), collector.y2 + 0.5))
    cell.rect("Metal1", Box(min(base.x1, bar_x1), base.y1, max(base.x2, bar_x2), base.y2))
    cell.rect("Metal1", Box(min(collector.x1, bar_x1), collector.y1,
                            max(collector.x2, bar_x2), collector.y2))
    cell.rect("Metal1", Box(bar_x1, base.y1, bar_x2, collector.y2))


# ------------------------------------------------------------------------------
# Diode chain from VCC to the follower collector
# ------------------------------------------------------------------------------

diode(qd1, 19.0, 19.6)
collector = qd1["C"]
cell.rect("Metal1", Box(collector.x1, collector.y1, collector.x2, tp.VCC_Y))

# nd1: QD1 emitter to the QD2 diode bar
diode(qd2, 11.9, 12.5)
emitter = qd1["E"]
cell.rect("Metal2", Box(11.9, emitter.y1, emitter.x2, emitter.y2))
cell.via_stack(Box(11.9, emitter.y1, 12.5, emitter.y2), "Metal1", "Metal2")

# nfc: QD2 emitter to the follower collector on Metal3
emitter = qd2["E"]
collector = qf["C"]
pad = Box(collector.x1, collector.y1, collector.x2, collector.y2 + 1.0)
cell.rect("Metal1", pad)
cell.via_stack(Box(pad.x1, pad.y2 - 0.6, pad.x2, pad.y2), "Metal1", "Metal3")
cell.via_stack(Box(emitter.x1, emitter.y1, emitter.x2, emitter.y2), "Metal2", "Metal3")
cell.rect("Metal3", Box(emitter.x1, emitter.y1, emitter.x2, pad.y2))
cell.rect("Metal3", Box(pad.x1, pad.y2 - 0.6, emitter.x2, pad.y2))

# ------------------------------------------------------------------------------
# IREF: follower base, replica collector diode and pin
# ------------------------------------------------------------------------------

iref_track = 7
iref_x = tp.pin_x(iref_track)
base = qf["B"]
cell.rect("Metal1", Box(base.x1, base.y1 - 1.2, base.x2, base.y2))
cell.via_stack(Box(iref_x - 0.3, base.y1 - 1.2, iref_x + 0.3, base.y1 - 0.4), "Metal1", "Metal2")

diode(qdr, 1.8, 2.4)
collector = qdr["C"]
pad = Box(collector.x1, collector.y1, collector.x2, collector.y2 + 0.9)
cell.rect("Metal1", pad)
cell.via_stack(Box(iref_x - 0.3, pad.y2 - 0.6, iref_x + 0.3, pad.y2), "Metal1", "Metal2")
cell.rect("Metal2", Box(iref_x - 0.3, pad.y2 - 0.6, iref_x + 0.3, base.y1 - 0.4))
cell.pin("IREF", "Metal2", Box(iref_x - 0.15, pad.y2 - 0.6, iref_x + 0.15, base.y1 - 0.4))

# ------------------------------------------------------------------------------
# nvbf: follower emitter to pull-down, isolation resistor and replica base
# ------------------------------------------------------------------------------

emitter = qf["E"]
trunk = Box(6.9, 1.9, 7.5, emitter.y2)
cell.rect("Metal2", trunk)
cell.rect("Metal2", Box(emitter.x1, emitter.y1, trunk.x2, emitter.y2))

base = qr["B"]
cell.rect("Metal1", Box(trunk.x1, base.y1, base.x2, base.y2))
cell.via_stack(Box(trunk.x1, 1.9, trunk.x2, base.y2 + 0.1), "Metal1", "Metal2")

spine = Box(trunk.x1, 10.9, rpd["2"].x2, 11.9)
cell.rect("Metal2", spine)
# the pull-down's head pad reaches 0.4 um past the head to hold four cuts
head = rpd["2"]
cell.via_stack(Box(head.x1, head.y1, head.x2, head.y2 + 0.4), "Metal1", "Metal2")
cell.via_stack(riso["1"], "Metal1", "Metal2")

# isolation resistor to the VB rail
head = riso["2"]
stack = Box(head.x1, head.y1, head.x2, head.y2)
cell.via_stack(stack, "Metal1", "Metal4")
cell.rect("Metal4", Box(stack.x1, stack.y1, stack.x2, vb.y2))
cell.via_stack(Box(stack.x1, vb.y1, stack.x2, vb.y2), "Metal4", "Metal5")

# ------------------------------------------------------------------------------
# Replica: collector from the diode on Metal3, emitter to its degeneration
# ------------------------------------------------------------------------------

emitter = qdr["E"]
collector = qr["C"]
pad = Box(collector.x1, collector.y1, collector.x2, collector.y2 + 0.7)
cell.rect("Metal1", pad)
cell.via_stack(pad, "Metal1", "Metal3")
cell.via_stack(Box(emitter.x1, 3.3, emitter.x2, emitter.y2), "Metal2", "Metal3")
cell.rect("Metal3", Box(emitter.x1, 3.3, collector.x2, pad.y2))

emitter = qr["E"]
head = rer["2"]
cell.rect("Metal1", Box(head.x1, head.y1, head.x2, 2.4))
cell.via_stack(Box(head.x1, head.y1, head.x2, 2.4), "Metal1", "Metal2")
cell.rect("Metal2", Box(emitter.x1, emitter.y1, head.x2, emitter.y2))
cell.rect("Metal2", Box(head.x1, head.y1, head.x2, 3.4))

cell.write(output_path(CELL))
print("%s: %d sites, tap area %.4f um2 perimeter %.4f um" % (CELL, SITES, tap_area, tap_perimeter))
