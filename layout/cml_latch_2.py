# ==============================================================================
# cml_latch_2.py: layout of the triple current-voted latch
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import blocks
from twinrail import template as tp
from twinrail.blocks import OUT_WIDTH
from twinrail.layout import CellBuilder, Device, at, box, fail, output_path

CELL   = "cml_latch_2"
SITES  = 223            # odd, so that the centre line is a site centre
DOMAIN = 71             # sites from one copy to the next

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Each copy is a domain of its own: its three thirds, its third of the output
# stage, data pair, clock chain, bias network and the six hold followers that
# its outputs drive. Copy A sits in the middle with B on its left and C on
# its right. Every domain is drawn alike, left to right: hold pull-downs,
# clock chain, the third held by A, the output column, the thirds held by B
# and C, the data column, the own followers' pull-downs and more hold
# pull-downs. Copy A's output column stands on the cell's centre line and
# carries the output loads and the Q and Q_N pins. Only follower emitters,
# clock, data and the outputs cross between domains, on Metal5 tracks above
# and below the VB rail.

COPIES = "abc"
ORDER  = "bac"
PORTS  = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N")

Y_BOTTOM = 3.5          # tails, diodes and lower followers
Y_MIDDLE = 11.83        # clock pairs and the second clock followers
Y_TOP    = 21.58        # hold and data pairs, first clock followers

SITE     = tp.SITE_WIDTH
COLUMN   = 9 * SITE     # pitch of the ring columns
SINGLE   = 4 * SITE     # pitch of lone npn13G2 in the chain
SIDE     = 7.6          # base landings on the ring sides, from the pair's centre
TAIL_X   = -2.25        # tail under the clock pair, from the column centre
SLOT_X   = 4.65         # lone follower or diode beside the tail or the data pair, its TRANS 2 um clear

# Metal3 buses of a copy
VB_BUS   = (1.3, 1.8)
C2_BUS   = (8.45, 8.85)
C2N_BUS  = (9.25, 9.65)
E_BUS    = (13.58, 14.58)
K_BUS    = (13.8, 14.4)
LOW_BUS  = (23.23, 24.23)    # storage buses, at the collector landings
HIGH_BUS = (25.03, 26.03)    # and above them
VCC_TAB  = 27.4         # Metal3 tabs from follower collectors into the VCC rail
VCC_DROP = 28.2         # straps of the larger VCC branches narrow to a stack's width here

# Metal5 tracks of the nets that cross the cell, above the VB rail and
# between it and the cmim plates
TRACKS      = [16.1 + 0.5 * index for index in range(14)] + [14.1, 13.1, 12.1]
TRACK_WIDTH = 0.25

# The clock and the data followers' outputs reach every copy along the whole
# cell. Each has a track of its own with no track beside it, because a
# neighbour along that length put 50 fF on CLK.
GLOBAL_TRACKS = {"CLK_N": 10, "CLK": 12, "dl_n": 15, "dl": 16}
EMPTY_TRACKS  = (8, 9, 11, 13)
RISER         = 0.4     # Metal4 riser from a terminal to its track

# Q and Q_N run on two tracks above the clock and swap tracks on the centre
# line, so that each spends half its length on either track. A riser or
# jumper carries a third of the output current on two Via4 cuts, and copy
# A's risers carry the other two thirds on four.
OUT_TRACKS      = (24.1, 26.1)
OUT_TRACK_WIDTH = 0.5
OUT_RISER       = 0.7
OUT_FEED        = 1.6
OUT_ANCHOR      = (15.2, 16.4)  # Metal2 to Metal4 stacks, between the E bus and the storage buses
TWIST_STEP      = 1.3           # Q_N's jumper from the centre line, under Q's
OUT_TAIL_REACH  = 0.5           # output tail's collector pad above its strip, for the cuts up to the diode

# devices
LOAD         = dict(w=2.0, l=2.815)
CLOCK_PD     = dict(w=1.0, l=22.9)      # clock chains and data followers
HOLD_HALF    = dict(w=0.5, l=20.0)
ISOLATION    = dict(w=0.5, l=7.6)
DEGENERATION = {"own": 0.60, "other": 1.13}
OUT_DEGENERATION = 0.89
DECOUPLING   = {"w": "8.2u", "l": "8.2u"}

RT_OFFSET  = (-5.93, -2.57)   # the foot's centre 7.68 um left of the column's
U_PITCH    = 2.2        # SalBlock space between two pull-downs (Sal.b)
U_LEG      = 0.8        # the halves' EXTBlock and SalBlock overlap
U_BOTTOM   = 3.0
U_LEFT     = -10.3      # last pull-down on the left, from the chain's first column
U_RIGHT    = 12.84      # first hold pull-down on the right, from the data column's centre
OWN_STRIPS = (5, 6)         # own followers' pull-down strips, in sites right of the data column
OWN_FEED   = (9.0, 10.0)    # Metal3 band from the own true follower across the data column
OWN_RISER  = (1.7, 0.8)     # own followers' collector riser: x from the follower, width
STRIP      = SITE       # pitch of the clock pull-down strips, feet on site centres
PD_BOTTOM  = 2.3        # clock and data pull-down bodies start here
LOAD_Y     = 27.0       # SalBlock 0.2 um clear of the ring below (Sal.d)
LOAD_REACH = 7.4        # outer end of a load body from the column's centre, its head on a site

cell = CellBuilder(CELL, SITES)
vb_rail = cell.vb_rail()
ring_areas = []


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def rect(layer, x1, y1, x2, y2):
    return cell.rect(layer, box(x1, y1, x2, y2))


