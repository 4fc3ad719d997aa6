# ==============================================================================
# test_density.py: current-density check on made-up and drawn cells
# ==============================================================================

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from twinrail import density
from twinrail import template as tp
from twinrail.benches.spice import read_circuit, read_raw
from twinrail.cells import drawn

from conftest import template_stack

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/density"

LAYERS = density.LAYERS
CORNER = "tt_27"


# ------------------------------------------------------------------------------
# made-up cells
# ------------------------------------------------------------------------------

class Drawing:
    """A made-up row cell drawn straight into a GDS, in um."""

    def __init__(self, sites):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("made_up")
        self.width = sites * tp.SITE_WIDTH
        self.rect((189, 4), 0, 0, self.width, tp.ROW_HEIGHT)
        for y in (tp.VEE_Y, tp.VCC_Y):
            for layer in tp.RAIL_LAYERS:
                self.rect(LAYERS[layer], 0, y - tp.RAIL_WIDTH / 2, self.width, y + tp.RAIL_WIDTH / 2)
            self.rect(LAYERS["TopMetal1"], 0, y - tp.TOP_WIDTH / 2, self.width, y + tp.TOP_WIDTH / 2)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, cut, x, y, columns, rows, size, space):
        x0 = x - (columns * size + (columns - 1) * space) / 2
        y0 = y - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                left, bottom = x0 + column * (size + space), y0 + row * (size + space)
                self.rect(LAYERS[cut], left, bottom, left + size, bottom + size)

    def stack(self, x, y, skip=()):
        """A rail stack as the template draws it, without the levels in skip."""
        for name, boxes in template_stack(x, y).items():
            if name not in skip:
                for box in boxes:
                    self.rect(LAYERS[name], *box)

    def write(self, folder, devices):
        path = Path(folder) / "made_up.gds"
        self.layout.write(str(path))
        return density.Layout(path, "made_up"), devices


def stacked(sites=(1, 6), count=8):
    """A made-up cell with template stacks on the given sites of both rails."""
    drawing = Drawing(count)
    for site in sites:
        drawing.stack(tp.site_centre(site), tp.VEE_Y)
        drawing.stack(tp.site_centre(site), tp.VCC_Y)
    return drawing


def resistor(name, x, y, w=0.9, l=2.0):
    """An rppd with its heads where the kit's PCell draws them."""
    return {"name": name, "kind": "rppd", "x": x, "y": y, "w": w, "l": l,
            "terminals": {"1": ["Metal1", [x + 0.02, y - 0.43, x + w - 0.02, y - 0.13]],
                          "2": ["Metal1", [x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43]]}}


def transistor(name, x, y):
    """An Nx = 1 npn13G2 with its strips and emitter plate where the kit's PCell draws them."""
    return {"name": name, "kind": "npn13G2", "x": x, "y": y, "nx": 1,
            "terminals": {"C": ["Metal1", [x - 0.925, y + 1.01, x + 0.925, y + 1.25]],
                          "B": ["Metal1", [x - 0.975, y - 1.26, x + 0.975, y - 1.02]],
                          "E": ["Metal2", [x - 0.925, y - 0.785, x + 0.925, y + 0.77]]}}


def heads(drawing, device):
    for layer, box in density.terminals(device).values():
        drawing.rect(LAYERS[layer], *box)


def foot_on_metal3(drawing, device, x):
    """Head 1 of a resistor taken up to Metal3 and down into the VEE band at x."""
    layer, (x1, y1, x2, y2) = density.terminals(device)["1"]
    for metal in ("Metal1", "Metal2", "Metal3"):
        drawing.rect(LAYERS[metal], x1, y1, x2, y2)
    drawing.cuts("Via1", (x1 + x2) / 2, (y1 + y2) / 2, 1, 1, 0.19, 0.22)
    drawing.cuts("Via2", (x1 + x2) / 2, (y1 + y2) / 2, 1, 1, 0.19, 0.22)
    drawing.rect(LAYERS["Metal3"], min(x1, x - 0.4), y1, max(x2, x + 0.4), y2)
    drawing.rect(LAYERS["Metal3"], x - 0.4, 0, x + 0.4, y2)


