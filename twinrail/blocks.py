# ==============================================================================
# blocks.py: E2CL building blocks for the row cells
# ==============================================================================
# Each block draws its devices and wiring in its own frame, where its main
# device stands at the origin, and is placed by a pya.DTrans. A block on the
# right half of a cell is the left one placed through layout.mirrored(axis).
# Wires start from terminal boxes read from the PCells, never from offsets.

from twinrail import template as tp
from twinrail.layout import at, box

# 1 mA wires on Metal2 and Metal3, at the derated 1 mA/um
OUT_WIDTH       = 1.2

# strap onto a rail stack, as wide as the stack's cut array, and the band
# in which it turns
STRAP_WIDTH     = 0.96
STRAP_TURN      = 0.6

# Metal1 to Metal2 landing for a pin or a level-shift rail
LANDING_WIDTH   = 0.6
LANDING_HEIGHT  = 0.7

# input follower: pull-down body, level-shift rail and input via beside the
# follower's emitter, in um from its centre
FOLLOWER_PD     = (-4.75, -17.72)
SHIFT_RAIL_X    = -2.65
INPUT_X         = -0.31
BASE_DROP       = 1.1

# clock chain: the second follower one column right of the first and one
# device level below it, and the rail that carries L1 between the columns
CHAIN_PITCH     = 6.9
CHAIN_LEVEL     = 8.32
CHAIN_RAIL_X    = 3.45
COLLECTOR_PAD   = 0.7

# switch pair: emitter centres either side of the axis, and the guard ring
SWITCH_HALF     = 3.45
SWITCH_RING     = (-8.0, -4.53, 8.0, 4.98)
RING_CONTACT_INSET = 1.3
COLLECTOR_REACH = 1.5
COLLECTOR_WRAP  = 0.3

# diode: Metal1 bar beside the base strip, from base to collector
DIODE_BAR       = (1.35, 1.95)

# load pair: space between the two bodies, and the pad under each
LOAD_GAP        = 1.84
LOAD_WRAP       = 0.1
LOAD_PAD        = 0.5

# output crossing: Metal3 bands of the two nets
CROSS_SPACE     = 0.5


# ------------------------------------------------------------------------------
# Routing between blocks and rails
# ------------------------------------------------------------------------------

def strap_to_rail(cell, pad, site, rail_y, layer="Metal3", turn=None):
    """A strap from `pad` to the rail stack on `site`.

    The strap runs sideways at the pad, or in a band that ends at `turn` when
    given, and meets the stack on its own column, so that none of its current
    runs along the rail.
    """
    x = tp.site_centre(site)
    half = STRAP_WIDTH / 2
    band = pad
    if turn is not None:
        if rail_y > pad.top:
            band = box(pad.left, turn - STRAP_TURN, pad.right, turn)
        else:
            band = box(pad.left, turn, pad.right, turn + STRAP_TURN)
        cell.rect(layer, box(pad.left, min(pad.bottom, band.bottom), pad.right, max(pad.top, band.top)))
    cell.rect(layer, box(min(band.left, x - half), band.bottom, max(band.right, x + half), band.top))
    cell.rect(layer, box(x - half, min(band.bottom, rail_y), x + half, max(band.top, rail_y)))


def tie_to_rail(cell, side, site, rail_y):
    """Metal1 to Metal2 on a ring side, and a Metal2 strap down to the rail stack."""
    x = tp.site_centre(site)
    half = LANDING_WIDTH / 2
    landing = box(x - half, side.bottom + 0.1, x + half, side.top - 0.1)
    cell.via_stack(landing, "Metal1", "Metal2")
    cell.rect("Metal2", box(x - half, rail_y, x + half, landing.top))


def vb_tie(cell, stack, rail):
    """Metal1 to Metal4 over `stack`, and a Metal4 riser onto the VB rail."""
    cell.via_stack(stack, "Metal1", "Metal4")
    cell.rect("Metal4", box(stack.left, min(stack.bottom, rail.bottom), stack.right, max(stack.top, rail.top)))
    cell.via_stack(box(stack.left, rail.bottom, stack.right, rail.top), "Metal4", "Metal5")


