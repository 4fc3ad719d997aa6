# ==============================================================================
# density.py: current density of the drawn cells against derated limits
# ==============================================================================

import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import klayout.db as kdb

from twinrail import layers
from twinrail import template as tp
from twinrail.benches import headroom
from twinrail.benches.post import Run
from twinrail.benches.spice import BenchError, number, read_netlist
from twinrail.cells import drawn

# Two flipped rows of the cell share each rail, and each of their cells may
# sit in its own worst state.
ROWS = 2

TEMPERATURE = 125.0
SUPPLY = 3.78

METALS = list(layers.METALS)
CUTS = [layers.CUTS[(lower, upper)] for lower, upper in zip(METALS, METALS[1:])]
LAYERS = {name: layers.LAYERS[name] for name in METALS + CUTS}

WIRE_LIMIT = {"Metal1": tp.J_METAL1_MA_PER_UM, "Metal2": tp.J_METAL_MA_PER_UM, "Metal3": tp.J_METAL_MA_PER_UM,
              "Metal4": tp.J_METAL_MA_PER_UM, "Metal5": tp.J_METAL_MA_PER_UM, "TopMetal1": tp.J_TOPMETAL_MA_PER_UM}
CUT_LIMIT = {"Via1": tp.I_VIA_MA, "Via2": tp.I_VIA_MA, "Via3": tp.I_VIA_MA, "Via4": tp.I_VIA_MA,
             "TopVia1": tp.I_TOPVIA_MA}

# a probe this thin beside an edge tells whether metal continues past it
PROBE = 10


class DensityError(Exception):
    """An input that gives no trustworthy figure."""


@dataclasses.dataclass
class Figure:
    cell: str
    kind: str
    name: str
    current: float
    limit: float
    detail: str = ""
    corner: str = ""

    @property
    def ok(self):
        return self.current <= self.limit + 1e-12

    @property
    def ratio(self):
        return self.current / self.limit if self.limit > 0 else math.inf


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    """A drawn cell: merged shapes per layer, in database units."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise DensityError(f"{path}: no such layout")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise DensityError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise DensityError(f"{path}: no cell {cell}")
        self.dbu = self.layout.dbu
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            region = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        boundary = self.layout.find_layer(*layers.LAYERS["prBoundary"])
        outline = kdb.Region() if boundary is None else kdb.Region(self.top.begin_shapes_rec(boundary))
        if outline.is_empty():
            raise DensityError(f"{path}: {cell} has no prBoundary")
        self.outline = outline.bbox()

    def units(self, microns):
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu

    def box(self, box):
        return kdb.Box(*(self.units(value) for value in box))


# terminals that carry a device's current, as the device list names them
CARRIERS = {"npn13G2": ("C", "E"), "rppd": ("1", "2")}


def read_devices(path):
    """Devices and their terminal boxes, as the layout generator wrote them beside its GDS."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such placement file")
    try:
        devices = json.loads(path.read_text())["devices"]
        for device in devices:
            if device["kind"] not in CARRIERS:
                raise DensityError(f"{path}: device {device['name']} is a {device['kind']}, which has no terminal table")
            for pin in CARRIERS[device["kind"]]:
                layer, box = device["terminals"][pin]
                if layer not in LAYERS or len(box) != 4 or not all(map(math.isfinite, map(float, box))):
                    raise ValueError(f"terminal {pin} of {device['name']} is {layer} {box}")
    except (ValueError, KeyError, TypeError) as error:
        raise DensityError(f"{path}: not a placement file ({error})") from None
    return devices