def cases(*states, corner=CORNER):
    """One corner whose states give each resistor the current in mA listed."""
    return {corner: {f"s{index}": {(name, pin): current for name, current in state.items() for pin in ("1", "2", "R")}
                     for index, state in enumerate(states)}}


def loads(layout, devices, found, rail="VEE"):
    centre = tp.VEE_Y if rail == "VEE" else tp.VCC_Y
    return density.rail_loads("made_up", layout, devices, rail, centre, found)


def rails(layout, devices, found, rail="VEE", neighbour=None):
    return density.rail_figures(loads(layout, devices, found, rail), neighbour)


def pick(figures, text):
    chosen = [figure for figure in figures if text in figure.name]
    assert len(chosen) == 1, [figure.name for figure in figures]
    return chosen[0]


def segment(figures, layer, edge=None, rail="VEE"):
    """The one segment of a rail with two stacks between them, or the one
    across its left or right edge."""
    detail = f"across the {edge} edge, with the worst neighbour" if edge else "between stacks"
    name = f"{rail} {layer} x" if layer != "both" else f"{rail} rail x"
    chosen = [figure for figure in figures if figure.kind == "segment" and figure.name.startswith(name)
              and figure.detail.endswith(detail)]
    assert len(chosen) == 1, [(figure.name, figure.detail) for figure in figures]
    return chosen[0]


def stacks_of(figures, rail="VEE"):
    return [figure for figure in figures if figure.kind == "stack" and figure.name.startswith(rail)]


def two_stacks(tmp_path):
    """Stacks on sites 1 and 6 of an 8-site cell, one resistor head between them in the VEE band."""
    drawing = stacked()
    device = resistor("R1", 6.0, 0.6)
    heads(drawing, device)
    return drawing.write(tmp_path, [device])


# ------------------------------------------------------------------------------
# segments, stacks and spans
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("current, fails", [(0.5005, True), (0.4995, False)])
def test_metal1_segment_limit(tmp_path, current, fails):
    layout, devices = two_stacks(tmp_path)
    figure = segment(rails(layout, devices, cases({"R1": current})), "Metal1")
    assert figure.current == pytest.approx(2 * current)
    assert figure.limit == pytest.approx(1.0)
    assert figure.ok is not fails


# The Metal3 segment limit (2 mA) lies above the 1.8 mA of both layers, so a
# Metal3 tap reaches the sum's limit first.
@pytest.mark.parametrize("current, fails", [(0.9005, True), (0.8995, False)])
def test_rail_sum_limit_with_a_metal3_tap(tmp_path, current, fails):
    drawing = stacked()
    device = resistor("R1", 6.0, 3.0)
    heads(drawing, device)
    foot_on_metal3(drawing, device, 7.0)
    layout, devices = drawing.write(tmp_path, [device])
    found = rails(layout, devices, cases({"R1": current}))
    assert segment(found, "Metal3").current == pytest.approx(2 * current)
    assert segment(found, "Metal1").current == 0
    total = segment(found, "both")
    assert total.limit == pytest.approx(tp.RAIL_CURRENT_MA)
    assert total.ok is not fails


@pytest.mark.parametrize("current, fails", [(1.4005, True), (1.3995, False)])
def test_stack_limit(tmp_path, current, fails):
    drawing = stacked()
    device = resistor("R1", tp.site_centre(1) - 0.45, 0.6)
    heads(drawing, device)
    layout, devices = drawing.write(tmp_path, [device])
    found = rails(layout, devices, cases({"R1": current}))
    stack = stacks_of(found)[0]
    assert stack.limit == pytest.approx(4 * tp.I_TOPVIA_MA)
    assert stack.current == pytest.approx(2 * current)
    assert stack.ok is not fails
    assert segment(found, "Metal1").current == 0


