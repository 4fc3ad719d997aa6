# ==============================================================================
# test_template.py: row cell template on the drawn layouts
# ==============================================================================

import collections
import functools
import itertools
import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from twinrail import template as tp
from twinrail.cells import CELLS as DRAWN

from conftest import CUT_RULES, STACK_PADS, cut_counts, template_stack as stack

ROOT = Path(__file__).resolve().parents[1]

CELLS = tuple(sorted(DRAWN))
RINGED = ("cml_buf_2",)

# layers as (layer, datatype)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUTS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125}
LAYERS = {**METALS, **CUTS}
ACTIV = (1, 0)
SUBSTRATE = (40, 0)
TRANS = (26, 0)
BOUNDARY = (189, 4)
DRAWING, PIN, TEXT = 0, 2, 25

# Nothing but the rails may come this close to a side edge, so that abutted
# cells keep twice this distance between their own shapes.
EDGE_CLEARANCE = 0.15

STACK_LAYERS = tuple(STACK_PADS) + tuple(CUTS)

# A lone cell's TopMetal1 ends at its side edge and must still enclose every
# TopVia1 by TV1.d.
TOPVIA_EDGE = 0.42

# A flipped row may put a stack on any site, so beside a rail band only the
# cell's own stacks may reach closer than the wide-metal space of Metal2 to
# Metal5 (M2.b to M5.b for wires of 0.39 um and more).
BAND_MARGIN = 0.24

RAIL_NAMES = ("VEE", "VCC")

NPN = "npn13G2"
FAR = 10 ** 7


class TemplateError(Exception):
    pass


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

    def region(self, layer, datatype=DRAWING):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        return [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]

    def metal(self, name, datatypes=(DRAWING,)):
        region = db.Region()
        for datatype in datatypes:
            region += self.region(LAYERS[name], datatype)
        return region.merged()

    def outline(self):
        region = self.region(*BOUNDARY)
        boxes = list(region.each())
        if len(boxes) != 1 or not boxes[0].is_box():
            raise TemplateError("%s: prBoundary is not a single box" % self.name)
        return boxes[0].bbox()

    def where(self, box):
        return "(%.3f, %.3f; %.3f, %.3f)" % tuple(
            self.microns(value) for value in (box.left, box.bottom, box.right, box.top))


# ------------------------------------------------------------------------------
# Building
# ------------------------------------------------------------------------------

BUILD_TIMEOUT = 600


def build(cell):
    """The cell's GDS, drawn again by make when missing or out of date."""
    path = ROOT / "build" / "gds" / ("%s.gds" % cell)
    try:
        run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "build/gds/%s.gds" % cell],
                             capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TemplateError("drawing %s did not finish within %d s" % (cell, BUILD_TIMEOUT))
    if run.returncode != 0 or not path.is_file():
        raise TemplateError("drawing %s failed (exit %d): %s"
                            % (cell, run.returncode, (run.stdout + run.stderr).strip()[-400:]))
    return path


@functools.lru_cache(maxsize=None)
def drawn(cell):
    return Drawn(build(cell), cell)


# ------------------------------------------------------------------------------
# Checks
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


def check_rail_pins(cell, layer, rails):
    """Pin purpose over every rail end to end, labelled VEE or VCC in turn."""
    pins = cell.region(METALS[layer], PIN)
    texts = cell.texts(METALS[layer], TEXT)
    for name, (y, size), box in zip(RAIL_NAMES, rails, rail_boxes(cell, rails)):
        uncovered = db.Region(box) - pins
        if not uncovered.is_empty():
            raise TemplateError("%s: %s pin of the %s rail does not cover %s"
                                % (cell.name, layer, name, cell.where(uncovered.bbox())))
        labels = sorted({text.string for text in texts if box.contains(text.trans.disp)})
        if labels != [name]:
            raise TemplateError("%s: %s rail at y = %.3f um is labelled %s, not %s"
                                % (cell.name, layer, y, ", ".join(labels) or "nothing", name))


def vb_rail():
    return [(tp.VB_Y, tp.VB_WIDTH)]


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
    for layer in METALS:
        shapes = cell.metal(layer, (DRAWING, PIN))
        stray = (shapes - db.Region(rail_boxes(cell, allowed_rails(layer)))) & bands
        if not stray.is_empty():
            raise TemplateError("%s: %s within %.2f um of a side edge at %s"
                                % (cell.name, layer, EDGE_CLEARANCE, cell.where(stray.bbox())))


def signal_pins(cell):
    """Name to box of every labelled Metal2 pin."""
    layer = METALS[tp.PIN_LAYER]
    shapes = cell.region(layer, PIN)
    pins = {}
    for text in cell.texts(layer, TEXT):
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


