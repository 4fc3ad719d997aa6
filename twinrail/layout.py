# ==============================================================================
# layout.py: drawing helpers for the row cell generators
# ==============================================================================
# Runs inside `klayout -zz`, where pya and the kit's SG13_dev PCell library are
# loaded. Coordinates are in um, boxes are pya.DBox and places pya.DTrans.

import json
import os
import sys

import pya

from twinrail import layers as ly
from twinrail import template as tp

# cut size, cut space, metal enclosure, array size above which the wider
# array space holds (rows and columns), array space
CUT_RULES = {
    "Cont":    (0.16, 0.18, 0.07, 4, 0.20),
    "Via1":    (0.19, 0.22, 0.05, 3, 0.29),
    "Via2":    (0.19, 0.22, 0.05, 3, 0.29),
    "Via3":    (0.19, 0.22, 0.05, 3, 0.29),
    "Via4":    (0.19, 0.22, 0.05, 3, 0.29),
    "TopVia1": (0.42, 0.42, 0.10, 99, 0.42),
}

# TopMetal1 enclosure of TopVia1 (TV1.d)
TOPVIA_ENCLOSURE_ABOVE = 0.42

# pSD gaps narrower than this are filled in (pSD.b, 0.31 um)
PSD_GAP_FILL = 0.32

# ptap1 Activ inside its pSD (pSD.c) and contacts inside the Activ
TAP_PSD_ENCLOSURE  = 0.03
TAP_CONT_INSET     = 0.12
METAL_INSET        = 0.05

# label of the kit's substrate net
SUBSTRATE_NET = "sub!"

# PCell labels of the npn13G2 terminals and the layer that each lies on
NPN_LABELS = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}


def fail(message):
    sys.stderr.write("error: %s\n" % message)
    sys.exit(1)


def snap(value):
    return round(round(value / tp.GRID) * tp.GRID, 3)


def box(x1, y1, x2, y2):
    """A DBox on the layout grid, whatever order its corners come in."""
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grown(shape, dx, dy=None):
    return box(shape.left - dx, shape.bottom - (dx if dy is None else dy),
               shape.right + dx, shape.top + (dx if dy is None else dy))


def mirrored(axis):
    """Mirror about the vertical line x = axis."""
    return pya.DTrans(pya.DTrans.M90, pya.DVector(2 * axis, 0))


def at(x, y=0.0):
    return pya.DTrans(pya.DVector(x, y))


def flipped(x, y):
    """At (x, y), mirrored about the vertical line through it."""
    return pya.DTrans(pya.DTrans.M90, pya.DVector(x, y))


class Device:
    """A placed PCell and its terminal boxes in the frame it was drawn in."""

    def __init__(self, name, kind, origin, terminals, params, domain=None):
        self.name = name
        self.kind = kind
        self.origin = origin
        self.terminals = terminals
        self.params = params
        self.domain = domain

    def __getitem__(self, pin):
        return self.terminals[pin]

    def transformed(self, trans):
        device = Device(self.name, self.kind, trans * self.origin,
                        {pin: shape.transformed(trans) for pin, shape in self.terminals.items()},
                        self.params, self.domain)
        if self.kind == "rppd":
            # the origin stays the body's lower left corner under a mirror
            body = pya.DBox(self.origin, self.origin + pya.DVector(self.params["w"], self.params["l"]))
            device.origin = body.transformed(trans).p1
        return device


# ------------------------------------------------------------------------------
# Canvas: shapes and devices in one cell
# ------------------------------------------------------------------------------