@pytest.mark.parametrize("missing", ["Via2", "Via3", "Via4"])
def test_stack_missing_a_level_has_no_capacity(tmp_path, missing):
    drawing = Drawing(8)
    drawing.stack(tp.site_centre(1), tp.VEE_Y, skip=(missing,))
    drawing.stack(tp.site_centre(6), tp.VEE_Y)
    for site in (1, 6):
        drawing.stack(tp.site_centre(site), tp.VCC_Y)
    layout, devices = drawing.write(tmp_path, [])
    first, second = stacks_of(rails(layout, devices, cases({})))
    assert first.limit == 0 and first.ok
    assert second.limit == pytest.approx(4 * tp.I_TOPVIA_MA)


def test_stack_without_via1_fails(tmp_path):
    drawing = Drawing(8)
    drawing.stack(tp.site_centre(1), tp.VEE_Y, skip=("Via1",))
    layout, devices = drawing.write(tmp_path, [])
    with pytest.raises(density.DensityError, match="no Via1 cut"):
        rails(layout, devices, cases({}))


def test_pad_without_top_vias_is_no_stack(tmp_path):
    drawing = Drawing(8)
    drawing.stack(tp.site_centre(1), tp.VEE_Y, skip=("TopVia1",))
    drawing.stack(tp.site_centre(6), tp.VEE_Y)
    layout, devices = drawing.write(tmp_path, [])
    assert len(stacks_of(rails(layout, devices, cases({})))) == 1


def test_rail_without_stacks_fails(tmp_path):
    layout, devices = Drawing(8).write(tmp_path, [])
    with pytest.raises(density.DensityError, match="no VEE rail stack"):
        rails(layout, devices, cases({}))


def test_span_against_hand_figure(tmp_path):
    layout, devices = two_stacks(tmp_path)
    span = pick(rails(layout, devices, cases({"R1": 0.3})), "VEE TopMetal1")
    cells = math.ceil(100 / (8 * tp.SITE_WIDTH))
    assert span.current == pytest.approx(2 * cells * 0.3)
    assert span.limit == pytest.approx(tp.J_TOPMETAL_MA_PER_UM * tp.TOP_WIDTH)


def test_span_of_a_cell_wider_than_half_the_feed_pitch(tmp_path):
    # 12 stacks 9.6 um apart, each with its own tap: 100 um beside a feed
    # holds 11 of them, not the whole cell
    drawing = Drawing(60)
    devices = []
    for index, site in enumerate(range(2, 58, 5)):
        drawing.stack(tp.site_centre(site), tp.VEE_Y)
        drawing.stack(tp.site_centre(site), tp.VCC_Y)
        device = resistor(f"R{index}", tp.site_centre(site) - 0.45, 0.6)
        heads(drawing, device)
        devices.append(device)
    layout, devices = drawing.write(tmp_path, devices)
    span = pick(rails(layout, devices, cases({device["name"]: 0.4 for device in devices})), "VEE TopMetal1")
    assert span.current == pytest.approx(2 * 11 * 0.4)


@pytest.mark.parametrize("current, fails", [(0.7502, True), (0.7498, False)])
def test_span_limit(tmp_path, current, fails):
    # 100 um beside a feed holds seven cells of 15.36 um, two rows of them
    layout, devices = two_stacks(tmp_path)
    per_cell = 7.5 * tp.TOP_WIDTH / (2 * 7) * current / 0.75
    span = pick(rails(layout, devices, cases({"R1": per_cell})), "VEE TopMetal1")
    assert span.ok is not fails


def test_span_limit_follows_the_drawn_top_metal(tmp_path):
    drawing = Drawing(8)
    index = drawing.layout.layer(*LAYERS["TopMetal1"])
    drawing.top.shapes(index).clear()
    drawing.rect(LAYERS["TopMetal1"], 0, -1, drawing.width, 1)
    layout, _ = drawing.write(tmp_path, [])
    assert density.top_width(layout, tp.VEE_Y) == pytest.approx(2.0)
    with pytest.raises(density.DensityError, match="no TopMetal1 rail"):
        density.top_width(layout, tp.VCC_Y)


