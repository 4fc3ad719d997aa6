# ==============================================================================
# templatecheck.py: row cell template checks on built GDS
# ==============================================================================

import argparse
import collections
import itertools
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from twinrail import layers
from twinrail import template as tp
from twinrail.benches.spice import BenchError, read_netlist
from twinrail.cells import CELLS, drawn
from twinrail.layers import DRAWING, PIN, TEXT

# Nothing but the rails may come this close to a side edge, so that abutted
# cells keep twice this distance between their own shapes.
EDGE_CLEARANCE = 0.15

# A lone cell's TopMetal1 ends at its side edge and must still enclose every
# TopVia1 by TV1.d.
TOPVIA_EDGE = 0.42

# A flipped row may put a stack on any site, so beside a rail band only the
# cell's own stacks may reach closer than the wide-metal space of Metal2 to
# Metal5 (M2.b to M5.b for wires of 0.39 um and more).
BAND_MARGIN = 0.24

# cut size, space and pad enclosure (SG13G2 Layout Rules, Sections 5.19 to
# 5.21, with the endcap enclosure on Via1 to Via4)
CUT_RULES = {
    "Via1":    (0.19, 0.22, 0.05),
    "Via2":    (0.19, 0.22, 0.05),
    "Via3":    (0.19, 0.22, 0.05),
    "Via4":    (0.19, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.10),
}
STACK_PADS   = {"Metal2": ("Via1", "Via2"), "Metal4": ("Via3", "Via4"), "Metal5": ("Via4", "TopVia1")}
STACK_CUTS   = tuple(layers.CUTS.values())
STACK_LAYERS = tuple(STACK_PADS) + STACK_CUTS

RAIL_NAMES = ("VEE", "VCC")

NPN = "npn13G2"
FAR = 10 ** 7

# domain names of the stored copies in the device list, copy A first
COPIES = ("a", "b", "c")


class TemplateError(Exception):
    pass


def cut_counts(cut):
    """Columns and rows of one cut array in a rail stack."""
    return tp.STACK_TOP_VIAS if cut == "TopVia1" else tp.STACK_VIAS


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