class Canvas:

    def __init__(self, builder, cell):
        self.builder = builder
        self.cell = cell
        self.name = builder.name
        self.devices = []

    def layer(self, name, purpose=None):
        return self.builder.layer(name, purpose)

    # -- shapes ---------------------------------------------------------------

    def rect(self, layer, shape, purpose=None):
        shape = box(shape.left, shape.bottom, shape.right, shape.top)
        self.cell.shapes(self.layer(layer, purpose)).insert(shape)
        return shape

    def text(self, layer, label, x, y, purpose=None):
        self.cell.shapes(self.layer(layer, purpose)).insert(
            pya.DText(label, pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def cut_array(self, cut, region):
        """Fill `region` (the cut region, enclosure already taken off) with cuts."""
        size, space, _, most, array_space = CUT_RULES[cut]
        if region.width() < size - 1e-6 or region.height() < size - 1e-6:
            fail("%s: no room for a %s cut in %s" % (self.name, cut, region))

        def count(pitch):
            return (int((region.width() - size) / pitch + 1e-6) + 1,
                    int((region.height() - size) / pitch + 1e-6) + 1)

        pitch = size + space
        columns, rows = count(pitch)
        if columns > most and rows > most:
            pitch = size + array_space
            columns, rows = count(pitch)
        centre = region.center()
        x0 = snap(centre.x - ((columns - 1) * pitch + size) / 2)
        y0 = snap(centre.y - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.rect(cut, box(x, y, x + size, y + size))
        return columns * rows

    def via_stack(self, shape, bottom, top):
        """Metal on every layer from `bottom` to `top` over `shape`, joined by cut arrays."""
        first, last = ly.METALS.index(bottom), ly.METALS.index(top)
        cuts = []
        for index in range(first, last + 1):
            self.rect(ly.METALS[index], shape)
        for index in range(first, last):
            cut = ly.CUTS[(ly.METALS[index], ly.METALS[index + 1])]
            cuts.append(self.cut_array(cut, grown(shape, -CUT_RULES[cut][2])))
        return min(cuts) if cuts else 0

    # -- devices --------------------------------------------------------------

    def pcell(self, kind, params, trans):
        cell = self.builder.library_cell(kind, params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def npn(self, name, x, y, nx=1):
        """npn13G2 with its first emitter centre at (x, y)."""
        trans = at(x, y)
        terminals = self.builder.npn_terminals(nx)
        self.pcell("npn13G2", {"Nx": nx}, trans)
        device = Device(name, "npn13G2", pya.DPoint(x, y),
                        {pin: shape.transformed(trans) for pin, shape in terminals.items()}, {"nx": nx},
                        self.builder.domain)
        self.devices.append(device)
        return device

    def rppd(self, name, x, y, w, l, horizontal=False):
        """rppd with the lower left corner of its body at (x, y).

        A vertical one has head 1 below the body and head 2 above it. A
        horizontal one is turned a quarter left, so head 1 lies right of the
        body and head 2 left of it.
        """
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + l, y)) if horizontal else at(x, y)
        params = {"w": "%gu" % w, "l": "%gu" % l}
        terminals = self.builder.rppd_terminals(params)
        self.pcell("rppd", params, trans)
        device = Device(name, "rppd", pya.DPoint(x, y),
                        {pin: shape.transformed(trans) for pin, shape in terminals.items()}, {"w": w, "l": l},
                        self.builder.domain)
        self.devices.append(device)
        return device

    # -- blocks ---------------------------------------------------------------

    def block(self, kind):
        return self.builder.new_block(kind)

    def place(self, block, trans=None):
        """Place `block` in this canvas; its devices join this canvas's own."""
        trans = trans or pya.DTrans()
        self.cell.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
        placed = Placed(block, trans)
        self.devices += placed.devices.values()
        return placed

    # -- substrate ties -------------------------------------------------------

    def ptap_ring(self, outer):
        """Closed ptap1 ring of the template width, with the kit's marker and label.

        Returns the ring's area and perimeter, which the schematic's ptap1 must match.
        """
        width = tp.RING_WIDTH
        inner = grown(outer, -width)
        for layer in ("Activ", "Substrate"):
            self.ring(layer, outer, inner)
        self.ring("pSD", grown(outer, TAP_PSD_ENCLOSURE), grown(inner, -TAP_PSD_ENCLOSURE))
        centre = outer.center().x
        for layer in ("TEXT", "Substrate"):
            self.text(layer, SUBSTRATE_NET, centre, outer.bottom + width / 2)
        area = outer.area() - inner.area()
        perimeter = outer.perimeter() + inner.perimeter()
        return area, perimeter

    def ptap_strip(self, shape, rail_y=None):
        """Straight ptap1 with contacts and Metal1, for a substrate tie, its
        Metal1 drawn on to the rail at rail_y when given."""
        self.rect("Activ", shape)
        self.rect("Substrate", shape)
        self.rect("pSD", grown(shape, TAP_PSD_ENCLOSURE))
        centre = shape.center()
        for layer in ("TEXT", "Substrate"):
            self.text(layer, SUBSTRATE_NET, centre.x, centre.y)
        self.ring_contacts(shape)
        if rail_y is not None:
            metal = grown(shape, -METAL_INSET)
            self.rect("Metal1", box(metal.left, min(rail_y, metal.bottom), metal.right, max(rail_y, metal.top)))
        return shape.area(), shape.perimeter()

    def ring(self, layer, outer, inner):
        self.rect(layer, box(outer.left, outer.bottom, outer.right, inner.bottom))
        self.rect(layer, box(outer.left, inner.top, outer.right, outer.top))
        self.rect(layer, box(outer.left, inner.bottom, inner.left, inner.top))
        self.rect(layer, box(inner.right, inner.bottom, outer.right, inner.top))

    def ring_contacts(self, shape):
        """Contacts and Metal1 on one side of a ptap ring."""
        self.rect("Metal1", grown(shape, -METAL_INSET))
        self.cut_array("Cont", grown(shape, -TAP_CONT_INSET))


# ------------------------------------------------------------------------------
# Blocks: a subcell drawn in its own frame and placed by a transformation
# ------------------------------------------------------------------------------

class Block(Canvas):

    def __init__(self, builder, name):
        super().__init__(builder, builder.layout.create_cell(name))
        self.ports = {}

    def port(self, name, shape):
        self.ports[name] = shape
        return shape


class Placed:
    """A block placed in the cell: ports and devices in cell coordinates."""

    def __init__(self, block, trans):
        self.block = block
        self.trans = trans
        self.devices = {device.name: device.transformed(trans) for device in block.devices}

    def __getitem__(self, port):
        return self.block.ports[port].transformed(self.trans)

    def device(self, name):
        return self.devices[name]


# ------------------------------------------------------------------------------
# Cell builder
# ------------------------------------------------------------------------------

class CellBuilder(Canvas):

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = snap(sites * tp.SITE_WIDTH)
        self.height = tp.ROW_HEIGHT
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            fail("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH "
                 "to the kit's klayout folder")
        super().__init__(self, self.layout.create_cell(name))
        self.layer_index = {}
        self.pcells = {}
        self.pins = []
        self.blocks = 0
        # copy of a voted cell that the devices drawn now belong to
        self.domain = None

    def layer(self, name, purpose=None):
        number, datatype = ly.LAYERS[name]
        key = (number, datatype if purpose is None else purpose)
        if key not in self.layer_index:
            self.layer_index[key] = self.layout.layer(*key)
        return self.layer_index[key]

    # -- PCells ---------------------------------------------------------------

    def library_cell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                fail("PCell %s with %r could not be made" % (kind, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def pcell_shapes(self, cell, layer, purpose=None):
        index = self.layout.find_layer(*ly.LAYERS[layer]) if purpose is None else \
            self.layout.find_layer(ly.number(layer), purpose)
        if index is None:
            return []
        return [shape for shape in cell.shapes(index).each()]

    def npn_terminals(self, nx):
        """Terminal boxes of an npn13G2, read from the PCell's own shapes at
        its C, B and E labels."""
        cell = self.library_cell("npn13G2", {"Nx": nx})
        labels = {shape.text_string: pya.DPoint() + shape.dtext.trans.disp
                  for shape in self.pcell_shapes(cell, "TEXT")
                  if shape.is_text() and shape.text_string in NPN_LABELS}
        terminals = {}
        for pin, layer in NPN_LABELS.items():
            if pin not in labels:
                fail("the npn13G2 PCell has no %s label" % pin)
            found = [shape.dbox for shape in self.pcell_shapes(cell, layer)
                     if shape.is_box() and shape.dbox.contains(labels[pin])]
            if len(found) != 1:
                fail("the npn13G2 PCell has %d %s shapes at its %s label" % (len(found), layer, pin))
            terminals[pin] = found[0]
        return terminals

    def rppd_terminals(self, params):
        """The two Metal1 heads of an rppd, read from the PCell's pin shapes."""
        cell = self.library_cell("rppd", params)
        heads = sorted((shape.dbox for shape in self.pcell_shapes(cell, "Metal1", ly.PIN) if shape.is_box()),
                       key=lambda shape: shape.bottom)
        if len(heads) != 2:
            fail("the rppd PCell has %d Metal1 pins, not two" % len(heads))
        return {"1": heads[0], "2": heads[1]}

    def new_block(self, kind):
        self.blocks += 1
        return Block(self, "%s_%s_%d" % (self.name, kind, self.blocks))

    # -- template -------------------------------------------------------------

    def rails(self, vcc_stacks=None, vee_stacks=None):
        """Supply rails on Metal1, Metal3 and TopMetal1, with a via stack on
        each listed site of each rail (evenly spread sites when none are given)."""
        half = tp.RAIL_WIDTH / 2
        top_half = tp.TOP_WIDTH / 2
        for name, y, stacks in (("VEE", tp.VEE_Y, vee_stacks), ("VCC", tp.VCC_Y, vcc_stacks)):
            band = box(0, y - half, self.width, y + half)
            for layer in tp.RAIL_LAYERS:
                self.rect(layer, band)
                self.pin(name, layer, band)
            top = box(0, y - top_half, self.width, y + top_half)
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
        pad = box(x - half, y - tp.RAIL_WIDTH / 2, x + half, y + tp.RAIL_WIDTH / 2)
        for lower, upper in zip(ly.METALS[:4], ly.METALS[1:5]):
            if upper not in tp.RAIL_LAYERS:
                self.rect(upper, pad)
            placed = self.cut_array(ly.CUTS[(lower, upper)], grown(pad, -enclosure))
            if placed != columns * rows:
                fail("%s: rail stack at x = %g holds %d cuts between %s and %s, not %d"
                     % (self.name, x, placed, lower, upper, columns * rows))

        columns, rows = tp.STACK_TOP_VIAS
        size, space, enclosure = CUT_RULES["TopVia1"][:3]
        half_x = (columns * size + (columns - 1) * space) / 2
        half_y = (rows * size + (rows - 1) * space) / 2
        self.rect("Metal5", box(x - half_x - enclosure, y - tp.RAIL_WIDTH / 2,
                                x + half_x + enclosure, y + tp.RAIL_WIDTH / 2))
        placed = self.cut_array("TopVia1", box(x - half_x, y - half_y, x + half_x, y + half_y))
        if placed != columns * rows:
            fail("%s: rail stack at x = %g holds %d TopVia1 cuts, not %d" % (self.name, x, placed, columns * rows))

    def vb_rail(self):
        half = tp.VB_WIDTH / 2
        rail = box(0, tp.VB_Y - half, self.width, tp.VB_Y + half)
        self.rect(tp.VB_LAYER, rail)
        self.pin("VB", tp.VB_LAYER, rail)
        return rail

    def pin(self, name, layer, shape):
        self.pins.append((layer, shape))
        centre = shape.center()
        self.text(layer, name, centre.x, centre.y, ly.TEXT)

    def signal_pin(self, name, shape):
        """A Metal2 pin on the track at the centre of `shape`, over its height."""
        x = shape.center().x
        track = (x - tp.PIN_X_OFFSET) / tp.TRACK_PITCH
        if abs(track - round(track)) > 1e-6:
            fail("%s: pin %s at x = %.3f um is off the %.2f um track grid" % (self.name, name, x, tp.TRACK_PITCH))
        if shape.bottom < tp.PIN_Y_LOW - 1e-6 or shape.top > tp.PIN_Y_HIGH + 1e-6:
            fail("%s: pin %s leaves the pin band" % (self.name, name))
        half = tp.PIN_WIDTH / 2
        pin = self.rect(tp.PIN_LAYER, box(x - half, shape.bottom, x + half, shape.top))
        self.pin(name, tp.PIN_LAYER, pin)
        return pin

    # -- output ---------------------------------------------------------------

    def write(self, path):
        self.rect("prBoundary", box(0, 0, self.width, self.height))
        self.cell.flatten(-1, True)

        for layer, shape in self.pins:
            self.rect(layer, shape, ly.PIN)
        psd = self.layer("pSD")
        fill = self.builder.layout.dbu
        gap = int(round(PSD_GAP_FILL / 2 / fill))
        closed = pya.Region(self.cell.shapes(psd)).sized(gap).sized(-gap)
        self.cell.shapes(psd).insert(closed)

        # merge shapes per layer so that the GDS holds no overlapping pieces
        labels = ly.number("TEXT")
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype in (ly.PIN, ly.TEXT) or info.layer == labels:
                continue
            region = pya.Region(self.cell.shapes(index))
            texts = [shape.text for shape in self.cell.shapes(index).each() if shape.is_text()]
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())
            for text in texts:
                self.cell.shapes(index).insert(text)
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        temporary = path + ".part.gds"
        self.layout.write(temporary)

        # The places and terminals of the devices go beside the GDS for the
        # template and current-density checks.
        devices = os.path.splitext(path)[0] + ".devices.json"
        with open(devices + ".part", "w") as handle:
            json.dump({"cell": self.name, "devices": [record(device) for device in self.devices]},
                      handle, indent=1)
        os.replace(devices + ".part", devices)
        os.replace(temporary, path)


def record(device):
    """A device as the device list holds it, with its terminals' layers and boxes."""
    layers = NPN_LABELS if device.kind == "npn13G2" else {"1": "Metal1", "2": "Metal1"}
    entry = {"name": device.name, "kind": device.kind,
             "x": round(device.origin.x, 3), "y": round(device.origin.y, 3)}
    entry.update(device.params)
    if device.domain is not None:
        entry["domain"] = device.domain
    entry["terminals"] = {pin: [layers[pin], [round(value, 3) for value in
                                              (shape.left, shape.bottom, shape.right, shape.top)]]
                          for pin, shape in device.terminals.items()}
    return entry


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