# ------------------------------------------------------------------------------
# worst states, corners and copies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_segment_takes_the_worst_state_in_either_order(tmp_path, order):
    layout, devices = two_stacks(tmp_path)
    states = [{"R1": 0.2}, {"R1": 0.45}][::order]
    figure = segment(rails(layout, devices, cases(*states)), "Metal1")
    assert figure.current == pytest.approx(0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(tmp_path, order):
    layout, devices = two_stacks(tmp_path)
    corners = [cases({"R1": 0.2}, corner="tt_27"), cases({"R1": 0.45}, corner="ss_125")][::order]
    figure = segment(rails(layout, devices, corners[0] | corners[1]), "Metal1")
    assert figure.current == pytest.approx(0.9)
    assert figure.corner == "ss_125"


def test_each_row_copy_takes_its_own_worst_state(tmp_path):
    # two heads in one segment, each high in another state
    drawing = stacked()
    first, second = resistor("R1", 5.0, 0.6), resistor("R2", 7.0, 0.6)
    for device in (first, second):
        heads(drawing, device)
    layout, devices = drawing.write(tmp_path, [first, second])
    figure = segment(rails(layout, devices, cases({"R1": 0.4, "R2": 0.0}, {"R1": 0.0, "R2": 0.3})), "Metal1")
    assert figure.current == pytest.approx(0.8)


def edge_cell(tmp_path, left_current=None):
    """Stacks on sites 2 and 5 of an 8-site cell, one head before the first
    stack (R1) and one after the last (R2)."""
    drawing = stacked((2, 5))
    left, right = resistor("R1", 1.0, 0.6), resistor("R2", 13.0, 0.6)
    for device in (left, right):
        heads(drawing, device)
    return drawing.write(tmp_path, [left, right])


@pytest.mark.parametrize("order", [1, -1])
def test_edge_segment_takes_the_worse_edge_as_its_neighbour(tmp_path, order):
    # a neighbour may be the cell itself either way round, each copy in its
    # own worst state
    layout, devices = edge_cell(tmp_path)
    states = [{"R1": 0.3, "R2": 0.0}, {"R1": 0.0, "R2": 0.2}][::order]
    found = rails(layout, devices, cases(*states))
    assert segment(found, "Metal1", edge="left").current == pytest.approx(2 * (0.3 + 0.3))
    assert segment(found, "Metal1", edge="right").current == pytest.approx(2 * (0.2 + 0.3))


@pytest.mark.parametrize("current, fails", [(0.2505, True), (0.2495, False)])
def test_cell_beside_its_mirror_image(tmp_path, current, fails):
    layout, devices = edge_cell(tmp_path)
    found = rails(layout, devices, cases({"R1": 0.0, "R2": current}))
    right = segment(found, "Metal1", edge="right")
    assert right.current == pytest.approx(4 * current)
    assert right.ok is not fails


def test_edge_and_outer_stacks_take_the_library_neighbour(tmp_path):
    layout, devices = edge_cell(tmp_path)
    found = rails(layout, devices, cases({"R1": 0.1, "R2": 0.0}), neighbour=lambda corner, layers: 0.35)
    assert segment(found, "Metal1", edge="left").current == pytest.approx(2 * (0.1 + 0.35))
    assert segment(found, "Metal1", edge="right").current == pytest.approx(2 * 0.35)
    first, last = stacks_of(found)
    assert first.current == pytest.approx(2 * (0.1 + 0.35))
    assert last.current == pytest.approx(2 * 0.35)


@pytest.mark.parametrize("left, right, expected", [
    (100, 200, [(("wrap", "left"), 100)]),
    (100, 1100, [(("wrap", "left"), 900), (("stack", 0), 100)]),
    (1400, 2500, [(("stack", 0), 100), (("segment", 0), 500), (("stack", 1), 500)]),
    (2900, 3500, [(("stack", 1), 100), (("wrap", "right"), 500)]),
    (3100, 3500, [(("wrap", "right"), 400)]),
])
def test_split_of_a_tap(left, right, expected):
    stacks = [density.Stack(1000, 1500, {}), density.Stack(2000, 3000, {})]
    assert density.split(left, right, stacks) == expected


# ------------------------------------------------------------------------------
# terminals and resistor bodies
# ------------------------------------------------------------------------------

def npn_cell(tmp_path, wrap):
    drawing = stacked()
    device = transistor("Q1", 7.0, 12.0)
    terminals = density.terminals(device)
    for layer, box in terminals.values():
        drawing.rect(LAYERS[layer], *box)
    x1, y1, x2, y2 = terminals["C"][1]
    grow = 0.3 if wrap else 0.0
    drawing.rect(LAYERS["Metal1"], x1 - grow, y1, x2 + grow, y2 + 1.0)
    return drawing.write(tmp_path, [device])


@pytest.mark.parametrize("wrap, current, fails", [
    (False, 0.9255, True), (False, 0.9245, False),
    (True, 1.1655, True), (True, 1.1645, False),
])
def test_collector_strip_exit(tmp_path, wrap, current, fails):
    layout, devices = npn_cell(tmp_path, wrap)
    figures = density.terminal_figures("made_up", layout, devices, lambda terminal: (current, CORNER))
    collector = pick(figures, "Q1.C")
    assert collector.limit == pytest.approx(0.5 * (1.85 + (0.48 if wrap else 0.0)))
    assert collector.ok is not fails


@pytest.mark.parametrize("current, fails", [(0.6005, True), (0.5995, False)])
def test_resistor_body_limit(tmp_path, current, fails):
    drawing = Drawing(8)
    device = resistor("R1", 6.0, 8.0, w=1.0)
    heads(drawing, device)
    layout, devices = drawing.write(tmp_path, [device])
    figures = density.terminal_figures("made_up", layout, devices, lambda terminal: (current, CORNER))
    body = [figure for figure in figures if figure.kind == "rppd"][0]
    assert body.limit == pytest.approx(0.6)
    assert body.ok is not fails


def test_cuts_on_a_terminal_add_their_capacity(tmp_path):
    drawing = Drawing(8)
    device = resistor("R1", 6.0, 8.0, w=2.0)
    heads(drawing, device)
    layer, (x1, y1, x2, y2) = density.terminals(device)["2"]
    drawing.cuts("Via1", (x1 + x2) / 2, (y1 + y2) / 2, 3, 1, 0.19, 0.22)
    layout, devices = drawing.write(tmp_path, [device])
    figures = density.terminal_figures("made_up", layout, devices, lambda terminal: (0.5, CORNER))
    assert pick(figures, "R1.2").limit == pytest.approx(3 * tp.I_VIA_MA)
    assert pick(figures, "R1.1").limit == 0


# ------------------------------------------------------------------------------
# the drawn buffer on a captured run
# ------------------------------------------------------------------------------

def built(*targets):
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *targets],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, (run.stdout + run.stderr)[-600:]


