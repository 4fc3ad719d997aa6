# ==============================================================================
# test_outputs.py: output pair capacitance from the extracted netlists
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from twinrail import outputs
from twinrail.cells import drawn

ROOT = Path(__file__).resolve().parents[1]
PAIRED = [name for name in drawn() if outputs.output_pairs(name)]


@pytest.fixture(scope="module")
def extracted():
    run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "extract"], capture_output=True, text=True)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    return ROOT / "build" / "extracted"


def netlist(folder, y, y_n, extra=""):
    path = folder / "cml_buf_2.spice"
    path.write_text(".subckt cml_buf_2 A A_N Y Y_N VB VCC VEE\n"
                    f"C0 Y VEE {y}f\nC1 Y_N VEE {y_n}f\nC2 Y Y_N 0.5f\nC3 A VEE 1f\n{extra}.ends\n")
    return path


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def test_paired_cells_found():
    assert "cml_buf_2" in PAIRED and "cml_bias" not in PAIRED


@pytest.mark.parametrize("name", PAIRED)
def test_output_pairs_match(extracted, name):
    lines, passed = outputs.check(extracted / f"{name}.spice", name)
    assert passed, "\n".join(lines)


# ------------------------------------------------------------------------------
# Made-up netlists
# ------------------------------------------------------------------------------

def test_sums_by_hand(tmp_path):
    totals = outputs.net_capacitance(netlist(tmp_path, 3.0, 3.1), "cml_buf_2")
    assert totals["Y"] == pytest.approx(3.5)
    assert totals["Y_N"] == pytest.approx(3.6)
    assert outputs.mismatch(totals, "Y", "Y_N") == pytest.approx(0.1 / 3.5)


@pytest.mark.parametrize("low, high, passed", [(4.5, 4.7495, True), (4.5, 4.7505, False)])
@pytest.mark.parametrize("swap", [False, True])
def test_limit_in_both_orders(tmp_path, low, high, passed, swap):
    # 0.5 fF of coupling adds to both rails: 5.0 against 5.2495 and 5.2505 fF
    y, y_n = (high, low) if swap else (low, high)
    assert outputs.check(netlist(tmp_path, y, y_n), "cml_buf_2")[1] is passed


def test_command_fails_on_mismatch(tmp_path):
    netlist(tmp_path, 3.0, 4.0)
    done = subprocess.run([sys.executable, "-m", "twinrail.outputs", "cml_buf_2", "--extracted", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "FAIL" in done.stdout.splitlines()[-1]


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "no such netlist"),
    (lambda path: path.write_text(path.read_text().replace("C1 Y_N VEE 3.1f", "C1 Y_N VEE")), "has no value"),
    (lambda path: path.write_text(path.read_text().replace("C1 Y_N VEE 3.1f", "C1 Y_N VEE big")), "has no value"),
    (lambda path: path.write_text(path.read_text().replace("Y_N", "Z")), "no capacitance on Y_N"),
    (lambda path: path.write_text(path.read_text().replace("cml_buf_2", "other")), "no subcircuit"),
    (lambda path: path.write_text(path.read_text().replace(".ends\n", "")), "has no .ends"),
])
def test_bad_netlist_fails(tmp_path, damage, message):
    path = netlist(tmp_path, 3.0, 3.1)
    damage(path)
    with pytest.raises(outputs.OutputError, match=message):
        outputs.check(path, "cml_buf_2")


def test_cell_without_pair_fails(tmp_path):
    with pytest.raises(outputs.OutputError, match="no differential output"):
        outputs.check(netlist(tmp_path, 3.0, 3.1), "cml_bias")
