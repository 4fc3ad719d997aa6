# ==============================================================================
# layout.py: drawing helpers for the row cell generators
# ==============================================================================
# Runs inside `klayout -zz`, where pya and the kit's SG13_dev PCell library are
# loaded. Coordinates are in um.

import json
import os
import sys

import pya

from twinrail import pcells
from twinrail import template as tp


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Substrate": (40, 0),
    "TEXT":      (63, 0),
    "prBoundary": (189, 4),
}

PIN_PURPOSE = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
        ("Metal5", "TopMetal1"): "TopVia1"}

# cut size, cut space, metal enclosure, array size above which the wider
# array space holds (rows and columns), array space
CUT_RULES = {
    "Cont": (0.16, 0.18, 0.07, 4, 0.20),
    "Via1": (0.19, 0.22, 0.05, 3, 0.29),
    "Via2": (0.19, 0.22, 0.05, 3, 0.29),
    "Via3": (0.19, 0.22, 0.05, 3, 0.29),
    "Via4": (0.19, 0.22, 0.05, 3, 0.29),
    "TopVia1": (0.42, 0.42, 0.10, 99, 0.42),
}

# TopMetal1 enclosure of TopVia1 (TV1.d)
TOPVIA_ENCLOSURE_ABOVE = 0.42


def fail(message):
    sys.stderr.write("error: %s\n" % message)
    sys.exit(1)


def snap(value):
    return round(round(value / tp.GRID) * tp.GRID, 3)


