# ==============================================================================
# test_template.py: row cell template on the drawn layouts
# ==============================================================================

import functools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from twinrail import layers
from twinrail import template as tp
from twinrail.cells import CELLS as DRAWN, Cell, Held
from twinrail.layers import DRAWING, PIN
from twinrail.templatecheck import (COPIES, CUT_RULES, EDGE_CLEARANCE, RAIL_NAMES, STACK_CUTS,
                                    STACK_LAYERS, STACK_PADS, TOPVIA_EDGE, Drawn, Npn, TemplateError,
                                    cell_checks, cell_devices, check_boundary, check_collector_spacing,
                                    check_copies, check_edge_clearance, check_guard_ring, check_pairs,
                                    check_pin, check_rail_pins, check_rails, check_stacks,
                                    check_top_via_edges, collectors, copy_devices, copy_names, devices,
                                    domains, emitter_pairs, main, placements, signal_pins, storage_spacings,
                                    supply_rails, top_rails, vb_rail)

from conftest import cut_counts, template_stack as stack

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
SPICE = ROOT / "build" / "spice"

CELLS = tuple(sorted(name for name, cell in DRAWN.items() if cell.drawn))
RINGED = tuple(name for name in CELLS if DRAWN[name].ring)


# ------------------------------------------------------------------------------
# Building
# ------------------------------------------------------------------------------

BUILD_TIMEOUT = 600


def build(cell):
    """The cell's GDS, drawn again by make when missing or out of date."""
    path = GDS / ("%s.gds" % cell)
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