def join(cell, layer, lower, upper, width=None):
    """A vertical wire of `lower`'s width (or `width`) up to `upper`, which is
    widened on its own layer to meet it."""
    centre = lower.center().x
    half = (lower.width() if width is None else width) / 2
    wire = box(centre - half, min(lower.bottom, upper.bottom), centre + half, max(lower.top, upper.top))
    cell.rect(layer, wire)
    cell.rect(layer, box(min(upper.left, wire.left), upper.bottom, max(upper.right, wire.right), upper.top))
    return wire


def lead(cell, layer, terminal, target):
    """A horizontal wire over `terminal`'s height from the terminal to `target`."""
    return cell.rect(layer, box(min(terminal.left, target.left), terminal.bottom,
                                max(terminal.right, target.right), terminal.top))


def extend(cell, layer, shape, y):
    """`shape` drawn on `layer` and stretched vertically to reach y."""
    return cell.rect(layer, box(shape.left, min(shape.bottom, y), shape.right, max(shape.top, y)))


def via_over(cell, target, terminal, bottom, top):
    """Cuts from `bottom` to `top` where `target` crosses `terminal`'s height."""
    return cell.via_stack(box(target.left, terminal.bottom, target.right, terminal.top), bottom, top)


def base_landing(cell, device, x):
    """The base strip drawn down by BASE_DROP, with a Metal1 to Metal2 landing
    centred on x at its foot."""
    terminal = device["B"]
    cell.rect("Metal1", box(terminal.left, terminal.bottom - BASE_DROP, terminal.right, terminal.top))
    landing = box(x - LANDING_WIDTH / 2, terminal.bottom - BASE_DROP,
                  x + LANDING_WIDTH / 2, terminal.bottom - BASE_DROP + LANDING_HEIGHT)
    cell.via_stack(landing, "Metal1", "Metal2")
    return landing


def local(placement, shape):
    return shape.transformed(placement.inverted())


# ------------------------------------------------------------------------------
# Followers
# ------------------------------------------------------------------------------

def head_pad(cell, resistor):
    """The top head of a pull-down on cuts to Metal2. The pad runs 0.5 um
    above the head to hold four cuts for 0.5 mA."""
    head = resistor["2"]
    head = box(head.left, head.bottom, head.right, head.top + 0.5)
    cell.via_stack(head, "Metal1", "Metal2")
    return head


def emitter_rail(cell, emitter, resistor, x, bottom):
    """A Metal2 rail at x from `bottom` past the follower's emitter and the
    pull-down's top head, joined to both."""
    head = head_pad(cell, resistor)
    rail = cell.rect("Metal2", box(x - LANDING_WIDTH / 2, min(bottom, emitter.bottom, head.bottom),
                                   x + LANDING_WIDTH / 2, max(emitter.top, head.top)))
    lead(cell, "Metal2", emitter, rail)
    cell.rect("Metal2", box(min(head.left, rail.left), head.bottom - 0.05,
                            max(head.right, rail.right), head.top + 0.05))
    return rail


def base_lead(cell, base, rail):
    """A Metal1 lead from a base terminal to a Metal2 rail, with cuts where they meet."""
    lead(cell, "Metal1", base, rail)
    cell.via_stack(box(rail.left, base.bottom - 0.2, rail.right, base.top + 0.2), "Metal1", "Metal2")


def pull_down_foot(cell, resistor):
    """The bottom head of a pull-down on cuts up to Metal3, for a strap to VEE."""
    head = resistor["1"]
    foot = box(head.left, head.bottom - 0.5, head.right, head.top)
    cell.via_stack(foot, "Metal1", "Metal3")
    return foot


def collector_up(cell, device, layer="Metal3"):
    """The collector strip drawn up by BASE_DROP, with cuts to `layer` on its top part."""
    collector = device["C"]
    cell.rect("Metal1", box(collector.left, collector.bottom, collector.right, collector.top + BASE_DROP))
    pad = box(collector.left, collector.top + 0.5, collector.right, collector.top + BASE_DROP)
    cell.via_stack(pad, "Metal1", layer)
    return pad