def check_guard_ring(cell):
    ring = cell.region(*SUBSTRATE)
    holes = sum(polygon.holes() for polygon in ring.each())
    if holes != 1:
        raise TemplateError("%s: Substrate has %d holes, a closed ring has exactly one"
                            % (cell.name, holes))
    polygon = next(polygon for polygon in ring.each() if polygon.holes() == 1)
    if polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
        raise TemplateError("%s: guard ring is not rectangular" % cell.name)
    outer = polygon.bbox()
    inner = db.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
    sides = (inner.left - outer.left, inner.bottom - outer.bottom,
             outer.right - inner.right, outer.top - inner.top)
    if any(side != cell.units(tp.RING_WIDTH) for side in sides):
        raise TemplateError("%s: guard ring sides are %s um, not %.2f um"
                            % (cell.name, ", ".join("%.3f" % cell.microns(side) for side in sides),
                               tp.RING_WIDTH))
    ring = db.Region(polygon)
    activ = cell.region(*ACTIV).interacting(ring)
    mismatch = activ ^ ring
    if not mismatch.is_empty():
        raise TemplateError("%s: guard ring Activ differs from the %.2f um ring at %s"
                            % (cell.name, tp.RING_WIDTH, cell.where(mismatch.bbox())))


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
    if name in CUTS:
        return cell.region(CUTS[name])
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
        layers = {name: (region & outline).merged() for name, region in parts.items()}
        missing = [name for name in CUTS if layers[name].is_empty()]
        if missing:
            found = [name for name in STACK_LAYERS if not layers[name].is_empty()]
            raise TemplateError("%s: %s at %s in the %s rail band stand outside any via stack"
                                % (cell.name, ", ".join(found), cell.where(group.bbox()), rail))
        stacks.append(stack_shape(cell, rail, y, layers))
    return stacks