class Drawn:
    """A cell read from GDS, with its shapes merged per layer."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise TemplateError("layout %s not found" % path)
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise TemplateError("cannot read %s: %s" % (path, str(error).splitlines()[0]))
        self.top = self.layout.cell(name)
        if self.top is None:
            raise TemplateError("%s holds no cell %s" % (path, name))
        self.name = name
        self.dbu = self.layout.dbu

    def units(self, value):
        return int(round(value / self.dbu))

    def microns(self, value):
        return value * self.dbu

    def index(self, name, purpose=None):
        layer, datatype = layers.LAYERS[name]
        return self.layout.find_layer(layer, datatype if purpose is None else purpose)

    def region(self, name, purpose=None):
        index = self.index(name, purpose)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self.index(name, TEXT)
        if index is None:
            return []
        return [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]

    def metal(self, name, purposes=(DRAWING,)):
        region = db.Region()
        for purpose in purposes:
            region += self.region(name, purpose)
        return region.merged()

    def outline(self):
        boxes = list(self.region("prBoundary").each())
        if len(boxes) != 1 or not boxes[0].is_box():
            raise TemplateError("%s: prBoundary is not a single box" % self.name)
        return boxes[0].bbox()

    def where(self, box):
        return "(%.3f, %.3f; %.3f, %.3f)" % tuple(
            self.microns(value) for value in (box.left, box.bottom, box.right, box.top))


# ------------------------------------------------------------------------------
# Outline, rails and pins
# ------------------------------------------------------------------------------

def check_boundary(cell):
    box = cell.outline()
    if box.left != 0 or box.bottom != 0:
        raise TemplateError("%s: prBoundary starts at %s, not at the origin"
                            % (cell.name, cell.where(box)))
    if box.height() != cell.units(tp.ROW_HEIGHT):
        raise TemplateError("%s: prBoundary is %.3f um high, the row is %.3f um"
                            % (cell.name, cell.microns(box.height()), tp.ROW_HEIGHT))
    if box.width() <= 0 or box.width() % cell.units(tp.SITE_WIDTH) != 0:
        raise TemplateError("%s: width %.3f um is not a multiple of the %.3f um site"
                            % (cell.name, cell.microns(box.width()), tp.SITE_WIDTH))


def rail_boxes(cell, rails):
    """Full-width boxes of the rails given as (centre, width) in um."""
    width = cell.outline().width()
    return [db.Box(0, cell.units(y - size / 2), width, cell.units(y + size / 2))
            for y, size in rails]


def check_rails(cell, layer, rails):
    """Every rail covered end to end, and exactly the rails at both side edges."""
    metal = cell.metal(layer)
    boxes = rail_boxes(cell, rails)
    for (y, size), box in zip(rails, boxes):
        uncovered = db.Region(box) - metal
        if not uncovered.is_empty():
            raise TemplateError("%s: %s rail at y = %.3f um (%.3f um wide) is not drawn over %s"
                                % (cell.name, layer, y, size, cell.where(uncovered.bbox())))
    width = cell.outline().width()
    for column in (db.Box(0, -FAR, 1, FAR), db.Box(width - 1, -FAR, width, FAR)):
        wanted = db.Region(boxes) & db.Region(column)
        found = metal & db.Region(column)
        extra = found ^ wanted
        if not extra.is_empty():
            raise TemplateError("%s: %s at the edge x = %.3f um differs from the rails over %s"
                                % (cell.name, layer, cell.microns(column.left),
                                   cell.where(extra.bbox())))


def supply_rails():
    return [(tp.VEE_Y, tp.RAIL_WIDTH), (tp.VCC_Y, tp.RAIL_WIDTH)]


def top_rails():
    return [(tp.VEE_Y, tp.TOP_WIDTH), (tp.VCC_Y, tp.TOP_WIDTH)]


def vb_rail():
    return [(tp.VB_Y, tp.VB_WIDTH)]


def check_rail_pins(cell, layer, rails):
    """Pin purpose over every rail end to end, labelled VEE or VCC in turn."""
    pins = cell.region(layer, PIN)
    texts = cell.texts(layer)
    for name, (y, size), box in zip(RAIL_NAMES, rails, rail_boxes(cell, rails)):
        uncovered = db.Region(box) - pins
        if not uncovered.is_empty():
            raise TemplateError("%s: %s pin of the %s rail does not cover %s"
                                % (cell.name, layer, name, cell.where(uncovered.bbox())))
        labels = sorted({text.string for text in texts if box.contains(text.trans.disp)})
        if labels != [name]:
            raise TemplateError("%s: %s rail at y = %.3f um is labelled %s, not %s"
                                % (cell.name, layer, y, ", ".join(labels) or "nothing", name))


def allowed_rails(layer):
    rails = []
    if layer in tp.RAIL_LAYERS:
        rails += supply_rails()
    if layer == tp.TOP_LAYER:
        rails += top_rails()
    if layer == tp.VB_LAYER:
        rails += vb_rail()
    return rails


def check_edge_clearance(cell):
    width = cell.outline().width()
    reach = cell.units(EDGE_CLEARANCE)
    bands = db.Region([db.Box(-FAR, -FAR, reach, FAR), db.Box(width - reach, -FAR, FAR, FAR)])
    for layer in layers.METALS:
        shapes = cell.metal(layer, (DRAWING, PIN))
        stray = (shapes - db.Region(rail_boxes(cell, allowed_rails(layer)))) & bands
        if not stray.is_empty():
            raise TemplateError("%s: %s within %.2f um of a side edge at %s"
                                % (cell.name, layer, EDGE_CLEARANCE, cell.where(stray.bbox())))


def signal_pins(cell):
    """Name to box of every labelled Metal2 pin."""
    shapes = cell.region(tp.PIN_LAYER, PIN)
    pins = {}
    for text in cell.texts(tp.PIN_LAYER):
        spot = db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1))
        under = list(shapes.interacting(spot).each())
        if len(under) != 1:
            raise TemplateError("%s: label %s lies on %d %s pin shapes, not one"
                                % (cell.name, text.string, len(under), tp.PIN_LAYER))
        if not under[0].is_box():
            raise TemplateError("%s: pin %s is not a rectangle" % (cell.name, text.string))
        if text.string in pins:
            raise TemplateError("%s: pin %s is labelled twice" % (cell.name, text.string))
        pins[text.string] = under[0].bbox()
    return pins


def check_pin(cell, name, box):
    offset, pitch = cell.units(tp.PIN_X_OFFSET), cell.units(tp.TRACK_PITCH)
    doubled = box.left + box.right - 2 * offset
    where = "%s: pin %s at %s" % (cell.name, name, cell.where(box))
    if doubled % (2 * pitch) != 0:
        raise TemplateError("%s is not centred on the %.2f + k * %.2f um grid"
                            % (where, tp.PIN_X_OFFSET, tp.TRACK_PITCH))
    if not 0 <= doubled // (2 * pitch) < cell.outline().width() // pitch:
        raise TemplateError("%s lies outside the cell's tracks" % where)
    if box.width() != cell.units(tp.PIN_WIDTH):
        raise TemplateError("%s is not %.2f um wide" % (where, tp.PIN_WIDTH))
    if box.bottom < cell.units(tp.PIN_Y_LOW) or box.top > cell.units(tp.PIN_Y_HIGH):
        raise TemplateError("%s leaves the pin band %.1f um to %.1f um"
                            % (where, tp.PIN_Y_LOW, tp.PIN_Y_HIGH))


def check_pairs(cell, pins):
    for complement, box in pins.items():
        true = complement[:-2]
        if not complement.endswith("_N") or true not in pins:
            continue
        if pins[true].center().x >= box.center().x:
            raise TemplateError("%s: %s at x = %.3f um is not left of %s at x = %.3f um"
                                % (cell.name, true, cell.microns(pins[true].center().x),
                                   complement, cell.microns(box.center().x)))


# ------------------------------------------------------------------------------
# Hardening
# ------------------------------------------------------------------------------

def check_guard_ring(cell, pairs=()):
    """Every Substrate ring closed, rectangular, of the template's width and
    drawn on Activ alike; with `pairs` ((names, TRANS boxes) of each
    differential pair), each pair inside exactly one ring and each ring
    around exactly one pair."""
    substrate = cell.region("Substrate")
    rings = [polygon for polygon in substrate.each() if polygon.holes()]
    if not rings:
        raise TemplateError("%s: Substrate has 0 holes, so no ring is closed" % cell.name)
    activ = cell.region("Activ")
    holes = []
    for polygon in rings:
        outer = polygon.bbox()
        if polygon.holes() != 1:
            raise TemplateError("%s: Substrate at %s has %d holes, a closed ring has exactly one"
                                % (cell.name, cell.where(outer), polygon.holes()))
        if polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
            raise TemplateError("%s: guard ring at %s is not rectangular" % (cell.name, cell.where(outer)))
        inner = db.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
        sides = (inner.left - outer.left, inner.bottom - outer.bottom,
                 outer.right - inner.right, outer.top - inner.top)
        if any(side != cell.units(tp.RING_WIDTH) for side in sides):
            raise TemplateError("%s: guard ring sides are %s um, not %.2f um"
                                % (cell.name, ", ".join("%.3f" % cell.microns(side) for side in sides),
                                   tp.RING_WIDTH))
        ring = db.Region(polygon)
        mismatch = activ.interacting(ring) ^ ring
        if not mismatch.is_empty():
            raise TemplateError("%s: guard ring Activ differs from the %.2f um ring at %s"
                                % (cell.name, tp.RING_WIDTH, cell.where(mismatch.bbox())))
        holes.append(inner)

    if not pairs:
        return
    held = [0] * len(holes)
    for names, boxes in pairs:
        around = [index for index, hole in enumerate(holes)
                  if all(hole.contains(box.p1) and hole.contains(box.p2) for box in boxes)]
        if len(around) != 1:
            raise TemplateError("%s: pair %s lies in %d guard rings, not one"
                                % (cell.name, " ".join(names), len(around)))
        held[around[0]] += 1
    for hole, count in zip(holes, held):
        if count != 1:
            raise TemplateError("%s: guard ring around %s holds %d pairs, not one"
                                % (cell.name, cell.where(hole), count))


def spacing(first, second):
    """Squared edge to edge distance of two boxes, in database units."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def check_collector_spacing(cell, npns):
    """npns: (name, collector net, TRANS box) of every npn13G2."""
    limit = cell.units(tp.COLLECTOR_SPACING)
    for first, second in itertools.combinations(npns, 2):
        if first[1] == second[1]:
            continue
        if spacing(first[2], second[2]) < limit * limit:
            raise TemplateError("%s: TRANS of %s (%s) and %s (%s) are %.3f um apart, under %.2f um"
                                % (cell.name, first[0], first[1], second[0], second[1],
                                   cell.microns(spacing(first[2], second[2]) ** 0.5),
                                   tp.COLLECTOR_SPACING))