def input_follower(cell, names, placement, pulldown, base, pin, vcc_site, vee_site):
    """Follower from the input pin to a switch base, pulled down by an rppd.

    `base` is the switch's base terminal in cell coordinates. The follower's
    collector and the pull-down's foot reach their rail stacks on Metal3.
    """
    follower_name, pulldown_name = names
    block = cell.block("follower")
    follower = block.npn(follower_name, 0, 0)
    resistor = block.rppd(pulldown_name, *FOLLOWER_PD, **pulldown)

    block.port("collector", collector_up(block, follower))

    block.port("input", base_landing(block, follower, INPUT_X))

    # emitter to the pull-down head and down a Metal2 rail to the switch base
    switch = local(placement, base)
    rail = emitter_rail(block, follower["E"], resistor, SHIFT_RAIL_X, switch.bottom - 0.2)
    base_lead(block, switch, rail)

    block.port("foot", pull_down_foot(block, resistor))

    placed = cell.place(block, placement)
    strap_to_rail(cell, placed["collector"], vcc_site, tp.VCC_Y, turn=tp.VCC_Y - tp.RAIL_WIDTH / 2 - 0.6)
    strap_to_rail(cell, placed["foot"], vee_site, tp.VEE_Y)
    cell.signal_pin(pin, placed["input"])
    return placed


# ------------------------------------------------------------------------------
# Switch pair in its guard ring
# ------------------------------------------------------------------------------

def switch_pair(cell, names, placement, ring_site=None):
    """Two switches either side of the origin in a closed ptap1 ring, their
    emitters joined on Metal2 and their collectors on Metal1 pads that wrap
    both ends of the strip, with a Metal2 landing on top of each. The ring is
    strapped to the VEE stack on `ring_site` when one is given.

    Returns the placed block and the ring's area and perimeter.
    """
    block = cell.block("pair")
    left = block.npn(names[0], -SWITCH_HALF, 0)
    right = block.npn(names[1], SWITCH_HALF, 0)

    ring = box(*SWITCH_RING)
    area, perimeter = block.ptap_ring(ring)
    # contacts on the bottom and top sides keep every part of the ring within
    # the kit's 6 um of a contact; the sides stay free for the base leads
    for bottom in (ring.bottom, ring.top - tp.RING_WIDTH):
        block.ring_contacts(box(ring.left + RING_CONTACT_INSET, bottom,
                                ring.right - RING_CONTACT_INSET, bottom + tp.RING_WIDTH))
    block.port("ring", box(ring.left, ring.bottom, ring.right, ring.bottom + tp.RING_WIDTH))

    for side, device in (("left", left), ("right", right)):
        strip = device["C"]
        pad = box(strip.left - COLLECTOR_WRAP, strip.bottom, strip.right + COLLECTOR_WRAP,
                  strip.top + COLLECTOR_REACH)
        block.rect("Metal1", pad)
        landing = box(pad.left, pad.top - OUT_WIDTH, pad.right, pad.top)
        block.via_stack(landing, "Metal1", "Metal2")
        block.port("collector_" + side, landing)

    emitters = box(left["E"].left, left["E"].bottom, right["E"].right, left["E"].top)
    block.port("emitters", block.rect("Metal2", emitters))

    block.port("ring_top", box(ring.left, ring.top - tp.RING_WIDTH, ring.right, ring.top))

    placed = cell.place(block, placement)
    if ring_site is not None:
        tie_to_rail(cell, placed["ring"], ring_site, tp.VEE_Y)
    return placed, area, perimeter


# ------------------------------------------------------------------------------
# Diode-connected npn13G2
# ------------------------------------------------------------------------------

def diode(cell, name, placement, reach=0.5, landing=False):
    """npn13G2 with its base joined to its collector by a Metal1 bar on the
    right of the base strip. The collector pad wraps the strip's left end,
    reaches `reach` above it, and with `landing` carries a Metal2 landing on
    its top."""
    block = cell.block("diode")
    device = block.npn(name, 0, 0)
    base, collector = device["B"], device["C"]
    left, right = DIODE_BAR
    block.rect("Metal1", box(base.left, base.bottom, right, base.top))
    pad = block.rect("Metal1", box(collector.left - COLLECTOR_WRAP, collector.bottom, right, collector.top + reach))
    block.port("bar", block.rect("Metal1", box(left, base.bottom, right, collector.top)))
    block.port("collector", pad)
    block.port("emitter", device["E"])
    if landing:
        top = box(collector.left - COLLECTOR_WRAP, pad.top - LANDING_HEIGHT, right, pad.top)
        block.rect("Metal1", top)
        block.via_stack(top, "Metal1", "Metal2")
        block.port("landing", top)
    return cell.place(block, placement)