def drawn_devices(name):
    return cell_devices(drawn(name), SPICE / ("%s.spice" % name), GDS / ("%s.devices.json" % name))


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
    check_collector_spacing(drawn(name), drawn_devices(name))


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
            substrate=(), activ=(), trans=(), name="made_up"):
    """A cell with the template's outline, rails and stacks; extra shapes as (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def put(layer, box, purpose=None):
        number, datatype = layers.LAYERS[layer]
        top.shapes(layout.layer(number, datatype if purpose is None else purpose)).insert(db.DBox(*box))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*layers.text(layer))).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # outline and rails
    width = sites * tp.SITE_WIDTH
    put("prBoundary", (0, 0, width, tp.ROW_HEIGHT))
    for layer in tp.RAIL_LAYERS:
        for y in (tp.VEE_Y, tp.VCC_Y):
            put(layer, (0, y - rail_width / 2, width, y + rail_width / 2))
    for rail, y in zip(top_labels, (tp.VEE_Y, tp.VCC_Y)):
        box = (0, y - top_width / 2, width, y + top_width / 2)
        put(tp.TOP_LAYER, box)
        put(tp.TOP_LAYER, box, PIN)
        if rail:
            label(tp.TOP_LAYER, rail, width / 2, y)
    put(tp.VB_LAYER, (0, tp.VB_Y - vb_width / 2, width, tp.VB_Y + vb_width / 2))

    # rail stacks
    if stacks is None:
        stacks = on_sites(STACK_SITES)
    for x, y in stacks:
        for layer, box in flat(stack(x, y)):
            put(layer, box)

    # pins and extra shapes
    for pin, x, y1, y2 in pins:
        put(tp.PIN_LAYER, (x - tp.PIN_WIDTH / 2, y1, x + tp.PIN_WIDTH / 2, y2), PIN)
        label(tp.PIN_LAYER, pin, x, (y1 + y2) / 2)
    for layer, box in shapes:
        put(layer, box)
    for box in substrate:
        put("Substrate", box)
    for box in activ:
        put("Activ", box)
    for box in trans:
        put("TRANS", box)

    path = Path(folder) / ("%s.gds" % name)
    layout.write(str(path))
    return Drawn(path, name)


def redraw(cell, layer, purpose, boxes):
    """Replace the shapes of one layer and purpose of a made-up cell."""
    index = cell.layout.layer(layers.number(layer), purpose)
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
    redraw(cell, "Metal3", DRAWING, [(0.005, y - 1.0, width, y + 1.0) for y in (tp.VEE_Y, tp.VCC_Y)])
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
    cell.top.shapes(cell.layout.find_layer(*layers.text(tp.PIN_LAYER))).insert(text)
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
    index = cell.layout.find_layer(*layers.LAYERS["prBoundary"])
    cell.layout.clear_layer(index)
    cell.top.shapes(index).insert(db.DBox(0, 0, SITES * tp.SITE_WIDTH + 0.005, tp.ROW_HEIGHT))
    with pytest.raises(TemplateError, match="multiple of"):
        check_boundary(cell)


def test_boundary_one_track_over(tmp_path):
    cell = made_up(tmp_path)
    redraw(cell, "prBoundary", layers.LAYERS["prBoundary"][1], [(0, 0, SITES * tp.SITE_WIDTH + tp.TRACK_PITCH, tp.ROW_HEIGHT)])
    with pytest.raises(TemplateError, match="multiple of the 1.920 um site"):
        check_boundary(cell)


def test_boundary_short(tmp_path):
    cell = made_up(tmp_path)
    index = cell.layout.find_layer(*layers.LAYERS["prBoundary"])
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


# two rings side by side, each 6 um wide inside, and a pair's TRANS boxes
# in um for each
RINGS = (ring(0.5, 5.0, 8.5, 13.0, tp.RING_WIDTH), ring(9.0, 5.0, 17.0, 13.0, tp.RING_WIDTH))
PAIR_BOXES = ((2.0, 7.0, 3.0, 8.0), (5.0, 7.0, 6.0, 8.0))


def pair(cell, names, offset):
    return (names, [db.DBox(*box).moved(offset, 0).to_itype(cell.layout.dbu) for box in PAIR_BOXES])


def two_rings(tmp_path, second_width=tp.RING_WIDTH):
    second = ring(9.0, 5.0, 17.0, 13.0, second_width)
    return made_up(tmp_path, substrate=RINGS[0] + second, activ=RINGS[0] + second)


@pytest.mark.parametrize("order", [1, -1])
def test_each_pair_in_its_ring(tmp_path, order):
    cell = two_rings(tmp_path)
    check_guard_ring(cell, [pair(cell, ("QA", "QB"), 0.0), pair(cell, ("QC", "QD"), 8.5)][::order])


def test_pair_outside_every_ring(tmp_path):
    cell = two_rings(tmp_path)
    with pytest.raises(TemplateError, match="QC QD lies in 0 guard rings"):
        check_guard_ring(cell, [pair(cell, ("QA", "QB"), 0.0), pair(cell, ("QC", "QD"), 20.0)])


def test_pair_across_two_rings(tmp_path):
    cell = two_rings(tmp_path)
    with pytest.raises(TemplateError, match="QA QB lies in 0 guard rings"):
        check_guard_ring(cell, [pair(cell, ("QA", "QB"), 4.0)])


def test_ring_without_a_pair(tmp_path):
    cell = two_rings(tmp_path)
    with pytest.raises(TemplateError, match="holds 0 pairs"):
        check_guard_ring(cell, [pair(cell, ("QA", "QB"), 0.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_two_pairs_in_one_ring(tmp_path, order):
    cell = made_up(tmp_path, substrate=RINGS[0], activ=RINGS[0])
    inner = [pair(cell, ("QA", "QB"), 0.0), pair(cell, ("QC", "QD"), 0.5)][::order]
    with pytest.raises(TemplateError, match="holds 2 pairs"):
        check_guard_ring(cell, inner)


@pytest.mark.parametrize("width", [tp.RING_WIDTH - 0.005, tp.RING_WIDTH + 0.005])
def test_second_ring_off_width(tmp_path, width):
    cell = two_rings(tmp_path, width)
    with pytest.raises(TemplateError, match="sides"):
        check_guard_ring(cell)


def test_emitter_pairs_from_the_netlist(tmp_path):
    cell = made_up(tmp_path, substrate=RINGS[0], activ=RINGS[0],
                   trans=[PAIR_BOXES[0], PAIR_BOXES[1], (12.0, 20.0, 13.0, 21.0)])
    netlist = tmp_path / "made_up.spice"
    netlist.write_text(".subckt made_up A A_N Y Y_N VCC VEE\n"
                       "XQS1 Y_N A e VEE npn13G2 Nx=1\nXQS2 Y A_N e VEE npn13G2 Nx=1\n"
                       "XQF VCC A f VEE npn13G2 Nx=1\nXQD VCC VCC VEE VEE npn13G2 Nx=1\n.ends\n")
    listing = tmp_path / "made_up.devices.json"
    listing.write_text(json.dumps({"cell": "made_up", "devices": [
        {"name": "QS1", "kind": "npn13G2", "x": 2.5, "y": 7.5}, {"name": "QS2", "kind": "npn13G2", "x": 5.5, "y": 7.5},
        {"name": "QF", "kind": "npn13G2", "x": 12.5, "y": 20.5}]}))
    with pytest.raises(TemplateError, match="netlist npn"):
        emitter_pairs(cell, netlist, listing)
    netlist.write_text(netlist.read_text().replace("XQD VCC VCC VEE VEE npn13G2 Nx=1\n", ""))
    found = emitter_pairs(cell, netlist, listing)
    assert [names for names, _ in found] == [["QS1", "QS2"]]
    check_guard_ring(cell, found)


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
    redraw(cell, tp.TOP_LAYER, DRAWING,
           [(0, y - half + shift, width, y + half + shift) for y in (tp.VEE_Y, tp.VCC_Y)])
    with pytest.raises(TemplateError, match=tp.TOP_LAYER):
        check_rails(cell, tp.TOP_LAYER, top_rails())


@pytest.mark.parametrize("x1, x2", [(0.005, SITES * tp.SITE_WIDTH), (0, SITES * tp.SITE_WIDTH - 0.005)])
def test_top_rail_short_of_an_edge(tmp_path, x1, x2):
    cell = made_up(tmp_path)
    half = tp.TOP_WIDTH / 2
    redraw(cell, tp.TOP_LAYER, DRAWING, [(x1, y - half, x2, y + half) for y in (tp.VEE_Y, tp.VCC_Y)])
    with pytest.raises(TemplateError, match="not drawn over"):
        check_rails(cell, tp.TOP_LAYER, top_rails())


def test_top_rail_missing(tmp_path):
    cell = made_up(tmp_path)
    redraw(cell, tp.TOP_LAYER, DRAWING, [])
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
    redraw(cell, tp.TOP_LAYER, PIN, [(0, y - half, width - 0.005, y + half) for y in (tp.VEE_Y, tp.VCC_Y)])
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


@pytest.mark.parametrize("cut", STACK_CUTS)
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
        collectors(tmp_path / "cml_buf_2.spice", "cml_buf_2")


def test_missing_placement(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        placements(tmp_path / "cml_buf_2.devices.json", "cml_buf_2")


def test_garbled_placement(tmp_path):
    path = tmp_path / "cml_buf_2.devices.json"
    path.write_text('{"cell": "cml_buf_2", "devices": [{"name": "QX", "kind": "npn13G2"}]}')
    with pytest.raises(TemplateError, match="cannot be read"):
        placements(path, "cml_buf_2")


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
    top.shapes(layout.layer(*layers.LAYERS["TRANS"])).insert(db.DBox(1.0, 3.0, 4.0, 6.0))
    top.shapes(layout.layer(*layers.LAYERS["TRANS"])).insert(db.DBox(1.0, 20.0, 4.0, 23.0))
    layout.write(str(path))
    cell = Drawn(path, "made_up")
    with pytest.raises(TemplateError, match="not one each"):
        devices(cell, {"QA": "a", "QB": "b"}, {"QA": (2.0, 4.0), "QB": (3.0, 5.0)})


@pytest.mark.parametrize("text, message", [
    (".subckt cml_buf_2 A\n garbage\n.ends\n", "holds no"),
    (".subckt cml_buf_2 A Y\nXQ1 Y A e sub! npn13G2 Nx=1\n", "has no .ends"),
    (".subckt cml_bias IREF VB\nXQ1 VB IREF e sub! npn13G2 Nx=1\n.ends\n", "holds no subcircuit cml_buf_2"),
    (".subckt cml_buf_2 A Y\nXQ1 Y npn13G2 Nx=1\n.ends\n", "XQ1 has 1 nodes"),
])
def test_garbled_netlist(tmp_path, text, message):
    path = tmp_path / "cml_buf_2.spice"
    path.write_text(text)
    with pytest.raises(TemplateError, match=message):
        collectors(path, "cml_buf_2")


def test_collector_is_first_node(tmp_path):
    path = tmp_path / "cml_buf_2.spice"
    path.write_text(".subckt cml_buf_2 A Y\nXQ1 Y A e sub! npn13G2 Nx=1\n"
                    "XR1 Y VCC sub! rppd w=1e-6 l=2e-6 m=1 b=0\n.ends\n")
    assert collectors(path, "cml_buf_2") == {"Q1": "Y"}


def test_placement_extra_keys(tmp_path):
    path = tmp_path / "cml_buf_2.devices.json"
    path.write_text(json.dumps({"cell": "cml_buf_2", "devices": [
        {"name": "QX", "kind": "npn13G2", "x": 1.5, "y": 2.5, "nx": 1,
         "terminals": {"C": [1.0, 2.0, 2.0, 3.0]}},
        {"name": "RX", "kind": "rppd", "x": 4.0, "y": 5.0, "w": 1.0, "l": 2.0}]}))
    assert placements(path, "cml_buf_2") == {"QX": (1.5, 2.5)}


@pytest.mark.parametrize("text, message", [
    ("not json", "cannot be read"),
    ('{"devices": []}', "cannot be read"),
    ('{"cell": "cml_buf_2", "devices": {"name": "QX"}}', "cannot be read"),
    ('{"cell": "cml_buf_2", "devices": [{"name": "RX", "kind": "rppd", "x": 1.0}]}', "cannot be read"),
    ('{"cell": "cml_buf_2", "devices": [{"name": "QX", "kind": "npn13G2", "x": "left", "y": 1.0}]}',
     "cannot be read"),
    ('{"cell": "cml_buf_2", "devices": [{"name": "QX", "kind": "npn13G2", "x": NaN, "y": 1.0}]}',
     "places QX at"),
    ('{"cell": "cml_bias", "devices": []}', "of cell cml_bias, not cml_buf_2"),
    ('{"cell": "cml_buf_2", "devices": [{"name": "QX", "kind": "npn13G2", "x": 1.0, "y": 1.0},'
     ' {"name": "QX", "kind": "npn13G2", "x": 2.0, "y": 1.0}]}', "lists QX twice"),
])
def test_garbled_placements(tmp_path, text, message):
    path = tmp_path / "cml_buf_2.devices.json"
    path.write_text(text)
    with pytest.raises(TemplateError, match=message):
        placements(path, "cml_buf_2")


# ------------------------------------------------------------------------------
# Voted storage
# ------------------------------------------------------------------------------

STORAGE = (("Q", "Q_N"), ("qb", "qb_n"), ("qc", "qc_n"))
VOTED_CELL = "made_up_latch"

# A made-up voted cell on 1 um TRANS boxes, in um. Devices of different copies
# keep at least 10 um apart, while the shared follower QF stands 2 um from copy A.
VOTED = (
    ("QAP", "Q",    (1.0, 5.0, 2.0, 6.0),    "a"),
    ("QAN", "Q_N",  (3.0, 5.0, 4.0, 6.0),    "a"),
    ("QTA", "ta",   (1.0, 9.0, 2.0, 10.0),   "a"),
    ("QBP", "qb",   (14.0, 5.0, 15.0, 6.0),  "b"),
    ("QBN", "qb_n", (16.0, 5.0, 17.0, 6.0),  "b"),
    ("QCP", "qc",   (1.0, 20.0, 2.0, 21.0),  "c"),
    ("QCN", "qc_n", (3.0, 20.0, 4.0, 21.0),  "c"),
    ("QF",  "VCC",  (6.0, 5.0, 7.0, 6.0),    None),
)

# least spacings of VOTED worked out by hand
VOTED_PAIRS = [("a", "b", 10.0), ("a", "c", 14.0), ("b", "c", 296 ** 0.5)]
VOTED_NETS = [("a", "Q", 12.0), ("a", "Q_N", 10.0), ("b", "qb", 10.0), ("b", "qb_n", 12.0),
              ("c", "qc", 10.0), ("c", "qc_n", 101 ** 0.5)]


def voted_entry(name=VOTED_CELL, storage=STORAGE, row=True):
    return Cell(name=name, function="", tail="", ports=(), ring=False, benches=(), signoff={},
                row=row, drawn=False, held=(Held(clock=0, copies=storage),) if storage else ())


def npns(cell, rows=VOTED):
    return [Npn(name, net, db.DBox(*box).to_itype(cell.dbu), domain) for name, net, box, domain in rows]


def voted_files(folder, rows=VOTED, name=VOTED_CELL, entries=None):
    """GDS, netlist and device list of a made-up voted cell; the device list's entries may be given."""
    cell = made_up(folder, name=name, trans=[box for _, _, box, _ in rows])
    lines = ["XQ%s %s b%s e%s sub! npn13G2 Nx=1" % (device[1:], net, index, index)
             for index, (device, net, _, _) in enumerate(rows)]
    (folder / ("%s.spice" % name)).write_text(
        ".subckt %s Q Q_N VCC VEE\n%s\n.ends\n" % (name, "\n".join(lines)))
    if entries is None:
        entries = []
        for device, _, (x1, y1, x2, y2), domain in rows:
            entry = {"name": device, "kind": "npn13G2", "x": (x1 + x2) / 2, "y": (y1 + y2) / 2, "nx": 1}
            if domain is not None:
                entry["domain"] = domain
            entries.append(entry)
        entries.append({"name": "RLA", "kind": "rppd", "x": 10.0, "y": 25.0, "w": 2.0, "l": 2.815,
                        "domain": "a"})
    (folder / ("%s.devices.json" % name)).write_text(json.dumps({"cell": name, "devices": entries}))
    return cell, folder / ("%s.spice" % name), folder / ("%s.devices.json" % name)


