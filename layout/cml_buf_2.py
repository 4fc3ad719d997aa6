# ==============================================================================
# cml_buf_2.py: layout of the 1 mA E2CL buffer
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import template as tp
from twinrail.layout import Box, CellBuilder, output_path

CELL = "cml_buf_2"
SITES = 49

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

Y_BOTTOM = 3.5          # tail and series diode
Y_MIDDLE = 11.83        # switch pair
Y_TOP    = 20.15        # input followers

X_S1, X_S2   = 6.75, 13.65
X_FA, X_FAN  = 5.35, 17.85
X_TAIL       = 8.05
X_DIODE      = 16.8

FOLLOWER_PD  = dict(w=1.0, l=22.9)
LOAD         = dict(w=2.0, l=2.815)
DEGENERATION = dict(w=2.0, l=0.5)

cell = CellBuilder(CELL, SITES)
cell.rails()
vb = cell.vb_rail()

qs1 = cell.npn("QS1", X_S1, Y_MIDDLE)
qs2 = cell.npn("QS2", X_S2, Y_MIDDLE)
qfa = cell.npn("QFA", X_FA, Y_TOP)
qfan = cell.npn("QFAN", X_FAN, Y_TOP)
qt = cell.npn("QT", X_TAIL, Y_BOTTOM, nx=2)
qds = cell.npn("QDS", X_DIODE, Y_BOTTOM)

rfa = cell.rppd("RFA", 0.6, 0.93, **FOLLOWER_PD)
rfan = cell.rppd("RFAN", 21.7, 0.93, **FOLLOWER_PD)
rl2 = cell.rppd("RL2", 9.2, 25.1, **LOAD)
rl1 = cell.rppd("RL1", 12.05, 25.1, **LOAD)
ret = cell.rppd("RET", 2.45, 0.93, **DEGENERATION)

# ------------------------------------------------------------------------------
# Guard ring of the switch pair
# ------------------------------------------------------------------------------

ring = Box(2.2, 7.3, 18.2, 16.81)
ring_area, ring_perimeter = cell.ptap_ring(ring)
# contacts on the bottom and top sides keep every part of the ring within the
# kit's 6 um of a contact; the sides stay free for the base leads on Metal1
cell.ring_contacts(Box(ring.x1 + 1.3, ring.y1, ring.x2 - 1.3, ring.y1 + tp.RING_WIDTH))
cell.ring_contacts(Box(ring.x1 + 1.3, ring.y2 - tp.RING_WIDTH, ring.x2 - 1.3, ring.y2))

# ring to VEE through a Metal2 strap between the tail and the diode
cell.via_stack(Box(12.9, 7.4, 13.5, 8.2), "Metal1", "Metal2")
cell.rect("Metal2", Box(12.9, 0.0, 13.5, 8.2))

# ------------------------------------------------------------------------------
# Loads and outputs
# ------------------------------------------------------------------------------

# load tops to VCC
for load in (rl1, rl2):
    head = load["2"]
    cell.rect("Metal1", Box(head.x1, head.y1, head.x2, tp.VCC_Y))

# collector pads above each switch
def collector_pad(device):
    pad = Box(device["C"].x1, device["C"].y1, device["C"].x2, device["C"].y2 + 0.9)
    cell.rect("Metal1", pad)
    cell.via_stack(Box(pad.x1, pad.y2 - 0.6, pad.x2, pad.y2), "Metal1", "Metal2")
    return pad

pad_yn = collector_pad(qs1)
pad_y = collector_pad(qs2)

def load_pad(load):
    head = load["1"]
    pad = Box(head.x1, head.y1, head.x2, head.y2)
    cell.via_stack(pad, "Metal1", "Metal2")
    return pad

head_yn = load_pad(rl1)
head_y = load_pad(rl2)

# The left switch carries Y_N, but the true output must lie left of its
# complement, so the two outputs cross: Y_N runs east on Metal3 under the
# loads, and Y comes back west on Metal3 higher up.
yn_x = tp.pin_x(24)
cell.via_stack(Box(pad_yn.x1, pad_yn.y2 - 0.6, pad_yn.x2, pad_yn.y2), "Metal2", "Metal3")
cell.rect("Metal3", Box(pad_yn.x1, pad_yn.y2 - 0.6, yn_x + 0.3, pad_yn.y2))
cell.via_stack(Box(yn_x - 0.3, pad_yn.y2 - 0.6, yn_x + 0.3, pad_yn.y2), "Metal2", "Metal3")
cell.rect("Metal2", Box(yn_x - 0.3, pad_yn.y2 - 0.6, yn_x + 0.3, head_yn.y2))
cell.rect("Metal2", Box(yn_x - 0.3, head_yn.y1, head_yn.x2, head_yn.y2))
cell.pin("Y_N", "Metal2", Box(yn_x - 0.15, pad_yn.y2, yn_x + 0.15, head_yn.y1))

y_x = tp.pin_x(20)
riser_x = tp.pin_x(28)
cross = Box(y_x - 0.3, 21.5, riser_x + 0.3, 22.1)
cell.rect("Metal2", Box(riser_x - 0.3, pad_y.y2 - 0.6, riser_x + 0.3, cross.y2))
cell.rect("Metal2", Box(min(pad_y.x1, riser_x - 0.3), pad_y.y2 - 0.6, pad_y.x2, pad_y.y2))
cell.rect("Metal3", cross)
cell.via_stack(Box(riser_x - 0.3, cross.y1, riser_x + 0.3, cross.y2), "Metal2", "Metal3")
cell.via_stack(Box(y_x - 0.3, cross.y1, y_x + 0.3, cross.y2), "Metal2", "Metal3")
cell.rect("Metal2", Box(y_x - 0.3, cross.y1, y_x + 0.3, head_y.y2))
cell.rect("Metal2", Box(head_y.x1, head_y.y1, y_x + 0.3, head_y.y2))
cell.pin("Y", "Metal2", Box(y_x - 0.15, cross.y2, y_x + 0.15, head_y.y1))