class Box:
    """Axis-parallel rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = snap(min(x1, x2)), snap(min(y1, y2))
        self.x2, self.y2 = snap(max(x1, x2)), snap(max(y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def __repr__(self):
        return "Box(%g, %g, %g, %g)" % (self.x1, self.y1, self.x2, self.y2)


class Device:
    """A placed PCell and its terminal boxes in cell coordinates."""

    def __init__(self, name, instance, pins, extent):
        self.name = name
        self.instance = instance
        self.pins = pins
        self.extent = extent

    def __getitem__(self, pin):
        return self.pins[pin]


# ------------------------------------------------------------------------------
# Cell builder
# ------------------------------------------------------------------------------

class CellBuilder:

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = snap(sites * tp.SITE_WIDTH)
        self.height = tp.ROW_HEIGHT
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            fail("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH "
                 "to the kit's klayout folder")
        self.layer_index = {}
        self.pins = []
        self.placed = []

    # -- layers ---------------------------------------------------------------

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose is not None:
            datatype = purpose
        key = (number, datatype)
        if key not in self.layer_index:
            self.layer_index[key] = self.layout.layer(number, datatype)
        return self.layer_index[key]

    @staticmethod
    def dbu(value):
        return int(round(value * 1000))

    # -- shapes ---------------------------------------------------------------

    def rect(self, layer, box, purpose=None):
        self.top.shapes(self.layer(layer, purpose)).insert(
            pya.Box(self.dbu(box.x1), self.dbu(box.y1), self.dbu(box.x2), self.dbu(box.y2)))
        return box

    def polygon(self, layer, points):
        pts = [pya.Point(self.dbu(x), self.dbu(y)) for x, y in points]
        self.top.shapes(self.layer(layer)).insert(pya.Polygon(pts))

    def text(self, layer, label, x, y, purpose=None):
        self.top.shapes(self.layer(layer, purpose)).insert(
            pya.Text(label, pya.Trans(pya.Point(self.dbu(x), self.dbu(y)))))

    def cut_array(self, cut, box):
        """Fill `box` (the cut region, enclosure already taken off) with cuts."""
        size, space, _, most, array_space = CUT_RULES[cut]
        if box.width < size - 1e-6 or box.height < size - 1e-6:
            fail("%s: no room for a %s cut in %r" % (self.name, cut, box))

        def count(pitch):
            return (int((box.width - size) / pitch + 1e-6) + 1,
                    int((box.height - size) / pitch + 1e-6) + 1)

        pitch = size + space
        nx, ny = count(pitch)
        if nx > most and ny > most:
            pitch = size + array_space
            nx, ny = count(pitch)
        x0 = snap(box.cx - ((nx - 1) * pitch + size) / 2)
        y0 = snap(box.cy - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.rect(cut, Box(x, y, x + size, y + size))
        return nx * ny

    def via_stack(self, box, bottom, top):
        """Metal on every layer from `bottom` to `top` over `box`, joined by cut arrays."""
        first, last = METALS.index(bottom), METALS.index(top)
        cuts = []
        for index in range(first, last + 1):
            self.rect(METALS[index], box)
        for index in range(first, last):
            cut = CUTS[(METALS[index], METALS[index + 1])]
            enclosure = CUT_RULES[cut][2]
            cuts.append(self.cut_array(cut, box.grown(-enclosure)))
        return min(cuts) if cuts else 0

    # -- devices --------------------------------------------------------------

    def pcell(self, kind, params, x, y, name):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail("PCell %s with %r could not be made" % (kind, params))
        instance = self.top.insert(pya.CellInstArray(
            cell.cell_index(), pya.Trans(pya.Point(self.dbu(x), self.dbu(y)))))
        return cell, instance

    def npn(self, name, x, y, nx=1):
        """npn13G2 with its first emitter centred at (x, y)."""
        _, instance = self.pcell("npn13G2", {"Nx": nx}, x, y, name)
        self.placed.append({"name": name, "kind": "npn13G2", "x": x, "y": y, "nx": nx})
        span = (nx - 1) * pcells.NPN_PITCH
        pins = {pin: Box(*box) for pin, (_, box) in pcells.npn_terminals(x, y, nx).items()}
        extent = {
            layer: Box(x + box[0], y + box[1], x + box[2] + span, y + box[3])
            for layer, box in (("activ", pcells.NPN_ACTIV), ("trans", pcells.NPN_TRANS), ("psd", pcells.NPN_PSD))
        }
        return Device(name, instance, pins, extent)

    def rppd(self, name, x, y, w, l):
        """Vertical rppd with the lower left corner of its body at (x, y).

        Terminal M1 heads lie 0.13 um to 0.43 um beyond each end of the body.
        """
        _, instance = self.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l}, x, y, name)
        self.placed.append({"name": name, "kind": "rppd", "x": x, "y": y, "w": w, "l": l})
        pins = {pin: Box(*box) for pin, (_, box) in pcells.rppd_terminals(x, y, w, l).items()}
        extent = {"body": Box(x - 0.2, y - 0.61, x + w + 0.2, y + l + 0.61)}
        return Device(name, instance, pins, extent)

    # -- template -------------------------------------------------------------

    def rails(self, vcc_stacks=None, vee_stacks=None):
        """Supply rails on Metal1, Metal3 and TopMetal1, with a via stack on
        each listed site of each rail (evenly spread sites when none are given)."""
        half = tp.RAIL_WIDTH / 2
        top_half = tp.TOP_WIDTH / 2
        for name, y, stacks in (("VEE", tp.VEE_Y, vee_stacks), ("VCC", tp.VCC_Y, vcc_stacks)):
            band = Box(0, y - half, self.width, y + half)
            for layer in tp.RAIL_LAYERS:
                self.rect(layer, band)
                self.pin(name, layer, band)
            top = Box(0, y - top_half, self.width, y + top_half)
            self.rect(tp.TOP_LAYER, top)
            self.pin(name, tp.TOP_LAYER, top)

            if stacks is None:
                stacks = stack_sites(self.sites)
            problem = stack_problem(self.sites, list(stacks))
            if problem:
                fail("%s: %s stacks on sites %s: %s" % (self.name, name, list(stacks), problem))
            for site in stacks:
                self.rail_stack(tp.site_centre(site), y)

    def rail_stack(self, x, y):
        """Metal1 to TopMetal1 under a rail, only as wide as its cut arrays."""
        columns, rows = tp.STACK_VIAS
        size, space, enclosure = CUT_RULES["Via1"][:3]
        half = (columns * size + (columns - 1) * space) / 2 + enclosure
        pad = Box(x - half, y - tp.RAIL_WIDTH / 2, x + half, y + tp.RAIL_WIDTH / 2)
        for lower, upper in zip(METALS[:4], METALS[1:5]):
            if upper not in tp.RAIL_LAYERS:
                self.rect(upper, pad)
            placed = self.cut_array(CUTS[(lower, upper)], pad.grown(-enclosure))
            if placed != columns * rows:
                fail("%s: rail stack at x = %g holds %d cuts between %s and %s, not %d"
                     % (self.name, x, placed, lower, upper, columns * rows))

        columns, rows = tp.STACK_TOP_VIAS
        size, space, enclosure = CUT_RULES["TopVia1"][:3]
        half_x = (columns * size + (columns - 1) * space) / 2
        half_y = (rows * size + (rows - 1) * space) / 2
        self.rect("Metal5", Box(x - half_x - enclosure, y - tp.RAIL_WIDTH / 2,
                                x + half_x + enclosure, y + tp.RAIL_WIDTH / 2))
        placed = self.cut_array("TopVia1", Box(x - half_x, y - half_y, x + half_x, y + half_y))
        if placed != columns * rows:
            fail("%s: rail stack at x = %g holds %d TopVia1 cuts, not %d" % (self.name, x, placed, columns * rows))

    def vb_rail(self):
        half = tp.VB_WIDTH / 2
        box = Box(0, tp.VB_Y - half, self.width, tp.VB_Y + half)
        self.rect(tp.VB_LAYER, box)
        self.pin("VB", tp.VB_LAYER, box)
        return box

    def pin(self, name, layer, box):
        self.pins.append((layer, box))
        self.text(layer, name, box.cx, box.cy, TEXT_PURPOSE)

    def signal_pin(self, name, track, y1=tp.PIN_Y_LOW, y2=tp.PIN_Y_HIGH):
        x = tp.pin_x(track)
        half = tp.PIN_WIDTH / 2
        box = Box(x - half, y1, x + half, y2)
        if y1 < tp.PIN_Y_LOW - 1e-6 or y2 > tp.PIN_Y_HIGH + 1e-6:
            fail("%s: pin %s leaves the pin band" % (self.name, name))
        self.rect(tp.PIN_LAYER, box)
        self.pin(name, tp.PIN_LAYER, box)
        return box

    def ptap_ring(self, outer):
        """Closed ptap1 ring of the template width, with the kit's marker and label.

        Returns the ring's area and perimeter, which the schematic's ptap1 must match.
        """
        width = tp.RING_WIDTH
        inner = outer.grown(-width)
        for layer in ("Activ", "Substrate"):
            self.ring(layer, outer, inner)
        self.ring("pSD", outer.grown(0.03), inner.grown(-0.03))
        self.text("TEXT", "sub!", outer.cx, outer.y1 + width / 2)
        self.text("Substrate", "sub!", outer.cx, outer.y1 + width / 2)
        area = outer.width * outer.height - inner.width * inner.height
        perimeter = 2 * (outer.width + outer.height) + 2 * (inner.width + inner.height)
        return area, perimeter

    def ptap_strip(self, box):
        """Straight ptap1 with contacts and Metal1, for a substrate tie."""
        self.rect("Activ", box)
        self.rect("Substrate", box)
        self.rect("pSD", box.grown(0.03))
        self.text("TEXT", "sub!", box.cx, box.cy)
        self.text("Substrate", "sub!", box.cx, box.cy)
        self.rect("Metal1", box.grown(-0.05))
        self.cut_array("Cont", box.grown(-0.12))
        return box.width * box.height, 2 * (box.width + box.height)

    def ring(self, layer, outer, inner):
        self.rect(layer, Box(outer.x1, outer.y1, outer.x2, inner.y1))
        self.rect(layer, Box(outer.x1, inner.y2, outer.x2, outer.y2))
        self.rect(layer, Box(outer.x1, inner.y1, inner.x1, inner.y2))
        self.rect(layer, Box(inner.x2, inner.y1, outer.x2, inner.y2))

    def ring_contacts(self, box):
        """Contacts and Metal1 on one side of a ptap ring."""
        self.rect("Metal1", box.grown(-0.05))
        self.cut_array("Cont", box.grown(-0.12))

    # -- output ---------------------------------------------------------------

    def boundary(self):
        self.rect("prBoundary", Box(0, 0, self.width, self.height))

    def write(self, path):
        self.boundary()
        self.top.flatten(-1, True)

        for layer, box in self.pins:
            self.rect(layer, box, PIN_PURPOSE)
        psd = self.layer("pSD")
        closed = pya.Region(self.top.shapes(psd)).sized(160).sized(-160)
        self.top.shapes(psd).insert(closed)
        # merge shapes per layer so that the GDS holds no overlapping pieces
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype in (PIN_PURPOSE, TEXT_PURPOSE) or info.layer == 63:
                continue
            region = pya.Region(self.top.shapes(index))
            texts = [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(region.merged())
            for text in texts:
                self.top.shapes(index).insert(text)
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        temporary = path + ".part.gds"
        self.layout.write(temporary)

        # The places of the devices go beside the GDS for the template tests,
        # which match each one to its TRANS box and its schematic device.
        devices = os.path.splitext(path)[0] + ".devices.json"
        with open(devices + ".part", "w") as handle:
            json.dump({"cell": self.name, "devices": self.placed}, handle, indent=1)
        os.replace(devices + ".part", devices)
        os.replace(temporary, path)


def output_path(cell):
    """The GDS path from $TWINRAIL_GDS, else build/gds/CELL.gds."""
    return os.environ.get("TWINRAIL_GDS", os.path.join("build", "gds", cell + ".gds"))


# ------------------------------------------------------------------------------
# Rail stack sites
# ------------------------------------------------------------------------------

def stack_problem(sites, stacks):
    """Why stacks on these site numbers break the template, or None."""
    if not stacks:
        return "a rail needs at least one stack"
    if sorted(set(stacks)) != stacks:
        return "sites must be given once each, in increasing order"
    if stacks[0] < 0 or stacks[-1] >= sites:
        return "a site lies outside the cell's %d sites" % sites
    width = sites * tp.SITE_WIDTH
    centres = [tp.site_centre(site) for site in stacks]
    # TopMetal1 ends at a lone cell's side edge and must still enclose the
    # TopVia1 array by TV1.d, which rules out the outermost sites
    columns = tp.STACK_TOP_VIAS[0]
    size, space = CUT_RULES["TopVia1"][:2]
    reach = (columns * size + (columns - 1) * space) / 2 + TOPVIA_ENCLOSURE_ABOVE
    if centres[0] < reach - 1e-6 or width - centres[-1] < reach - 1e-6:
        return "a stack's TopVia1 array would lie within %.2f um of a side edge" % TOPVIA_ENCLOSURE_ABOVE
    if centres[0] > tp.STACK_EDGE_MAX + 1e-6:
        return "the first stack is %.3f um from the left edge" % centres[0]
    if width - centres[-1] > tp.STACK_EDGE_MAX + 1e-6:
        return "the last stack is %.3f um from the right edge" % (width - centres[-1])
    for left, right in zip(centres, centres[1:]):
        if right - left > tp.STACK_PITCH_MAX + 1e-6:
            return "stacks at x = %.3f and %.3f um are %.3f um apart" % (left, right, right - left)
    return None


def stack_sites(sites):
    """Evenly spread stack sites for a cell of `sites` sites."""
    reach = int(tp.STACK_EDGE_MAX / tp.SITE_WIDTH - 0.5 + 1e-9)
    step = int(tp.STACK_PITCH_MAX / tp.SITE_WIDTH + 1e-9)
    first, last = min(reach, sites - 2), max(sites - 1 - reach, 1)
    if sites < 3:
        return []
    chosen = [first]
    while last - chosen[-1] > step:
        chosen.append(chosen[-1] + step)
    if last > chosen[-1]:
        chosen.append(last)
    return chosen