def test_voted_cell_passes(tmp_path):
    cell, netlist, device_list = voted_files(tmp_path)
    found = copy_devices(cell, netlist, device_list, STORAGE)
    assert sorted(found) == sorted(npns(cell))
    check_copies(cell, found, STORAGE)


def far_pair(cell, dx, dy, order):
    """Two npn13G2 of domains a and b, off storage nets, 100 um beyond VOTED; gaps in database units."""
    first = db.Box(0, 0, 1000, 1000).moved(cell.units(100.0), 0)
    second = first.moved(first.width() + dx, first.height() + dy if dy else 0)
    return [Npn("QXA", "xa", first, "a"), Npn("QXB", "xb", second, "b")][::order]


@pytest.mark.parametrize("dx, dy, fails", [(10000, 0, False), (9995, 0, True),
                                           (6000, 8000, False), (5997, 7996, True)],
                         ids=["beside", "beside-short", "diagonal", "diagonal-short"])
@pytest.mark.parametrize("order", [1, -1])
def test_copy_spacing_limit(tmp_path, dx, dy, fails, order):
    cell = made_up(tmp_path)
    pair = far_pair(cell, dx, dy, order)
    if fails:
        with pytest.raises(TemplateError, match=r"QX[AB] \(domain [ab]\) and QX[AB] \(domain [ab]\) "
                                                r"are 9.995 um apart, under 10.0 um"):
            check_copies(cell, npns(cell) + pair, STORAGE)
    else:
        check_copies(cell, npns(cell) + pair, STORAGE)