# ------------------------------------------------------------------------------
# Rail via stacks
# ------------------------------------------------------------------------------

Stack = collections.namedtuple("Stack", "rail x layers")


def stack_layer(cell, name):
    if name in STACK_CUTS:
        return cell.region(name)
    return cell.metal(name, (DRAWING, PIN))


def rail_band(cell, y):
    half = tp.RAIL_WIDTH / 2
    return db.Box(-FAR, cell.units(y - half), FAR, cell.units(y + half))


def rail_stacks(cell, rail, y):
    """Stacks under one rail, left to right, each with its shapes moved to its centre."""
    # Shapes are grouped where they touch inside the band, so a stray shape
    # either forms a group of its own or changes the stack that it touches.
    band = db.Region(rail_band(cell, y))
    parts = {name: (stack_layer(cell, name) & band).merged() for name in STACK_LAYERS}
    groups = db.Region()
    for region in parts.values():
        groups += region
    stacks = []
    for group in sorted(groups.merged().each(), key=lambda polygon: polygon.bbox().left):
        outline = db.Region(group)
        found = {name: (region & outline).merged() for name, region in parts.items()}
        missing = [name for name in STACK_CUTS if found[name].is_empty()]
        if missing:
            present = [name for name in STACK_LAYERS if not found[name].is_empty()]
            raise TemplateError("%s: %s at %s in the %s rail band stand outside any via stack"
                                % (cell.name, ", ".join(present), cell.where(group.bbox()), rail))
        stacks.append(stack_shape(cell, rail, y, found))
    return stacks