def series_diode(cell, name, placement, tail, reach=1.1):
    """A diode whose emitter meets a tail's collector pad on Metal3, with a
    Metal2 landing on its own collector pad."""
    placed = diode(cell, name, placement, reach=reach, landing=True)
    emitter, collector = placed["emitter"], tail["collector"]
    link = box(min(collector.left, emitter.left), emitter.bottom + 0.485,
               max(collector.right, emitter.right), collector.top)
    cell.rect("Metal3", link)
    cell.via_stack(box(emitter.left, link.bottom, emitter.right, emitter.top), "Metal2", "Metal3")
    cell.via_stack(collector, "Metal1", "Metal3")
    return placed


# ------------------------------------------------------------------------------
# Tail source with its degeneration
# ------------------------------------------------------------------------------

def tail(cell, names, placement, nx, degeneration, offset, reach=0.0):
    """Tail npn13G2 whose emitter meets the top head of its degeneration rppd,
    placed with its body's lower left corner at `offset` from the emitter.
    The collector pad reaches `reach` above the strip."""
    block = cell.block("tail")
    device = block.npn(names[0], 0, 0, nx=nx)
    resistor = block.rppd(names[1], *offset, **degeneration)
    emitter, head = device["E"], resistor["2"]
    stack = box(head.left, head.bottom, head.right, emitter.bottom - 0.115)
    block.via_stack(stack, "Metal1", "Metal2")
    block.rect("Metal2", box(head.left, head.bottom, head.right, emitter.top))
    lead(block, "Metal2", emitter, head)
    collector = device["C"]
    block.port("base", device["B"])
    block.port("collector", block.rect("Metal1", box(collector.left, collector.bottom,
                                                     collector.right, collector.top + reach)))
    return cell.place(block, placement)


# ------------------------------------------------------------------------------
# Load pair
# ------------------------------------------------------------------------------

def load_pair(cell, names, placement, load):
    """Two rppd loads either side of the origin, their top heads strapped to
    VCC on Metal1 and their bottom heads on Metal1 to Metal2 pads."""
    block = cell.block("loads")
    width = load["w"]
    rail = local(placement, box(0, tp.VCC_Y, 0, tp.VCC_Y)).top
    for side, name, x in (("left", names[0], -LOAD_GAP / 2 - width), ("right", names[1], LOAD_GAP / 2)):
        resistor = block.rppd(name, x, 0, **load)
        top, bottom = resistor["2"], resistor["1"]
        # the strap also wraps the ends of the head, so the load current
        # leaves it over more than its top edge
        block.rect("Metal1", box(top.left - LOAD_WRAP, top.bottom, top.right + LOAD_WRAP, rail))
        pad = box(bottom.left - LOAD_WRAP, bottom.bottom - LOAD_PAD, bottom.right + LOAD_WRAP, bottom.top)
        block.via_stack(pad, "Metal1", "Metal2")
        block.port(side, pad)
    return cell.place(block, placement)


# ------------------------------------------------------------------------------
# Output crossing
# ------------------------------------------------------------------------------

def output_crossing(cell, pair, loads, axis, track, band, pins):
    """Each switch collector to the load on the other side, the two nets
    drawn alike: a Metal2 riser from the collector landing, a Metal3 band
    across the axis and a Metal2 riser up to the load, which carries the pin.

    `track` is the pin track of the left load's riser, the right one is its
    mirror. The net to the right load runs in the band from `band` and the
    other one in the band above it, so the two differ only in where they turn
    and in which of them lies on top where they cross.
    """
    left_x = tp.pin_x(track)
    right_x = round(2 * axis - left_x, 3)
    high = band + OUT_WIDTH + CROSS_SPACE
    pin_bottom = high + OUT_WIDTH
    half = OUT_WIDTH / 2
    nets = ((pins[0], pair["collector_right"], loads["left"], left_x, high),
            (pins[1], pair["collector_left"], loads["right"], right_x, band))
    for name, landing, pad, x, bottom in nets:
        lower = landing.center().x
        top = bottom + OUT_WIDTH
        cell.rect("Metal2", box(lower - half, landing.bottom, lower + half, top))
        cell.rect("Metal3", box(min(lower, x) - half, bottom, max(lower, x) + half, top))
        for centre in (lower, x):
            cell.via_stack(box(centre - half, bottom, centre + half, top), "Metal2", "Metal3")
        cell.rect("Metal2", box(x - half, bottom, x + half, pad.top))
        cell.signal_pin(name, box(x - half, pin_bottom, x + half, pad.bottom))


