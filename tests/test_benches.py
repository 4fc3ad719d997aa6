# ==============================================================================
# test_benches.py: bench decks, post scripts and hand checks
# ==============================================================================

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import require

from twinrail.benches import bias, biasload, dc, headroom, post, runner, undriven
from twinrail.benches.headroom import Stress
from twinrail.benches.spice import BenchError, Plot, number, read_circuit, read_netlist, read_raw
from twinrail.cells import CELLS, TABLE, names

ROOT       = Path(__file__).resolve().parents[1]
BENCHES    = ROOT / "benches"
CASES      = ROOT / "tests/cases/benches"
SCHEMATICS = [ROOT / f"build/spice/{cell}.spice" for cell in names()]

# cells under test in the dc bench, and in the run captured in tests/cases/benches/dc
DC_CELLS   = [cell.name for cell in TABLE if "dc" in cell.benches and cell.drawn]
CAPTURED   = ["cml_bias", "cml_buf_2"]


def expected_figures(cell, bench, folder=CASES / "figures"):
    """Figure names of tests/cases/benches/figures/CELL.toml, with the cell's prefix."""
    path = folder / f"{cell}.toml"
    assert path.is_file(), f"{cell} has no expected figures in {path}"
    found = tomllib.loads(path.read_text())
    assert bench in found, f"{path}: no figures of the {bench} bench"
    return [f"{cell}_{name}" for name in found[bench]]


@pytest.fixture
def schematics():
    require(["ngspice"], SCHEMATICS)


needs_schematics = pytest.mark.usefixtures("schematics")


# ------------------------------------------------------------------------------
# toy circuit
# ------------------------------------------------------------------------------

TOY_NETLIST = """
.subckt toy A A_N Y Y_N VB VCC VEE
XQFA VCC A la VEE npn13G2 Nx=1
XQS1 Y_N la ne VEE npn13G2 Nx=1
XQS2 Y A_N ne VEE npn13G2 Nx=1
XQT ne VB nte VEE npn13G2 Nx=2
.ends
.subckt toybias IREF VB VCC VEE
XQR IREF IREF VB VEE npn13G2 Nx=1
XQE VCC IREF VEE VEE npn13G2 Nx=1
.ends
"""

TOY_DECK = """* toy bench
iref      vcc  iref  500u
xtoybias  iref vb    vcc  0  toybias
xtoy      a    a_n   y    y_n  vb  vcc  0  toy
xother    a    a_n   z    z_n  vb  vcc  0  toy
.control
op
write one.raw
.endc
.end
"""

VOLTS = {"vcc": 3.6, "a": 3.6, "a_n": 3.2, "y": 3.6, "y_n": 3.2, "z": 3.6, "z_n": 3.2, "vb": 0.95, "iref": 1.8,
         "xtoy.la": 2.75, "xtoy.ne": 1.9, "xtoy.nte": 1.0, "xother.la": 2.75, "xother.ne": 1.9, "xother.nte": 1.0}
AMPS = {"xtoy.xqfa": 0.5e-3, "xtoy.xqs1": 1e-3, "xtoy.xqs2": 1e-9, "xtoy.xqt": 1e-3,
        "xother.xqfa": 0.5e-3, "xother.xqs1": 1e-3, "xother.xqs2": 1e-9, "xother.xqt": 1e-3, "xtoybias.xqr": 0.5e-3, "xtoybias.xqe": 1e-9}
INNER = {"xtoy.xqfa": 3.55, "xtoy.xqs1": 3.15, "xtoy.xqs2": 3.6, "xtoy.xqt": 1.85,
         "xother.xqfa": 3.55, "xother.xqs1": 3.15, "xother.xqs2": 3.6, "xother.xqt": 1.85, "xtoybias.xqr": 1.75, "xtoybias.xqe": 3.6}


def toy_plot(volts=None, amps=None, name="one", inner=None):
    vectors = {f"v({node})": [value] for node, value in (VOLTS | (volts or {})).items()}
    vectors |= {f"i(@q.{path}.qnpn13g2[ic])": [value] for path, value in (AMPS | (amps or {})).items()}
    vectors |= {f"v(q.{path}.qnpn13g2#collci)": [value] for path, value in (INNER | (inner or {})).items()}
    vectors["i(@iref[current])"] = [500e-6]
    return Plot(Path(f"{name}.raw"), "Operating Point", vectors)


@pytest.fixture
def toy():
    deck, netlist = read_circuit(TOY_DECK), read_circuit(TOY_NETLIST)
    return deck, {instance.name: instance for instance in headroom.instances(deck, netlist)}