@pytest.mark.parametrize("domains", [("a", "a"), ("a", None), (None, None)])
def test_same_or_shared_domain_may_be_close(tmp_path, domains):
    cell = made_up(tmp_path)
    pair = [npn._replace(domain=domain) for npn, domain in zip(far_pair(cell, 2000, 0, 1), domains)]
    check_copies(cell, npns(cell) + pair, STORAGE)


@pytest.mark.parametrize("device, domain, message", [
    ("QAP", "b", "QAP collects on Q of domain a but is in domain b"),
    ("QAN", None, "QAN collects on Q_N of domain a but has no domain"),
    ("QCN", "b", "QCN collects on qc_n of domain c but is in domain b"),
])
def test_storage_collector_off_its_copy(tmp_path, device, domain, message):
    cell = made_up(tmp_path)
    found = [npn._replace(domain=domain) if npn.name == device else npn for npn in npns(cell)]
    with pytest.raises(TemplateError, match=message):
        check_copies(cell, found, STORAGE)


def test_storage_net_without_collector(tmp_path):
    cell = made_up(tmp_path)
    found = [npn for npn in npns(cell) if npn.net != "qb_n"]
    with pytest.raises(TemplateError, match="no npn13G2 collects on the storage nets qb_n"):
        check_copies(cell, found, STORAGE)
    with pytest.raises(TemplateError, match="no npn13G2 collects on the storage nets qb_n"):
        storage_spacings(cell, found, STORAGE)