@pytest.fixture(scope="module")
def views():
    built(*[f"build/gds/{cell}.gds" for cell in drawn()], *[f"build/spice/{cell}.spice" for cell in drawn()])


# the captured run holds the bias cell and the buffer, with the deck that made it
CAPTURED = ("cml_bias", "cml_buf_2")
DECK     = CASES / "tt_27" / "dc.sp"


def captured(folder):
    shutil.copytree(CASES / "tt_27", folder)
    for kept in Path(folder).glob("*.raw.txt"):
        kept.rename(kept.with_suffix(""))
    return folder


def check(folder, cells=("cml_buf_2",)):
    return subprocess.run([sys.executable, "-m", "twinrail.density", *cells, "--run", str(folder),
                           "--deck", str(DECK), "--gds", str(ROOT / "build/gds"),
                           "--schematics", str(ROOT / "build/spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_captured_cells_pass(views, tmp_path):
    done = check(captured(tmp_path / "run"), CAPTURED)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "0 over the limit" in done.stdout


def as_transient(path, first_scale):
    """The one-point plot at `path` turned into a two-point transient whose
    first point is the original scaled and whose last point is the original."""
    text = path.read_text()
    head, _, body = text.partition("\nValues:\n")
    values = body.split()[1:]
    first = ["%.15e" % (float(value) * first_scale) for value in values]
    head = head.replace("No. Points: 1", "No. Points: 2").replace("Operating Point", "Transient Analysis")
    path.write_text(head + "\nValues:\n 0\t" + "\n\t".join(first) + "\n 1\t" + "\n\t".join(values) + "\n")


def test_held_state_is_read_at_its_last_point(views, tmp_path):
    schematic = density.read_netlist(ROOT / "build/spice/cml_buf_2.spice").subcircuits["cml_buf_2"]
    steady = density.operating_points(DECK, captured(tmp_path / "steady"), "cml_buf_2", schematic)
    folder = captured(tmp_path / "held")
    as_transient(folder / "dc_a_high.raw", 3.0)
    held = density.operating_points(DECK, folder, "cml_buf_2", schematic)
    assert held.keys() == steady.keys()
    for state in steady:
        assert held[state] == pytest.approx(steady[state], rel=1e-9)
    assert max(held["dc_a_high"].values()) > 0


def test_rail_current_equals_hand_sum_of_branch_currents(views, tmp_path):
    folder = captured(tmp_path / "run")
    layout = density.Layout(ROOT / "build/gds/cml_buf_2.gds", "cml_buf_2")
    devices = density.read_devices(ROOT / "build/gds/cml_buf_2.devices.json")
    schematic = density.read_netlist(ROOT / "build/spice/cml_buf_2.spice").subcircuits["cml_buf_2"]
    found = {"run": density.operating_points(DECK, folder, "cml_buf_2", schematic)}

    # loads and pull-downs from the extracted netlist by their nets
    extracted = density.read_netlist(folder / "cells.spice").subcircuits["cml_buf_2"]
    resistors = {element.name.lower(): element.nodes[:2] for element in extracted.elements if element.model == "rppd"}
    loads_on_vcc = [name for name, nets in resistors.items() if "VCC" in nets]
    feet = [name for name, nets in resistors.items() if "VEE" in nets]
    assert len(loads_on_vcc) == 2 and len(feet) == 3

    sums = {"VCC": [], "VEE": []}
    for state in ("dc_a_high", "dc_a_low"):
        plot = read_raw(folder / f"{state}.raw")
        flow = lambda name: abs(plot.vector(f"v(n.xcml_buf_2.{name}.nr1#flow(b_re1))")[0])
        followers = sum(abs(plot.current(f"q.xcml_buf_2.{name}.qnpn13g2", "ic")) for name in ("xqfa", "xqfan"))
        sums["VCC"].append(1e3 * (followers + sum(flow(name) for name in loads_on_vcc)))
        sums["VEE"].append(1e3 * sum(flow(name) for name in feet))

        # the tail's degeneration carries the tail's emitter current
        tail = abs(plot.current("q.xcml_buf_2.xqt.qnpn13g2", "ie"))
        degeneration = [name for name in feet if "nte" in resistors[name]]
        assert flow(degeneration[0]) == pytest.approx(tail, rel=1e-6)

    for rail, centre in (("VCC", tp.VCC_Y), ("VEE", tp.VEE_Y)):
        taps = density.rail_loads("cml_buf_2", layout, devices, rail, centre, found)
        assert taps.copy("run", list(taps.loads)) == pytest.approx(max(sums[rail]), rel=1e-9)
        for shares in taps.shares("run"):
            assert sum(shares) == pytest.approx(min(sums[rail]), rel=1e-9) or \
                   sum(shares) == pytest.approx(max(sums[rail]), rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "dc_a_low.raw").unlink(), "no such file"),
    (lambda folder: replace(folder / "dc_a_high.raw", r"(Values:\n\s*0\s+)\S+", r"\g<1>1.2.3"), "not a number"),
    (lambda folder: replace(folder / "dc_a_high.raw", r"xcml_buf_2\.xqs1\.qnpn13g2\[ic\]", "xcml_buf_2.xqs9.qnpn13g2[ic]"), "no vector"),
    (lambda folder: replace(folder / "run.sp", r"\.temp 125\.0", ".temp 27"), "not at 125 C"),
    (lambda folder: replace(folder / "run.sp", r"(?m)^\.param vdd=.*$", ""), "no .temp or no .param vdd"),
    (lambda folder: (folder / "cells.spice").unlink(), "no such netlist"),
])
def test_damaged_run_fails(views, tmp_path, damage, message):
    folder = captured(tmp_path / "run")
    damage(folder)
    done = check(folder)
    assert done.returncode != 0
    assert message in done.stderr