def terminals(device):
    """Layer and box in um of every current-carrying terminal of a placed device."""
    return {pin: (device["terminals"][pin][0], tuple(map(float, device["terminals"][pin][1])))
            for pin in CARRIERS[device["kind"]]}


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def check_conditions(folder):
    """The run must be the dc bench at 125 C and 3.78 V."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise DensityError(f"{deck}: no such file, so the run's temperature and supply are unknown")
    text = deck.read_text(errors="replace")
    temperature = re.search(r"(?mi)^\.temp\s+(\S+)", text)
    supply = re.search(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not temperature or not supply:
        raise DensityError(f"{deck}: no .temp or no .param vdd line")
    try:
        values = number(temperature[1]), number(supply[1])
    except BenchError as error:
        raise DensityError(f"{deck}: {error}") from None
    if abs(values[0] - TEMPERATURE) > 1e-6 or abs(values[1] - SUPPLY) > 1e-6:
        raise DensityError(f"{deck}: run at {values[0]:g} C and {values[1]:g} V, not at {TEMPERATURE:g} C and {SUPPLY:g} V")


def resistor_names(schematic, extracted):
    """Extracted resistor instance for each schematic rppd, matched by nets and size."""
    def key(element):
        try:
            size = tuple(round(number(element.values[name]) * 1e9) for name in ("w", "l"))
        except KeyError:
            raise DensityError(f"{element.text!r}: an rppd without w or l") from None
        except BenchError as error:
            raise DensityError(str(error)) from None
        return frozenset(node.lower() for node in element.nodes[:2]), size

    pool = {}
    for element in extracted.elements:
        if element.model.lower() == "rppd":
            pool.setdefault(key(element), []).append(element.name.lower())
    names = {}
    for element in schematic.elements:
        if element.model.lower() != "rppd":
            continue
        candidates = pool.get(key(element)) or halves(element, extracted, key)
        if not candidates:
            raise DensityError(f"no extracted rppd matches {element.name} ({' '.join(element.nodes[:2])}) by nets and size")
        # resistors of the same nets and size carry the same current
        names[element.name.lower()] = candidates.pop(0)
    return names


def halves(element, extracted, key):
    """The first of two extracted rppd in series that stand for one of the
    schematic, drawn as two halves: same width, lengths that add up, and a
    node between them that no other device reaches. Both carry its current."""
    nets, (width, length) = key(element)
    if len(nets) != 2:
        return []
    resistors = [(other.name.lower(), *key(other)) for other in extracted.elements if other.model.lower() == "rppd"]
    users = {}
    for other in extracted.elements:
        if other.name[0] not in "CcRr":
            for node in other.nodes:
                users.setdefault(node.lower(), set()).add(other.name.lower())
    for first, first_nets, (first_width, first_length) in resistors:
        for second, second_nets, (second_width, second_length) in resistors:
            middle = first_nets & second_nets
            if first == second or len(middle) != 1 or first_width != width or second_width != width:
                continue
            if first_length + second_length != length or (first_nets | second_nets) - middle != nets:
                continue
            if users.get(next(iter(middle)), set()) == {first, second}:
                return [first]
    return []


def operating_points(deck, folder, cell, schematic):
    """The current in mA of every terminal of the cell in each state of one run.

    Returns {state: {(device, pin): mA}}, with the rppd's current on both heads
    and on its body ("R").
    """
    try:
        check_conditions(folder)
        run = Run(deck, folder, Path(folder) / "cells.spice")
        found = [instance for instance in headroom.instances(run.deck, run.netlist) if instance.name == "x" + cell.lower()]
        if not found:
            raise DensityError(f"{deck}: no instance x{cell.lower()}, so {cell} is not under test in {folder}")
        instance = found[0]
        extracted = run.netlist.subcircuits[cell.lower()]
        resistors = resistor_names(schematic, extracted)
        # a held state is the last point of its transient
        plots = {state: plot.settled() for state, plot in run.plots().items()}
    except BenchError as error:
        raise DensityError(str(error)) from None

    points = {}
    for state, plot in plots.items():
        currents = {}
        try:
            for element in schematic.elements:
                name = element.name.lower()
                device = element.name[1:] if element.name[0] in "Xx" else element.name
                if element.model.lower().startswith("npn13g2"):
                    path = f"q.{instance.name}.{name}.qnpn13g2"
                    currents[(device, "C")] = 1e3 * abs(plot.current(path, "ic"))
                    currents[(device, "E")] = 1e3 * abs(plot.current(path, "ie"))
                elif element.model.lower() == "rppd":
                    flow = plot.vector(f"v(n.{instance.name}.{resistors[name]}.nr1#flow(b_re1))")[0]
                    for pin in ("1", "2", "R"):
                        currents[(device, pin)] = 1e3 * abs(flow)
        except BenchError as error:
            raise DensityError(str(error)) from None
        points[state] = currents
    return points


# ------------------------------------------------------------------------------
# Terminals and resistor bodies
# ------------------------------------------------------------------------------

def exit_width(layout, layer, box):
    """Length in um along the edges of a terminal over which metal of its own
    layer continues outward."""
    metal = layout.regions[layer]
    edges = [kdb.Box(box.left, box.top, box.right, box.top + PROBE),
             kdb.Box(box.left, box.bottom - PROBE, box.right, box.bottom),
             kdb.Box(box.left - PROBE, box.bottom, box.left, box.top),
             kdb.Box(box.right, box.bottom, box.right + PROBE, box.top)]
    return sum(layout.microns((metal & kdb.Region(edge)).area() / PROBE) for edge in edges)


def cuts_on(layout, layer, box):
    """Cuts up to the next metal that overlap a terminal."""
    above = CUTS[METALS.index(layer)]
    return above, (layout.regions[above] & kdb.Region(box)).count()


def terminal_figures(cell, layout, devices, worst):
    """A terminal carries its current out through the metal that continues
    past its edges and through the cuts on it."""
    figures = []
    for device in devices:
        for pin, (layer, box) in terminals(device).items():
            current, corner = worst((device["name"], pin))
            area = layout.box(box)
            width = exit_width(layout, layer, area)
            above, count = cuts_on(layout, layer, area)
            limit = WIRE_LIMIT[layer] * width + CUT_LIMIT[above] * count
            figures.append(Figure(cell, "terminal", f"{device['name']}.{pin}", current, limit,
                                  f"{layer} {width:.2f} um, {count} {above}", corner))
        if device["kind"] == "rppd":
            current, corner = worst((device["name"], "R"))
            figures.append(Figure(cell, "rppd", device["name"], current, tp.J_RPPD_MA_PER_UM * device["w"],
                                  f"{device['w']:g} um wide", corner))
    return figures


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Stack:
    left: int
    right: int
    cuts: dict

    @property
    def limit(self):
        return min(CUT_LIMIT[cut] * self.cuts.get(cut, 0) for cut in CUTS)

    def describe(self, layout):
        counts = ", ".join(f"{self.cuts.get(cut, 0)} {cut}" for cut in CUTS)
        return f"x {layout.microns(self.left):.2f} to {layout.microns(self.right):.2f} um, {counts}"


def rail_band(layout, centre):
    half = layout.units(tp.RAIL_WIDTH / 2)
    y = layout.units(centre)
    return kdb.Box(layout.outline.left, y - half, layout.outline.right, y + half)


def find_stacks(layout, band, rail):
    """Every Metal5 pad in the rail band that holds TopVia1 cuts is a stack."""
    region = kdb.Region(band)
    pads = (layout.regions["Metal5"] & region).merged()
    stacks = []
    for pad in pads.each():
        footprint = kdb.Region(pad.bbox()) & region
        cuts = {cut: (layout.regions[cut] & footprint).count() for cut in CUTS}
        if not cuts["TopVia1"]:
            continue
        under = layout.regions["Via1"] & footprint
        if under.is_empty():
            raise DensityError(f"{rail} stack at x = {layout.microns(pad.bbox().center().x):.3f} um has no Via1 cut")
        box = under.bbox()
        stacks.append(Stack(box.left, box.right, cuts))
    if not stacks:
        raise DensityError(f"no {rail} rail stack: the rail band holds no Metal5 pad with TopVia1 cuts")
    return sorted(stacks, key=lambda stack: stack.left)


def overlapping(polygons, shape):
    """Indices of the polygons that share area with a shape."""
    box, spot = shape.bbox(), kdb.Region(shape)
    return [index for index, polygon in enumerate(polygons)
            if polygon.bbox().overlaps(box) and not (kdb.Region(polygon) & spot).is_empty()]


def components(layout, bands):
    """Connected pieces of metal outside the rail bands, as union-find over
    (layer, polygon) with the cuts that join two layers."""
    outside = kdb.Region(layout.outline.enlarged(layout.units(5.0), layout.units(5.0))) - kdb.Region(bands)
    pieces = {metal: list((layout.regions[metal] & outside).merged().each()) for metal in METALS}
    parent = {(metal, index): (metal, index) for metal in METALS for index in range(len(pieces[metal]))}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for lower, upper, cut in zip(METALS, METALS[1:], CUTS):
        for shape in (layout.regions[cut] & outside).each():
            ends = [(metal, index) for metal in (lower, upper) for index in overlapping(pieces[metal], shape)]
            for node in ends[1:]:
                parent[find(node)] = find(ends[0])
    return pieces, find


def taps(layout, devices, band, bands):
    """Where current enters a rail band, as (layer, left, right, shares),
    with shares a list of (terminal, fraction of its current).

    A terminal inside the band taps it over its own x range. Otherwise the
    metal connected to the terminal outside the bands taps the band wherever
    that metal meets it, and the terminals of one piece of metal share its
    taps by their length.
    """
    pieces, find = components(layout, bands)
    probes = kdb.Region([kdb.Box(band.left, band.top, band.right, band.top + PROBE),
                         kdb.Box(band.left, band.bottom - PROBE, band.right, band.bottom)])

    found, groups = [], {}
    for device in devices:
        for pin, (layer, box) in terminals(device).items():
            area = layout.box(box)
            terminal = (device["name"], pin)
            if area.overlaps(band):
                found.append((layer, max(area.left, band.left), min(area.right, band.right), [(terminal, 1.0)]))
                continue
            hits = overlapping(pieces[layer], kdb.Polygon(area))
            if hits:
                groups.setdefault(find((layer, hits[0])), []).append(terminal)

    for root, members in groups.items():
        contacts = []
        for metal in METALS:
            for index, polygon in enumerate(pieces[metal]):
                if find((metal, index)) == root:
                    touch = kdb.Region(polygon) & probes
                    if not touch.is_empty():
                        contacts.append((metal, touch.bbox().left, touch.bbox().right))
        total = sum(right - left for _, left, right in contacts)
        for metal, left, right in contacts:
            found.append((metal, left, right, [(member, (right - left) / total) for member in members]))
    return found


def split(left, right, stacks):
    """Pieces of a tap on [left, right): (element, length), where an element is
    ("stack", k), ("segment", k) between stacks k and k + 1, or ("wrap", side)
    for the segment across the cell's edge ("left" before the first stack,
    "right" after the last)."""
    pieces = []
    edges = [(stack.left, stack.right) for stack in stacks]
    cursor = left
    for index, (start, end) in enumerate(edges):
        if cursor >= right:
            break
        if cursor < start:
            stop = min(start, right)
            element = ("wrap", "left") if index == 0 else ("segment", index - 1)
            pieces.append((element, stop - cursor))
            cursor = stop
        if cursor < end and cursor < right:
            stop = min(end, right)
            pieces.append((("stack", index), stop - cursor))
            cursor = stop
    if cursor < right:
        pieces.append((("wrap", "right"), right - cursor))
    return [(element, length) for element, length in pieces if length > 0]


@dataclasses.dataclass
class Rail:
    """The taps of one cell on one rail, as shares of each terminal's current
    on each element: ("stack", k), ("segment", k) between stacks k and k + 1,
    and ("wrap", "left") or ("wrap", "right") beyond the outer stacks."""
    cell: str
    name: str
    layout: Layout
    stacks: list
    loads: dict
    cases: dict
    top: float

    def copy(self, corner, keys):
        """Current of one copy of the cell in its worst state at a corner."""
        return max(sum(fraction * currents[terminal] for key in keys for terminal, fraction in self.loads.get(key, {}).items())
                   for currents in self.cases[corner].values())

    def edge(self, corner, layers):
        """Current of one copy beyond its outer stacks, on the worse side."""
        return max(self.copy(corner, [(("wrap", side), layer) for layer in layers]) for side in ("left", "right"))

    def shares(self, corner):
        """Current of every stack of one copy in each state, with each
        segment's taps split evenly between its two stacks."""
        count = len(self.stacks)
        found = []
        for currents in self.cases[corner].values():
            stack = [0.0] * count
            for (element, _), members in self.loads.items():
                current = sum(fraction * currents[terminal] for terminal, fraction in members.items())
                if element[0] == "stack":
                    stack[element[1]] += current
                elif element[0] == "segment":
                    stack[element[1]] += current / 2
                    stack[element[1] + 1] += current / 2
                else:
                    stack[0] += current / 2
                    stack[-1] += current / 2
            found.append(stack)
        return found