def test_too_many_copies():
    with pytest.raises(TemplateError, match="4 stored copies"):
        copy_names(STORAGE + (("qd", "qd_n"),))


def test_domains_read(tmp_path):
    _, _, device_list = voted_files(tmp_path)
    assert domains(device_list, VOTED_CELL, COPIES) == {name: domain for name, _, _, domain in VOTED}


@pytest.mark.parametrize("value", [1, "", "d", "A", None, ["a"]],
                         ids=["number", "empty", "no-copy", "upper-case", "null", "list"])
def test_garbled_domain(tmp_path, value):
    entries = [{"name": "QX", "kind": "npn13G2", "x": 1.5, "y": 5.5, "nx": 1, "domain": value}]
    _, _, device_list = voted_files(tmp_path, entries=entries)
    with pytest.raises(TemplateError, match="gives QX the domain"):
        domains(device_list, VOTED_CELL, COPIES)


def test_domain_beyond_the_copies(tmp_path):
    _, _, device_list = voted_files(tmp_path)
    domains(device_list, VOTED_CELL, COPIES)
    with pytest.raises(TemplateError, match="gives QCP the domain \"c\", not one of a, b"):
        domains(device_list, VOTED_CELL, COPIES[:2])


def test_garbled_domain_on_a_resistor(tmp_path):
    entries = [{"name": "RX", "kind": "rppd", "x": 1.0, "y": 1.0, "w": 1.0, "l": 2.0, "domain": 2}]
    _, _, device_list = voted_files(tmp_path, entries=entries)
    with pytest.raises(TemplateError, match="gives RX the domain 2"):
        domains(device_list, VOTED_CELL, COPIES)