def hbar(layer, y, x1, x2):
    """A horizontal wire over the band y = (bottom, top)."""
    return rect(layer, x1, y[0], x2, y[1])


def vbar(layer, x, width, y1, y2):
    return rect(layer, x - width / 2, y1, x + width / 2, y2)


def stack(x, y, width, height, bottom, top):
    """Cuts from `bottom` to `top` over a pad centred on (x, y)."""
    return cell.via_stack(box(x - width / 2, y - height / 2, x + width / 2, y + height / 2), bottom, top)


def lead_to(terminal, x, height=0.4):
    """A Metal1 lead from a base strip to x. It grows downwards only, to keep
    clear of the emitter's Metal1 above the strip."""
    y = terminal.top - height / 2
    rect("Metal1", min(terminal.left, x - 0.3), terminal.top - height, max(terminal.right, x + 0.3), terminal.top)
    return y


def label(layer, net, x, y):
    """Names an inner net for extraction, on the layer's drawing purpose, which
    the LEF writer does not take for a pin."""
    cell.text(layer, net, x, y)


def riser(x, y1, y2, layer="Metal4", width=RISER):
    return vbar(layer, x, width, min(y1, y2) - 0.15, max(y1, y2) + 0.15)


# ------------------------------------------------------------------------------
# Rail stacks
# ------------------------------------------------------------------------------
# A branch of more than about 0.2 mA meets its rail on a site centre, where a
# stack is placed under it, so that its current does not run along the
# Metal1 and Metal3 rails of two flipped rows. The other stacks fill in.

stacks = {"VCC": set(), "VEE": set()}


def on_site(rail, x):
    """Asks for a stack under x, which must be a site centre."""
    site = round((x - SITE / 2) / SITE)
    if abs(tp.site_centre(site) - x) > 0.001:
        fail("%s: a %s branch at x = %.3f um is off the site centres" % (CELL, rail, x))
    stacks[rail].add(site)


def filled(wanted, most=3):
    """The sites asked for, with more so that stacks stand at most `most`
    sites apart and reach both edges."""
    sites = sorted(wanted)
    # the outermost sites cannot hold a stack's TopVia1 inside the cell
    first, last = 1, SITES - 2
    sites = sorted(set([first, last] + [site for site in sites if first <= site <= last]))
    found = [sites[0]]
    for site in sites[1:]:
        while site - found[-1] > most:
            found.append(found[-1] + most)
        found.append(site)
    return found


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

class Tracks:
    """Metal5 tracks of the nets that cross domains. Every tap is a Metal4
    anchor at (x, y); the track's Metal4 riser and Via4 are drawn last, once
    the nets are given their tracks."""

    def __init__(self):
        self.taps = {}

    def tap(self, net, x, y):
        self.taps.setdefault(net, []).append((x, y))

    def assign(self):
        spans = sorted((min(x for x, _ in taps), max(x for x, _ in taps), net) for net, taps in self.taps.items())
        ends = [-1e9] * len(TRACKS)
        chosen = {}
        for net, index in GLOBAL_TRACKS.items():
            chosen[net] = index
            ends[index] = 1e9
        for left, right, net in spans:
            if net in chosen:
                continue
            free = [index for index in range(len(TRACKS)) if ends[index] < left - 1.0 and index not in EMPTY_TRACKS]
            if not free:
                fail("%s: no Metal5 track is free for %s at x = %.2f um" % (CELL, net, left))
            chosen[net] = free[0]
            ends[free[0]] = right
        return chosen

    def draw(self):
        for net, index in self.assign().items():
            y = TRACKS[index]
            taps = self.taps[net]
            left, right = min(x for x, _ in taps), max(x for x, _ in taps)
            rect("Metal5", left - 0.2, y - TRACK_WIDTH / 2, right + 0.2, y + TRACK_WIDTH / 2)
            if net not in PORTS:
                label("Metal5", net, left, y)
            for x, anchor in taps:
                riser(x, anchor, y)
                stack(x, y, RISER, 0.3, "Metal4", "Metal5")


tracks = Tracks()


# ------------------------------------------------------------------------------
# Lone devices
# ------------------------------------------------------------------------------

def follower(name, x, y, copy, true, emitter_net, own=False):
    """Hold follower: collector to VCC, base to a storage bus, emitter to its
    track, each on a Metal4 riser of its own."""
    device = cell.npn(name, x, y)
    collector, base, emitter = device["C"], device["B"], device["E"]

    # collector: a Metal1 tab to the right, up on Metal4 to a Metal3 tab in the rail
    if not own:
        rect("Metal1", collector.left, collector.bottom, x + 1.9, collector.top + 0.5)
        stack(x + 1.6, collector.top, 0.6, 0.5, "Metal1", "Metal4")
        riser(x + 1.6, collector.top, VCC_TAB)
        stack(x + 1.6, VCC_TAB, RISER, 0.5, "Metal3", "Metal4")
        rect("Metal3", x + 1.4, VCC_TAB - 0.25, x + 1.8, tp.VCC_Y)
    else:
        # The own followers carry 0.5 mA, so their risers are twice as wide,
        # with three or more cuts a level, and each meets the rail on a stack
        # of its own. The E bus above leaves no room for a taller stack.
        rise = x + OWN_RISER[0]
        half = OWN_RISER[1] / 2
        rect("Metal1", collector.left, collector.bottom, rise + 0.8, collector.top + 0.5)
        stack(rise, collector.top, 1.4, 0.5, "Metal1", "Metal4")
        riser(rise, collector.top, VCC_TAB + 0.35, width=OWN_RISER[1])
        stack(rise, VCC_TAB + 0.2, OWN_RISER[1], 0.9, "Metal3", "Metal4")
        site = tp.site_centre(round((rise - SITE / 2) / SITE))
        rect("Metal3", min(site - 0.5, rise - half), VCC_TAB - 0.25, max(site + 0.5, rise + half), VCC_TAB + 0.65)
        rect("Metal3", site - 0.5, VCC_TAB - 0.25, site + 0.5, tp.VCC_Y)
        on_site("VCC", site)

    # base: a Metal1 lead to the left, up on Metal4 onto the bus
    base_bus = storage_bus(copy, true, x - 1.6)
    y_base = lead_to(base, x - 1.9)
    stack(x - 1.6, y_base, 0.6, 0.4, "Metal1", "Metal4")
    riser(x - 1.6, y_base, sum(base_bus) / 2)
    stack(x - 1.6, sum(base_bus) / 2, RISER, base_bus[1] - base_bus[0], "Metal3", "Metal4")

    # emitter
    stack(x, emitter.center().y, 0.6, 1.2, "Metal2", "Metal4")
    tracks.tap(emitter_net, x, emitter.center().y)
    return device