def stack_shape(cell, rail, y, parts):
    middle = cell.units(y)
    arrays = parts["TopVia1"].bbox()
    doubled = arrays.left + arrays.right
    where = "%s: %s stack at x = %.3f um" % (cell.name, rail, cell.microns(doubled / 2))

    # cut arrays
    for cut in STACK_CUTS:
        columns, rows = cut_counts(cut)
        cuts = list(parts[cut].each())
        if not all(polygon.is_box() for polygon in cuts):
            raise TemplateError("%s holds a %s cut that is not a rectangle" % (where, cut))
        boxes = [polygon.bbox() for polygon in cuts]
        found = (len(boxes), len({box.left for box in boxes}), len({box.bottom for box in boxes}))
        if found != (columns * rows, columns, rows):
            raise TemplateError("%s holds %d %s cuts in %d columns and %d rows, not %d by %d"
                                % (where, found[0], cut, found[1], found[2], columns, rows))

    # centre
    for name in STACK_LAYERS:
        box = parts[name].bbox()
        if box.bottom + box.top != 2 * middle:
            raise TemplateError("%s: %s is not centred on the rail at y = %.3f um"
                                % (where, name, y))
        if box.left + box.right != doubled:
            raise TemplateError("%s: %s is not centred on the stack's TopVia1 array"
                                % (where, name))
        flipped = parts[name].transformed(db.Trans(0, True, db.Vector(0, 2 * middle)))
        if not (flipped ^ parts[name]).is_empty():
            raise TemplateError("%s: %s is not symmetric about the rail's centre line"
                                % (where, name))
    site = cell.units(tp.SITE_WIDTH)
    if (doubled - site) % (2 * site) != 0:
        raise TemplateError("%s is not on a site centre (%.2f + k * %.2f um)"
                            % (where, tp.SITE_WIDTH / 2, tp.SITE_WIDTH))

    # pads as wide as their cut arrays
    for pad, cuts in STACK_PADS.items():
        shapes = list(parts[pad].each())
        if len(shapes) != 1 or not shapes[0].is_box():
            raise TemplateError("%s: %s pad is not a single rectangle" % (where, pad))
        box = shapes[0].bbox()
        reach = [(parts[cut].bbox().left - cell.units(CUT_RULES[cut][2]),
                  parts[cut].bbox().right + cell.units(CUT_RULES[cut][2])) for cut in cuts]
        left, right = min(edge[0] for edge in reach), max(edge[1] for edge in reach)
        if (box.left, box.right) != (left, right):
            raise TemplateError("%s: %s pad spans x = %.3f to %.3f um, its cut arrays with "
                                "their enclosure x = %.3f to %.3f um"
                                % (where, pad, cell.microns(box.left), cell.microns(box.right),
                                   cell.microns(left), cell.microns(right)))

    centre = db.Vector(-doubled // 2, -middle)
    return Stack(rail, doubled // 2, {name: region.moved(centre) for name, region in parts.items()})


def check_stack_places(cell, rail, stacks):
    width = cell.outline().width()
    if not stacks:
        raise TemplateError("%s: no via stack under the %s rail" % (cell.name, rail))
    centres = [stack.x for stack in stacks]
    for x in centres:
        if not 0 < x < width:
            raise TemplateError("%s: %s stack at x = %.3f um lies outside the cell"
                                % (cell.name, rail, cell.microns(x)))
    limit = cell.units(tp.STACK_EDGE_MAX)
    for side, distance in (("left", centres[0]), ("right", width - centres[-1])):
        if distance > limit:
            raise TemplateError("%s: outermost %s stack is %.3f um from the %s edge, over %.1f um"
                                % (cell.name, rail, cell.microns(distance), side, tp.STACK_EDGE_MAX))
    for left, right in zip(centres, centres[1:]):
        if right - left > cell.units(tp.STACK_PITCH_MAX):
            raise TemplateError("%s: %s stacks at x = %.3f and %.3f um are %.3f um apart, over %.1f um"
                                % (cell.name, rail, cell.microns(left), cell.microns(right),
                                   cell.microns(right - left), tp.STACK_PITCH_MAX))


def check_band_margins(cell, rail, y, stacks):
    half = tp.RAIL_WIDTH / 2
    margins = db.Region([db.Box(-FAR, cell.units(y + half), FAR, cell.units(y + half + BAND_MARGIN)),
                         db.Box(-FAR, cell.units(y - half - BAND_MARGIN), FAR, cell.units(y - half))])
    own = db.Region()
    for stack in stacks:
        reach = stack.layers["Metal5"].bbox()
        own.insert(db.Box(stack.x + reach.left, -FAR, stack.x + reach.right, FAR))
    for name in STACK_LAYERS:
        stray = (stack_layer(cell, name) & margins) - own
        if not stray.is_empty():
            raise TemplateError("%s: %s at %s lies within %.2f um of the %s rail band beside no stack of the cell"
                                % (cell.name, name, cell.where(stray.bbox()), BAND_MARGIN, rail))


def check_stacks(cell):
    """Stacks under both rails: shape, place, pitch, and nothing else in or beside the rail bands."""
    found = []
    for rail, y in zip(RAIL_NAMES, (tp.VEE_Y, tp.VCC_Y)):
        stacks = rail_stacks(cell, rail, y)
        check_stack_places(cell, rail, stacks)
        check_band_margins(cell, rail, y, stacks)
        found += stacks
    first = found[0]
    for stack in found[1:]:
        for name in STACK_LAYERS:
            if not (stack.layers[name] ^ first.layers[name]).is_empty():
                raise TemplateError("%s: %s stack at x = %.3f um differs on %s from the %s stack at x = %.3f um"
                                    % (cell.name, stack.rail, cell.microns(stack.x), name,
                                       first.rail, cell.microns(first.x)))


def check_top_via_edges(cell):
    width = cell.outline().width()
    reach = cell.units(TOPVIA_EDGE)
    bands = db.Region([db.Box(-FAR, -FAR, reach, FAR), db.Box(width - reach, -FAR, FAR, FAR)])
    close = cell.region("TopVia1") & bands
    if not close.is_empty():
        raise TemplateError("%s: TopVia1 within %.2f um of a side edge at %s"
                            % (cell.name, TOPVIA_EDGE, cell.where(close.bbox())))


# ------------------------------------------------------------------------------
# Devices: collector nets from the netlist, places from the generator
# ------------------------------------------------------------------------------

def collectors(path, name, node=0):
    """Device name to collector net (or the net of another terminal, by its
    place on the line) of every npn13G2 in the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError("netlist %s not found; build it with `make schematics`" % path)
    try:
        circuit = read_netlist(path)
    except BenchError as error:
        raise TemplateError("netlist %s" % error)
    subcircuit = circuit.subcircuits.get(name.lower())
    if subcircuit is None:
        raise TemplateError("netlist %s holds no subcircuit %s" % (path, name))

    # xschem names an instance of the npn13G2 symbol XQ..., the generator Q...
    nets = {}
    for element in subcircuit.elements:
        if element.model.lower() != NPN.lower():
            continue
        if len(element.nodes) < 3:
            raise TemplateError("netlist %s: %s has %d nodes, an npn13G2 has at least three"
                                % (path, element.name, len(element.nodes)))
        nets[element.name[1:]] = element.nodes[node]
    if not nets:
        raise TemplateError("netlist %s holds no %s in %s" % (path, NPN, name))
    return nets


def device_entries(path, name):
    """The generator's entries of every device of one cell."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError("device list %s not found; build it with `make gds`" % path)
    try:
        listing = json.loads(path.read_text())
        cell, entries = listing["cell"], listing["devices"]
    except (ValueError, KeyError, TypeError) as error:
        raise TemplateError("device list %s cannot be read: %s: %s"
                            % (path, type(error).__name__, error))
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise TemplateError("device list %s cannot be read: devices is not a list of objects" % path)
    if cell != name:
        raise TemplateError("device list %s is of cell %s, not %s" % (path, cell, name))
    return entries


def placements(path, name):
    """Device name to emitter centre of every npn13G2 that the generator placed."""
    entries = device_entries(path, name)
    try:
        placed = [(device["name"], device["kind"], float(device["x"]), float(device["y"]))
                  for device in entries]
    except (ValueError, KeyError, TypeError) as error:
        raise TemplateError("device list %s cannot be read: %s: %s"
                            % (path, type(error).__name__, error))

    places = {}
    for device, kind, x, y in placed:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise TemplateError("device list %s places %s at (%s, %s)" % (path, device, x, y))
        if device in places:
            raise TemplateError("device list %s lists %s twice" % (path, device))
        places[device] = (kind, x, y)
    return {device: (x, y) for device, (kind, x, y) in places.items() if kind == NPN}


def devices(cell, nets, places):
    """(name, collector net, TRANS box) of every npn13G2, one TRANS box each."""
    boxes = [polygon.bbox() for polygon in cell.region("TRANS").each()]
    if set(nets) != set(places):
        raise TemplateError("%s: netlist npn %s and placed npn %s differ"
                            % (cell.name, sorted(nets), sorted(places)))
    found = []
    for name, (x, y) in sorted(places.items()):
        point = db.Point(cell.units(x), cell.units(y))
        around = [box for box in boxes if box.contains(point)]
        if len(around) != 1:
            raise TemplateError("%s: %s lies in %d TRANS boxes, not one" % (cell.name, name, len(around)))
        found.append((name, nets[name], around[0]))
    if len({str(item[2]) for item in found}) != len(boxes):
        raise TemplateError("%s: %d TRANS boxes for %d npn, not one each"
                            % (cell.name, len(boxes), len(found)))
    return found


def emitter_pairs(cell, netlist, device_list):
    """(names, TRANS boxes) of the npn13G2 that share an emitter net other
    than a rail: the cell's differential pairs."""
    emitters = collectors(netlist, cell.name, node=2)
    boxes = {name: trans for name, _, trans in cell_devices(cell, netlist, device_list)}
    groups = collections.defaultdict(list)
    for name, net in sorted(emitters.items()):
        if net.upper() not in RAIL_NAMES:
            groups[net].append(name)
    return [(names, [boxes[name] for name in names]) for _, names in sorted(groups.items()) if len(names) > 1]


def cell_devices(cell, netlist, device_list):
    nets = collectors(netlist, cell.name)
    return devices(cell, nets, placements(device_list, cell.name))


# ------------------------------------------------------------------------------
# Voted storage: the copies and their domains
# ------------------------------------------------------------------------------

Npn = collections.namedtuple("Npn", "name net box domain")


def copy_names(storage):
    """Domain name of each stored copy, copy A first."""
    if not 0 < len(storage) <= len(COPIES):
        raise TemplateError("%d stored copies, but domains are named for at most %d"
                            % (len(storage), len(COPIES)))
    return COPIES[:len(storage)]


def domains(path, name, copies):
    """Device name to domain of every npn13G2, None for a shared one."""
    found = {}
    for entry in device_entries(path, name):
        device = entry.get("name")
        if "domain" not in entry:
            domain = None
        elif isinstance(entry["domain"], str) and entry["domain"] in copies:
            domain = entry["domain"]
        else:
            raise TemplateError("device list %s gives %s the domain %s, not one of %s"
                                % (path, device, json.dumps(entry["domain"]), ", ".join(copies)))
        if entry.get("kind") == NPN:
            found[device] = domain
    return found


def copy_devices(cell, netlist, device_list, storage):
    """Npn of every npn13G2: name, collector net, TRANS box and domain."""
    nets = collectors(netlist, cell.name)
    places = placements(device_list, cell.name)
    owners = domains(device_list, cell.name, copy_names(storage))
    return [Npn(name, net, box, owners[name]) for name, net, box in devices(cell, nets, places)]


def storage_collectors(cell, npns, storage):
    """Storage net to the TRANS boxes of the npn13G2 that collect on it."""
    boxes = {net: [npn.box for npn in npns if npn.net == net] for pair in storage for net in pair}
    empty = [net for net, found in boxes.items() if not found]
    if empty:
        raise TemplateError("%s: no %s collects on the storage nets %s"
                            % (cell.name, NPN, ", ".join(empty)))
    return boxes


def check_copies(cell, npns, storage):
    """Every storage collector in its copy's domain, and devices of different domains apart."""
    names = copy_names(storage)
    storage_collectors(cell, npns, storage)

    # A device drawn in the wrong domain is named as such before it shows up
    # as too close to its neighbours.
    owner = {net: copy for copy, pair in zip(names, storage) for net in pair}
    for npn in npns:
        if npn.net in owner and npn.domain != owner[npn.net]:
            raise TemplateError("%s: %s collects on %s of domain %s but %s"
                                % (cell.name, npn.name, npn.net, owner[npn.net],
                                   "has no domain" if npn.domain is None else "is in domain %s" % npn.domain))

    # domains apart
    limit = cell.units(tp.COPY_SPACING)
    for first, second in itertools.combinations(npns, 2):
        if first.domain is None or second.domain is None or first.domain == second.domain:
            continue
        if spacing(first.box, second.box) < limit * limit:
            raise TemplateError("%s: TRANS of %s (domain %s) and %s (domain %s) are %.3f um apart, under %.1f um"
                                % (cell.name, first.name, first.domain, second.name, second.domain,
                                   cell.microns(spacing(first.box, second.box) ** 0.5), tp.COPY_SPACING))


def storage_spacings(cell, npns, storage):
    """Least TRANS spacing in um between each two copies, and from each storage net to the other domains.

    Returns [(copy, copy, um)] and [(copy, net, um)], with copies named by domain.
    """
    names = copy_names(storage)
    boxes = storage_collectors(cell, npns, storage)

    def least(firsts, seconds):
        return cell.microns(min(spacing(first, second) for first in firsts for second in seconds) ** 0.5)

    # copy to copy
    pairs = []
    for (first, first_nets), (second, second_nets) in itertools.combinations(zip(names, storage), 2):
        pairs.append((first, second, least([box for net in first_nets for box in boxes[net]],
                                           [box for net in second_nets for box in boxes[net]])))

    # storage net to any other domain
    nets = []
    for copy, pair in zip(names, storage):
        others = [npn.box for npn in npns if npn.domain is not None and npn.domain != copy]
        if not others:
            raise TemplateError("%s: no %s stands in a domain other than %s" % (cell.name, NPN, copy))
        nets += [(copy, net, least(boxes[net], others)) for net in pair]
    return pairs, nets


# ------------------------------------------------------------------------------
# Checks of a whole cell
# ------------------------------------------------------------------------------

def check_supply_rails(cell):
    for layer in tp.RAIL_LAYERS:
        check_rails(cell, layer, supply_rails())


def check_top_rails(cell):
    check_rails(cell, tp.TOP_LAYER, top_rails())
    check_rail_pins(cell, tp.TOP_LAYER, top_rails())


def check_vb_rail(cell):
    check_rails(cell, tp.VB_LAYER, vb_rail())


def check_signal_pins(cell):
    pins = signal_pins(cell)
    if not pins:
        raise TemplateError("%s: no labelled %s pin" % (cell.name, tp.PIN_LAYER))
    for name, box in pins.items():
        check_pin(cell, name, box)


def check_pair_order(cell):
    check_pairs(cell, signal_pins(cell))


ROW_CHECKS = (
    ("boundary",       check_boundary),
    ("rails",          check_supply_rails),
    ("top-rails",      check_top_rails),
    ("stacks",         check_stacks),
    ("topvia-edges",   check_top_via_edges),
    ("vb-rail",        check_vb_rail),
    ("pins",           check_signal_pins),
    ("pairs",          check_pair_order),
    ("edge-clearance", check_edge_clearance),
)


def cell_checks(entry, netlist, device_list):
    """Name and function of every check that applies to a cell of the table."""
    # A block placed by hand keeps to the hardening rules but not to the row.
    checks = list(ROW_CHECKS) if entry.row else []
    if entry.ring:
        checks.append(("guard-ring",
                       lambda cell: check_guard_ring(cell, emitter_pairs(cell, netlist, device_list))))
    checks.append(("collectors",
                   lambda cell: check_collector_spacing(cell, cell_devices(cell, netlist, device_list))))
    if entry.storage:
        checks.append(("copies",
                       lambda cell: check_copies(cell, copy_devices(cell, netlist, device_list, entry.storage),
                                                 entry.storage)))
    return checks


def check_cell(name, gds, netlists):
    """(check, None or the reason it failed) for every check of one cell."""
    if name not in drawn():
        return [("cell", "%s is no drawn cell (drawn cells: %s)" % (name, ", ".join(drawn())))]
    gds, netlists = Path(gds), Path(netlists)
    checks = cell_checks(CELLS[name], netlists / ("%s.spice" % name), gds / ("%s.devices.json" % name))

    # Without a readable layout every check fails with the same reason.
    try:
        cell = Drawn(gds / ("%s.gds" % name), name)
    except TemplateError as error:
        return [(check, str(error)) for check, _ in checks]

    results = []
    for check, function in checks:
        try:
            function(cell)
        except TemplateError as error:
            results.append((check, str(error)))
        else:
            results.append((check, None))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def spacing_table(name, gds, netlists):
    """Lines of the storage spacing report of one cell of the table."""
    entry = CELLS.get(name)
    if entry is None:
        raise TemplateError("%s is no cell of the table (cells: %s)" % (name, ", ".join(CELLS)))
    if not entry.storage:
        raise TemplateError("%s has no voted storage" % name)
    gds, netlists = Path(gds), Path(netlists)
    cell = Drawn(gds / ("%s.gds" % name), name)
    npns = copy_devices(cell, netlists / ("%s.spice" % name), gds / ("%s.devices.json" % name), entry.storage)
    pairs, nets = storage_spacings(cell, npns, entry.storage)

    storage = dict(zip(copy_names(entry.storage), entry.storage))
    width = max(len(" ".join(pair)) for pair in entry.storage) + 2
    lines = ["%s: least TRANS spacing of the stored copies in um" % name,
             "%-8s%-*s%-*s%s" % ("copies", width, "nets", width, "", "least")]
    for first, second, distance in pairs:
        lines.append("%-8s%-*s%-*s%.3f" % ("%s-%s" % (first.upper(), second.upper()),
                                           width, " ".join(storage[first]),
                                           width, " ".join(storage[second]), distance))
    lines.append("%-8s%-*s%-*s%s" % ("copy", width, "net", width, "", "to other domains"))
    for copy, net, distance in nets:
        lines.append("%-8s%-*s%-*s%.3f" % (copy.upper(), width, net, width, "", distance))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m twinrail.templatecheck",
                                     description="Check built cells against the row cell template.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), metavar="DIR",
                        help="GDS and device lists (default build/gds)")
    parser.add_argument("--netlists", type=Path, default=Path("build/spice"), metavar="DIR",
                        help="xschem SPICE netlists (default build/spice)")
    parser.add_argument("--spacings", action="store_true",
                        help="print the spacing of the stored copies instead of checking")
    args = parser.parse_args(argv)

    # storage spacing report
    if args.spacings:
        for name in args.cells:
            try:
                lines = spacing_table(name, args.gds, args.netlists)
            except TemplateError as error:
                print("error: %s" % error, file=sys.stderr)
                return 1
            print("\n".join(lines), flush=True)
        return 0

    runs = failures = 0
    for name in args.cells:
        for check, problem in check_cell(name, args.gds, args.netlists):
            runs += 1
            if problem is None:
                print("%s: %s ok" % (name, check), flush=True)
                continue
            failures += 1
            reason = problem[len(name) + 2:] if problem.startswith(name + ": ") else problem
            print("%s: %s FAIL %s" % (name, check, reason), flush=True)
    print("templatecheck: %d checks run, %d failed" % (runs, failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