def stack_shape(cell, rail, y, layers):
    middle = cell.units(y)
    arrays = layers["TopVia1"].bbox()
    doubled = arrays.left + arrays.right
    where = "%s: %s stack at x = %.3f um" % (cell.name, rail, cell.microns(doubled / 2))

    # cut arrays
    for cut in CUTS:
        columns, rows = cut_counts(cut)
        cuts = list(layers[cut].each())
        if not all(polygon.is_box() for polygon in cuts):
            raise TemplateError("%s holds a %s cut that is not a rectangle" % (where, cut))
        boxes = [polygon.bbox() for polygon in cuts]
        found = (len(boxes), len({box.left for box in boxes}), len({box.bottom for box in boxes}))
        if found != (columns * rows, columns, rows):
            raise TemplateError("%s holds %d %s cuts in %d columns and %d rows, not %d by %d"
                                % (where, found[0], cut, found[1], found[2], columns, rows))

    # centre
    for name in STACK_LAYERS:
        box = layers[name].bbox()
        if box.bottom + box.top != 2 * middle:
            raise TemplateError("%s: %s is not centred on the rail at y = %.3f um"
                                % (where, name, y))
        if box.left + box.right != doubled:
            raise TemplateError("%s: %s is not centred on the stack's TopVia1 array"
                                % (where, name))
        flipped = layers[name].transformed(db.Trans(0, True, db.Vector(0, 2 * middle)))
        if not (flipped ^ layers[name]).is_empty():
            raise TemplateError("%s: %s is not symmetric about the rail's centre line"
                                % (where, name))
    site = cell.units(tp.SITE_WIDTH)
    if (doubled - site) % (2 * site) != 0:
        raise TemplateError("%s is not on a site centre (%.2f + k * %.2f um)"
                            % (where, tp.SITE_WIDTH / 2, tp.SITE_WIDTH))

    # pads as wide as their cut arrays
    for pad, cuts in STACK_PADS.items():
        shapes = list(layers[pad].each())
        if len(shapes) != 1 or not shapes[0].is_box():
            raise TemplateError("%s: %s pad is not a single rectangle" % (where, pad))
        box = shapes[0].bbox()
        reach = [(layers[cut].bbox().left - cell.units(CUT_RULES[cut][2]),
                  layers[cut].bbox().right + cell.units(CUT_RULES[cut][2])) for cut in cuts]
        left, right = min(edge[0] for edge in reach), max(edge[1] for edge in reach)
        if (box.left, box.right) != (left, right):
            raise TemplateError("%s: %s pad spans x = %.3f to %.3f um, its cut arrays with "
                                "their enclosure x = %.3f to %.3f um"
                                % (where, pad, cell.microns(box.left), cell.microns(box.right),
                                   cell.microns(left), cell.microns(right)))

    centre = db.Vector(-doubled // 2, -middle)
    return Stack(rail, doubled // 2, {name: region.moved(centre) for name, region in layers.items()})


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
    close = cell.region(CUTS["TopVia1"]) & bands
    if not close.is_empty():
        raise TemplateError("%s: TopVia1 within %.2f um of a side edge at %s"
                            % (cell.name, TOPVIA_EDGE, cell.where(close.bbox())))


# ------------------------------------------------------------------------------
# Devices: collector nets from the netlist, places from the generator
# ------------------------------------------------------------------------------

def collectors(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError("netlist %s not found; build it with `make schematics`" % path)
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    nets = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("X") and fields[5] == NPN:
            nets[fields[0][1:]] = fields[1]
    if not nets:
        raise TemplateError("netlist %s holds no %s" % (path, NPN))
    return nets


def placements(path):
    """Device name to emitter centre of every npn13G2 that the generator placed."""
    path = Path(path)
    if not path.is_file():
        raise TemplateError("device list %s not found; build it with `make gds`" % path)
    try:
        placed = json.loads(path.read_text())["devices"]
        return {device["name"]: (float(device["x"]), float(device["y"]))
                for device in placed if device["kind"] == NPN}
    except (ValueError, KeyError, TypeError) as error:
        raise TemplateError("device list %s cannot be read: %s" % (path, error))


def devices(cell, nets, places):
    boxes = [polygon.bbox() for polygon in cell.region(*TRANS).each()]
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


def cell_devices(name):
    cell = drawn(name)
    places = placements(ROOT / "build" / "gds" / ("%s.devices.json" % name))
    return devices(cell, collectors(ROOT / "build" / "spice" / ("%s.spice" % name)), places)


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_boundary(name):
    check_boundary(drawn(name))


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("layer", tp.RAIL_LAYERS)
def test_supply_rails(name, layer):
    check_rails(drawn(name), layer, supply_rails())


@pytest.mark.parametrize("name", CELLS)
def test_top_rails(name):
    cell = drawn(name)
    check_rails(cell, tp.TOP_LAYER, top_rails())
    check_rail_pins(cell, tp.TOP_LAYER, top_rails())


@pytest.mark.parametrize("name", CELLS)
def test_rail_stacks(name):
    cell = drawn(name)
    check_stacks(cell)
    check_top_via_edges(cell)


@pytest.mark.parametrize("name", CELLS)
def test_vb_rail(name):
    check_rails(drawn(name), tp.VB_LAYER, vb_rail())


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins(name):
    cell = drawn(name)
    pins = signal_pins(cell)
    assert pins, "%s has no labelled %s pin" % (name, tp.PIN_LAYER)
    for pin, box in pins.items():
        check_pin(cell, pin, box)


@pytest.mark.parametrize("name", CELLS)
def test_pair_order(name):
    cell = drawn(name)
    check_pairs(cell, signal_pins(cell))


@pytest.mark.parametrize("name", CELLS)
def test_edge_clearance(name):
    check_edge_clearance(drawn(name))


@pytest.mark.parametrize("name", RINGED)
def test_guard_ring(name):
    check_guard_ring(drawn(name))


@pytest.mark.parametrize("name", CELLS)
def test_collector_spacing(name):
    check_collector_spacing(drawn(name), cell_devices(name))


# ------------------------------------------------------------------------------
# Made-up layouts just past each limit
# ------------------------------------------------------------------------------

SITES = 10
STACK_SITES = (2, 7)


def on_sites(sites, rails=(tp.VEE_Y, tp.VCC_Y)):
    """Stack centres on the given sites of each rail."""
    return [(tp.site_centre(site), y) for y in rails for site in sites]


def flat(parts):
    return [(name, box) for name, boxes in parts.items() for box in boxes]


def made_up(folder, sites=SITES, rail_width=tp.RAIL_WIDTH, top_width=tp.TOP_WIDTH,
            top_labels=RAIL_NAMES, vb_width=tp.VB_WIDTH, stacks=None, pins=(), shapes=(),
            substrate=(), activ=()):
    """A cell with the template's outline, rails and stacks; extra shapes as (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("made_up")

    def put(layer, datatype, box):
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))

    def label(layer, name, x, y):
        top.shapes(layout.layer(layer, TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    # outline and rails
    width = sites * tp.SITE_WIDTH
    put(*BOUNDARY, (0, 0, width, tp.ROW_HEIGHT))
    for name in tp.RAIL_LAYERS:
        for y in (tp.VEE_Y, tp.VCC_Y):
            put(METALS[name], DRAWING, (0, y - rail_width / 2, width, y + rail_width / 2))
    layer = METALS[tp.TOP_LAYER]
    for name, y in zip(top_labels, (tp.VEE_Y, tp.VCC_Y)):
        box = (0, y - top_width / 2, width, y + top_width / 2)
        put(layer, DRAWING, box)
        put(layer, PIN, box)
        if name:
            label(layer, name, width / 2, y)
    put(METALS[tp.VB_LAYER], DRAWING, (0, tp.VB_Y - vb_width / 2, width, tp.VB_Y + vb_width / 2))

    # rail stacks
    if stacks is None:
        stacks = on_sites(STACK_SITES)
    for x, y in stacks:
        for name, box in flat(stack(x, y)):
            put(LAYERS[name], DRAWING, box)

    # pins and extra shapes
    layer = METALS[tp.PIN_LAYER]
    for name, x, y1, y2 in pins:
        put(layer, PIN, (x - tp.PIN_WIDTH / 2, y1, x + tp.PIN_WIDTH / 2, y2))
        label(layer, name, x, (y1 + y2) / 2)
    for name, box in shapes:
        put(LAYERS[name], DRAWING, box)
    for box in substrate:
        put(*SUBSTRATE, box)
    for box in activ:
        put(*ACTIV, box)

    path = Path(folder) / "made_up.gds"
    layout.write(str(path))
    return Drawn(path, "made_up")


def redraw(cell, layer, datatype, boxes):
    """Replace the shapes of one layer of a made-up cell."""
    index = cell.layout.layer(layer, datatype)
    cell.layout.clear_layer(index)
    for box in boxes:
        cell.top.shapes(index).insert(db.DBox(*box))


def ring(x1, y1, x2, y2, width, gap=0.0):
    """Four boxes of a rectangular ring, the top side split by `gap`."""
    middle = (x1 + x2) / 2
    return [(x1, y1, x2, y1 + width),
            (x1, y2 - width, middle - gap / 2, y2), (middle + gap / 2, y2 - width, x2, y2),
            (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]


def test_made_up_cell_passes(tmp_path):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(2), 6.0, 9.0), ("A_N", tp.pin_x(5), 6.0, 9.0)])
    check_boundary(cell)
    for layer in tp.RAIL_LAYERS:
        check_rails(cell, layer, supply_rails())
    check_rails(cell, tp.VB_LAYER, vb_rail())
    check_rails(cell, tp.TOP_LAYER, top_rails())
    check_rail_pins(cell, tp.TOP_LAYER, top_rails())
    check_stacks(cell)
    check_top_via_edges(cell)
    check_edge_clearance(cell)
    pins = signal_pins(cell)
    for name, box in pins.items():
        check_pin(cell, name, box)
    check_pairs(cell, pins)


@pytest.mark.parametrize("change", [-0.005, 0.005])
def test_rail_width_off(tmp_path, change):
    cell = made_up(tmp_path, rail_width=tp.RAIL_WIDTH + change)
    with pytest.raises(TemplateError, match="Metal1"):
        check_rails(cell, "Metal1", supply_rails())


def test_vb_rail_too_narrow(tmp_path):
    cell = made_up(tmp_path, vb_width=tp.VB_WIDTH - 0.005)
    with pytest.raises(TemplateError, match=tp.VB_LAYER):
        check_rails(cell, tp.VB_LAYER, vb_rail())


def test_rail_short_of_an_edge(tmp_path):
    cell = made_up(tmp_path)
    check_rails(cell, "Metal3", supply_rails())
    width = SITES * tp.SITE_WIDTH
    redraw(cell, METALS["Metal3"], DRAWING, [(0.005, y - 1.0, width, y + 1.0) for y in (tp.VEE_Y, tp.VCC_Y)])
    with pytest.raises(TemplateError, match="not drawn over"):
        check_rails(cell, "Metal3", supply_rails())


@pytest.mark.parametrize("shift", [-0.005, 0.005])
def test_pin_off_grid(tmp_path, shift):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(3) + shift, 6.0, 9.0)])
    with pytest.raises(TemplateError, match="grid"):
        check_pin(cell, "A", signal_pins(cell)["A"])


@pytest.mark.parametrize("y1, y2", [(tp.PIN_Y_LOW - 0.005, 9.0), (9.0, tp.PIN_Y_HIGH + 0.005)])
def test_pin_out_of_band(tmp_path, y1, y2):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(3), y1, y2)])
    with pytest.raises(TemplateError, match="pin band"):
        check_pin(cell, "A", signal_pins(cell)["A"])


def test_pin_band_edges_pass(tmp_path):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(3), tp.PIN_Y_LOW, tp.PIN_Y_HIGH)])
    check_pin(cell, "A", signal_pins(cell)["A"])


@pytest.mark.parametrize("track", range(tp.SITE_TRACKS, 2 * tp.SITE_TRACKS))
def test_pin_on_every_track(tmp_path, track):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(track), 6.0, 9.0)])
    check_pin(cell, "A", signal_pins(cell)["A"])


@pytest.mark.parametrize("track, fails", [(SITES * tp.SITE_TRACKS - 1, False), (SITES * tp.SITE_TRACKS, True)])
def test_pin_past_last_track(tmp_path, track, fails):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(track), 6.0, 9.0)])
    if fails:
        with pytest.raises(TemplateError, match="tracks"):
            check_pin(cell, "A", signal_pins(cell)["A"])
    else:
        check_pin(cell, "A", signal_pins(cell)["A"])


def test_label_off_its_pin(tmp_path):
    cell = made_up(tmp_path, pins=[("A", tp.pin_x(3), 6.0, 9.0)])
    text = db.DText("B", db.DTrans(db.DVector(tp.pin_x(6), 7.0)))
    cell.top.shapes(cell.layout.find_layer(METALS[tp.PIN_LAYER], TEXT)).insert(text)
    with pytest.raises(TemplateError, match="label B"):
        signal_pins(cell)


@pytest.mark.parametrize("true_track, complement_track, fails", [(2, 5, False), (5, 2, True)])
def test_pair_order_both_ways(tmp_path, true_track, complement_track, fails):
    cell = made_up(tmp_path, pins=[("Y", tp.pin_x(true_track), 6.0, 9.0),
                                   ("Y_N", tp.pin_x(complement_track), 6.0, 9.0)])
    if fails:
        with pytest.raises(TemplateError, match="Y at x = .* is not left of Y_N"):
            check_pairs(cell, signal_pins(cell))
    else:
        check_pairs(cell, signal_pins(cell))


@pytest.mark.parametrize("x1, fails", [(EDGE_CLEARANCE, False), (EDGE_CLEARANCE - 0.005, True)])
@pytest.mark.parametrize("layer", ["Metal2", tp.TOP_LAYER])
def test_edge_clearance_limit(tmp_path, x1, fails, layer):
    cell = made_up(tmp_path, shapes=[(layer, (x1, 8.0, x1 + 0.3, 9.0))])
    if fails:
        with pytest.raises(TemplateError, match="%s within" % layer):
            check_edge_clearance(cell)
    else:
        check_edge_clearance(cell)


def test_edge_clearance_right_side(tmp_path):
    right = SITES * tp.SITE_WIDTH - EDGE_CLEARANCE + 0.005
    cell = made_up(tmp_path, shapes=[("Metal4", (right - 0.3, 8.0, right, 9.0))])
    with pytest.raises(TemplateError, match="Metal4 within"):
        check_edge_clearance(cell)


def test_boundary_off_site(tmp_path):
    cell = made_up(tmp_path)
    index = cell.layout.find_layer(*BOUNDARY)
    cell.layout.clear_layer(index)
    cell.top.shapes(index).insert(db.DBox(0, 0, SITES * tp.SITE_WIDTH + 0.005, tp.ROW_HEIGHT))
    with pytest.raises(TemplateError, match="multiple of"):
        check_boundary(cell)


def test_boundary_one_track_over(tmp_path):
    cell = made_up(tmp_path)
    redraw(cell, BOUNDARY[0], BOUNDARY[1], [(0, 0, SITES * tp.SITE_WIDTH + tp.TRACK_PITCH, tp.ROW_HEIGHT)])
    with pytest.raises(TemplateError, match="multiple of the 1.920 um site"):
        check_boundary(cell)


def test_boundary_short(tmp_path):
    cell = made_up(tmp_path)
    index = cell.layout.find_layer(*BOUNDARY)
    cell.layout.clear_layer(index)
    cell.top.shapes(index).insert(db.DBox(0, 0, SITES * tp.SITE_WIDTH, tp.ROW_HEIGHT - 0.005))
    with pytest.raises(TemplateError, match="high"):
        check_boundary(cell)


@pytest.mark.parametrize("width, fails", [(tp.RING_WIDTH, False), (tp.RING_WIDTH - 0.005, True),
                                          (tp.RING_WIDTH + 0.005, True)])
def test_ring_width_limit(tmp_path, width, fails):
    sides = ring(0.5, 5.0, 4.0, 12.0, width)
    cell = made_up(tmp_path, substrate=sides, activ=sides)
    if fails:
        with pytest.raises(TemplateError, match="sides"):
            check_guard_ring(cell)
    else:
        check_guard_ring(cell)


def test_ring_open(tmp_path):
    sides = ring(0.5, 5.0, 4.0, 12.0, tp.RING_WIDTH, gap=0.005)
    cell = made_up(tmp_path, substrate=sides, activ=sides)
    with pytest.raises(TemplateError, match="0 holes"):
        check_guard_ring(cell)


def test_ring_activ_too_narrow(tmp_path):
    cell = made_up(tmp_path, substrate=ring(0.5, 5.0, 4.0, 12.0, tp.RING_WIDTH),
                   activ=ring(0.5, 5.0, 4.0, 12.0, tp.RING_WIDTH - 0.005))
    with pytest.raises(TemplateError, match="Activ"):
        check_guard_ring(cell)


@pytest.mark.parametrize("gap, fails", [(tp.COLLECTOR_SPACING, False),
                                        (tp.COLLECTOR_SPACING - 0.005, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_collector_spacing_limit(tmp_path, gap, fails, order):
    cell = made_up(tmp_path)
    left = db.Box(0, 0, 4900, 5310)
    right = left.moved(4900 + cell.units(gap), 0)
    npns = [("QS1", "Y_N", left), ("QS2", "Y", right)][::order]
    if fails:
        with pytest.raises(TemplateError, match="apart"):
            check_collector_spacing(cell, npns)
    else:
        check_collector_spacing(cell, npns)


def test_collector_spacing_diagonal(tmp_path):
    cell = made_up(tmp_path)
    first = db.Box(0, 0, 4900, 5310)
    second = first.moved(4900 + 1415, 5310 + 1415)
    check_collector_spacing(cell, [("QA", "a", first), ("QB", "b", second)])
    second = first.moved(4900 + 1410, 5310 + 1410)
    with pytest.raises(TemplateError, match="apart"):
        check_collector_spacing(cell, [("QA", "a", first), ("QB", "b", second)])


def test_shared_collector_may_be_close(tmp_path):
    cell = made_up(tmp_path)
    first = db.Box(0, 0, 4900, 5310)
    check_collector_spacing(cell, [("QFA", "VCC", first), ("QFAN", "VCC", first.moved(5000, 0))])


# ------------------------------------------------------------------------------
# TopMetal1 rails
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [-0.005, 0.005])
def test_top_rail_width_off(tmp_path, change):
    cell = made_up(tmp_path, top_width=tp.TOP_WIDTH + change)
    with pytest.raises(TemplateError, match=tp.TOP_LAYER):
        check_rails(cell, tp.TOP_LAYER, top_rails())


@pytest.mark.parametrize("shift", [-0.005, 0.005])
def test_top_rail_off_centre(tmp_path, shift):
    cell = made_up(tmp_path)
    width, half = SITES * tp.SITE_WIDTH, tp.TOP_WIDTH / 2
    redraw(cell, METALS[tp.TOP_LAYER], DRAWING,
           [(0, y - half + shift, width, y + half + shift) for y in (tp.VEE_Y, tp.VCC_Y)])
    with pytest.raises(TemplateError, match=tp.TOP_LAYER):
        check_rails(cell, tp.TOP_LAYER, top_rails())


@pytest.mark.parametrize("x1, x2", [(0.005, SITES * tp.SITE_WIDTH), (0, SITES * tp.SITE_WIDTH - 0.005)])
def test_top_rail_short_of_an_edge(tmp_path, x1, x2):
    cell = made_up(tmp_path)
    half = tp.TOP_WIDTH / 2
    redraw(cell, METALS[tp.TOP_LAYER], DRAWING, [(x1, y - half, x2, y + half) for y in (tp.VEE_Y, tp.VCC_Y)])
    with pytest.raises(TemplateError, match="not drawn over"):
        check_rails(cell, tp.TOP_LAYER, top_rails())


def test_top_rail_missing(tmp_path):
    cell = made_up(tmp_path)
    redraw(cell, METALS[tp.TOP_LAYER], DRAWING, [])
    with pytest.raises(TemplateError, match="TopMetal1 rail at y = 0.000 um .* is not drawn over"):
        check_rails(cell, tp.TOP_LAYER, top_rails())


@pytest.mark.parametrize("labels, shown", [(("VCC", "VEE"), "VCC"), (("VEE", "VEE"), "VEE"),
                                           (("VEE", None), "nothing")])
def test_top_rail_labels(tmp_path, labels, shown):
    cell = made_up(tmp_path, top_labels=labels)
    with pytest.raises(TemplateError, match="labelled %s, not" % shown):
        check_rail_pins(cell, tp.TOP_LAYER, top_rails())


def test_top_rail_pin_short(tmp_path):
    cell = made_up(tmp_path)
    width, half = SITES * tp.SITE_WIDTH, tp.TOP_WIDTH / 2
    redraw(cell, METALS[tp.TOP_LAYER], PIN, [(0, y - half, width - 0.005, y + half) for y in (tp.VEE_Y, tp.VCC_Y)])
    with pytest.raises(TemplateError, match="pin of the VEE rail does not cover"):
        check_rail_pins(cell, tp.TOP_LAYER, top_rails())


# ------------------------------------------------------------------------------
# Rail stacks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [-0.005, 0.005])
def test_stack_off_site(tmp_path, shift):
    centres = on_sites(STACK_SITES)
    x, y = centres[0]
    cell = made_up(tmp_path, stacks=[(x + shift, y)] + centres[1:])
    with pytest.raises(TemplateError, match="VEE stack at x = .* is not on a site centre"):
        check_stacks(cell)


@pytest.mark.parametrize("shift", [-0.005, 0.005])
def test_stack_off_rail(tmp_path, shift):
    centres = on_sites(STACK_SITES)
    x, y = centres[-1]
    cell = made_up(tmp_path, stacks=centres[:-1] + [(x, y + shift)])
    with pytest.raises(TemplateError, match="VCC stack .* not centred on the rail"):
        check_stacks(cell)


def test_stack_not_symmetric(tmp_path):
    centres = on_sites(STACK_SITES)
    parts = stack(*centres[0])
    middle = [index for index, box in enumerate(parts["Via1"]) if abs((box[1] + box[3]) / 2) < 1e-9]
    for index in middle:
        x1, y1, x2, y2 = parts["Via1"][index]
        parts["Via1"][index] = (x1, y1 + 0.005, x2, y2 + 0.005)
    cell = made_up(tmp_path, stacks=centres[1:], shapes=flat(parts))
    with pytest.raises(TemplateError, match="Via1 is not symmetric"):
        check_stacks(cell)


@pytest.mark.parametrize("sites, fails", [((2, 7, 12, 13), False), ((2, 7, 13), True), ((2, 8, 13), True)])
def test_stack_pitch_limit(tmp_path, sites, fails):
    cell = made_up(tmp_path, sites=16, stacks=on_sites(sites))
    if fails:
        with pytest.raises(TemplateError, match="11.520 um apart"):
            check_stacks(cell)
    else:
        check_stacks(cell)


@pytest.mark.parametrize("sites, side", [(STACK_SITES, None), ((3, 7), "left"), ((2, 6), "right")])
def test_stack_edge_limit(tmp_path, sites, side):
    cell = made_up(tmp_path, stacks=on_sites(sites))
    if side:
        with pytest.raises(TemplateError, match="6.720 um from the %s edge" % side):
            check_stacks(cell)
    else:
        check_stacks(cell)


def test_stack_outside_cell(tmp_path):
    outside = (SITES * tp.SITE_WIDTH + tp.SITE_WIDTH / 2, tp.VEE_Y)
    cell = made_up(tmp_path, stacks=on_sites(STACK_SITES) + [outside])
    with pytest.raises(TemplateError, match="outside the cell"):
        check_stacks(cell)


@pytest.mark.parametrize("rails, rail", [((), "VEE"), ((tp.VEE_Y,), "VCC")])
def test_no_stacks(tmp_path, rails, rail):
    cell = made_up(tmp_path, stacks=on_sites(STACK_SITES, rails))
    with pytest.raises(TemplateError, match="no via stack under the %s rail" % rail):
        check_stacks(cell)


@pytest.mark.parametrize("cut", list(CUTS))
def test_stack_cut_missing(tmp_path, cut):
    centres = on_sites(STACK_SITES)
    parts = stack(*centres[1])
    parts[cut].pop()
    columns, rows = cut_counts(cut)
    cell = made_up(tmp_path, stacks=centres[:1] + centres[2:], shapes=flat(parts))
    with pytest.raises(TemplateError, match="holds %d %s cuts" % (columns * rows - 1, cut)):
        check_stacks(cell)


def test_stack_cut_not_rectangle(tmp_path):
    centres = on_sites(STACK_SITES)
    parts = stack(*centres[0])
    x1, y1, x2, y2 = parts["Via2"][0]
    parts["Via2"].append((x1, y1 - 0.05, x1 + 0.1, y1))
    cell = made_up(tmp_path, stacks=centres[1:], shapes=flat(parts))
    with pytest.raises(TemplateError, match="Via2 cut that is not a rectangle"):
        check_stacks(cell)


@pytest.mark.parametrize("pad", list(STACK_PADS))
@pytest.mark.parametrize("left, right, message", [(-0.005, 0.005, "pad spans"), (0.005, -0.005, "pad spans"),
                                                  (-0.005, 0, "not centred"), (0, 0.005, "not centred")])
def test_stack_pad_width(tmp_path, pad, left, right, message):
    centres = on_sites(STACK_SITES)
    parts = stack(*centres[0])
    x1, y1, x2, y2 = parts[pad][0]
    parts[pad] = [(x1 + left, y1, x2 + right, y2)]
    cell = made_up(tmp_path, stacks=centres[1:], shapes=flat(parts))
    with pytest.raises(TemplateError, match="%s.* %s" % (pad, message)):
        check_stacks(cell)


@pytest.mark.parametrize("odd", [0, -1])
def test_stacks_differ(tmp_path, odd):
    centres = on_sites(STACK_SITES)
    parts = stack(*centres[odd])
    x1, y1, x2, y2 = parts["Metal4"][0]
    parts["Metal4"] = [(x1, y1 + 0.05, x2, y2 - 0.05)]
    cell = made_up(tmp_path, stacks=[centre for centre in centres if centre != centres[odd]],
                   shapes=flat(parts))
    with pytest.raises(TemplateError, match="differs on Metal4"):
        check_stacks(cell)


@pytest.mark.parametrize("layer", STACK_LAYERS)
@pytest.mark.parametrize("box", [(9.0, 0.995, 9.42, 1.5), (9.0, 28.8, 9.42, 29.245)])
def test_stray_in_rail_band(tmp_path, layer, box):
    cell = made_up(tmp_path, shapes=[(layer, box)])
    with pytest.raises(TemplateError, match="%s at .* stand outside any via stack" % layer):
        check_stacks(cell)


@pytest.mark.parametrize("layer", STACK_LAYERS)
@pytest.mark.parametrize("box, fails", [((9.0, 1.0, 9.42, 1.5), True), ((9.0, 1.235, 9.42, 1.5), True),
                                        ((9.0, 1.24, 9.42, 1.5), False),
                                        ((9.0, 28.8, 9.42, 29.24), True), ((9.0, 28.8, 9.42, 29.005), True),
                                        ((9.0, 28.8, 9.42, 29.0), False)])
def test_shape_beside_a_rail_band(tmp_path, layer, box, fails):
    cell = made_up(tmp_path, shapes=[(layer, box)])
    if fails:
        with pytest.raises(TemplateError, match="%s at .* beside no stack" % layer):
            check_stacks(cell)
    else:
        check_stacks(cell)


@pytest.mark.parametrize("x1, fails", [(4.07, False), (4.065, True)])
def test_shape_beside_its_own_stack(tmp_path, x1, fails):
    # the stack on site 2 has its Metal5 pad from 4.07 um to 5.53 um
    cell = made_up(tmp_path, shapes=[("Metal2", (x1, 1.0, 4.6, 1.5))])
    if fails:
        with pytest.raises(TemplateError, match="beside no stack"):
            check_stacks(cell)
    else:
        check_stacks(cell)


def test_stray_beside_a_stack(tmp_path):
    x, y = on_sites(STACK_SITES)[0]
    cell = made_up(tmp_path, shapes=[("Via1", (x - 0.72, y - 0.1, x - 0.56, y + 0.09))])
    with pytest.raises(TemplateError, match="holds 16 Via1 cuts"):
        check_stacks(cell)


def test_old_rail_ladder(tmp_path):
    width = SITES * tp.SITE_WIDTH
    cell = made_up(tmp_path, shapes=[("Metal2", (0.3, -1.0, width - 0.3, 1.0))])
    with pytest.raises(TemplateError, match="VEE stack"):
        check_stacks(cell)


@pytest.mark.parametrize("sites", [(0, 7), (2, SITES - 1)])
def test_stack_on_outer_site(tmp_path, sites):
    cell = made_up(tmp_path, stacks=on_sites(sites))
    with pytest.raises(TemplateError, match="TopVia1 within"):
        check_top_via_edges(cell)


@pytest.mark.parametrize("x1, fails", [(TOPVIA_EDGE, False), (TOPVIA_EDGE - 0.005, True)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_top_via_edge_limit(tmp_path, x1, fails, side):
    size = CUT_RULES["TopVia1"][0]
    if side == "right":
        x1 = SITES * tp.SITE_WIDTH - x1 - size
    cell = made_up(tmp_path, shapes=[("TopVia1", (x1, -0.21, x1 + size, 0.21))])
    if fails:
        with pytest.raises(TemplateError, match="TopVia1 within"):
            check_top_via_edges(cell)
    else:
        check_top_via_edges(cell)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        Drawn(tmp_path / "cml_buf_2.gds", "cml_buf_2")


def test_garbled_gds(tmp_path):
    path = tmp_path / "cml_buf_2.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file")
    with pytest.raises(TemplateError, match="cannot read"):
        Drawn(path, "cml_buf_2")


def test_truncated_gds(tmp_path):
    path = tmp_path / "cml_buf_2.gds"
    path.write_bytes(build("cml_buf_2").read_bytes()[:4000])
    with pytest.raises(TemplateError, match="cannot read"):
        Drawn(path, "cml_buf_2")


def test_wrong_cell(tmp_path):
    made_up(tmp_path)
    with pytest.raises(TemplateError, match="holds no cell nocell"):
        Drawn(tmp_path / "made_up.gds", "nocell")


def test_unknown_generator():
    with pytest.raises(TemplateError, match="drawing nocell failed"):
        build("nocell")


def test_missing_netlist(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        collectors(tmp_path / "cml_buf_2.spice")


def test_garbled_netlist(tmp_path):
    path = tmp_path / "cml_buf_2.spice"
    path.write_text(".subckt cml_buf_2 A\n garbage\n.ends\n")
    with pytest.raises(TemplateError, match="holds no"):
        collectors(path)


def test_missing_placement(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        placements(tmp_path / "cml_buf_2.devices.json")


def test_garbled_placement(tmp_path):
    path = tmp_path / "cml_buf_2.devices.json"
    path.write_text('{"cell": "cml_buf_2", "devices": [{"name": "QX", "kind": "npn13G2"}]}')
    with pytest.raises(TemplateError, match="cannot be read"):
        placements(path)


def test_placement_outside_trans(tmp_path):
    cell = made_up(tmp_path)
    with pytest.raises(TemplateError, match="QX lies in 0 TRANS"):
        devices(cell, {"QX": "a"}, {"QX": (1.0, 1.0)})


def test_two_npn_in_one_trans(tmp_path):
    path = tmp_path / "made_up.gds"
    made_up(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("made_up")
    top.shapes(layout.layer(*TRANS)).insert(db.DBox(1.0, 3.0, 4.0, 6.0))
    top.shapes(layout.layer(*TRANS)).insert(db.DBox(1.0, 20.0, 4.0, 23.0))
    layout.write(str(path))
    cell = Drawn(path, "made_up")
    with pytest.raises(TemplateError, match="not one each"):
        devices(cell, {"QA": "a", "QB": "b"}, {"QA": (2.0, 4.0), "QB": (3.0, 5.0)})