def hold_pulldown(name, x, net):
    """Two halves side by side, joined at their tops, for one pull-down of
    the schematic that is longer than the row is high; the left foot is the
    follower's emitter net and the right one goes to VEE. Their EXTBlock and
    SalBlock overlap, so the kit's LVS takes them for one rppd."""
    first = cell.rppd(name, x, U_BOTTOM, **HOLD_HALF)
    second = cell.rppd(name, x + U_LEG, U_BOTTOM, **HOLD_HALF)

    # one entry in the device list, with the two feet for its heads
    cell.devices.remove(first)
    cell.devices.remove(second)
    cell.devices.append(Device(name, "rppd", first.origin, {"1": first["1"], "2": second["1"]},
                               {"w": HOLD_HALF["w"], "l": 2 * HOLD_HALF["l"]}, cell.domain))
    top_first, top_second = first["2"], second["2"]
    rect("Metal1", top_first.left, top_first.bottom, top_second.right, top_first.top)
    label("Metal1", "m" + net[1:], top_first.center().x, top_first.center().y)

    foot = first["1"]
    rect("Metal1", foot.left, 1.5, foot.right, foot.top)
    stack(foot.center().x, 1.8, foot.width(), 0.5, "Metal1", "Metal4")
    tracks.tap(net, foot.center().x, 1.8)

    ground = second["1"]
    rect("Metal1", ground.left, tp.VEE_Y, ground.right, ground.top)


def strip_pulldown(name, x, bottom=PD_BOTTOM):
    """Vertical clock or data pull-down whose foot, centred on x, meets the
    VEE rail on a stack."""
    resistor = cell.rppd(name, x - CLOCK_PD["w"] / 2, bottom, **CLOCK_PD)
    foot = resistor["1"]
    rect("Metal1", foot.left - 0.2, tp.VEE_Y, foot.right + 0.2, foot.top)
    on_site("VEE", x)
    return resistor


def own_pulldowns(copy, data, true, complement):
    """Pull-down strips of the copy's own hold followers right of the data
    column. Each follower feeds its strip directly, the complement on Metal2
    to the near strip and the true one on Metal3 under the data column to
    the far one, because their current is too large for the Metal5 tracks."""
    big = copy.upper()
    near = strip_pulldown("RF%s%sN" % (big, big), data + OWN_STRIPS[0] * SITE)
    far = strip_pulldown("RF%s%s" % (big, big), data + OWN_STRIPS[1] * SITE)

    # head pads and Metal2 rails down the strips
    rails = []
    for resistor, bottom in ((near, complement["E"].bottom), (far, OWN_FEED[0])):
        head = blocks.head_pad(cell, resistor)
        x = head.center().x
        rails.append(rect("Metal2", x - 0.4, bottom, x + 0.4, head.top))

    # complement emitter across to the near rail
    emitter = complement["E"]
    rect("Metal2", emitter.right - 0.1, emitter.bottom, rails[0].right, emitter.top - 0.1)

    # true emitter down to the Metal3 band and along it to the far rail
    emitter = true["E"]
    x = emitter.center().x
    rect("Metal2", x - 0.5, OWN_FEED[0], x + 0.5, emitter.top)
    stack(x, sum(OWN_FEED) / 2, 1.0, OWN_FEED[1] - OWN_FEED[0], "Metal2", "Metal3")
    hbar("Metal3", OWN_FEED, x - 0.5, rails[1].right)
    stack(rails[1].center().x, sum(OWN_FEED) / 2, rails[1].width(), OWN_FEED[1] - OWN_FEED[0], "Metal2", "Metal3")


def vcc_drop(x, bottom):
    """From a Metal1 strap at `bottom` into the VCC rail on the stack under x,
    on Metal1 and Metal3 side by side, each a site's stack wide."""
    rect("Metal1", x - 0.5, bottom, x + 0.5, tp.VCC_Y)
    stack(x, bottom + 0.35, 1.0, 0.7, "Metal1", "Metal3")
    rect("Metal3", x - 0.5, bottom, x + 0.5, tp.VCC_Y)
    on_site("VCC", x)


