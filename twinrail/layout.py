# ==============================================================================
# layout.py: drawing helpers for the row cell generators
# ==============================================================================
# Runs inside `klayout -zz`, where pya and the kit's SG13_dev PCell library are
# loaded. Coordinates are in um.

import json
import os
import sys

import pya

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
    "Substrate": (40, 0),
    "TEXT":      (63, 0),
    "prBoundary": (189, 4),
}

PIN_PURPOSE = 2
TEXT_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# cut size, cut space, metal enclosure, array size above which the wider
# array space holds (rows and columns), array space
CUT_RULES = {
    "Cont": (0.16, 0.18, 0.07, 4, 0.20),
    "Via1": (0.19, 0.22, 0.05, 3, 0.29),
    "Via2": (0.19, 0.22, 0.05, 3, 0.29),
    "Via3": (0.19, 0.22, 0.05, 3, 0.29),
    "Via4": (0.19, 0.22, 0.05, 3, 0.29),
}

# npn13G2 PCell geometry about its origin (emitter centre), one emitter
NPN_PITCH = 1.85
NPN_ACTIV = (-3.15, -3.13, 3.15, 3.58)
NPN_TRANS = (-2.45, -2.43, 2.45, 2.88)
NPN_PSD = (-3.35, -3.33, 3.35, 3.78)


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
        span = (nx - 1) * NPN_PITCH
        pins = {
            "C": Box(x - 0.925, y + 1.01, x + 0.925 + span, y + 1.25 if nx == 1 else y + 1.46),
            "B": Box(x - 0.975, y - 1.26, x + 0.975 + span, y - 1.02),
            "E": Box(x - 0.925, y - 0.785, x + 0.925 + span, y + 0.77),
        }
        extent = {
            "activ": Box(x + NPN_ACTIV[0], y + NPN_ACTIV[1], x + NPN_ACTIV[2] + span, y + NPN_ACTIV[3]),
            "trans": Box(x + NPN_TRANS[0], y + NPN_TRANS[1], x + NPN_TRANS[2] + span, y + NPN_TRANS[3]),
            "psd": Box(x + NPN_PSD[0], y + NPN_PSD[1], x + NPN_PSD[2] + span, y + NPN_PSD[3]),
        }
        return Device(name, instance, pins, extent)

    def rppd(self, name, x, y, w, l):
        """Vertical rppd with the lower left corner of its body at (x, y).

        Terminal M1 heads lie 0.13 um to 0.43 um beyond each end of the body.
        """
        _, instance = self.pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l}, x, y, name)
        self.placed.append({"name": name, "kind": "rppd", "x": x, "y": y, "w": w, "l": l})
        pins = {
            "1": Box(x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
            "2": Box(x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43),
        }
        extent = {"body": Box(x - 0.2, y - 0.61, x + w + 0.2, y + l + 0.61)}
        return Device(name, instance, pins, extent)

    # -- template -------------------------------------------------------------

    def rails(self):
        half = tp.RAIL_WIDTH / 2
        for layer in tp.RAIL_LAYERS:
            self.rect(layer, Box(0, tp.VEE_Y - half, self.width, tp.VEE_Y + half))
            self.rect(layer, Box(0, tp.VCC_Y - half, self.width, tp.VCC_Y + half))
        # rail vias at the ends are left off to keep them clear of the neighbour's
        for y in (tp.VEE_Y, tp.VCC_Y):
            self.rail_vias(Box(0.3, y - half, self.width - 0.3, y + half))
        self.pin("VEE", "Metal1", Box(0, tp.VEE_Y - half, self.width, tp.VEE_Y + half))
        self.pin("VCC", "Metal1", Box(0, tp.VCC_Y - half, self.width, tp.VCC_Y + half))
        self.pin("VEE", "Metal3", Box(0, tp.VEE_Y - half, self.width, tp.VEE_Y + half))
        self.pin("VCC", "Metal3", Box(0, tp.VCC_Y - half, self.width, tp.VCC_Y + half))

    def rail_vias(self, box):
        """Metal1 to Metal3 through a Metal2 pad, along a rail."""
        self.via_stack(box, "Metal1", "Metal3")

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
