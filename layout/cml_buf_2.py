# ==============================================================================
# cml_buf_2.py: layout of the 1 mA E2CL buffer
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import template as tp
from twinrail.layout import Box, CellBuilder, output_path

CELL = "cml_buf_2"
SITES = 13

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

Y_BOTTOM = 3.5          # tail and series diode
Y_MIDDLE = 11.83        # switch pair
Y_TOP    = 20.15        # input followers

X_S1, X_S2   = 6.75, 13.65
X_FA, X_FAN  = 5.35, 19.15
X_TAIL       = 8.05
X_DIODE      = 16.8

# Stacks sit under the loads and the tail's degeneration, and the pull-downs
# reach theirs on Metal3, so that no 1 mA tap of two flipped rows runs along
# the Metal1 rail.
VCC_STACKS   = [2, 5, 7, 10]
VEE_STACKS   = [1, 2, 7, 11]

# 1 mA signal wires on Metal2 and Metal3, at the derated 1 mA/um
OUT_WIDTH    = 1.2

FOLLOWER_PD  = dict(w=1.0, l=22.9)
LOAD         = dict(w=2.0, l=2.815)
DEGENERATION = dict(w=2.0, l=0.5)

cell = CellBuilder(CELL, SITES)
cell.rails(VCC_STACKS, VEE_STACKS)
vb = cell.vb_rail()

qs1 = cell.npn("QS1", X_S1, Y_MIDDLE)
qs2 = cell.npn("QS2", X_S2, Y_MIDDLE)
qfa = cell.npn("QFA", X_FA, Y_TOP)
qfan = cell.npn("QFAN", X_FAN, Y_TOP)
qt = cell.npn("QT", X_TAIL, Y_BOTTOM, nx=2)
qds = cell.npn("QDS", X_DIODE, Y_BOTTOM)

rfa = cell.rppd("RFA", 0.6, 2.43, **FOLLOWER_PD)
rfan = cell.rppd("RFAN", 23.0, 2.43, **FOLLOWER_PD)
rl2 = cell.rppd("RL2", 9.56, 25.1, **LOAD)
rl1 = cell.rppd("RL1", 13.40, 25.1, **LOAD)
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

# ring to VEE through a Metal2 strap down onto a rail stack
strap_x = tp.site_centre(7)
cell.via_stack(Box(strap_x - 0.3, 7.4, strap_x + 0.3, 8.2), "Metal1", "Metal2")
cell.rect("Metal2", Box(strap_x - 0.3, 0.0, strap_x + 0.3, 8.2))

# ------------------------------------------------------------------------------
# Loads and outputs
# ------------------------------------------------------------------------------

# Load tops to VCC. The Metal1 strap also wraps the ends of the head, so the
# load current leaves the head over 2.56 um of Metal1, not over its 1.96 um
# top edge alone.
for load in (rl1, rl2):
    head = load["2"]
    cell.rect("Metal1", Box(head.x1 - 0.1, head.y1, head.x2 + 0.1, tp.VCC_Y))

def load_pad(load):
    """Metal1 to Metal2 under the bottom head of a load."""
    head = load["1"]
    pad = Box(head.x1 - 0.1, head.y1 - 0.5, head.x2 + 0.1, head.y2)
    cell.via_stack(pad, "Metal1", "Metal2")
    return pad

def collector_pad(device, top):
    """Metal1 over the collector strip and both its ends, with cuts up to `top`."""
    strip = device["C"]
    pad = Box(strip.x1 - 0.3, strip.y1, strip.x2 + 0.3, strip.y2 + 1.5)
    cell.rect("Metal1", pad)
    landing = Box(pad.x1, pad.y2 - OUT_WIDTH, pad.x2, pad.y2)
    cell.via_stack(landing, "Metal1", top)
    return landing

head_y = load_pad(rl2)
head_yn = load_pad(rl1)
pad_yn = collector_pad(qs1, "Metal3")
pad_y = collector_pad(qs2, "Metal2")

# The left switch carries Y_N and its load is on the right, so Y_N runs east
# on Metal3 over the right switch's pad and rises on Metal2 beyond it, while Y
# rises from the right switch's pad to the left load.
yn_x = tp.pin_x(33)
yn_riser = Box(yn_x - OUT_WIDTH / 2, pad_yn.y1, yn_x + OUT_WIDTH / 2, head_yn.y2)
cell.rect("Metal3", Box(pad_yn.x1, pad_yn.y1, yn_riser.x2, pad_yn.y2))
cell.via_stack(Box(yn_riser.x1, pad_yn.y1, yn_riser.x2, pad_yn.y2), "Metal2", "Metal3")
cell.rect("Metal2", yn_riser)
cell.rect("Metal2", Box(head_yn.x1, head_yn.y2 - OUT_WIDTH, yn_riser.x2, head_yn.y2))
cell.pin("Y_N", "Metal2", Box(yn_x - 0.15, pad_yn.y2, yn_x + 0.15, head_yn.y2 - OUT_WIDTH))