def top_jumper(resistor, x_rail, y):
    """The head of a pull-down, on Metal3 across to a Metal2 rail at x_rail."""
    head = resistor["2"]
    rect("Metal1", head.left, head.bottom, head.right, y + 0.3)
    stack(head.center().x, y, head.width(), 0.6, "Metal1", "Metal3")
    rect("Metal3", min(head.left, x_rail - 0.3), y - 0.3, max(head.right, x_rail + 0.3), y + 0.3)
    stack(x_rail, y, 0.6, 0.6, "Metal2", "Metal3")


# ------------------------------------------------------------------------------
# Ring columns
# ------------------------------------------------------------------------------

def ring_pair(names, x, y):
    placed, area, perimeter = blocks.switch_pair(cell, names, at(x, y))
    ring_areas.append((area, perimeter))
    return placed


def side_landing(terminal, x, top_layer):
    """A base strip led out through the ring's side to a landing at x."""
    y = lead_to(terminal, x)
    stack(x, y, 0.6, 0.4, "Metal1", top_layer)
    return y


def join_rings(lower, upper):
    """Metal1 across the gap between two ring sides that hold contacts."""
    low, high = lower["ring_top"], upper["ring"]
    rect("Metal1", low.left + 1.35, low.top - 0.05, low.right - 1.35, high.bottom + 0.05)


def third(copy, holder, c, degeneration):
    """Tail, clock pair and hold pair of one third of a copy, stacked in a ring column."""
    name = copy.upper() + holder.upper()
    tag = copy + holder

    clock = ring_pair(("QCK" + name, "QCK%sN" % name), c, Y_MIDDLE)
    hold = ring_pair(("QH%sN" % name, "QH%sP" % name), c, Y_TOP)
    join_rings(clock, hold)

    # the clock ring's bottom side to the VEE rail beside the tail
    ring = clock["ring"]
    rect("Metal1", c + 0.6, tp.VEE_Y, c + 1.3, ring.top - 0.05)

    # tail and its degeneration below the clock pair
    tail = blocks.tail(cell, ("QT" + name, "RT" + name), at(c + TAIL_X, Y_BOTTOM), 1,
                       dict(w=1.0, l=degeneration), RT_OFFSET)
    on_site("VEE", c + TAIL_X + RT_OFFSET[0] + 0.5)
    collector = tail["collector"]
    rect("Metal1", collector.left - 0.3, collector.bottom, collector.right + 0.3, 6.9)
    rect("Metal2", collector.left - 0.3, 6.2, collector.right + 0.3, clock["emitters"].top)
    stack(collector.center().x, 6.55, collector.width() + 0.6, 0.7, "Metal1", "Metal2")
    label("Metal2", "t" + tag, collector.center().x, 9.0)
    label("Metal2", "r" + tag, c - 5.0, Y_BOTTOM)

    # tail base down to the copy's VB bus
    base = tail["base"]
    rect("Metal1", base.left, VB_BUS[0], base.right, base.top)
    stack(base.center().x, sum(VB_BUS) / 2 + 0.1, 0.8, 0.6, "Metal1", "Metal3")

    # clock pair: E to the bus, the other collector up to the hold pair's emitters
    left, right = clock["collector_left"], clock["collector_right"]
    cell.via_stack(box(left.left, E_BUS[0], left.right, E_BUS[1]), "Metal2", "Metal3")
    rect("Metal2", right.center().x - 0.6, right.bottom, right.center().x + 0.6, hold["emitters"].bottom)
    label("Metal2", "h" + tag, right.center().x, 17.0)

    # clock bases out through the ring's sides and down to the L2 buses
    for device, x, bus in ((clock.device("QCK" + name), c - SIDE, C2_BUS),
                           (clock.device("QCK%sN" % name), c + SIDE, C2N_BUS)):
        y = side_landing(device["B"], x, "Metal2")
        rect("Metal2", x - 0.3, bus[0], x + 0.3, y + 0.2)
        stack(x, sum(bus) / 2, 0.6, bus[1] - bus[0], "Metal2", "Metal3")

    # hold bases out through the ring's sides to their followers' tracks
    for device, x, net in ((hold.device("QH%sN" % name), c - SIDE, "f" + tag),
                           (hold.device("QH%sP" % name), c + SIDE, "f%s_n" % tag)):
        y = side_landing(device["B"], x, "Metal4")
        tracks.tap(net, x, y)

    storage_landings(hold, copy)


# The true and complement buses of a copy swap places halfway along, so
# that both carry the same wire and neighbours.
twists = {}
outputs = {}


def storage_bus(copy, true, x):
    """The band of a copy's true or complement bus at x."""
    left_part = x < twists[copy]
    return HIGH_BUS if true == left_part else LOW_BUS


def storage_landings(pair, copy):
    """Left collector onto the complement bus, right one onto the true bus,
    each up to the upper bus where its net runs there."""
    for landing, true in ((pair["collector_left"], False), (pair["collector_right"], True)):
        bus = storage_bus(copy, true, landing.center().x)
        rect("Metal2", landing.left, landing.bottom, landing.right, max(landing.top, bus[1]))
        cell.via_stack(box(landing.left, bus[0], landing.right, bus[1]), "Metal2", "Metal3")


