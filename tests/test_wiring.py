# ==============================================================================
# test_wiring.py: wiring capacitance of an extracted cell
# ==============================================================================

import pytest

from twinrail.wiring import WiringError, capacitance

EXTRACTED = """
* extracted latch, wiring only
.subckt cml_latch_2 D D_N Q Q_N VB VCC VEE
XQ1 qa D ea sub! npn13G2 Nx=1
XR1 VCC qa sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
C1 qa qa_n 1.5f
C2 qa VEE 2f
c3 Q VEE 0.25f
C4 VB VEE 1e-15
.ends
.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
C1 Y Y_N 100f
.ends
"""


def netlist(tmp_path, text=EXTRACTED):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# sums on each net
# ------------------------------------------------------------------------------

def test_each_capacitor_counts_on_both_nets(tmp_path):
    found = capacitance(netlist(tmp_path), "cml_latch_2")
    assert found == pytest.approx({"qa": 3.5e-15, "qa_n": 1.5e-15, "VEE": 3.25e-15, "Q": 0.25e-15, "VB": 1e-15})


def test_cell_name_in_either_case(tmp_path):
    assert capacitance(netlist(tmp_path), "CML_LATCH_2") == capacitance(netlist(tmp_path), "cml_latch_2")


def test_other_cells_do_not_count(tmp_path):
    assert capacitance(netlist(tmp_path), "cml_buf_2") == pytest.approx({"Y": 1e-13, "Y_N": 1e-13})


def test_zero_capacitor_is_kept(tmp_path):
    found = capacitance(netlist(tmp_path, EXTRACTED.replace("C4 VB VEE 1e-15", "C4 VB VEE 0")), "cml_latch_2")
    assert found["VB"] == 0.0


# ------------------------------------------------------------------------------
# extractions that give no trustworthy figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("C1 qa qa_n 1.5f m=1", "is not a capacitor between two nets"),
    ("C1 qa qa_n", "is not a capacitor between two nets"),
    ("C1 qa qa_n 1.5#f", "'1.5#f' is not a number"),
    ("C1 qa qa_n c=1.5f", "is not a number"),
    ("C1 qa qa_n -1.5f", "has a negative or infinite capacitance"),
    ("C1 qa qa_n -0.001f", "has a negative or infinite capacitance"),
    ("C1 qa qa_n 1e999f", "has a negative or infinite capacitance"),
])
def test_bad_capacitor_line_fails(tmp_path, line, message):
    with pytest.raises(WiringError, match=message):
        capacitance(netlist(tmp_path, EXTRACTED.replace("C1 qa qa_n 1.5f", line)), "cml_latch_2")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WiringError, match="no such netlist"):
        capacitance(tmp_path / "extracted.spice", "cml_latch_2")


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "defines no subcircuit"),
    (EXTRACTED.replace(".ends\n.subckt cml_buf_2", ".subckt cml_buf_2"), "inside another"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(WiringError, match=message):
        capacitance(netlist(tmp_path, text), "cml_latch_2")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(WiringError, match="no subcircuit cml_dff_2"):
        capacitance(netlist(tmp_path), "cml_dff_2")


def test_cell_without_a_capacitor_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.split("\n") if not line.lower().startswith("c") or "cml_buf_2" in line)
    with pytest.raises(WiringError, match="cml_latch_2 holds no capacitor"):
        capacitance(netlist(tmp_path, text), "cml_latch_2")