def rail_loads(cell, layout, devices, rail, centre, cases):
    bands = [rail_band(layout, tp.VEE_Y), rail_band(layout, tp.VCC_Y)]
    band = rail_band(layout, centre)
    stacks = find_stacks(layout, band, rail)
    loads = {}
    for metal, left, right, members in taps(layout, devices, band, bands):
        length = right - left
        if length <= 0:
            continue
        if metal not in tp.RAIL_LAYERS:
            # only the stacks hold other layers in the band
            parts = [(("stack", index), min(right, stack.right) - max(left, stack.left))
                     for index, stack in enumerate(stacks) if min(right, stack.right) > max(left, stack.left)]
            if not parts:
                raise DensityError(f"{cell}: {metal} meets the {rail} band at x = {layout.microns(left):.3f} um off every stack")
        else:
            parts = split(left, right, stacks)
        for element, part in parts:
            for terminal, share in members:
                key = (element, metal if element[0] != "stack" else "stack")
                loads.setdefault(key, {}).setdefault(terminal, 0.0)
                loads[key][terminal] += share * part / length
    return Rail(cell, rail, layout, stacks, loads, cases, top_width(layout, centre))


def span_current(rail, corner):
    """TopMetal1 current of one row beside a feed: the stacks within half the
    feed pitch of it, over every place of the feed along a row of the cell,
    each copy of the cell in its own worst state."""
    layout = rail.layout
    width = layout.outline.width()
    reach = layout.units(tp.FEED_PITCH / 2)
    centres = [(stack.left + stack.right) / 2 for stack in rail.stacks]
    shares = rail.shares(corner)
    best = 0.0
    for start in centres:
        total = 0.0
        for copy in range(0, reach // width + 2):
            inside = [index for index, x in enumerate(centres) if start <= x + copy * width < start + reach]
            if inside:
                total += max(sum(state[index] for index in inside) for state in shares)
        best = max(best, total)
    return best


def rail_figures(rail, neighbour=None):
    """Metal1 and Metal3 segments between stacks, the stacks and the
    TopMetal1 span of two flipped rows of the cell.

    A neighbour beyond either edge brings at most the current that
    neighbour(corner, layers) gives for one copy; by default the neighbour is
    the cell itself, either way round.
    """
    neighbour = neighbour or rail.edge
    layout, stacks, name = rail.layout, rail.stacks, rail.name
    count = len(stacks)
    at = lambda units: f"{layout.microns(units):.2f}"

    def worst(value):
        """Two rows at the worst corner."""
        by_corner = {corner: ROWS * value(corner) for corner in rail.cases}
        corner = max(by_corner, key=lambda key: (by_corner[key], key))
        return by_corner[corner], corner

    figures = []
    for layers, limit, label in [((metal,), WIRE_LIMIT[metal] * tp.RAIL_WIDTH, metal) for metal in tp.RAIL_LAYERS] + \
                                [(tp.RAIL_LAYERS, tp.RAIL_CURRENT_MA, "rail")]:
        detail = "Metal1 and Metal3 " if len(layers) > 1 else ""
        for index in range(count - 1):
            current, corner = worst(lambda corner: rail.copy(corner, [(("segment", index), layer) for layer in layers]))
            figures.append(Figure(rail.cell, "segment", f"{name} {label} x {at(stacks[index].right)} to {at(stacks[index + 1].left)}",
                                  current, limit, detail + "between stacks", corner))
        for side, edge in (("left", f"x 0 to {at(stacks[0].left)}"), ("right", f"x {at(stacks[-1].right)} to {at(layout.outline.width())}")):
            current, corner = worst(lambda corner: rail.copy(corner, [(("wrap", side), layer) for layer in layers])
                                    + neighbour(corner, layers))
            figures.append(Figure(rail.cell, "segment", f"{name} {label} {edge}", current, limit,
                                  detail + f"across the {side} edge, with the worst neighbour", corner))

    # a stack takes its own taps and, at most, every tap of both its segments
    for index, stack in enumerate(stacks):
        keys = [(("stack", index), "stack")]
        for layer in tp.RAIL_LAYERS:
            keys.append((("segment", index - 1), layer) if index > 0 else (("wrap", "left"), layer))
            keys.append((("segment", index), layer) if index < count - 1 else (("wrap", "right"), layer))
        outer = (index == 0) + (index == count - 1)
        current, corner = worst(lambda corner: rail.copy(corner, keys) + outer * neighbour(corner, tp.RAIL_LAYERS))
        figures.append(Figure(rail.cell, "stack", f"{name} stack x {at((stack.left + stack.right) // 2)}", current, stack.limit,
                              stack.describe(layout), corner))

    current, corner = worst(lambda corner: span_current(rail, corner))
    figures.append(Figure(rail.cell, "span", f"{name} TopMetal1", current, tp.J_TOPMETAL_MA_PER_UM * rail.top,
                          f"feeds {tp.FEED_PITCH:g} um apart, {rail.top:.2f} um wide", corner))
    return figures


def top_width(layout, centre):
    """Width of the TopMetal1 rail across the cell's middle."""
    middle = layout.outline.center().x
    line = kdb.Region(kdb.Box(middle, layout.units(centre - 10.0), middle + 1, layout.units(centre + 10.0)))
    pieces = [polygon.bbox() for polygon in (layout.regions["TopMetal1"] & line).each()
              if polygon.bbox().bottom <= layout.units(centre) <= polygon.bbox().top]
    if not pieces:
        raise DensityError(f"no TopMetal1 rail at y = {centre:g} um")
    return layout.microns(pieces[0].height())


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def cell_figures(cell, gds, schematics, deck, runs):
    layout = Layout(Path(gds) / f"{cell}.gds", cell)
    devices = read_devices(Path(gds) / f"{cell}.devices.json")
    try:
        schematic = read_netlist(Path(schematics) / f"{cell}.spice").subcircuits[cell.lower()]
    except BenchError as error:
        raise DensityError(str(error)) from None
    except KeyError:
        raise DensityError(f"{Path(schematics) / f'{cell}.spice'}: no subcircuit {cell}") from None

    if not runs:
        raise DensityError("no run folder of the dc bench was given")
    cases = {Path(folder).name: operating_points(deck, folder, cell, schematic) for folder in runs}
    placed = {device["name"] for device in devices}
    for corner, states in cases.items():
        for currents in states.values():
            missing = placed - {device for device, _ in currents}
            if missing:
                raise DensityError(f"{corner}: no current for {', '.join(sorted(missing))} of {cell}")

    def worst(terminal):
        found = [(currents[terminal], corner) for corner, states in cases.items() for currents in states.values()]
        return max(found, key=lambda item: (item[0], item[1]))

    figures = terminal_figures(cell, layout, devices, worst)
    rails = [rail_loads(cell, layout, devices, rail, centre, cases) for rail, centre in (("VEE", tp.VEE_Y), ("VCC", tp.VCC_Y))]
    return figures, rails


def library_figures(cells, gds, schematics, deck, runs):
    """Every figure of the cells, where a neighbour across a cell's edge is
    the worst edge of any of the cells, either way round."""
    figures, rails = [], []
    for cell in cells:
        terminals, found = cell_figures(cell, gds, schematics, deck, runs)
        figures += terminals
        rails += found

    def neighbour(name):
        return lambda corner, layers: max(rail.edge(corner, layers) for rail in rails if rail.name == name)

    for rail in rails:
        figures += rail_figures(rail, neighbour(rail.name))
    return figures


def report(figures):
    lines = [f"{'cell':<11} {'kind':<9} {'item':<38} {'mA':>7} {'limit':>7}  {'corner':<26} detail"]
    for figure in figures:
        flag = "" if figure.ok else "  OVER"
        lines.append(f"{figure.cell:<11} {figure.kind:<9} {figure.name:<38} {figure.current:7.3f} {figure.limit:7.3f}  "
                     f"{figure.corner:<26} {figure.detail}{flag}")
    return "\n".join(lines)


def worst_of_each_kind(figures):
    kinds = {}
    for figure in figures:
        if figure.kind not in kinds or figure.ratio > kinds[figure.kind].ratio:
            kinds[figure.kind] = figure
    return kinds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twinrail.density",
                                     description="Current density of the drawn cells at 125 C and 3.78 V.")
    parser.add_argument("cells", nargs="+", help="cells to check")
    parser.add_argument("--run", action="append", default=[], help="run folder of the dc bench at 125 C and 3.78 V (once per corner)")
    parser.add_argument("--deck", default="benches/dc.sp", help="the dc bench's deck")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds and CELL.devices.json")
    parser.add_argument("--schematics", default="build/spice", help="folder of the xschem netlists")
    arguments = parser.parse_args(argv)

    try:
        for cell in arguments.cells:
            if cell not in drawn():
                raise DensityError(f"{cell} is no drawn cell (drawn cells: {', '.join(drawn())})")
        figures = library_figures(arguments.cells, arguments.gds, arguments.schematics, arguments.deck, arguments.run)
    except (DensityError, OSError) as error:
        print(f"density: error: {error}", file=sys.stderr)
        return 2

    print(report(figures))
    print()
    for kind, figure in worst_of_each_kind(figures).items():
        print(f"worst {kind:<9} {figure.cell} {figure.name}: {figure.current:.3f} mA against {figure.limit:.3f} mA ({figure.corner})")
    over = [figure for figure in figures if not figure.ok]
    print(f"density: {len(figures)} figures, {len(over)} over the limit")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