def storage_buses(copy, span, names):
    """Both buses of a copy over `span`, crossing at the twist: the
    complement on Metal3 straight up, the true net on Metal4 over it."""
    middle = twists[copy]
    hbar("Metal3", HIGH_BUS, span[0], middle - 0.7)
    hbar("Metal3", LOW_BUS, span[0], middle + 0.3)
    rect("Metal3", middle - 0.3, LOW_BUS[0], middle + 0.3, HIGH_BUS[1])
    hbar("Metal3", HIGH_BUS, middle - 0.3, span[1])
    hbar("Metal3", LOW_BUS, middle + 0.9, span[1])
    rect("Metal4", middle - 1.3, LOW_BUS[0], middle - 0.7, HIGH_BUS[1])
    hbar("Metal4", LOW_BUS, middle - 1.3, middle + 1.5)
    stack(middle - 1.0, sum(HIGH_BUS) / 2, 0.6, 1.0, "Metal3", "Metal4")
    stack(middle + 1.2, sum(LOW_BUS) / 2, 0.6, 1.0, "Metal3", "Metal4")
    label("Metal3", names[0], span[0], sum(HIGH_BUS) / 2)
    label("Metal3", names[1], span[0], sum(LOW_BUS) / 2)


def data_column(copy, c):
    """Data pair with the copy's loads above it."""
    big = copy.upper()
    pair = ring_pair(("QD%sN" % big, "QD%sP" % big), c, Y_TOP)
    storage_landings(pair, copy)

    # the ring has no ring below it, so it reaches VEE through the third's
    # hold ring on its left, contact strip to contact strip
    side = pair["ring"]
    rect("Metal1", c - COLUMN + side.width() / 2 - 1.35, side.bottom + 0.05, side.left + 1.35, side.top - 0.05)

    # emitters down to the E bus
    rect("Metal2", c - 0.6, E_BUS[0], c + 0.6, pair["emitters"].bottom + 0.1)
    stack(c, sum(E_BUS) / 2, 1.2, E_BUS[1] - E_BUS[0], "Metal2", "Metal3")

    # data bases to the shared followers' tracks
    for device, x, net in ((pair.device("QD%sN" % big), c - SIDE, "dl"),
                           (pair.device("QD%sP" % big), c + SIDE, "dl_n")):
        y = side_landing(device["B"], x, "Metal4")
        tracks.tap(net, x, y)

    loads(("RL%sN" % big, "RL%sP" % big), c, pair["collector_left"], pair["collector_right"])
    return pair


def loads(names, c, left, right):
    """Two loads above the rings of the column at c, their outer heads
    strapped to VCC and their inner heads dropped on Metal2 onto the
    landings `left` and `right`. Returns the two drops."""
    length = LOAD["l"]
    drops = []
    for name, x, outer, inner, landing in ((names[0], c - LOAD_REACH, "2", "1", left),
                                           (names[1], c + LOAD_REACH - length, "1", "2", right)):
        load = cell.rppd(name, x, LOAD_Y, horizontal=True, **LOAD)
        head = load[outer]
        rect("Metal1", head.left - 0.1, head.bottom - 0.1, head.right + 0.1, head.top)
        vcc_drop(head.center().x, head.bottom)
        head = load[inner]
        grow = 0.7 if inner == "1" else -0.7
        pad = box(min(head.left, head.left + grow), head.bottom, max(head.right, head.right + grow), head.top)
        pad = cell.rect("Metal1", pad)
        cell.via_stack(pad, "Metal1", "Metal2")
        drops.append(rect("Metal2", pad.left, landing.bottom, pad.right, pad.top))
    return drops


def output_column(copy, c):
    """The copy's third of the output stage: its pair in a ring at the
    middle level, Q on the left and Q_N on the right, read from the copy's
    own hold followers, and its diode and tail below. Each collector rises
    on Metal2 past the E bus to a Metal4 anchor for its track."""
    big = copy.upper()
    pair = ring_pair(("QO%sP" % big, "QO%sN" % big), c, Y_MIDDLE)

    # ring's bottom side to the VEE rail beside the tail
    ring = pair["ring"]
    rect("Metal1", c + 0.6, tp.VEE_Y, c + 1.3, ring.top - 0.05)

    # tail and its degeneration as in a third, with the diode in the free
    # follower slot on its right
    tail = blocks.tail(cell, ("QTO" + big, "RTO" + big), at(c + TAIL_X, Y_BOTTOM), 1,
                       dict(w=1.0, l=OUT_DEGENERATION), RT_OFFSET, reach=OUT_TAIL_REACH)
    on_site("VEE", c + TAIL_X + RT_OFFSET[0] + 0.5)
    diode = blocks.series_diode(cell, "QDO" + big, at(c + SLOT_X, Y_BOTTOM), tail)
    wire = blocks.join(cell, "Metal2", diode["landing"], pair["emitters"], width=OUT_WIDTH)
    label("Metal2", "o" + copy, wire.center().x, 9.0)
    label("Metal3", "to" + copy, c + 1.2, tail["collector"].center().y)
    label("Metal2", "ro" + copy, c - 5.0, Y_BOTTOM)

    base = tail["base"]
    rect("Metal1", base.left, VB_BUS[0], base.right, base.top)
    stack(base.center().x, sum(VB_BUS) / 2 + 0.1, 0.8, 0.6, "Metal1", "Metal3")

    # bases out through the ring's sides to the own hold followers' tracks
    tag = copy + copy
    for device, x, net in ((pair.device("QO%sP" % big), c - SIDE, "f%s_n" % tag),
                           (pair.device("QO%sN" % big), c + SIDE, "f" + tag)):
        y = side_landing(device["B"], x, "Metal4")
        tracks.tap(net, x, y)

    # collectors up to their anchors, wide enough for copy A's feed
    width = OUT_FEED if copy == "a" else OUT_RISER
    for side in ("collector_left", "collector_right"):
        landing = pair[side]
        x = landing.center().x
        rect("Metal2", x - OUT_WIDTH / 2, landing.bottom, x + OUT_WIDTH / 2, OUT_ANCHOR[1])
        cell.via_stack(box(x - width / 2, OUT_ANCHOR[0], x + width / 2, OUT_ANCHOR[1]), "Metal2", "Metal4")
    return pair