def replace(path, pattern, text):
    path.write_text(re.sub(pattern, text, path.read_text(), count=1))


def test_unknown_cell_fails(views, tmp_path):
    done = check(captured(tmp_path / "run"), ("cml_nokit_9",))
    assert done.returncode != 0
    assert "is no drawn cell" in done.stderr


def test_missing_layout_fails(views, tmp_path):
    folder = captured(tmp_path / "run")
    done = subprocess.run([sys.executable, "-m", "twinrail.density", "cml_buf_2", "--run", str(folder),
                           "--gds", str(tmp_path / "nothing")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "no such layout" in done.stderr


def test_no_run_fails(views):
    done = subprocess.run([sys.executable, "-m", "twinrail.density", "cml_buf_2"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "no run folder" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda devices: devices[0].pop("terminals"), "not a placement file"),
    (lambda devices: devices[0]["terminals"].pop("E"), "not a placement file"),
    (lambda devices: devices[1]["terminals"]["2"].__setitem__(0, "Metal9"), "terminal 2 of R1"),
    (lambda devices: devices[0]["terminals"]["C"][1].__setitem__(2, "nan"), "terminal C of Q1"),
    (lambda devices: devices[0]["terminals"]["C"].__setitem__(1, [1.0, 2.0, 3.0]), "terminal C of Q1"),
    (lambda devices: devices[1].__setitem__("kind", "cmim"), "no terminal table"),
])
def test_garbled_device_list(tmp_path, damage, message):
    devices = [transistor("Q1", 7.0, 12.0), resistor("R1", 3.0, 2.0)]
    path = tmp_path / "made_up.devices.json"
    path.write_text(json.dumps({"cell": "made_up", "devices": devices}))
    assert [device["name"] for device in density.read_devices(path)] == ["Q1", "R1"]
    damage(devices)
    path.write_text(json.dumps({"cell": "made_up", "devices": devices}))
    with pytest.raises(density.DensityError, match=message):
        density.read_devices(path)


def test_missing_device_list(tmp_path):
    with pytest.raises(density.DensityError, match="no such placement file"):
        density.read_devices(tmp_path / "none.devices.json")


# ------------------------------------------------------------------------------
# a schematic resistor drawn as two halves
# ------------------------------------------------------------------------------

HALVES_SCHEMATIC = """.subckt cell f VEE
XRF f VEE sub! rppd w=0.5e-6 l=40e-6 b=0 m=1
XQF VCC b f sub! npn13G2 Nx=1
.ends
"""


def halves_netlist(first="20u", second="20u", extra=""):
    return read_circuit(f""".subckt cell f VEE
X1 f m VEE rppd l={first} w=0.5u b=0
X2 m VEE VEE rppd l={second} w=0.5u b=0
XQF VCC b f VEE npn13g2 nx=1
C1 m VEE 1f
{extra}.ends
""").subcircuits["cell"]


@pytest.mark.parametrize("order", [1, -1])
def test_halves_stand_for_one_resistor(order):
    extracted = halves_netlist()
    extracted.elements[:2] = extracted.elements[:2][::order]
    schematic = read_circuit(HALVES_SCHEMATIC).subcircuits["cell"]
    # both halves carry the resistor's current, so either stands for it
    assert density.resistor_names(schematic, extracted) in ({"xrf": "x1"}, {"xrf": "x2"})


@pytest.mark.parametrize("first, second", [("20u", "19.99u"), ("20.01u", "20u")])
def test_halves_of_another_length_fail(first, second):
    schematic = read_circuit(HALVES_SCHEMATIC).subcircuits["cell"]
    with pytest.raises(density.DensityError, match="no extracted rppd matches XRF"):
        density.resistor_names(schematic, halves_netlist(first, second))


def test_halves_whose_middle_reaches_a_device_fail():
    schematic = read_circuit(HALVES_SCHEMATIC).subcircuits["cell"]
    with pytest.raises(density.DensityError, match="no extracted rppd matches XRF"):
        density.resistor_names(schematic, halves_netlist(extra="XQ2 VCC m e VEE npn13g2 nx=1\n"))