# ------------------------------------------------------------------------------
# Clock follower chain
# ------------------------------------------------------------------------------

def clock_chain(cell, names, placement, pulldowns, pin, vcc_sites, vee_sites):
    """Two followers in series from a clock pin to L2, each with its rppd
    pull-down. The first stands where an input follower does, and the second
    one column to its right and one device level lower, with its collector
    hung from a diode-connected npn13G2 that stands above it.

    names are the first follower, its pull-down, the diode, the second
    follower and its pull-down. The first pull-down stands on the left of
    the chain and the second on the right, their bodies starting at the same
    height. The block's "output" port is the second follower's emitter (L2).
    """
    first, first_pd, diode_name, second, second_pd = names
    block = cell.block("chain")
    upper = block.npn(first, 0, 0)
    upper_pd = block.rppd(first_pd, *FOLLOWER_PD, **pulldowns[0])
    lower = block.npn(second, CHAIN_PITCH, -CHAIN_LEVEL)
    width = pulldowns[1]["w"]
    lower_pd = block.rppd(second_pd, CHAIN_PITCH - FOLLOWER_PD[0] - width, FOLLOWER_PD[1], **pulldowns[1])

    # first follower: collector to VCC, base to the pin, emitter (L1) to its
    # pull-down and down a rail to the second follower's base
    block.port("collector", collector_up(block, upper))
    block.port("input", base_landing(block, upper, INPUT_X))
    emitter = upper["E"]
    emitter_rail(block, emitter, upper_pd, SHIFT_RAIL_X, emitter.bottom)
    base = lower["B"]
    rail = block.rect("Metal2", box(CHAIN_RAIL_X - LANDING_WIDTH / 2, base.bottom - 0.2,
                                    CHAIN_RAIL_X + LANDING_WIDTH / 2, emitter.top))
    lead(block, "Metal2", emitter, rail)
    base_lead(block, base, rail)

    # diode above the second follower, its emitter down to that collector on Metal3
    hung = diode(block, diode_name, at(CHAIN_PITCH, 0), reach=BASE_DROP)
    supply = box(hung["collector"].left, hung["collector"].top - LANDING_HEIGHT + 0.1,
                 hung["collector"].right, hung["collector"].top)
    block.via_stack(supply, "Metal1", "Metal3")
    block.port("supply", supply)
    strip = lower["C"]
    pad = box(strip.left, strip.bottom, strip.right, strip.top + COLLECTOR_PAD)
    block.via_stack(pad, "Metal1", "Metal3")
    block.via_stack(hung["emitter"], "Metal2", "Metal3")
    join(block, "Metal3", pad, hung["emitter"])

    # second follower's emitter (L2) to its pull-down
    emitter = lower["E"]
    emitter_rail(block, emitter, lower_pd, CHAIN_PITCH - SHIFT_RAIL_X, emitter.bottom)
    block.port("output", emitter)
    block.port("foot_first", pull_down_foot(block, upper_pd))
    block.port("foot_second", pull_down_foot(block, lower_pd))

    placed = cell.place(block, placement)
    turn = tp.VCC_Y - tp.RAIL_WIDTH / 2 - STRAP_TURN
    strap_to_rail(cell, placed["collector"], vcc_sites[0], tp.VCC_Y, turn=turn)
    strap_to_rail(cell, placed["supply"], vcc_sites[1], tp.VCC_Y, turn=turn)
    strap_to_rail(cell, placed["foot_first"], vee_sites[0], tp.VEE_Y)
    strap_to_rail(cell, placed["foot_second"], vee_sites[1], tp.VEE_Y)
    cell.signal_pin(pin, placed["input"])
    return placed