# ------------------------------------------------------------------------------
# Clock chain, bias network and hold pull-downs of a copy
# ------------------------------------------------------------------------------

def chain(copy, left):
    """Both clock follower chains of a copy, the first column at `left`, a
    site centre: pull-down strips and rails, three device columns, rails and
    strips mirrored. Returns the columns."""
    big = copy.upper()
    columns = (left, left + SINGLE, left + 2 * SINGLE)
    middle, right = columns[1], columns[2]

    # pull-down strips, the second one higher so that the jumpers to the
    # rails pass each other
    outer = strip_pulldown("RC%s2" % big, left - 4 * STRIP, PD_BOTTOM + 0.9)
    inner = strip_pulldown("RC%s1" % big, left - 3 * STRIP)
    outer_n = strip_pulldown("RC%s2N" % big, right + 4 * STRIP, PD_BOTTOM + 0.9)
    inner_n = strip_pulldown("RC%s1N" % big, right + 3 * STRIP)

    for suffix, x, sign, strips, c2_bus, clock_net in (("", left, -1, (outer, inner), C2_BUS, "CLK"),
                                                       ("N", right, 1, (outer_n, inner_n), C2N_BUS, "CLK_N")):
        rail_c1 = x + sign * 2.6
        rail_c2 = x + sign * 3.6
        first = cell.npn("QC%s1%s" % (big, suffix), x, Y_TOP)
        second = cell.npn("QC%s2%s" % (big, suffix), x, Y_MIDDLE)

        # first follower: collector to VCC, base to the clock track, emitter to L1
        strip = first["C"]
        rect("Metal1", strip.left, strip.bottom, strip.right, VCC_DROP)
        vcc_drop(x, VCC_DROP - 0.7)
        y = lead_to(first["B"], x - sign * 1.7)
        stack(x - sign * 1.7, y, 0.6, 0.4, "Metal1", "Metal4")
        tracks.tap(clock_net, x - sign * 1.7, y)
        emitter = first["E"]
        rect("Metal2", min(emitter.left, rail_c1 - 0.3), emitter.bottom, max(emitter.right, rail_c1 + 0.3),
             emitter.top)

        # L1 rail from the first emitter to the second base and its pull-down
        rect("Metal2", rail_c1 - 0.3, second["B"].bottom - 0.2, rail_c1 + 0.3, 25.9)
        label("Metal2", "c%s1%s" % (copy, "_n" if suffix else ""), rail_c1, 18.0)
        lead_to(second["B"], rail_c1)
        stack(rail_c1, second["B"].center().y, 0.6, 0.4, "Metal1", "Metal2")
        top_jumper(strips[1], rail_c1, 25.5)

        # second follower: collector to k, emitter to L2
        strip = second["C"]
        rect("Metal1", strip.left, strip.bottom, strip.right, K_BUS[1])
        stack(x, sum(K_BUS) / 2, strip.width(), K_BUS[1] - K_BUS[0], "Metal1", "Metal3")
        emitter = second["E"]
        rect("Metal2", emitter.left, c2_bus[0], emitter.right, emitter.top)
        stack(x, sum(c2_bus) / 2, emitter.width(), c2_bus[1] - c2_bus[0], "Metal2", "Metal3")

        # L2 rail from the bus up to the second pull-down
        rect("Metal2", rail_c2 - 0.3, c2_bus[0], rail_c2 + 0.3, 27.0)
        label("Metal2", "c%s2%s" % (copy, "_n" if suffix else ""), rail_c2, 18.0)
        stack(rail_c2, sum(c2_bus) / 2, 0.6, c2_bus[1] - c2_bus[0], "Metal2", "Metal3")
        top_jumper(strips[0], rail_c2, 26.6)
        hbar("Metal3", c2_bus, min(rail_c2, x) - 0.3, max(rail_c2, x) + 0.3)

    # the diode above the bias network, its emitter k down to the bus
    diode = blocks.diode(cell, "QK" + big, at(middle, Y_TOP), reach=0.5)
    pad = diode["collector"]
    rect("Metal1", pad.left, pad.bottom, pad.right, VCC_DROP)
    vcc_drop(middle, VCC_DROP - 0.7)
    emitter = diode["emitter"]
    rect("Metal2", emitter.center().x - 0.6, K_BUS[0], emitter.center().x + 0.6, emitter.top)
    stack(emitter.center().x, sum(K_BUS) / 2, 1.2, K_BUS[1] - K_BUS[0], "Metal2", "Metal3")
    hbar("Metal3", K_BUS, left - 0.9, right + 0.9)
    label("Metal3", "k" + copy, left, sum(K_BUS) / 2)
    return columns


def bias(copy, x):
    """Isolation resistor from the VB rail and the cmim below the bias network."""
    big = copy.upper()
    resistor = cell.rppd("RV" + big, x - 0.25, 5.0, **ISOLATION)
    head = resistor["2"]
    pad = rect("Metal1", head.left - 0.1, head.bottom, head.right + 0.1, head.top + 0.4)
    blocks.vb_tie(cell, pad, vb_rail)
    foot = resistor["1"]
    cell.via_stack(foot, "Metal1", "Metal2")
    rect("Metal2", foot.left, VB_BUS[0], foot.right, foot.top)
    stack(foot.center().x, sum(VB_BUS) / 2, foot.width(), VB_BUS[1] - VB_BUS[0], "Metal2", "Metal3")