def test_voted_device_list_missing(tmp_path):
    cell, netlist, device_list = voted_files(tmp_path)
    device_list.unlink()
    with pytest.raises(TemplateError, match="device list .* not found"):
        domains(device_list, VOTED_CELL, COPIES)
    with pytest.raises(TemplateError, match="device list .* not found"):
        copy_devices(cell, netlist, device_list, STORAGE)


@pytest.mark.parametrize("text", ["not json", '{"cell": "made_up_latch"}',
                                  '{"cell": "made_up_latch", "devices": ["QAP"]}'])
def test_voted_device_list_garbled(tmp_path, text):
    cell, netlist, device_list = voted_files(tmp_path)
    device_list.write_text(text)
    with pytest.raises(TemplateError, match="cannot be read"):
        copy_devices(cell, netlist, device_list, STORAGE)


@pytest.mark.parametrize("order", [1, -1])
def test_storage_spacings_by_hand(tmp_path, order):
    cell = made_up(tmp_path)
    pairs, nets = storage_spacings(cell, npns(cell, VOTED[::order]), STORAGE)
    assert [pair[:2] for pair in pairs] == [pair[:2] for pair in VOTED_PAIRS]
    assert [pair[2] for pair in pairs] == pytest.approx([pair[2] for pair in VOTED_PAIRS], abs=1e-9)
    assert [net[:2] for net in nets] == [net[:2] for net in VOTED_NETS]
    assert [net[2] for net in nets] == pytest.approx([net[2] for net in VOTED_NETS], abs=1e-9)


def test_storage_spacings_without_other_domains(tmp_path):
    cell = made_up(tmp_path)
    found = [npn._replace(domain="a") for npn in npns(cell)]
    with pytest.raises(TemplateError, match="no npn13G2 stands in a domain other than a"):
        storage_spacings(cell, found, STORAGE)


def test_copies_check_of_the_table(tmp_path):
    cell, netlist, device_list = voted_files(tmp_path)
    check = dict(cell_checks(voted_entry(), netlist, device_list))["copies"]
    check(cell)
    rows = [row[:3] + ("b",) if row[0] == "QAP" else row for row in VOTED]
    cell, netlist, device_list = voted_files(tmp_path, rows)
    with pytest.raises(TemplateError, match="QAP collects on Q of domain a but is in domain b"):
        check(cell)


# ------------------------------------------------------------------------------
# Checks that apply to each cell
# ------------------------------------------------------------------------------

def check_names(entry):
    return [name for name, _ in cell_checks(entry, Path("x.spice"), Path("x.devices.json"))]


@pytest.mark.parametrize("name", CELLS)
def test_checks_follow_the_table(name):
    names = check_names(DRAWN[name])
    assert "boundary" in names and "stacks" in names and "collectors" in names
    assert ("guard-ring" in names) == DRAWN[name].ring
    assert ("copies" in names) == bool(DRAWN[name].storage)


@pytest.mark.parametrize("ring", [False, True])
def test_block_keeps_the_hardening_checks(ring):
    block = Cell(name="block", function="", tail="", ports=(), ring=ring, benches=(), signoff={}, row=False)
    assert check_names(block) == (["guard-ring"] if ring else []) + ["collectors"]


@pytest.mark.parametrize("row", [True, False])
@pytest.mark.parametrize("storage", [(), STORAGE])
def test_copies_only_for_storage(row, storage):
    names = check_names(voted_entry(storage=storage, row=row))
    assert names.count("copies") == (1 if storage else 0)
    assert names[-1] == ("copies" if storage else "collectors")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

COMMAND_TIMEOUT = 300


def command(*args):
    """Exit status of the command and its lines keyed by cell and check."""
    run = subprocess.run([sys.executable, "-m", "twinrail.templatecheck", *map(str, args)],
                         cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                         capture_output=True, text=True, timeout=COMMAND_TIMEOUT)
    lines = run.stdout.splitlines()
    results = {}
    for line in lines[:-1]:
        cell, _, rest = line.partition(": ")
        check, _, outcome = rest.partition(" ")
        results[cell, check] = outcome
    return run, results


def summary(run):
    return run.stdout.splitlines()[-1]