y_x = tp.pin_x(25)
y_riser = Box(pad_y.x1 - 0.625, pad_y.y1, pad_y.x1 + 0.575, head_y.y2)
cell.rect("Metal2", y_riser)
cell.rect("Metal2", Box(head_y.x1, head_y.y2 - OUT_WIDTH, y_riser.x2, head_y.y2))
cell.pin("Y", "Metal2", Box(y_x - 0.15, pad_y.y2, y_x + 0.15, head_y.y2 - OUT_WIDTH))

# ------------------------------------------------------------------------------
# Input followers
# ------------------------------------------------------------------------------

# Follower collectors to VCC on Metal3, which keeps them off the Metal1 rail.
# Each strap turns under the rail onto a stack, so that none of its current
# runs along the rail.
def follower_collector(follower, site):
    collector = follower["C"]
    cell.rect("Metal1", Box(collector.x1, collector.y1, collector.x2, collector.y2 + 1.1))
    cell.via_stack(Box(collector.x1, collector.y2 + 0.5, collector.x2, collector.y2 + 1.1), "Metal1", "Metal3")
    x = tp.site_centre(site)
    turn = tp.VCC_Y - tp.RAIL_WIDTH / 2 - 0.6
    cell.rect("Metal3", Box(collector.x1, collector.y2 + 0.5, collector.x2, turn))
    cell.rect("Metal3", Box(min(collector.x1, x - 0.48), turn - 0.6, max(collector.x2, x + 0.48), turn))
    cell.rect("Metal3", Box(x - 0.48, turn - 0.6, x + 0.48, tp.VCC_Y))

follower_collector(qfa, VCC_STACKS[0])
follower_collector(qfan, VCC_STACKS[-1])

def input_pin(name, follower, track):
    base = follower["B"]
    x = tp.pin_x(track)
    cell.rect("Metal1", Box(base.x1, base.y1 - 1.1, base.x2, base.y2))
    cell.via_stack(Box(x - 0.3, base.y1 - 1.1, x + 0.3, base.y1 - 0.4), "Metal1", "Metal2")
    cell.signal_pin(name, track, base.y1 - 1.1, base.y1 - 0.4)

input_pin("A", qfa, 10)
input_pin("A_N", qfan, 39)

# Follower emitter to its pull-down and to the switch base. The pull-down's
# head pad runs 0.5 um above the head to hold four cuts for 0.5 mA.
def level_shift(follower, pulldown, switch, x_rail, west):
    emitter = follower["E"]
    head = pulldown["2"]
    head = Box(head.x1, head.y1, head.x2, head.y2 + 0.5)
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
level_shift(qfan, rfan, qs2, 20.85, west=False)

# pull-down foot to VEE on Metal3, down onto the nearest rail stack
def pulldown_foot(pulldown, site):
    head = pulldown["1"]
    pad = Box(head.x1, head.y1 - 0.5, head.x2, head.y2)
    cell.via_stack(pad, "Metal1", "Metal3")
    x = tp.site_centre(site)
    drop = Box(x - 0.48, tp.VEE_Y, x + 0.48, pad.y2)
    cell.rect("Metal3", Box(min(pad.x1, drop.x1), pad.y1, max(pad.x2, drop.x2), pad.y2))
    cell.rect("Metal3", drop)

pulldown_foot(rfa, VEE_STACKS[1])
pulldown_foot(rfan, VEE_STACKS[-1])

# ------------------------------------------------------------------------------
# Switch emitters, series diode and tail
# ------------------------------------------------------------------------------

# common emitter node ne
e1, e2 = qs1["E"], qs2["E"]
ne_x = X_DIODE
cell.rect("Metal2", Box(e1.x1, e1.y1, ne_x + 0.9, e1.y2))
diode_c = qds["C"]
diode_pad = Box(diode_c.x1 - 0.3, diode_c.y1, diode_c.x2 + 0.3, diode_c.y2 + 1.1)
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
cell.rect("Metal2", Box(head.x1, tail_e.y1, tail_e.x2, tail_e.y2))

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