# ------------------------------------------------------------------------------
# Input followers
# ------------------------------------------------------------------------------

for follower in (qfa, qfan):
    collector = follower["C"]
    cell.rect("Metal1", Box(collector.x1, collector.y1, collector.x2, tp.VCC_Y))

def input_pin(name, follower, track):
    base = follower["B"]
    x = tp.pin_x(track)
    cell.rect("Metal1", Box(base.x1, base.y1 - 1.1, base.x2, base.y2))
    cell.via_stack(Box(x - 0.3, base.y1 - 1.1, x + 0.3, base.y1 - 0.4), "Metal1", "Metal2")
    cell.signal_pin(name, track, base.y1 - 1.1, base.y1 - 0.4)

input_pin("A", qfa, 10)
input_pin("A_N", qfan, 36)

# follower emitter to its pull-down and to the switch base
def level_shift(follower, pulldown, switch, x_rail, west):
    emitter = follower["E"]
    head = pulldown["2"]
    base = switch["B"]
    rail = Box(x_rail - 0.3, base.y1 - 0.2, x_rail + 0.3, head.y2)
    cell.rect("Metal2", rail)
    if west:
        cell.rect("Metal2", Box(rail.x1, emitter.y1, emitter.x2, emitter.y2))
        cell.rect("Metal2", Box(head.x1, head.y1 - 0.05, rail.x2, head.y2 + 0.05))
        cell.rect("Metal1", Box(rail.x1, base.y1, base.x2, base.y2))
    else:
        cell.rect("Metal2", Box(emitter.x1, emitter.y1, rail.x2, emitter.y2))
        cell.rect("Metal2", Box(rail.x1, head.y1 - 0.05, head.x2, head.y2 + 0.05))
        cell.rect("Metal1", Box(base.x1, base.y1, rail.x2, base.y2))
    cell.via_stack(Box(head.x1, head.y1, head.x2, head.y2), "Metal1", "Metal2")
    cell.via_stack(Box(rail.x1, base.y1 - 0.2, rail.x2, base.y2 + 0.2), "Metal1", "Metal2")

level_shift(qfa, rfa, qs1, 2.7, west=True)
level_shift(qfan, rfan, qs2, 19.55, west=False)

# ------------------------------------------------------------------------------
# Switch emitters, series diode and tail
# ------------------------------------------------------------------------------

# common emitter node ne
e1, e2 = qs1["E"], qs2["E"]
ne_x = X_DIODE
cell.rect("Metal2", Box(e1.x1, e1.y1, ne_x + 0.9, e1.y2))
diode_c = qds["C"]
diode_pad = Box(diode_c.x1, diode_c.y1, diode_c.x2, diode_c.y2 + 1.1)
cell.rect("Metal1", diode_pad)
cell.via_stack(Box(diode_pad.x1, diode_pad.y2 - 0.7, diode_pad.x2, diode_pad.y2), "Metal1", "Metal2")
cell.rect("Metal2", Box(ne_x - 0.9, diode_pad.y2 - 0.7, ne_x + 0.9, e1.y2))

# diode base to collector
diode_b = qds["B"]
cell.rect("Metal1", Box(diode_b.x2 - 0.3, diode_b.y1, diode_b.x2 + 0.45, diode_c.y2))

# diode emitter to tail collector on Metal3
diode_e = qds["E"]
tail_c = qt["C"]
cell.rect("Metal3", Box(tail_c.x1, 3.2, diode_e.x2, tail_c.y2))
cell.via_stack(Box(diode_e.x1, 3.2, diode_e.x2, diode_e.y2), "Metal2", "Metal3")
cell.via_stack(Box(tail_c.x1, tail_c.y1, tail_c.x2, tail_c.y2), "Metal1", "Metal3")

# tail emitter to degeneration
tail_e = qt["E"]
head = ret["2"]
cell.rect("Metal1", Box(head.x1, head.y1, head.x2, 2.6))
cell.via_stack(Box(head.x1, head.y1, head.x2, 2.6), "Metal1", "Metal2")
cell.rect("Metal2", Box(head.x1, head.y1, head.x2, 3.6))
cell.rect("Metal2", Box(head.x1, tail_e.y1, tail_e.x2, 3.6))

# tail base to the VB rail
tail_b = qt["B"]
stack = Box(11.9, 1.9, 12.5, tail_b.y2)
cell.rect("Metal1", Box(tail_b.x1, tail_b.y1, stack.x2, tail_b.y2))
cell.rect("Metal1", stack)
cell.via_stack(stack, "Metal1", "Metal4")
cell.rect("Metal4", Box(stack.x1, stack.y1, stack.x2, vb.y2))
cell.via_stack(Box(stack.x1, vb.y1, stack.x2, vb.y2), "Metal4", "Metal5")

cell.write(output_path(CELL))
print("%s: %d sites, ring area %.4f um2 perimeter %.4f um" % (CELL, SITES, ring_area, ring_perimeter))
