# ==============================================================================
# test_blocks.py: E2CL blocks on the drawn cells and on a test cell
# ==============================================================================

import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from twinrail import layers, templatecheck
from twinrail.cells import drawn

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"
GDS = ROOT / "build" / "gds"


def make(target):
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), target], capture_output=True, text=True)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """The clock chain's test cell, drawn and signed off for drc and lvs."""
    make("gds")
    path = ROOT / "build" / "blocks" / "chain_cell.gds"
    environment = dict(os.environ, TWINRAIL_GDS=str(path), PYTHONPATH=str(ROOT),
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    drawn = subprocess.run(["klayout", "-zz", "-r", str(CASES / "chain_cell.py")], cwd=ROOT, env=environment,
                           capture_output=True, text=True)
    assert drawn.returncode == 0 and path.is_file(), drawn.stdout + drawn.stderr
    signed = subprocess.run(["signoff", "run", str(CASES / "chain_cell.toml"), "--only", "drc,lvs"], cwd=ROOT,
                            capture_output=True, text=True)
    report = json.loads((ROOT / "build" / "signoff" / "chain_cell" / "report.json").read_text())
    return path, report, signed.stdout + signed.stderr


def covered(path, name, layer, box):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layers.LAYERS[layer])
    shapes = db.Region(layout.cell(name).begin_shapes_rec(index))
    return (db.Region(db.DBox(*box).to_itype(layout.dbu)) - shapes).is_empty()


# ------------------------------------------------------------------------------
# Clock follower chain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_chain_signs_off(chain, check):
    _, report, output = chain
    assert report["checks"][check]["status"] == "pass", output[-2000:]


def test_chain_template(chain):
    path, _, _ = chain
    cell = templatecheck.Drawn(path, "chain_cell")
    templatecheck.check_boundary(cell)
    templatecheck.check_stacks(cell)
    templatecheck.check_top_via_edges(cell)
    templatecheck.check_edge_clearance(cell)
    nets = templatecheck.collectors(CASES / "chain_cell.spice", "chain_cell")
    places = templatecheck.placements(path.with_suffix(".devices.json"), "chain_cell")
    templatecheck.check_collector_spacing(cell, templatecheck.devices(cell, nets, places))


# ------------------------------------------------------------------------------
# Device lists of the drawn cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", drawn())
def test_terminals_lie_on_the_layout(name):
    """Every terminal box in the device list, mirrored blocks included, lies on its metal."""
    make("gds")
    devices = json.loads((GDS / f"{name}.devices.json").read_text())["devices"]
    assert devices
    for device in devices:
        for pin, (layer, box) in device["terminals"].items():
            assert covered(GDS / f"{name}.gds", name, layer, box), f"{name} {device['name']}.{pin} {layer} {box}"


def test_terminal_off_the_layout_is_seen():
    make("gds")
    device = json.loads((GDS / "cml_buf_2.devices.json").read_text())["devices"][0]
    layer, (x1, y1, x2, y2) = device["terminals"]["C"]
    assert covered(GDS / "cml_buf_2.gds", "cml_buf_2", layer, (x1, y1, x2, y2))
    assert not covered(GDS / "cml_buf_2.gds", "cml_buf_2", layer, (x1, y1 - 0.5, x2, y2 - 0.5))