def test_command_passes_drawn_cells():
    for name in CELLS:
        build(name)
    run, results = command(*CELLS)
    assert run.returncode == 0, run.stdout + run.stderr
    expected = sum(len(check_names(DRAWN[name])) for name in CELLS)
    assert len(results) == expected
    assert all(outcome == "ok" for outcome in results.values()), run.stdout
    assert summary(run) == "templatecheck: %d checks run, 0 failed" % expected


def test_command_missing_gds(tmp_path):
    run, results = command("cml_buf_2", "--gds", tmp_path)
    assert run.returncode == 1
    assert len(results) == len(check_names(DRAWN["cml_buf_2"]))
    for outcome in results.values():
        assert outcome.startswith("FAIL layout ") and outcome.endswith("cml_buf_2.gds not found")
    assert summary(run) == "templatecheck: %d checks run, %d failed" % (len(results), len(results))


def test_command_garbled_gds(tmp_path):
    (tmp_path / "cml_bias.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file")
    run, results = command("cml_bias", "--gds", tmp_path)
    assert run.returncode == 1
    assert results and all(outcome.startswith("FAIL cannot read") for outcome in results.values())


def test_command_missing_netlist(tmp_path):
    build("cml_buf_2")
    run, results = command("cml_buf_2", "--netlists", tmp_path)
    assert run.returncode == 1
    assert results.pop(("cml_buf_2", "collectors")).startswith("FAIL netlist")
    assert results.pop(("cml_buf_2", "guard-ring")).startswith("FAIL netlist")
    assert "not found" in run.stdout
    assert all(outcome == "ok" for outcome in results.values()), run.stdout


def test_command_garbled_device_list(tmp_path):
    (tmp_path / "cml_buf_2.gds").write_bytes(build("cml_buf_2").read_bytes())
    (tmp_path / "cml_buf_2.devices.json").write_text('{"cell": "cml_buf_2", "devices": [{"name": "QS1"}]}')
    run, results = command("cml_buf_2", "--gds", tmp_path)
    assert run.returncode == 1
    assert results.pop(("cml_buf_2", "collectors")).startswith("FAIL device list")
    assert results.pop(("cml_buf_2", "guard-ring")).startswith("FAIL device list")
    assert "cannot be read" in run.stdout
    assert all(outcome == "ok" for outcome in results.values()), run.stdout


def test_command_unknown_cell():
    build("cml_bias")
    run, results = command("nocell", "cml_bias")
    assert run.returncode == 1
    assert results.pop(("nocell", "cell")).startswith("FAIL nocell is no drawn cell")
    assert results and all(outcome == "ok" for outcome in results.values()), run.stdout
    assert summary(run) == "templatecheck: %d checks run, 1 failed" % (len(results) + 1)


@pytest.mark.parametrize("args", [(), ("cml_bias", "--bogus"), ("cml_bias", "--gds")])
def test_command_bad_usage(args):
    run, _ = command(*args)
    assert run.returncode == 2, run.stdout + run.stderr
    assert "usage:" in run.stderr


# A made-up cml_bias with two npn13G2 on their own TRANS boxes, and its
# netlist and device list beside it.
FAKE_NETLIST = """\
.subckt cml_bias IREF VB VCC VEE
XQ1 VCC IREF n1 sub! npn13G2 Nx=1
XQ2 n1 n1 VEE sub! npn13G2 Nx=1
XR1 n1 VEE sub! rppd w=1e-6 l=10e-6 m=1 b=0
.ends
"""
FAKE_TRANS = [(3.0, 8.0, 5.0, 10.0), (10.0, 8.0, 12.0, 10.0)]
FAKE_DEVICES = {"cell": "cml_bias", "devices": [
    {"name": "Q1", "kind": "npn13G2", "x": 4.0, "y": 9.0, "nx": 1},
    {"name": "Q2", "kind": "npn13G2", "x": 11.0, "y": 9.0, "nx": 1},
    {"name": "R1", "kind": "rppd", "x": 7.0, "y": 15.0, "w": 1.0, "l": 10.0}]}


def fake_bias(folder, pins=(("IREF", tp.pin_x(2)), ("VB", tp.pin_x(5))), trans=FAKE_TRANS, stacks=None):
    made_up(folder, name="cml_bias", stacks=stacks, trans=trans,
            pins=[(pin, x, 6.0, 9.0) for pin, x in pins])
    (folder / "cml_bias.spice").write_text(FAKE_NETLIST)
    (folder / "cml_bias.devices.json").write_text(json.dumps(FAKE_DEVICES))