def write_raw(path, vectors, plotname="Operating Point"):
    names, points = list(vectors), len(next(iter(vectors.values())))
    lines = ["Title: * test", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines += [f" {point}\t{vectors[names[0]][point]:.15e}"] + [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# breakdown rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, expected", [(0.0101, 2.0), (0.0099, 1.2)])
def test_vce_counts_only_above_one_percent_of_tail(share, expected):
    found = [Stress("on", 1.2, 0.5, 1e-3), Stress("edge", 2.0, 0.5, share * 1e-3)]
    assert headroom.vce_on_max(found, 1e-3) == expected


@pytest.mark.parametrize("share, expected", [(0.0101, 0.3), (0.0099, 0.1)])
def test_forward_vbc_counts_only_above_one_percent_of_tail(share, expected):
    found = [Stress("on", 1.2, -0.1, 1e-3), Stress("edge", 1.0, -0.3, share * 1e-3)]
    assert headroom.vbc_fwd_max(found, 1e-3) == pytest.approx(expected)


def test_vcb_counts_devices_that_do_not_conduct():
    found = [Stress("on", 1.2, 0.5, 1e-3), Stress("off", 2.0, 2.9, 0.0)]
    assert headroom.vcb_max(found) == 2.9


@pytest.mark.parametrize("order", [1, -1])
def test_rules_take_the_worst_device_in_either_order(order):
    found = [Stress("first", 1.1, 0.4, 1e-3), Stress("second", 1.5, -0.2, 1e-3)][::order]
    assert headroom.vce_on_max(found, 1e-3) == 1.5
    assert headroom.vcb_max(found) == 0.4
    assert headroom.vbc_fwd_max(found, 1e-3) == pytest.approx(0.2)


@pytest.mark.parametrize("share, expected", [(0.0101, 0.45), (0.0099, 0.2)])
def test_intrinsic_vbc_counts_only_above_one_percent_of_tail(share, expected):
    found = [Stress("on", 1.2, -0.1, 1e-3, 0.2), Stress("edge", 1.0, -0.3, share * 1e-3, 0.45)]
    assert headroom.vbc_int_fwd_max(found, 1e-3) == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_intrinsic_vbc_takes_the_greater_device_in_either_order(order):
    # The terminal VBC ranks the two devices the other way round, so that
    # a figure read from the wrong field fails.
    found = [Stress("first", 1.1, -0.3, 1e-3, 0.43), Stress("second", 1.1, -0.35, 1e-3, 0.38)][::order]
    assert headroom.vbc_int_fwd_max(found, 1e-3) == pytest.approx(0.43)
    assert headroom.vbc_fwd_max(found, 1e-3) == pytest.approx(0.35)


def test_intrinsic_vbc_that_was_not_read_is_an_error():
    with pytest.raises(BenchError, match="intrinsic VBC of on was not read"):
        headroom.vbc_int_fwd_max([Stress("on", 1.2, -0.1, 1e-3)], 1e-3)


def test_no_conducting_device_is_an_error():
    with pytest.raises(BenchError, match="conducts"):
        headroom.vce_on_max([Stress("off", 1.0, 0.5, 1e-9)], 1e-3)
    with pytest.raises(BenchError, match="reference current"):
        headroom.vce_on_max([Stress("on", 1.0, 0.5, 1e-3)], 0.0)


# ------------------------------------------------------------------------------
# device discovery
# ------------------------------------------------------------------------------

def test_instances_map_ports_and_inner_nets(toy):
    _, found = toy
    switch = next(bipolar for bipolar in found["xtoy"].bipolars if bipolar.path == "xtoy.xqs1")
    assert (switch.collector, switch.base, switch.emitter) == ("y_n", "xtoy.la", "xtoy.ne")
    assert [tail.path for tail in found["xtoy"].tails] == ["xtoy.xqt"]
    assert found["xtoy"].outputs == [("y", "y_n")]
    assert found["xtoybias"].tails == []


@pytest.mark.parametrize("netlists, deck, cells", [([CASES / "dc/cells.spice"], CASES / "dc/dc.sp", CAPTURED),
                                                   (SCHEMATICS, BENCHES / "dc.sp", DC_CELLS),
                                                   (SCHEMATICS, BENCHES / "dc_dff.sp", ["cml_bias", "cml_buf_2", "cml_dff_2"])],
                         ids=["captured", "schematic", "flip-flop"])
def test_instances_find_every_npn13g2_of_the_netlist(netlists, deck, cells):
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, "not built (make views): " + ", ".join(missing)
    circuit = read_circuit("\n".join(path.read_text() for path in netlists))
    found = headroom.instances(read_circuit(deck.read_text()), circuit)
    assert {instance.cell.lower() for instance in found} == {cell.lower() for cell in cells}
    for instance in found:
        elements = circuit.subcircuits[instance.cell.lower()].elements
        listed = sorted(element.name.lower() for element in elements if element.model.lower() == "npn13g2")
        assert listed
        assert sorted(bipolar.path.split(".")[-1] for bipolar in instance.bipolars) == listed


def test_wrong_port_count_is_an_error():
    deck = read_circuit("* deck\nxtoy a a_n y y_n vb vcc toy\n")
    with pytest.raises(BenchError, match="ports"):
        headroom.instances(deck, read_circuit(TOY_NETLIST))


# ------------------------------------------------------------------------------
# dc figures
# ------------------------------------------------------------------------------

def figure_map(figures):
    found = {}
    for name, value in figures:
        found.setdefault(name, []).append(value)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_dc_takes_least_swing_and_both_tail_bounds_over_states(toy, order):
    deck, found = toy
    states = [toy_plot({"y": 3.6, "y_n": 3.25}, {"xtoy.xqt": 0.9e-3}),
              toy_plot({"y": 3.6, "y_n": 3.15}, {"xtoy.xqt": 1.1e-3})][::order]
    figures = figure_map(dc.cell_figures(dict(zip(["first", "second"], states)), deck, found["xtoy"]))
    assert figures["toy_swing_mv"] == [pytest.approx(350)]
    assert figures["toy_tail_ua"] == [pytest.approx(900), pytest.approx(1100)]


@pytest.mark.parametrize("order", [1, -1])
def test_dc_takes_highest_vce_over_states(toy, order):
    deck, found = toy
    states = [toy_plot({"xtoy.ne": 1.9}), toy_plot({"xtoy.ne": 1.7})][::order]
    figures = figure_map(dc.cell_figures(dict(zip(["first", "second"], states)), deck, found["xtoy"]))
    assert figures["toy_vce_on_max_v"] == [pytest.approx(3.2 - 1.7)]


@pytest.mark.parametrize("share, expected", [(0.0101, 3.6 - 1.9), (0.0099, 3.2 - 1.9)])
def test_dc_off_switch_counts_above_one_percent_of_its_tail(toy, share, expected):
    deck, found = toy
    plot = toy_plot(amps={"xtoy.xqs2": share * 1e-3})
    figures = figure_map(dc.cell_figures({"one": plot}, deck, found["xtoy"]))
    assert figures["toy_vce_on_max_v"] == [pytest.approx(expected)]


@pytest.mark.parametrize("share, expected", [(0.0101, 3.6), (0.0099, 1.8 - 0.95)])
def test_dc_bias_device_counts_above_one_percent_of_iref(toy, share, expected):
    deck, found = toy
    plot = toy_plot(amps={"xtoybias.xqe": share * 500e-6})
    figures = figure_map(dc.cell_figures({"one": plot}, deck, found["xtoybias"]))
    assert "toybias_tail_ua" not in figures
    assert figures["toybias_vce_on_max_v"] == [pytest.approx(expected)]


@pytest.mark.parametrize("share, expected", [(0.0101, 3.2 - 2.6), (0.0099, 3.6 - 3.55)])
def test_dc_intrinsic_vbc_counts_above_one_percent_of_its_tail(toy, share, expected):
    deck, found = toy
    plot = toy_plot(amps={"xtoy.xqs2": share * 1e-3}, inner={"xtoy.xqs2": 2.6})
    figures = figure_map(dc.cell_figures({"one": plot}, deck, found["xtoy"]))
    assert figures["toy_vbc_int_fwd_max_v"] == [pytest.approx(expected)]


@pytest.mark.parametrize("follower, tail", [(0.45, 0.42), (0.42, 0.45)])
def test_dc_intrinsic_vbc_takes_the_greater_device(toy, follower, tail):
    deck, found = toy
    plot = toy_plot(inner={"xtoy.xqfa": VOLTS["a"] - follower, "xtoy.xqt": VOLTS["vb"] - tail})
    figures = figure_map(dc.cell_figures({"one": plot}, deck, found["xtoy"]))
    assert figures["toy_vbc_int_fwd_max_v"] == [pytest.approx(0.45)]


@pytest.mark.parametrize("order", [1, -1])
def test_dc_takes_highest_intrinsic_vbc_over_states(toy, order):
    deck, found = toy
    states = [toy_plot(inner={"xtoy.xqt": 0.5}), toy_plot(inner={"xtoy.xqt": 0.55})][::order]
    figures = figure_map(dc.cell_figures(dict(zip(["first", "second"], states)), deck, found["xtoy"]))
    assert figures["toy_vbc_int_fwd_max_v"] == [pytest.approx(0.95 - 0.5)]


def test_dc_without_an_internal_collector_is_an_error(toy):
    deck, found = toy
    plot = toy_plot()
    del plot.vectors["v(q.xtoy.xqt.qnpn13g2#collci)"]
    with pytest.raises(BenchError, match=r"no vector v\(q\.xtoy\.xqt\.qnpn13g2#collci\)"):
        dc.cell_figures({"one": plot}, deck, found["xtoy"])


def test_dc_needs_a_cell_under_test(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(TOY_DECK.replace("xtoy", "xdut"))
    (tmp_path / "cells.spice").write_text(TOY_NETLIST)
    run = post.Run(deck, tmp_path, tmp_path / "cells.spice")
    with pytest.raises(BenchError, match="no cell is under test"):
        dc.cells_under_test(run)


# ------------------------------------------------------------------------------
# bias, undriven and ripple figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_bias_ratio_takes_least_and_greatest_tail(toy, tmp_path, order):
    currents = [0.95e-3, 1.05e-3][::order]
    plot = toy_plot(amps={"xtoy.xqt": currents[0], "xother.xqt": currents[1]})
    run = fake_run(tmp_path, plot)
    figures = figure_map(bias.figures(run))
    assert figures["vb_v"] == [pytest.approx(0.95)]
    assert figures["iref_to_tail_ratio"] == [pytest.approx(1.9), pytest.approx(2.1)]


@pytest.mark.parametrize("order", [1, -1])
def test_undriven_takes_worst_buffer(tmp_path, order):
    emitters, followers = [1.9, 1.6][::order], [3.3, 3.4][::order]
    plot = toy_plot({"xtoy.ne": emitters[0], "xother.ne": emitters[1], "xtoy.la": followers[0], "xother.la": followers[1]})
    figures = figure_map(undriven.figures(fake_run(tmp_path, plot)))
    assert figures["undriven_vce_on_max_v"] == [pytest.approx(3.2 - 1.6)]
    assert figures["undriven_vbc_fwd_max_v"] == [pytest.approx(3.4 - 3.2)]


def fake_run(folder, plot):
    write_raw(folder / "one.raw", {name: values for name, values in plot.vectors.items()})
    (folder / "deck.sp").write_text(TOY_DECK)
    (folder / "cells.spice").write_text(TOY_NETLIST)
    return post.Run(folder / "deck.sp", folder, folder / "cells.spice")


def kick(times, bumps):
    return [sum(height for at, height in bumps if abs(time - at) < 1e-15) for time in times]


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_takes_largest_distance_either_sign(order):
    times = [n * 1e-10 for n in range(41)]
    heights = [1e-3, -2e-3][::order]
    bumps = [(2.6e-9, heights[0]), (3.4e-9, heights[1])]
    assert biasload.ripple(times, kick(times, bumps), 0.5e-9, 2e-9, 1e-9) == pytest.approx(2e-3)


@pytest.mark.parametrize("at, inside", [(2.4e-9, False), (2.5e-9, True), (3.5e-9, True), (3.6e-9, False)])
def test_ripple_window_edges(at, inside):
    times = [n * 1e-10 for n in range(41)]
    found = biasload.ripple(times, kick(times, [(at, 5e-3)]), 0.5e-9, 2e-9, 1e-9)
    assert found == pytest.approx(5e-3 if inside else 0.0)


def test_ripple_is_measured_from_the_value_at_the_kick():
    times = [n * 1e-10 for n in range(41)]
    values = [0.95 if time < 1e-9 else 0.96 for time in times]
    assert biasload.ripple(times, values, 1.05e-9, 2e-9, 0.5e-9) == pytest.approx(0.0)
    assert biasload.ripple(times, values, 0.5e-9, 2e-9, 0.5e-9) == pytest.approx(0.01)


def test_ripple_needs_the_whole_window():
    times = [n * 1e-10 for n in range(35)]
    with pytest.raises(BenchError, match="not the kick"):
        biasload.ripple(times, [0.95] * len(times), 0.5e-9, 2e-9, 1e-9)


# ------------------------------------------------------------------------------
# simulator output that gives no figure
# ------------------------------------------------------------------------------

def copy_case(name, folder):
    # Captured raw files are kept as .raw.txt, because raw files are built
    # output that the repository never holds.
    shutil.copytree(CASES / name, folder, dirs_exist_ok=True)
    for kept in Path(folder).glob("*.raw.txt"):
        kept.rename(kept.with_suffix(""))
    return folder


def run_dc(folder, capsys):
    code = post.main("dc", dc.figures, [str(folder / "dc.sp"), "--dir", str(folder), "--netlist", str(folder / "cells.spice")])
    return code, capsys.readouterr()


def test_dc_post_on_captured_run(tmp_path, capsys):
    code, printed = run_dc(copy_case("dc", tmp_path), capsys)
    assert code == 0
    lines = printed.out.strip().split("\n")
    printed_names = [line.split(" = ")[0] for line in lines]
    expected = {cell: expected_figures(cell, "dc") for cell in CAPTURED}
    assert len(printed_names) == sum(map(len, expected.values())), printed_names
    for cell, figures in expected.items():
        assert [name for name in printed_names if name.startswith(cell + "_")] == figures
    values = figure_map((line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines)
    assert 300 < values["cml_buf_2_swing_mv"][0] < 500
    assert 850 < min(values["cml_buf_2_tail_ua"]) <= max(values["cml_buf_2_tail_ua"]) < 1150

    # collector current through rcx and rci puts collCI below the collector
    for cell in CAPTURED:
        assert values[f"{cell}_vbc_int_fwd_max_v"][0] > values[f"{cell}_vbc_fwd_max_v"][0]


def test_every_dc_cell_has_expected_figures():
    missing = [cell for cell in DC_CELLS if not (CASES / "figures" / f"{cell}.toml").is_file()]
    assert not missing, "no expected figures for " + ", ".join(missing)
    strays = sorted(path.stem for path in (CASES / "figures").glob("*.toml") if path.stem not in CELLS)
    assert not strays, "expected figures of cells outside the table: " + ", ".join(strays)


def test_missing_expected_figures_fail(tmp_path):
    with pytest.raises(AssertionError, match="no expected figures"):
        expected_figures("cml_bias", "dc", tmp_path)
    (tmp_path / "cml_bias.toml").write_text('undriven = ["vce_on_max_v"]\n')
    with pytest.raises(AssertionError, match="no figures of the dc bench"):
        expected_figures("cml_bias", "dc", tmp_path)
    (tmp_path / "cml_bias.toml").write_text('dc = ["vce_on_max_v"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        expected_figures("cml_bias", "dc", tmp_path)


def test_undriven_post_on_captured_run(tmp_path, capsys):
    folder = copy_case("undriven", tmp_path)
    code = post.main("undriven", undriven.figures, [str(folder / "undriven.sp"), "--dir", str(folder), "--netlist", str(folder / "cells.spice")])
    printed = capsys.readouterr().out
    assert code == 0
    assert re.fullmatch(r"undriven_vce_on_max_v = \S+\nundriven_vbc_fwd_max_v = \S+\n", printed)


def garble(text):
    return text.replace("e-0", "e~0", 1)


def garble_vector(text, name):
    """One point's raw text with the value of one vector made unreadable."""
    head, values = text.split("Values:\n")
    index = int(re.search(rf"(?m)^\s+(\d+)\s+{re.escape(name)}\s", head)[1])
    lines = values.split("\n")
    lines[index] = lines[index].replace("e", "~", 1)
    return head + "Values:\n" + "\n".join(lines)


def non_converged(text):
    head, values = text.split("Values:\n")
    return head + "Values:\n" + re.sub(r"\t[-0-9.e+]+\n", "\tnan\n", values, count=3)


def truncated(text):
    head, values = text.split("Values:\n")
    return head + "Values:\n" + values[:len(values) // 2]


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "dc_a_low.raw").unlink(), "no such file"),
    (lambda folder: (folder / "dc_a_low.raw").write_text(""), "empty"),
    (lambda folder: (folder / "dc_a_low.raw").write_text(garble((folder / "dc_a_low.raw").read_text())), "not a number"),
    (lambda folder: (folder / "dc_a_low.raw").write_text(truncated((folder / "dc_a_low.raw").read_text())), "numbers where"),
    (lambda folder: (folder / "dc_a_low.raw").write_text(non_converged((folder / "dc_a_low.raw").read_text())), "did not converge"),
    (lambda folder: (folder / "dc_a_low.raw").write_text((folder / "dc_a_low.raw").read_text().replace(
        "v(q.xcml_buf_2.xqt.qnpn13g2#collci)", "v(q.xcml_buf_2.xqt.qnpn13g2#collcx)")),
     "no vector v(q.xcml_buf_2.xqt.qnpn13g2#collci)"),
    (lambda folder: (folder / "dc_a_low.raw").write_text(garble_vector((folder / "dc_a_low.raw").read_text(),
                                                                       "v(q.xcml_buf_2.xqt.qnpn13g2#collci)")),
     "not a number"),
    (lambda folder: (folder / "cells.spice").unlink(), "no such netlist"),
    (lambda folder: (folder / "cells.spice").write_text(
        ".subckt cml_buf_2 " + " ".join(port.name for port in CELLS["cml_buf_2"].ports) + "\n"), "has no .ends"),
    (lambda folder: (folder / "dc.sp").write_text("* no states\n.end\n"), "writes no raw file"),
    (lambda folder: (folder / "dc.sp").write_text((folder / "dc.sp").read_text().replace("dc_a_low.raw", "dc_a_high.raw")), "twice"),
])
def test_dc_post_fails_cleanly_on_bad_output(tmp_path, capsys, damage, says):
    folder = copy_case("dc", tmp_path)
    damage(folder)
    code, printed = run_dc(folder, capsys)
    assert code == 1
    assert printed.out == ""
    assert says in printed.err


def test_dc_post_prints_nothing_when_one_cell_fails(tmp_path, capsys):
    folder = copy_case("dc", tmp_path)
    raw = folder / "dc_a_low.raw"
    raw.write_text(raw.read_text().replace("i(@q.xcml_buf_2.xqt.qnpn13g2[ic])", "i(@q.xcml_buf_2.xqt.qnpn13g2[ix])"))
    code, printed = run_dc(folder, capsys)
    assert (code, printed.out) == (1, "")
    assert "no vector i(@q.xcml_buf_2.xqt.qnpn13g2[ic])" in printed.err


def test_raw_with_two_plots_is_refused(tmp_path):
    write_raw(tmp_path / "one.raw", {"v(a)": [1.0]})
    (tmp_path / "two.raw").write_text((tmp_path / "one.raw").read_text() * 2)
    with pytest.raises(BenchError, match="one plot"):
        read_raw(tmp_path / "two.raw")


def test_post_as_a_command_exits_nonzero_without_its_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "twinrail.benches.dc", str(BENCHES / "dc.sp")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def rail_load(deck_name, netlist):
    deck = read_circuit((BENCHES / deck_name).read_text())
    found = headroom.instances(deck, netlist)
    loads = {}
    for cell in bias.bias_cells(found):
        rail = cell.node("vb")
        tails = [one for instance in found if instance is not cell for one in instance.bipolars if one.base == rail]
        farads = sum(number(element.text.split()[3]) for element in deck.elements
                     if element.name[0] in "Cc" and rail in (node.lower() for node in element.nodes))
        loads[cell.name] = (len(tails), farads)
    return deck, loads


def test_bias_deck_loads_one_tail_and_the_fanout_limit():
    _, loads = rail_load("bias.sp", read_netlist(CASES / "dc/cells.spice"))
    assert loads == {"xlight": (1, 0.0), "xfull": (16, pytest.approx(1e-12))}


def test_biasload_deck_kicks_the_fanout_limit_and_runs_past_the_window():
    deck, loads = rail_load("biasload.sp", read_netlist(CASES / "dc/cells.spice"))
    assert loads == {"xbias": (16, pytest.approx(1e-12))}
    source = next(element for element in deck.elements if element.name.lower() == "ikick")
    assert re.search(r"pulse\(0 0\.2m \{tkick\} 1p 1p 19p 1\)", source.text)
    stop = next(line.split()[2] for line in deck.control if line.startswith("tran "))
    end = sum(number(deck.params[name]) for name in ("tkick", "settle", "window"))
    assert number(stop) >= end


# ------------------------------------------------------------------------------
# hand checks on the schematic netlists
# ------------------------------------------------------------------------------

def rppd_ohms(element):
    """rppd at 27 C: 70e-6 / w + 260 l / (w + 6e-9)."""
    width, length = (number(element.values[key]) for key in ("w", "l"))
    return 70e-6 / width + 260 * length / (width + 6e-9)


def resistor_between(netlist, cell, one, other):
    part = netlist.subcircuits[cell]
    found = [element for element in part.elements if element.model.lower() == "rppd"
             and {node.lower() for node in element.nodes[:2]} == {one.lower(), other.lower()}]
    assert len(found) == 1, f"{cell} has {len(found)} rppd between {one} and {other}"
    return rppd_ohms(found[0])


@pytest.fixture(scope="module")
def typical_dc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc")
    runner.run((BENCHES / "dc.sp").read_text(), folder, SCHEMATICS)
    run = post.Run(BENCHES / "dc.sp", folder, folder / "cells.spice")
    return run, figure_map(dc.figures(run))


@needs_schematics
def test_swing_is_tail_current_times_load(typical_dc):
    run, figures = typical_dc
    load = resistor_between(run.netlist, "cml_buf_2", "VCC", "Y_N")
    assert load == pytest.approx(resistor_between(run.netlist, "cml_buf_2", "VCC", "Y"))
    tail = figures["cml_buf_2_tail_ua"][0] * 1e-6
    assert figures["cml_buf_2_swing_mv"][0] == pytest.approx(1e3 * tail * load, rel=0.03)


@needs_schematics
def test_tail_current_follows_vb_over_emitter_resistor(typical_dc):
    run, figures = typical_dc
    instance = next(one for one in headroom.instances(run.deck, run.netlist) if one.name == "xcml_buf_2")
    (tail,) = instance.tails
    degeneration = resistor_between(run.netlist, "cml_buf_2", tail.emitter.split(".")[-1], "VEE")
    for plot in run.plots().values():
        vbe = plot.voltage(tail.base) - plot.voltage(tail.emitter)
        expected = (plot.voltage(tail.base) - vbe) / degeneration
        assert 1e-6 * min(figures["cml_buf_2_tail_ua"]) == pytest.approx(expected, rel=0.03)


@needs_schematics
def test_on_switch_vce_follows_the_level_equation(typical_dc):
    run, figures = typical_dc
    instance = next(one for one in headroom.instances(run.deck, run.netlist) if one.name == "xcml_buf_2")
    plot = run.plots()["dc_a_high"]
    switch = next(one for one in instance.bipolars if one.collector == instance.node("y_n"))
    follower = next(one for one in instance.bipolars if one.emitter == switch.base)
    vbe_follower = plot.voltage(follower.base) - plot.voltage(follower.emitter)
    vbe_switch = plot.voltage(switch.base) - plot.voltage(switch.emitter)
    swing = 1e-3 * figures["cml_buf_2_swing_mv"][0]
    assert figures["cml_buf_2_vce_on_max_v"][0] == pytest.approx(vbe_follower + vbe_switch - swing, abs=0.03)


@needs_schematics
def test_ripple_holds_at_half_the_time_step(tmp_path):
    deck = (BENCHES / "biasload.sp").read_text()
    assert deck.count("tran 1p 4n 0 1p") == 1

    def ripple(step):
        folder = tmp_path / step
        text = deck.replace("tran 1p 4n 0 1p", f"tran {step} 4n 0 {step}")
        runner.run(text, folder, SCHEMATICS)
        (folder / "deck.sp").write_text(text)
        return figure_map(biasload.figures(post.Run(folder / "deck.sp", folder, folder / "cells.spice")))["vb_ripple_mv"][0]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        full, half = pool.map(ripple, ["1p", "0.5p"])
    assert 0 < full < 2
    assert full == pytest.approx(half, rel=0.05)


@needs_schematics
def test_intrinsic_vbc_matches_the_model_at_the_cold_slow_corner(tmp_path):
    # ngspice's own vbc of the tail's VBIC instance is the junction voltage
    # between BI and CI. The figure reads the base terminal instead, so it
    # may lie above it by the base current's drop across rbx and rbi.
    # the two static states only; the latch's held states follow them
    deck = (BENCHES / "dc.sp").read_text()
    deck = deck[:deck.index("* holding high")] + deck[deck.index(".endc"):]
    cells = read_circuit("\n".join(path.read_text() for path in SCHEMATICS))
    instance = next(one for one in headroom.instances(read_circuit(deck), cells) if one.name == "xcml_buf_2")
    (tail,) = instance.tails
    asked, count = re.subn(r"(?m)^(write \S+\.raw)$", rf"\1\nprint @{tail.device}[vbc]", deck)
    assert count == 2

    corner = runner.Corner(process="ss", vdd=3.42, temp=-40, res="wcs", cap="wcs", hbt="wcs")
    log = runner.run(asked, tmp_path, SCHEMATICS, corner)
    printed = [float(value) for value in re.findall(rf"(?m)^@{re.escape(tail.device)}\[vbc\] = (\S+)$", log)]
    assert len(printed) == 2, f"ngspice printed {len(printed)} of 2 values of @{tail.device}[vbc]"

    (tmp_path / "deck.sp").write_text(asked)
    figure = figure_map(dc.figures(post.Run(tmp_path / "deck.sp", tmp_path, tmp_path / "cells.spice")))
    excess = figure["cml_buf_2_vbc_int_fwd_max_v"][0] - max(printed)
    assert 0 <= excess < 1e-3, f"figure {figure['cml_buf_2_vbc_int_fwd_max_v'][0]:.6f} V, model {max(printed):.6f} V"


# ------------------------------------------------------------------------------
# voted cells: tails of each copy and held values
# ------------------------------------------------------------------------------

VOTE_NETLIST = """
.subckt toyvote D D_N Q Q_N VB VCC VEE
XRVA VB vba sub! rppd w=0.5e-6 l=7.6e-6 b=0 m=1
XRVB VB vbb sub! rppd w=0.5e-6 l=7.6e-6 b=0 m=1
XCVA vba VEE cap_cmim w=8e-6 l=8e-6 m=1
XQTAA taa vba raa sub! npn13G2 Nx=1
XQTAB tab vba rab sub! npn13G2 Nx=1
XQTBA tba vbb rba sub! npn13G2 Nx=1
XQS Q D taa sub! npn13G2 Nx=1
XQF VCC D VB sub! npn13G2 Nx=1
.ends
.subckt toyiso IREF VB VCC VEE
XQF VCC IREF nvbf sub! npn13G2 Nx=1
XRISO nvbf VB sub! rppd w=1e-6 l=0.89e-6 b=0 m=1
XQR IREF nvbf nre sub! npn13G2 Nx=1
.ends
"""

VOTE_DECK = """* voted toy
xtoyvote  d  d_n  q  q_n  vb  vcc  0  toyvote
xtoyiso   iref vb vcc 0 toyiso
"""


@pytest.fixture
def voted():
    deck, netlist = read_circuit(VOTE_DECK), read_circuit(VOTE_NETLIST)
    return {instance.name: instance for instance in headroom.instances(deck, netlist)}


def test_tails_group_by_each_copy_bias(voted):
    copy = voted["xtoyvote"]
    assert copy.bias_nets == ["vb", "xtoyvote.vba", "xtoyvote.vbb"]
    assert [[tail.path for tail in group] for group in copy.tail_groups] == \
        [["xtoyvote.xqtaa", "xtoyvote.xqtab"], ["xtoyvote.xqtba"]]


@pytest.mark.parametrize("order", [1, -1])
def test_copy_tails_sum_each_copy_in_either_order(voted, order):
    amps = dict(zip(["xtoyvote.xqtaa", "xtoyvote.xqtab", "xtoyvote.xqtba"], [0.4e-3, 0.3e-3, 0.9e-3][::order]))
    plot = Plot(Path("one.raw"), "Operating Point", {f"i(@q.{path}.qnpn13g2[ic])": [value] for path, value in amps.items()})
    currents = headroom.copy_tail_currents(plot, voted["xtoyvote"])
    expected = [amps["xtoyvote.xqtaa"] + amps["xtoyvote.xqtab"], amps["xtoyvote.xqtba"]]
    assert currents == pytest.approx(expected)


STAGE_NETLIST = VOTE_NETLIST.replace("XQS Q D taa", "XQS qa D taa").replace("XQF VCC D VB sub! npn13G2 Nx=1", """XQF VCC D VB sub! npn13G2 Nx=1
XQOA Q qa oa sub! npn13G2 Nx=1
XQTOA oa vba roa sub! npn13G2 Nx=1
XQOB Q_N qb ob sub! npn13G2 Nx=1
XQTOB ob vbb rob sub! npn13G2 Nx=1""")


@pytest.mark.parametrize("order", [1, -1])
def test_voted_output_stage_is_a_group_of_its_own(order):
    stage = {instance.name: instance for instance in headroom.instances(read_circuit(VOTE_DECK), read_circuit(STAGE_NETLIST))}
    copy = stage["xtoyvote"]
    assert [tail.path for tail in copy.output_stage] == ["xtoyvote.xqtoa", "xtoyvote.xqtob"]
    paths = ["xtoyvote.xqtaa", "xtoyvote.xqtab", "xtoyvote.xqtba", "xtoyvote.xqtoa", "xtoyvote.xqtob"]
    amps = dict(zip(paths, [0.4e-3, 0.3e-3, 0.9e-3, 0.35e-3, 0.6e-3][::order]))
    plot = Plot(Path("one.raw"), "Operating Point", {f"i(@q.{path}.qnpn13g2[ic])": [value] for path, value in amps.items()})
    expected = [amps[paths[0]] + amps[paths[1]], amps[paths[2]], amps[paths[3]] + amps[paths[4]]]
    assert headroom.copy_tail_currents(plot, copy) == pytest.approx(expected)


def test_voted_output_stage_behind_diodes():
    netlist = STAGE_NETLIST.replace("XQTOA oa vba", "XQDOA oa oa toa sub! npn13G2 Nx=1\nXQTOA toa vba").replace(
        "XQTOB ob vbb", "XQDOB ob ob tob sub! npn13G2 Nx=1\nXQTOB tob vbb")
    stage = {instance.name: instance for instance in headroom.instances(read_circuit(VOTE_DECK), read_circuit(netlist))}
    assert [tail.path for tail in stage["xtoyvote"].output_stage] == ["xtoyvote.xqtoa", "xtoyvote.xqtob"]


def test_output_pair_on_one_copy_is_no_stage(voted):
    """Copy A's third collecting on Q, as a copy's collectors that drive the pins."""
    assert voted["xtoyvote"].output_stage == []


def test_driven_net_behind_a_resistor_is_no_copy_bias(voted):
    # cml_bias's follower emitter stands behind RISO but is driven, so the
    # replica is no tail
    assert voted["xtoyiso"].bias_nets == ["vb"]
    assert voted["xtoyiso"].tails == []


def latch_plot(differences, stored):
    """Copy differentials of the latch under test, each signed towards the stored value."""
    vectors = {}
    for (true, complement), difference in zip(CELLS["cml_latch_2"].storage, differences):
        nodes = [net.lower() if net in ("Q", "Q_N") else f"xcml_latch_2.{net.lower()}" for net in (true, complement)]
        vectors[f"v({nodes[0]})"] = [3.6]
        vectors[f"v({nodes[1]})"] = [3.6 - stored * difference]
    return Plot(Path("hold.raw"), "Transient Analysis", vectors)


@pytest.fixture
def latch():
    deck = read_circuit((BENCHES / "dc.sp").read_text())
    netlist = read_circuit((ROOT / "build/spice/cml_latch_2.spice").read_text())
    return next(instance for instance in headroom.instances(deck, netlist) if instance.name == "xcml_latch_2")


@needs_schematics
@pytest.mark.parametrize("stored", [1, -1])
def test_held_copies_just_inside_the_margin_pass(latch, stored):
    assert dc.held_problems(latch_plot([0.38, 0.101, 0.38], stored), latch, stored) == []


@needs_schematics
@pytest.mark.parametrize("stored", [1, -1])
@pytest.mark.parametrize("weak", [0, 2])
def test_held_copy_just_past_the_margin_fails(latch, stored, weak):
    differences = [0.38, 0.38, 0.38]
    differences[weak] = 0.099
    problems = dc.held_problems(latch_plot(differences, stored), latch, stored)
    assert len(problems) == 1
    assert problems[0].startswith(CELLS["cml_latch_2"].storage[weak][0])


@needs_schematics
def test_copy_holding_the_other_value_fails(latch):
    assert len(dc.held_problems(latch_plot([0.38, 0.38, 0.38], -1), latch, 1)) == 3


def test_settled_takes_the_last_point():
    plot = Plot(Path("hold.raw"), "Transient Analysis", {"v(q)": [3.2, 3.4, 3.59], "time": [0, 1e-10, 4e-10]})
    assert plot.settled().voltage("q") == 3.59
    assert plot.voltage("q") == 3.2


# ------------------------------------------------------------------------------
# held states at a clock level
# ------------------------------------------------------------------------------

STAND_IN_CELLS = """
.subckt cml_latch_2 D D_N CLK CLK_N Q Q_N VB VCC VEE
XRLOP VCC Q sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
.ends
.subckt cml_dff_2 D D_N CLK CLK_N Q Q_N VB VCC VEE
XSRLOP VCC Q sub! rppd w=2e-6 l=2.815e-6 m=1 b=0
.ends
"""


def stand_in(deck, name):
    found = headroom.instances(read_circuit((BENCHES / deck).read_text()), read_circuit(STAND_IN_CELLS))
    return next(instance for instance in found if instance.name == name)


def flipflop_plot(master, slave, stored):
    """Copy differentials of the flip-flop under test, each signed towards the stored value."""
    vectors = {}
    for half, differences in (("m", master), ("s", slave)):
        for copy, difference in zip("abc", differences):
            vectors[f"v(xcml_dff_2.{half}q{copy})"] = [3.6]
            vectors[f"v(xcml_dff_2.{half}q{copy}_n)"] = [3.6 - stored * difference]
    return Plot(Path("hold.raw"), "Transient Analysis", vectors)


@pytest.mark.parametrize("name, state", [
    ("dc_hold_high", (1, None)),
    ("dc_hold_low", (-1, None)),
    ("dc_hold_high_clock_low_d_high", (1, 0)),
    ("dc_hold_low_clock_high_d_low", (-1, 1)),
    ("dc_hold_low_clock_high", (-1, 1)),
    ("dc_a_high", None),
    ("xdc_hold_high", None),
])
def test_held_state_of_a_plot_name(name, state):
    assert dc.held_state(name) == state


@pytest.mark.parametrize("name", ["dc_hold_highest", "dc_hold", "dc_hold_high_clock_mid_d_high",
                                  "dc_hold_high_clock_low_", "dc_hold_low_d_high_clock_high"])
def test_garbled_held_plot_name_fails(name):
    with pytest.raises(BenchError, match="not a held state"):
        dc.held_state(name)


def test_flipflop_deck_holds_both_values_at_both_clock_levels():
    deck = read_circuit((BENCHES / "dc_dff.sp").read_text())
    plots = [line.split()[1].removesuffix(".raw") for line in deck.control if line.startswith("write ")]
    assert len(plots) == 8
    states = [dc.held_state(name) for name in plots]
    assert None not in states and set(states) == {(1, 0), (1, 1), (-1, 0), (-1, 1)}


@pytest.mark.parametrize("stored", [1, -1])
@pytest.mark.parametrize("clock, judged", [(0, "slave"), (1, "master")])
@pytest.mark.parametrize("wrong", ["master", "slave"])
def test_only_the_holding_half_is_judged(stored, clock, judged, wrong):
    differences = {"master": [0.38, 0.38, 0.38], "slave": [0.38, 0.38, 0.38]}
    differences[wrong][1] = -0.38
    plot = flipflop_plot(differences["master"], differences["slave"], stored)
    problems = dc.held_problems(plot, stand_in("dc_dff.sp", "xcml_dff_2"), stored, clock)
    if wrong == judged:
        assert len(problems) == 1 and problems[0].startswith(f"{wrong[0]}qb/{wrong[0]}qb_n at -0.380 V")
    else:
        assert problems == []


@pytest.mark.parametrize("stored", [1, -1])
@pytest.mark.parametrize("clock, judged", [(0, "slave"), (1, "master")])
@pytest.mark.parametrize("margin, holds", [(dc.HELD_MARGIN + 0.001, True), (dc.HELD_MARGIN - 0.001, False)])
def test_held_margin_at_a_clock_level(stored, clock, judged, margin, holds):
    differences = {"master": [0.38, 0.38, 0.38], "slave": [0.38, 0.38, 0.38]}
    differences[judged][2] = margin
    plot = flipflop_plot(differences["master"], differences["slave"], stored)
    problems = dc.held_problems(plot, stand_in("dc_dff.sp", "xcml_dff_2"), stored, clock)
    assert problems == ([] if holds else [f"{judged[0]}qc/{judged[0]}qc_n at +{margin:.3f} V"])


def test_holding_half_missing_from_the_plot_fails():
    plot = flipflop_plot([0.38, 0.38, 0.38], [0.38, 0.38, 0.38], 1)
    del plot.vectors["v(xcml_dff_2.sqa_n)"]
    flipflop = stand_in("dc_dff.sp", "xcml_dff_2")
    assert dc.held_problems(plot, flipflop, 1, 1) == []
    with pytest.raises(BenchError, match=r"no vector v\(xcml_dff_2.sqa_n\)"):
        dc.held_problems(plot, flipflop, 1, 0)


def test_flipflop_without_a_clock_level_judges_both_halves():
    plot = flipflop_plot([0.38, 0.38, -0.38], [-0.38, 0.38, 0.38], 1)
    problems = dc.held_problems(plot, stand_in("dc_dff.sp", "xcml_dff_2"), 1)
    assert [problem.split()[0] for problem in problems] == ["sqa/sqa_n", "mqc/mqc_n"]


def test_latch_holds_nothing_with_the_clock_high():
    latch = stand_in("dc.sp", "xcml_latch_2")
    plot = latch_plot([0.38, 0.099, 0.38], 1)
    assert len(dc.held_problems(plot, latch, 1, 0)) == 1
    with pytest.raises(BenchError, match="cml_latch_2 holds nothing with the clock high"):
        dc.held_problems(plot, latch, 1, 1)