def decoupling(x):
    """cmim with its bottom plate on the copy's VB node and its top plate on
    the VEE TopMetal1 rail."""
    size = 8.2
    left, bottom = x - size / 2, 2.9
    cell.pcell("cmim", DECOUPLING, at(left, bottom))
    rect("TopMetal1", left + 0.32, tp.VEE_Y, left + size - 0.32, bottom + 1.0)
    rect("Metal4", left - 0.6, VB_BUS[0], left + 0.4, bottom - 0.3)
    stack(left - 0.1, bottom - 0.45, 1.0, 0.3, "Metal4", "Metal5")
    stack(left - 0.1, sum(VB_BUS) / 2, 1.0, VB_BUS[1] - VB_BUS[0], "Metal3", "Metal4")


# ------------------------------------------------------------------------------
# One copy
# ------------------------------------------------------------------------------

def domain(copy, left):
    """Draws copy `copy` with its chain's first column at `left`, a site
    centre, and returns its x range and its ring columns' centres. Its
    output pair is kept in `outputs`."""
    cell.domain = copy
    big = copy.upper()

    # hold pull-downs of the followers that drive copies to the left stand
    # on the left, the others on the right
    toward_left = [holder for holder in COPIES if ORDER.index(holder) < ORDER.index(copy)]
    toward_right = [holder for holder in COPIES if ORDER.index(holder) > ORDER.index(copy)]
    left_nets = [(holder, suffix) for holder in toward_left for suffix in ("", "_n")]
    right_nets = [(holder, suffix) for holder in toward_right for suffix in ("", "_n")]

    def pulldown(holder, suffix, x):
        name = "RF%s%s%s" % (holder.upper(), big, "N" if suffix else "")
        hold_pulldown(name, x, "f%s%s%s" % (holder, copy, suffix))

    first = left + U_LEFT - (len(left_nets) - 1) * U_PITCH
    for index, (holder, suffix) in enumerate(left_nets):
        pulldown(holder, suffix, first + index * U_PITCH)
    start = first - 0.3 if left_nets else left - 4 * STRIP - CLOCK_PD["w"] / 2 - 0.3

    # clock chain, with the bias network under its diode
    columns = chain(copy, left)
    bias(copy, columns[1] - 2.0)
    decoupling(columns[1])

    # thirds with the output column after the first, then the data column
    centres = [columns[2] + COLUMN + index * COLUMN for index in range(5)]
    thirds = [centres[0], centres[2], centres[3]]
    data = centres[4]
    twists[copy] = centres[2]
    for holder, c in zip(COPIES, thirds):
        kind = "own" if holder == copy else "other"
        third(copy, holder, c, DEGENERATION[kind])
    outputs[copy] = output_column(copy, centres[1])
    data_column(copy, data)

    # hold followers: one beside each tail of a third, three in the data column
    slots = [(c + SLOT_X, Y_BOTTOM) for c in thirds] + \
            [(data - SLOT_X, Y_MIDDLE), (data, Y_BOTTOM), (data + SLOT_X, Y_MIDDLE)]
    storage = ("q" + copy, "q%s_n" % copy)
    # Each pair of followers takes two slots of one kind, so that the true and
    # complement buses carry alike: the other copies' pairs beside the tails
    # and under the data pair, the copy's own pair beside the data pair.
    others = [holder for holder in COPIES if holder != copy]
    order = [(others[0], ""), (others[0], "_n"), (others[1], ""), (copy, ""), (others[1], "_n"), (copy, "_n")]
    placed = {}
    for (holder, suffix), (x_slot, y_slot) in zip(order, slots):
        name = "QF%s%s%s" % (holder.upper(), big, "N" if suffix else "")
        placed[name] = follower(name, x_slot, y_slot, copy, not suffix, "f%s%s%s" % (holder, copy, suffix),
                                own=holder == copy)
    own_pulldowns(copy, data, placed["QF%s%s" % (big, big)], placed["QF%s%sN" % (big, big)])

    # buses of the copy
    span = (centres[0] - 8.0, data + 8.0)
    storage_buses(copy, span, storage)
    hbar("Metal3", E_BUS, centres[0] - 4.7, data + 0.6)
    hbar("Metal3", C2_BUS, columns[0] - 4.0, thirds[-1] - SIDE + 0.3)
    hbar("Metal3", C2N_BUS, columns[2], thirds[-1] + SIDE + 0.3)
    hbar("Metal3", VB_BUS, columns[1] - 5.0, thirds[-1] + TAIL_X + 0.4)
    label("Metal3", "e" + copy, centres[0], sum(E_BUS) / 2)
    label("Metal3", "vb" + copy, columns[1], sum(VB_BUS) / 2)

    for index, (holder, suffix) in enumerate(right_nets):
        pulldown(holder, suffix, data + U_RIGHT + index * U_PITCH)
    if right_nets:
        end = data + U_RIGHT + (len(right_nets) - 1) * U_PITCH + 1.8
    else:
        end = data + OWN_STRIPS[-1] * SITE + CLOCK_PD["w"] / 2 + 0.5
    cell.domain = None
    return (start, end), centres


# ------------------------------------------------------------------------------
# Shared data followers and the cell
# ------------------------------------------------------------------------------