def test_command_passes_made_up_cell(tmp_path):
    fake_bias(tmp_path)
    run, results = command("cml_bias", "--gds", tmp_path, "--netlists", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(results) == len(check_names(DRAWN["cml_bias"]))
    assert all(outcome == "ok" for outcome in results.values()), run.stdout


@pytest.mark.parametrize("fault, check, message", [
    (dict(pins=(("IREF", tp.pin_x(2) + 0.005), ("VB", tp.pin_x(5)))), "pins", "pin IREF .* not centred on"),
    (dict(pins=(("A", tp.pin_x(5)), ("A_N", tp.pin_x(2)))), "pairs", "A at .* is not left of A_N"),
    (dict(trans=[(3.0, 8.0, 5.0, 10.0), (6.995, 8.0, 12.0, 10.0)]), "collectors", "Q1 .* Q2 .* 1.995 um apart"),
    (dict(stacks=on_sites((2, 7), (tp.VEE_Y,))), "stacks", "no via stack under the VCC rail"),
], ids=["pins", "pairs", "collectors", "stacks"])
def test_command_fails_made_up_fault(tmp_path, fault, check, message):
    fake_bias(tmp_path, **fault)
    run, results = command("cml_bias", "--gds", tmp_path, "--netlists", tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    outcome = results.pop(("cml_bias", check))
    assert re.match("FAIL .*" + message, outcome), outcome
    assert all(outcome == "ok" for outcome in results.values()), run.stdout
    assert summary(run) == "templatecheck: %d checks run, 1 failed" % (len(results) + 1)


# ------------------------------------------------------------------------------
# Storage spacing report
# ------------------------------------------------------------------------------

def report(monkeypatch, capsys, folder, name=VOTED_CELL):
    """Exit status and printed lines of the report on a made-up voted cell of the table."""
    monkeypatch.setitem(DRAWN, VOTED_CELL, voted_entry())
    status = main(["--spacings", name, "--gds", str(folder), "--netlists", str(folder)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def test_report_figures(tmp_path, monkeypatch, capsys):
    voted_files(tmp_path)
    status, lines, err = report(monkeypatch, capsys, tmp_path)
    assert status == 0, err
    rows = [line.split() for line in lines[1:]]
    assert rows[1:4] == [["A-B", "Q", "Q_N", "qb", "qb_n", "10.000"],
                         ["A-C", "Q", "Q_N", "qc", "qc_n", "14.000"],
                         ["B-C", "qb", "qb_n", "qc", "qc_n", "17.205"]]
    assert rows[5:] == [["A", "Q", "12.000"], ["A", "Q_N", "10.000"], ["B", "qb", "10.000"],
                        ["B", "qb_n", "12.000"], ["C", "qc", "10.000"], ["C", "qc_n", "10.050"]]


@pytest.mark.parametrize("fault, message", [
    ("gds", "layout .* not found"),
    ("spice", "netlist .* not found"),
    ("devices.json", "device list .* not found"),
])
def test_report_missing_input(tmp_path, monkeypatch, capsys, fault, message):
    voted_files(tmp_path)
    (tmp_path / ("%s.%s" % (VOTED_CELL, fault))).unlink()
    status, lines, err = report(monkeypatch, capsys, tmp_path)
    assert status == 1 and not lines
    assert re.search(message, err), err


@pytest.mark.parametrize("fault, text, message", [
    ("gds", "\x00\x06\x00\x02\x02\x58 this is no stream file", "cannot read"),
    ("spice", ".subckt made_up_latch Q\nXQAP Q npn13G2\n.ends\n", "XQAP has 1 nodes"),
    ("devices.json", '{"cell": "made_up_latch", "devices": [{"name": "QAP", "kind": "npn13G2", '
                     '"x": 1.5, "y": 5.5, "domain": 3}]}', "gives QAP the domain 3"),
])
def test_report_garbled_input(tmp_path, monkeypatch, capsys, fault, text, message):
    voted_files(tmp_path)
    (tmp_path / ("%s.%s" % (VOTED_CELL, fault))).write_text(text)
    status, lines, err = report(monkeypatch, capsys, tmp_path)
    assert status == 1 and not lines
    assert message in err, err


@pytest.mark.parametrize("name, message", [("cml_bias", "cml_bias has no voted storage"),
                                           ("nocell", "nocell is no cell of the table")])
def test_report_needs_storage(tmp_path, monkeypatch, capsys, name, message):
    status, lines, err = report(monkeypatch, capsys, tmp_path, name)
    assert status == 1 and not lines
    assert message in err, err


def test_report_command_fails_without_layout(tmp_path):
    run, _ = command("--spacings", "cml_latch_2", "--gds", tmp_path, "--netlists", tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "cml_latch_2.gds not found" in run.stderr
