# ==============================================================================
# test_lef.py: LEF abstracts against the template and bad inputs
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from twinrail import layers, lef
from twinrail import template as tp
from twinrail.cells import CELLS, drawn

ROOT = Path(__file__).resolve().parents[1]


def gds(cell):
    path = ROOT / "build" / "gds" / (cell + ".gds")
    subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "build/gds/%s.gds" % cell], check=True)
    return str(path)


def macro(cell):
    return lef.abstract(gds(cell), cell)


# ------------------------------------------------------------------------------
# Abstracts of the drawn cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", drawn())
def test_size_and_site(cell):
    text = macro(cell)
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    assert height == pytest.approx(tp.ROW_HEIGHT)
    assert round(width / tp.SITE_WIDTH, 6) == int(round(width / tp.SITE_WIDTH))
    assert "SITE %s ;" % tp.SITE_NAME in text


@pytest.mark.parametrize("cell", drawn())
def test_every_port_once_with_its_use(cell):
    text = macro(cell)
    names = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert names == [port.name for port in CELLS[cell].ports]
    for port in CELLS[cell].ports:
        block = text.split("  PIN %s\n" % port.name)[1].split("  END %s" % port.name)[0]
        assert "USE %s ;" % port.use in block
        assert "DIRECTION %s ;" % port.direction in block


@pytest.mark.parametrize("cell", drawn())
def test_rails_and_signal_pins(cell):
    text = macro(cell)
    for port in CELLS[cell].ports:
        block = text.split("  PIN %s\n" % port.name)[1].split("  END %s" % port.name)[0]
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]
        if port.use in ("POWER", "GROUND"):
            centre = tp.VCC_Y if port.use == "POWER" else tp.VEE_Y
            layers = re.findall(r"LAYER (\S+) ;", block)
            assert sorted(layers) == sorted(tp.RAIL_LAYERS + (tp.TOP_LAYER,))
            sections = re.split(r"LAYER (\S+) ;", block)[1:]
            for layer, body in zip(sections[::2], sections[1::2]):
                width = tp.TOP_WIDTH if layer == tp.TOP_LAYER else tp.RAIL_WIDTH
                for x1, y1, x2, y2 in (tuple(map(float, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)):
                    assert (y1 + y2) / 2 == pytest.approx(centre)
                    assert y2 - y1 == pytest.approx(width)
        elif port.name == "VB":
            (x1, y1, x2, y2), = rects
            assert "LAYER %s ;" % tp.VB_LAYER in block
            assert (y1 + y2) / 2 == pytest.approx(tp.VB_Y)
        else:
            assert "LAYER %s ;" % tp.PIN_LAYER in block
            for x1, y1, x2, y2 in rects:
                assert y1 >= tp.PIN_Y_LOW - 1e-9 and y2 <= tp.PIN_Y_HIGH + 1e-9
                track = ((x1 + x2) / 2 - tp.PIN_X_OFFSET) / tp.TRACK_PITCH
                assert track == pytest.approx(round(track))


def test_site_lef():
    text = lef.site()
    assert "SITE CmlSite" in text
    assert "SIZE 1.92 BY 30.24 ;" in text


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def run(args):
    return subprocess.run([sys.executable, "-m", "twinrail.lef"] + args, cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_layout_fails(tmp_path):
    out = tmp_path / "x.lef"
    result = run([str(tmp_path / "cml_buf_2.gds"), "--out", str(out)])
    assert result.returncode != 0
    assert "no such layout" in result.stderr
    assert not out.exists()


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "cml_buf_2.gds"
    path.write_bytes(b"this is no GDS\n" * 10)
    result = run([str(path), "--out", str(tmp_path / "x.lef")])
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "nokit_inv.gds"
    layout = kdb.Layout()
    layout.create_cell("nokit_inv")
    layout.write(str(path))
    result = run([str(path), "--out", str(tmp_path / "x.lef")])
    assert result.returncode != 0
    assert "unknown cell" in result.stderr


def test_missing_pin_label_fails(tmp_path):
    """A copy of cml_buf_2 without the label of Y must not give an abstract."""
    layout = kdb.Layout()
    layout.read(gds("cml_buf_2"))
    cell = layout.cell("cml_buf_2")
    index = layout.find_layer(*layers.text(tp.PIN_LAYER))
    for shape in list(cell.shapes(index).each()):
        if shape.is_text() and shape.text_string == "Y":
            cell.shapes(index).erase(shape)
    path = tmp_path / "cml_buf_2.gds"
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="no pin shape for Y"):
        lef.abstract(str(path), "cml_buf_2")


def test_committed_lef_untouched_on_failure(tmp_path):
    out = tmp_path / "kept.lef"
    out.write_text("kept\n")
    run([str(tmp_path / "cml_buf_2.gds"), "--out", str(out)])
    assert out.read_text() == "kept\n"