def data_follower(name, pulldown, x, sign, pin, pin_track, net):
    device = cell.npn(name, x, Y_TOP)
    strip = device["C"]
    rect("Metal1", strip.left, strip.bottom, strip.right, VCC_DROP)
    vcc_drop(x, VCC_DROP - 0.7)
    resistor = strip_pulldown(pulldown, x + sign * 3 * SITE)
    head = blocks.head_pad(cell, resistor)
    emitter = device["E"]
    rect("Metal2", min(emitter.left, head.left), emitter.bottom, max(emitter.right, head.right), emitter.top)
    rect("Metal2", head.left, emitter.bottom, head.right, head.top)
    stack(x, emitter.center().y, 0.6, 1.2, "Metal2", "Metal4")
    tracks.tap(net, x, emitter.center().y)

    # base to the pin
    pin_x = tp.pin_x(pin_track)
    y = lead_to(device["B"], pin_x)
    stack(pin_x, y, 0.6, 0.4, "Metal1", "Metal2")
    cell.signal_pin(pin, box(pin_x - 0.3, 17.0, pin_x + 0.3, y))


def clock_pin(pin, track, net):
    x = tp.pin_x(track)
    cell.signal_pin(pin, box(x - 0.3, 6.0, x + 0.3, 12.0))
    stack(x, 11.6, 0.6, 0.6, "Metal2", "Metal4")
    tracks.tap(net, x, 11.6)


# Copy A's output column stands on the cell's centre line. The copies stand
# a fixed count of sites apart, so that each has its branches on site
# centres.
width = cell.width
middle = width / 2
first_column = middle - 2 * COLUMN - 2 * SINGLE
edges = {}
for index, copy in enumerate(ORDER):
    span, centres = domain(copy, first_column + (index - 1) * DOMAIN * SITE)
    edges[copy] = (span, centres)
if edges[ORDER[0]][0][0] < 12.0 or edges[ORDER[-1]][0][1] > width - 10.0:
    fail("%s: %d sites are too few for the copies (%.2f to %.2f um)"
         % (CELL, SITES, edges[ORDER[0]][0][0], edges[ORDER[-1]][0][1]))


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def out_riser(x, y1, y2, width, vias):
    """A Metal4 riser from y1 to y2, with Via4 onto the output tracks at
    each height in `vias`."""
    low, high = min(y1, y2), max(y1, y2)
    rect("Metal4", x - width / 2, low - OUT_TRACK_WIDTH / 2, x + width / 2, high + OUT_TRACK_WIDTH / 2)
    for y in vias:
        stack(x, y, width, OUT_TRACK_WIDTH, "Metal4", "Metal5")


def out_track(y, x1, x2):
    rect("Metal5", x1, y - OUT_TRACK_WIDTH / 2, x2, y + OUT_TRACK_WIDTH / 2)


# loads of the output stage above copy A's pair, which drop onto its anchors
pair = outputs["a"]
drops = loads(("RLOP", "RLON"), middle, pair["collector_left"], pair["collector_right"])

# Q and Q_N on mirrored tracks either side of the centre line, on the drops
pin_track = round((drops[0].center().x - tp.PIN_X_OFFSET) / tp.TRACK_PITCH)
for name, track in (("Q", pin_track), ("Q_N", 4 * SITES - 1 - pin_track)):
    x = tp.pin_x(track)
    cell.signal_pin(name, box(x - 0.3, OUT_ANCHOR[1] + 0.6, x + 0.3, LOW_BUS[0] - 0.2))

# From copy B the true net rises to the lower track and the complement to
# the upper one, from copy C the other way round. Copy A takes both nets
# from the lower track.
low, high = OUT_TRACKS
anchor = sum(OUT_ANCHOR) / 2
ends = {}
for copy, (true_y, complement_y) in (("b", (low, high)), ("a", (low, low)), ("c", (high, low))):
    feed = OUT_FEED if copy == "a" else OUT_RISER
    pair = outputs[copy]
    for net, landing, y in (("Q", pair["collector_left"], true_y), ("Q_N", pair["collector_right"], complement_y)):
        x = landing.center().x
        out_riser(x, anchor, y, feed, [y])
        ends.setdefault(net, []).append(x)

# the twist on the centre line, Q over a straight jumper and Q_N under it
half = OUT_RISER / 2
out_riser(middle, low, high, OUT_RISER, [low, high])
out_track(low, min(ends["Q"]) - half, middle + half)
out_track(high, middle - half, max(ends["Q"]) + half)
jumper = low - 1.0
out_riser(middle - TWIST_STEP, jumper, high, OUT_RISER, [high])
out_riser(middle + TWIST_STEP, jumper, low, OUT_RISER, [low])
rect("Metal4", middle - TWIST_STEP - half, jumper - half, middle + TWIST_STEP + half, jumper + half)
out_track(high, min(ends["Q_N"]) - half, middle - TWIST_STEP + half)
out_track(low, middle + TWIST_STEP - half, max(ends["Q_N"]) + half)


# ------------------------------------------------------------------------------
# Shared data followers, clock pins and rails
# ------------------------------------------------------------------------------

data_follower("QFD", "RFD", tp.site_centre(4), -1, "D", 14, "dl")
data_follower("QFDN", "RFDN", tp.site_centre(SITES - 5), 1, "D_N", 4 * SITES - 1 - 14, "dl_n")
clock_pin("CLK", 8, "CLK")
clock_pin("CLK_N", 4 * SITES - 1 - 8, "CLK_N")

tracks.draw()
cell.rails(filled(stacks["VCC"]), filled(stacks["VEE"]))

cell.write(output_path(CELL))
print("%s: %d sites, %d rings, copies %s" % (CELL, SITES, len(ring_areas),
                                           ", ".join("%s %.2f to %.2f" % (copy.upper(), *span)
                                                     for copy, (span, _) in edges.items())))
