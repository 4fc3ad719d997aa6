# ==============================================================================
# test_seu.py: charge-injection bench of the storage cells
# ==============================================================================

import concurrent.futures
import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import require

from twinrail.benches import agree, seu
from twinrail.benches.spice import BenchError, Subcircuit, read_circuit, read_netlist
from twinrail.cells import CELLS, Held

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests/cases/seu"
CONFIG   = CASES / "seu.toml"
FIXTURES = [ROOT / f"build/spice/{cell}.spice" for cell in seu.FIXTURES]
BENCHES  = ("seu_latch", "seu_rc", "seu_rc_half", "seu_split_q", "seu_split_qn", "seu_stuck")

# hang guard of one signoff sim
MINUTES  = 15


# ------------------------------------------------------------------------------
# runs through signoff
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Outcome:
    code: int
    output: str
    figures: dict
    lines: list
    cases: list


def simulate(bench):
    """signoff sim of one bench at tt_27 and 27 C, on the schematic."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--schematic", "--corner", "tt_27", "--at", "temp=27"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"signoff sim {bench} did not finish within {MINUTES} minutes")
    output = done.stdout + done.stderr
    figures, lines, cases = {}, [], []
    summary = re.search(rf"(?m)^{bench} tt_27 temp=27\.0: (.*)$", output)
    if summary and done.returncode == 0:
        for word in summary[1].split(", "):
            name, _, value = word.partition("=")
            figures[name] = float(value)
        runs = re.search(r"runs in (\S+)", output)
        assert runs, f"signoff sim {bench} names no run folder:\n{output}"
        folder, = (ROOT / runs[1] / bench).glob("tt_27_temp_27*")
        lines = (folder / "command.log").read_text().split("\n")
        with open(folder / "seu_cases.csv") as handle:
            cases = list(csv.DictReader(handle))
    return Outcome(done.returncode, output, figures, lines, cases)


@pytest.fixture(scope="module")
def runs():
    require(["ngspice", "signoff", "stdbuf"], FIXTURES)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return dict(zip(BENCHES, pool.map(simulate, BENCHES)))


def passed(runs, bench):
    outcome = runs[bench]
    assert outcome.code == 0 and outcome.figures, f"signoff sim {bench} failed:\n{outcome.output}"
    return outcome


def weakest(outcome):
    found = [line for line in outcome.lines if line.startswith("* weakest: ")]
    assert len(found) == 1, f"no single weakest line in:\n{outcome.lines}"
    return found[0]


# ------------------------------------------------------------------------------
# cases of a cell
# ------------------------------------------------------------------------------

LATCH_INNER   = ["d1", "d1n", "q1", "q1n", "c1", "c1n", "nc", "c2", "c2n", "ed", "eh", "nt", "nte"]
LATCH_PULLED  = {"Q", "Q_N", "nc", "ed", "eh", "nt"}


def latch():
    return read_netlist(CASES / "seu_latch.spice").subcircuits["seu_latch"]


def latch_roles(copies=(("Q", "Q_N"),)):
    return seu.roles(latch().ports, ("CLK", "CLK_N"), ("Q", "Q_N"), [Held(0, copies)])


def test_latch_cases():
    cell = latch()
    found = seu.cases(cell, latch_roles())
    assert seu.nets(cell) == ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB"] + LATCH_INNER
    for case in found:
        assert case.sign in ((-1,) if case.net in LATCH_PULLED else (1, -1))
        assert case.node == ({"VB": "vb"}.get(case.net, case.net.lower()) if case.net.isupper() else f"xdut.{case.net}")
        assert case.on_output == (case.net in ("Q", "Q_N"))
        assert case.name.endswith(("pulled up", "pulled down")) and "clock" not in case.name
    assert len(found) == 2 * (len(LATCH_PULLED) + 2 * (7 + len(LATCH_INNER) - len(LATCH_PULLED)))
    assert [tail.name for tail in seu.tails(cell)] == ["XQT"]


def test_cases_of_two_held_states_and_chosen_nets():
    two = seu.roles(latch().ports, ("CLK", "CLK_N"), ("Q", "Q_N"), [Held(0, (("Q", "Q_N"),)), Held(1, (("q1", "q1n"),))])
    found = seu.cases(latch(), two, {"c2", "q"})
    assert {(case.net, case.state, case.clock, case.stored) for case in found} == {
        (net, state, state, stored) for net in ("Q", "c2") for state in (0, 1) for stored in (1, 0)}
    assert all(" clock " in case.name for case in found)


def test_latch_roles():
    found = latch_roles()
    assert found.data == [("D", "D_N")] and found.clock == ("CLK", "CLK_N") and found.output == ("Q", "Q_N")


@pytest.mark.parametrize("ports, clock, output, message", [
    (["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE", "S"], ("CLK", "CLK_N"), ("Q", "Q_N"), "S have no complement"),
    (["D", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"], ("CLK", "CLK_N"), ("Q", "Q_N"), "D have no complement"),
    (["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VCC", "VEE"], ("CLK", "CLK_N"), ("Q", "Q_N"), "no port VB"),
    (["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"], ("CLK", "CLK_N"), ("Q", "Q_N"), "clock pins"),
    (["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE"], ("CLK", "CLK_N"), ("Q",), "output pins"),
])
def test_roles_that_cannot_be_driven(ports, clock, output, message):
    with pytest.raises(BenchError, match=message):
        seu.roles(ports, clock, output, [Held(0, (("Q", "Q_N"),))])


def test_table_roles_of_the_voted_latch():
    table = CELLS["cml_latch_2"]
    found = seu.roles([port.name for port in table.ports], table.clock, table.output, table.held)
    assert found.data == [("D", "D_N")]
    assert found.held[0].clock == 0 and found.held[0].copies[0] == ("qa", "qa_n")
    assert found.output not in found.held[0].copies


@pytest.mark.parametrize("shunt, struck", [("1e12", False), ("0.99e12", True)])
def test_capacitor_only_nets_are_not_struck(shunt, struck):
    # an extracted resistor body: a node that only capacitors and a shunt reach
    text = (CASES / "seu_latch.spice").read_text().replace(
        ".ends", f"C1 body VEE 1f\nC2 body q1 0.2f\nC3 q1 d1 0.1f\nRfloat0 body 0 {shunt}\n.ends")
    cell = read_circuit(text).subcircuits["seu_latch"]
    assert ("body" in seu.nets(cell)) is struck
    if not struck:
        assert seu.nets(cell) == seu.nets(latch())


def test_resistor_of_a_parameter_is_struck():
    text = (CASES / "seu_latch.spice").read_text().replace(".ends", "C1 body VEE 1f\nRfloat0 body 0 {ohms}\n.ends")
    assert "body" in seu.nets(read_circuit(text).subcircuits["seu_latch"])


def test_resistor_without_value_fails():
    text = (CASES / "seu_latch.spice").read_text().replace(".ends", "Rfloat0 body 0\n.ends")
    with pytest.raises(BenchError, match="no value"):
        seu.nets(read_circuit(text).subcircuits["seu_latch"])


def test_tail_through_one_resistor():
    text = """
.subckt cell D D_N CLK CLK_N Q Q_N VB VCC VEE
XRB   VB    vbt   sub!  rppd w=1e-6 l=1e-6
XQT   nt    vbt   nte   sub! npn13G2 Nx=2
XQF   VCC   Q     nt    sub! npn13G2 Nx=1
XRTWO vbt   vbt2  sub!  rppd w=1e-6 l=1e-6
XQFAR nt    vbt2  VEE   sub! npn13G2 Nx=1
.ends
"""
    cell = read_circuit(text).subcircuits["cell"]
    assert [tail.name for tail in seu.tails(cell)] == ["XQT"]
    with pytest.raises(BenchError, match="no npn13G2 with its base on VB"):
        seu.tails(Subcircuit("bare", cell.ports, cell.elements[2:3]))


# ------------------------------------------------------------------------------
# strike current, read time and the next strike of a train
# ------------------------------------------------------------------------------

def test_strike_charge():
    assert seu.peak_current(45) == pytest.approx(1e-3)
    step = 0.01e-12
    total = sum(seu.pulse(45, step * (point + 0.5)) for point in range(200000)) * step
    assert total == pytest.approx(45e-15, rel=1e-4)


@pytest.mark.parametrize("charge", [10, 100, 1280])
def test_read_time(charge):
    tail = 1e-3
    fall = seu.read_delay(charge, tail) - seu.SETTLE
    assert seu.pulse(charge, fall) == pytest.approx(seu.TAIL_SHARE * tail, rel=1e-6)
    assert seu.pulse(charge, fall * 1.01) < seu.TAIL_SHARE * tail < seu.pulse(charge, fall * 0.99)


def test_read_time_of_a_small_pulse():
    assert seu.read_delay(1, 1e-3) == pytest.approx(seu.SETTLE)
    assert seu.read_delay(10, 1e-3) < seu.read_delay(20, 1e-3) < seu.read_delay(1280, 1e-3)


def test_read_time_of_the_top_rung():
    """About 540 ps after the strike for 1.28 pC and a third of 1 mA, past the 500 ps spacing."""
    assert 520e-12 < seu.read_delay(1280, 1e-3 / 3) < 560e-12


@pytest.mark.parametrize("start, read, expected", [
    (0.0, 300e-12, 500e-12),             # a small strike: the spacing sets it
    (0.0, 449.9e-12, 500e-12),           # just under the spacing less the gap
    (0.0, 450.1e-12, 500.1e-12),         # just over: the gap sets it
    (1e-9, 1.541e-9, 1.591e-9),          # the top rung, read 541 ps after its strike
])
def test_next_strike(start, read, expected):
    assert seu.next_start(start, read) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# judging a strike
# ------------------------------------------------------------------------------

MOMENTS = [index * 10e-12 for index in range(41)]
STATIC  = {"copies": [0.40, 0.38, 0.42], "output": 0.44}


def window(copies=(0.40, 0.38, 0.42), output=None, stored=1):
    """Constant differentials, signed for the stored value unless output is a list."""
    sign = 1 if stored else -1
    if output is None:
        output = [0.44] * len(MOMENTS)
    return seu.Window(MOMENTS, [[sign * value] * len(MOMENTS) for value in copies], [sign * value for value in output])


def test_held_strike():
    verdict = seu.judge(window(), 1, STATIC, 50e-12, 350e-12, False)
    assert not verdict.upset and not verdict.output
    assert verdict.reads == pytest.approx([0.40, 0.38, 0.42]) and verdict.disturbance == pytest.approx(1.0)


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("wrong", [0, 1, 2])
def test_one_copy_wrong_by_a_millivolt(stored, wrong):
    copies = [0.40, 0.38, 0.42]
    copies[wrong] = -0.001
    verdict = seu.judge(window(copies, stored=stored), stored, STATIC, 50e-12, 350e-12, False)
    assert verdict.upset and not verdict.output
    copies[wrong] = 0.001
    assert not seu.judge(window(copies, stored=stored), stored, STATIC, 50e-12, 350e-12, False).upset


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("static, read, upset", [
    (0.44, 0.2201, False), (0.44, 0.2199, True),      # half of the larger static
    (0.40, 0.2001, False), (0.40, 0.1999, True),      # and of the smaller one
])
def test_output_below_half_its_static_value(stored, static, read, upset):
    output = [static] * 20 + [read] * 21
    verdict = seu.judge(window(output=output, stored=stored), stored, {**STATIC, "output": static}, 50e-12, 350e-12, False)
    assert verdict.output == upset and verdict.upset == upset


@pytest.mark.parametrize("order", [(0.44, 0.40), (0.40, 0.44)])
def test_half_rule_reads_its_own_state(order):
    """Stored 1 and 0 with unequal static differentials, the same read judged against each."""
    for stored, static in zip((1, 0), order):
        output = [static] * 20 + [0.21] * 21
        verdict = seu.judge(window(output=output, stored=stored), stored, {**STATIC, "output": static}, 50e-12, 350e-12, False)
        assert verdict.output == (static == 0.44)


@pytest.mark.parametrize("low, upset", [(4.9e-12, False), (5.1e-12, True)])
def test_output_across_zero(low, upset):
    """Dips below zero between 100 ps and 100 ps + low, linear edges of 2 ps each way."""
    moments = [0.0, 98e-12, 100e-12, 100e-12 + low, 102e-12 + low, 350e-12]
    output = [0.44, 0.44, 0.0, 0.0, 0.44, 0.44]
    # the two zeros become a short negative stretch
    output[2], output[3] = -1e-6, -1e-6
    copies = [[value] * len(moments) for value in STATIC["copies"]]
    verdict = seu.judge(seu.Window(moments, copies, output), 1, STATIC, 50e-12, 340e-12, False)
    assert verdict.output == upset and verdict.upset == upset


def test_strike_on_the_output_pair_is_its_own_figure():
    output = [0.44] * 10 + [-0.3] * 10 + [0.44] * 21
    verdict = seu.judge(window(output=output), 1, STATIC, 50e-12, 350e-12, True)
    assert verdict.output and not verdict.upset


def test_strike_before_the_window_start_is_not_counted():
    output = [-0.3] * 5 + [0.44] * 36
    assert not seu.judge(window(output=output), 1, STATIC, 50e-12, 350e-12, False).output


@pytest.mark.parametrize("values, longest", [
    ([1, 1, 1, 1], 0.0),
    ([1, -1, -1, 1], 20e-12),              # crossings halfway: 5 ps to 25 ps
    ([1, -1, 1, -1, -1], 15e-12),          # the later stretch is longer
    ([-1, -1, 1, 1, 1], 15e-12),           # wrong from the start, counted from it
])
def test_longest_below(values, longest):
    moments = [index * 10e-12 for index in range(len(values))]
    assert seu.longest_below(moments, values, 0.0) == pytest.approx(longest)


def test_median_disturbance():
    copies = [[0.4] * 41, [0.4] * 20 + [0.1] * 21, [0.4] * 20 + [-0.2] * 21]
    verdict = seu.judge(seu.Window(MOMENTS, copies, [0.44] * 41), 1, {"copies": [0.4, 0.4, 0.4], "output": 0.44},
                        50e-12, 350e-12, False)
    assert verdict.disturbance == pytest.approx(0.25) and verdict.upset


def test_quiet_state_that_is_not_held_fails():
    with pytest.raises(BenchError, match="do not all hold"):
        seu.judge(window(), 1, {"copies": [0.4, -0.01, 0.4], "output": 0.44}, 50e-12, 350e-12, False)


def test_read_past_the_window_fails():
    with pytest.raises(BenchError, match="before"):
        seu.judge(window(), 1, STATIC, 50e-12, 500e-12, False)


# ------------------------------------------------------------------------------
# ngspice answers
# ------------------------------------------------------------------------------

NOT_FINISHED = """\
ngspice 56 -> resume
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

doAnalyses: TRAN:  Timestep too small; time = 1.10362e-11, timestep = 1.25e-24: trouble with node "xdut.nx"

tran simulation(s) aborted
"""

STOPPED = """\
ngspice 10003 -> tran 2e-12 1e-06 0 2e-12
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
1 : condition met: stop  when time > 4.5e-10
doAnalyses: Too many iterations without convergence
tran simulation interrupted
"""


def test_failure_lines():
    assert seu.failure(STOPPED) == ""
    assert "Timestep too small" in seu.failure(NOT_FINISHED)
    assert seu.failure("Error: no such vector v(xdut.qb)")
    assert seu.failure("Undefined parameter [nokit_ohms]")
    assert seu.failure("       Vectors tw and tw have different lengths!")


def test_printed():
    text = "ngspice 12 -> print v(q)[last] v(xdut.qb)[last]\nv(q)[last] = 3.599625e+00\nv(xdut.qb)[last] = 3.2e+00\n"
    assert seu.printed(text, ["v(q)[last]", "v(xdut.qb)[last]"]) == [3.599625, 3.2]
    with pytest.raises(BenchError, match="gives no value"):
        seu.printed(text.replace("3.2e+00", "3.2#e+00"), ["v(q)[last]"])
    with pytest.raises(BenchError, match="gives no value"):
        seu.printed(text.replace("3.2e+00", "nan"), ["v(q)[last]"])
    with pytest.raises(BenchError, match=r"no value of v\(xdut.qb\)"):
        seu.printed(text.split("\nv(xdut.qb)")[0], ["v(q)[last]", "v(xdut.qb)[last]"])


def test_currents():
    devices = ["@q.xdut.xqt.qnpn13g2[ic]", "@q.xdut.xqt2.qnpn13g2[ic]"]
    text = ("ngspice 69 -> print @q.xdut.xqt.qnpn13g2[ic] @q.xdut.xqt2.qnpn13g2[ic]\n"
            "@q.xdut.xqt.qnpn13g2[ic] = 9.9121608703e-04\n@q.xdut.xqt2.qnpn13g2[ic] = 5.0e-04\n")
    assert seu.currents(text, devices) == [9.9121608703e-04, 5.0e-04]
    with pytest.raises(BenchError, match="gives no current"):
        seu.currents(text.replace("9.9121608703e-04", "9.91216#8703e-04"), devices)
    with pytest.raises(BenchError, match="no current of @q.xdut.xqt2"):
        seu.currents(text.split("\n@q.xdut.xqt2")[0], devices)


def test_read_window(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text(" 1.0e-10  4.0e-01  3.9e-01 \n 1.02e-10  4.1e-01  3.8e-01 \n")
    assert seu.read_window(path, 2) == ([1.0e-10, 1.02e-10], [[0.4, 0.41], [0.39, 0.38]])
    for text, message in (("", "wrote no window"), (" 1.0e-10  4.0e-01\n 1.02e-10  4.1e-01\n", "does not hold time and 2"),
                          (" 1.0e-10  4.0e-01  3.9e-01 \n", "fewer than two"),
                          (" 1.0e-10  4.0e-01  3.9e-01 \n 1.02e-10  4.1e-01  nan \n", "does not hold"),
                          (" 1.0e-10  4.0e-01  3.9e-01 \n 1.02e-10  4.1e-0x  3.8e-01 \n", "not a row of numbers")):
        path.write_text(text)
        with pytest.raises(BenchError, match=message):
            seu.read_window(path, 2)
    path.unlink()
    with pytest.raises(BenchError, match="wrote no window"):
        seu.read_window(path, 2)


# ------------------------------------------------------------------------------
# search and figures
# ------------------------------------------------------------------------------

def strike_below(threshold, unfinished=math.inf):
    charges = []

    def strike(case, charge):
        charges.append(charge)
        upset = charge >= threshold or charge >= unfinished
        case.upsets[charge] = upset
        return upset, 0.0

    return strike, charges


def test_search_ladder_and_bisection():
    case = seu.Case("c2", "xdut.c2", "istrike9", 1, 1)
    strike, charges = strike_below(29.5)
    seu.search(case, strike)
    assert charges == [10, 20, 40, 30, 25, 27.5, 28.75]
    assert case.critical == 30 and case.upset


def test_search_first_rung_upsets():
    case = seu.Case("c2", "xdut.c2", "istrike9", 1, 1)
    strike, charges = strike_below(3)
    seu.search(case, strike)
    assert charges == [10, 5, 2.5, 3.75, 3.125]
    assert case.critical == 3.125


def test_search_no_upset():
    case = seu.Case("vb", "vb", "istrike6", 0, -1)
    strike, charges = strike_below(math.inf)
    seu.search(case, strike)
    assert charges == list(map(float, seu.LADDER))
    assert case.critical is None and not case.upset
    assert seu.charge_text(case.critical) == ">1280"


def test_unfinished_strike_counts_as_upset():
    case = seu.Case("nx", "xdut.nx", "istrike9", 1, -1)
    strike, _ = strike_below(math.inf, unfinished=35)
    seu.search(case, strike)
    assert case.critical == 35 and case.upset


def test_chosen_and_figures():
    found = [seu.Case(net, net, f"istrike{index}", 1, -1) for index, net in enumerate("abcdef")]
    for case, disturbance in zip(found, [0.9, 0.2, -1.0, 0.5, 0.1, 0.95]):
        case.disturbance = disturbance
        case.upsets[100.0] = disturbance < 0
    searched = seu.chosen(found)
    assert [case.net for case in searched] == ["c", "e", "b", "d"]

    searched[0].upsets.update({40.0: True, 30.0: True})
    searched[1].upsets.update({40.0: True, 20.0: False, 25.0: True})
    lines, least = seu.figures(searched, found, 42, 1.5)
    assert dict(lines) == {"qcrit_min_fc": 25, "qcrit_c_fc": 30, "qcrit_e_fc": 25, "seu_runs": 42, "seu_seconds": 1.5}
    assert least.net == "e"


@pytest.mark.parametrize("order", [(60.0, 75.0), (75.0, 60.0)])
def test_output_figure_is_the_least_of_the_output_pair(order):
    found = [seu.Case(net, net.lower(), f"istrike{index}", 1, -1, on_output=True) for index, net in enumerate(("Q", "Q_N"))]
    for case, charge in zip(found, order):
        case.outputs.update({charge: True, charge / 2: False})
    held = seu.Case("c2", "xdut.c2", "istrike9", 1, 1)
    held.upsets[100.0] = False
    lines, least = seu.figures([held], found + [held], 12, 1.0)
    assert dict(lines) == {"qout_min_fc": 60.0, "seu_runs": 12, "seu_seconds": 1.0}
    assert least is None


def test_nothing_upset_prints_no_charge():
    """A cell whose searched cases all hold up to 1.28 pC has no qcrit figure at all, never 1280."""
    held = seu.Case("c2", "xdut.c2", "istrike9", 1, 1)
    for rung in seu.LADDER:
        held.upsets[float(rung)] = False
    lines, least = seu.figures([held], [held], 8, 1.0)
    assert "qcrit_min_fc" not in dict(lines) and least is None


# ------------------------------------------------------------------------------
# failures of the command
# ------------------------------------------------------------------------------

def bench(tmp_path, *options, path=None):
    header = tmp_path / "header.spice"
    header.write_text("* no models: ngspice here is a stand-in\n")
    command = [sys.executable, "-m", "twinrail.benches.seu", "--cell", "seu_latch", "--header", str(header),
               "--dir", str(tmp_path / "run"), *options]
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_missing_netlist(tmp_path):
    done = bench(tmp_path, "--netlist", str(tmp_path / "seu_latch.spice"))
    assert done.returncode == 1 and "no such netlist" in done.stderr
    assert done.stdout == ""


def test_missing_fixture(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seu, "ROOT", tmp_path)
    (tmp_path / "header.spice").write_text("*\n")
    code = seu.main(["--cell", "seu_latch", "--netlist", str(CASES / "seu_latch.spice"), "--header", str(tmp_path / "header.spice"),
                     "--dir", str(tmp_path / "run")])
    assert code == 1
    assert "cml_bias.spice: no such netlist of the fixture cell cml_bias" in capsys.readouterr().err


STAND_IN = """#!/bin/sh
# answers every echo, and {action}
while read -r line; do
  case "$line" in
    echo*)  echo "${{line#echo }}" ;;
    {trigger}*) {reply} ;;
    quit)   exit 0 ;;
  esac
done
"""


@pytest.mark.parametrize("trigger, reply, message", [
    ("print", 'echo "v(d)[last] = 3.59#9"', "gives no value"),
    ("print", 'echo "v(d)[last]"', "printed no value of v(d)[last]"),
    ("tran", "kill -SEGV $$", "ngspice stopped"),
])
def test_garbled_or_crashed_ngspice(tmp_path, trigger, reply, message):
    require(["stdbuf"], FIXTURES)
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text(STAND_IN.format(action=f"does this on {trigger}", trigger=trigger, reply=reply))
    stand_in.chmod(0o755)
    done = bench(tmp_path, "--netlist", str(CASES / "seu_latch.spice"), path=folder)
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert "qcrit" not in done.stdout


def test_netlist_that_ngspice_refuses():
    require(["ngspice", "signoff", "stdbuf"], FIXTURES)
    outcome = simulate("seu_broken")
    assert outcome.code != 0
    assert "did not load the deck (Undefined parameter [nokit_ohms])" in outcome.output


# ------------------------------------------------------------------------------
# figures of the test cells
# ------------------------------------------------------------------------------

def test_latch_weakest_node(runs):
    """The L2 clock node pulled up, near 29.5 fC in earlier schematic simulations."""
    outcome = passed(runs, "seu_latch")
    least = outcome.figures["qcrit_min_fc"]
    assert least == pytest.approx(29.5, rel=0.2)
    assert least == outcome.figures["qcrit_c2_fc"] == min(value for name, value in outcome.figures.items() if name.startswith("qcrit_"))
    assert weakest(outcome).startswith("* weakest: c2, stored 1, pulled up, ")
    assert outcome.figures["seu_runs"] > len(outcome.cases) == len(seu.cases(latch(), latch_roles()))


def test_rc_node_against_hand_figure(runs):
    """C dV + I_T tau = 100 fF x 0.4 V + 20 uA x 50 ps = 41 fC."""
    hand = 100e-15 * 0.4 + 20e-6 * 50e-12
    outcome = passed(runs, "seu_rc")
    assert outcome.figures["qcrit_min_fc"] == pytest.approx(hand * 1e15, rel=0.3)
    assert weakest(outcome).startswith("* weakest: Q, stored 1, pulled down, ")


def test_rc_node_at_half_the_step(runs):
    full, half = passed(runs, "seu_rc"), passed(runs, "seu_rc_half")
    assert half.figures["qcrit_min_fc"] == pytest.approx(full.figures["qcrit_min_fc"], rel=0.05)


@pytest.mark.parametrize("bench, weak, strong", [("seu_split_q", "q", "q_n"), ("seu_split_qn", "q_n", "q")])
def test_either_side_of_the_target(runs, bench, weak, strong):
    outcome = passed(runs, bench)
    upset = {node: [row for row in outcome.cases if row["node"] == node and row["upset"] == "1"] for node in (weak, strong)}
    assert len(upset[weak]) == len(upset[strong]) == 2

    # the weak side upsets at 100 fC, the strong side is searched as one of the most disturbed
    assert all(row["screen_upset"] == "1" for row in upset[weak])
    assert all(row["screen_upset"] == "0" and row["searched"] == "1" for row in upset[strong])
    assert 80 < outcome.figures[f"qcrit_{weak}_fc"] <= 100 < outcome.figures[f"qcrit_{strong}_fc"] <= 120

    assert outcome.figures["qcrit_min_fc"] == outcome.figures[f"qcrit_{weak}_fc"]
    assert weakest(outcome).startswith(f"* weakest: {weak.upper()}, ")


def test_unfinished_strike_in_a_run(runs):
    outcome = passed(runs, "seu_stuck")
    assert "* not finished: xdut.nx stored 1 pulled down at 100 fC, counted as an upset" in outcome.lines
    assert outcome.figures["qcrit_min_fc"] == outcome.figures["qcrit_nx_fc"] <= 40
    assert weakest(outcome).startswith("* weakest: nx, stored 1, pulled down, ")


# ------------------------------------------------------------------------------
# trains, quiet runs and the solver, against a scripted ngspice
# ------------------------------------------------------------------------------

class Scripted:
    """Stands in for ngspice in pipe mode: a held cell whose nets keep their
    quiet values, but for a drift planted over a span of time, copy B wrong
    from a planted time on, and quiet runs that fail or do not hold."""

    def __init__(self, folder, drift=(), wrong_from=math.inf, quiet_fails=False, quiet_flips=False):
        self.folder, self.drift, self.wrong_from = Path(folder), drift, wrong_from
        self.quiet_fails, self.quiet_flips = quiet_fails, quiet_flips
        self.time, self.stop, self.stored, self.quiet = 0.0, None, 1, False
        self.commands, self.log = [], type("Log", (), {"name": "ngspice.log"})()

    def value(self, name):
        true = name in ("v(q)[last]", "v(xdut.qa)[last]", "v(xdut.qb)[last]", "v(xdut.qc)[last]")
        complement = name.replace("_n)", ")") != name and name.replace("_n)", ")") in (
            "v(q)[last]", "v(xdut.qa)[last]", "v(xdut.qb)[last]", "v(xdut.qc)[last]")
        high = (true and self.stored) or (complement and not self.stored)
        if self.quiet and self.quiet_flips:
            high = not high
        value = 3.6 if high else 3.2 if (true or complement) else 2.0
        start, end, size = self.drift or (0, 0, 0)
        return value + (size if start <= self.time <= end and name == "v(xdut.c2)[last]" else 0.0)

    def window(self, path, count):
        sign = 1 if self.stored else -1
        rows = []
        for point in range(201):
            moment = self.time - (200 - point) * 2e-12
            copies = [0.4, -0.4 if moment >= self.wrong_from else 0.4, 0.4]
            rows.append([moment] + [sign * value for value in copies[:count - 1]] + [sign * 0.44])
        path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))

    def ask(self, *commands):
        answer = []
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if command.startswith("alterparam stored="):
                self.stored = int(command.split("=")[1])
            elif command.startswith("stop when time >"):
                self.stop = float(words[-1])
            elif command == "delete all":
                self.stop = None
            elif words[0] == "tran":
                self.quiet = self.stop is None
                if self.quiet and self.quiet_fails:
                    answer.append("doAnalyses: TRAN:  Timestep too small; time = 1e-13, timestep = 1e-24")
                    answer.append("tran simulation(s) aborted")
                self.time = float(words[2]) if self.quiet else self.stop + 1e-15
            elif command == "resume":
                self.time = self.stop + 1e-15
            elif command.startswith("print time[last]"):
                answer.append(f"time[last] = {self.time:.9e}")
            elif command.startswith("print length(time)"):
                answer.append("length(time) = 300")
            elif command.startswith("print @"):
                answer += [f"{name} = 3.3e-04" for name in words[1:]]
            elif command.startswith("print v("):
                answer += [f"{name} = {self.value(name):.9e}" for name in words[1:]]
            elif words[0] == "wrdata":
                self.window(self.folder / words[1], len(words) - 2)
            elif command == "echo plot $curplot":
                answer.append("plot unknown1" if any(c == "setplot new" for c in self.commands[-12:]) else "plot tran1")
        return "\n".join(answer)

    check = ask

    def close(self):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass


VOTED = """
.subckt voted D D_N CLK CLK_N Q Q_N VB VCC VEE
XQT   nt    VB    VEE   sub! npn13G2 Nx=1
XQA   qa    c2    nt    sub! npn13G2 Nx=1
XQAN  qa_n  c2    nt    sub! npn13G2 Nx=1
XQB   qb    c2    nt    sub! npn13G2 Nx=1
XQBN  qb_n  c2    nt    sub! npn13G2 Nx=1
XQC   qc    c2    nt    sub! npn13G2 Nx=1
XQCN  qc_n  c2    nt    sub! npn13G2 Nx=1
XQO   Q     qa    nt    sub! npn13G2 Nx=1
XQON  Q_N   qa_n  nt    sub! npn13G2 Nx=1
XQD   VCC   D     c2    sub! npn13G2 Nx=1
.ends
"""
VOTED_COPIES = (("qa", "qa_n"), ("qb", "qb_n"), ("qc", "qc_n"))


def voted():
    cell = read_circuit(VOTED).subcircuits["voted"]
    return cell, seu.roles(cell.ports, ("CLK", "CLK_N"), ("Q", "Q_N"), [Held(0, VOTED_COPIES)])


def scripted_bench(tmp_path, monkeypatch, **planted):
    made = []

    def start(deck, folder, log="ngspice.log"):
        made.append((Path(deck).name, Scripted(folder, **planted.get(Path(deck).name, planted.get("any", {})))))
        return made[-1][1]

    monkeypatch.setattr(seu, "Ngspice", start)
    cell, roles = voted()
    bench = seu.open_state("voted", cell, roles, 0, [tmp_path / "header.spice"], tmp_path, 2e-12, True)
    return bench, made


def strike_all(bench, cell, roles, charge=100.0, stored=1):
    found = [case for case in seu.cases(cell, roles) if case.stored == stored][:4]
    return found, [bench.strike(case, charge) for case in found]


def transients(sim):
    return [command for command in sim.commands if command.startswith("tran ") and "1e-06" in command]


def test_a_held_train_runs_in_one_transient(tmp_path, monkeypatch):
    bench, made = scripted_bench(tmp_path, monkeypatch)
    cell, roles = voted()
    found, verdicts = strike_all(bench, cell, roles)
    sim = made[-1][1]
    assert [upset for upset, _ in verdicts] == [False] * 4
    assert len(transients(sim)) == 1 and bench.trains_run == 1 and bench.strikes == 4
    assert bench.solver == "klu" and [name for name, _ in made] == ["seu_0_klu.sp"]

    # each strike armed 500 ps after the last, its read time first
    stops = [float(command.split()[-1]) for command in sim.commands if command.startswith("stop when")]
    read = seu.read_delay(100.0, 3.3e-4)
    assert stops[0] == pytest.approx(seu.START + read)
    assert stops[1:3] == pytest.approx([seu.START + seu.SPACING - 1e-12, seu.START + seu.SPACING + read])


@pytest.mark.parametrize("size, split", [(1.9e-3, False), (2.1e-3, True)])
def test_a_train_split_by_a_planted_residue(tmp_path, monkeypatch, size, split):
    """c2 stands off its quiet value just before the third strike."""
    third = seu.START + 2 * seu.SPACING
    bench, made = scripted_bench(tmp_path, monkeypatch, any={"drift": (third - 5e-12, third, size)})
    cell, roles = voted()
    found, verdicts = strike_all(bench, cell, roles)
    assert len(transients(made[-1][1])) == (2 if split else 1)
    assert [upset for upset, _ in verdicts] == [False] * 4


def test_a_train_ends_after_an_upset(tmp_path, monkeypatch):
    """Copy B wrong after the second strike: that strike upsets, and the third begins a transient of its own."""
    bench, made = scripted_bench(tmp_path, monkeypatch, any={"wrong_from": seu.START + seu.SPACING + 100e-12})
    cell, roles = voted()
    found, verdicts = strike_all(bench, cell, roles)
    assert [upset for upset, _ in verdicts][:2] == [False, True]
    assert len(transients(made[-1][1])) >= 2


def test_a_failing_quiet_run_is_an_error(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="stored 1 is not held"):
        scripted_bench(tmp_path, monkeypatch, any={"quiet_flips": True})


def test_klu_failure_falls_back_to_the_default_solver(tmp_path, monkeypatch):
    bench, made = scripted_bench(tmp_path, monkeypatch, **{"seu_0_klu.sp": {"quiet_fails": True}})
    assert bench.solver == "default" and [name for name, _ in made] == ["seu_0_klu.sp", "seu_0_default.sp"]
    assert ".option klu" in (tmp_path / "seu_0_klu.sp").read_text()
    assert ".option klu" not in (tmp_path / "seu_0_default.sp").read_text()
    assert ".option gminfactor=3" in (tmp_path / "seu_0_default.sp").read_text()


def test_no_solver_finds_the_operating_point(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="no solver finds the operating point"):
        scripted_bench(tmp_path, monkeypatch, any={"quiet_fails": True})


def test_deck_drives_the_table_pins(tmp_path):
    cell, roles = voted()
    text = seu.deck_text("voted", roles, roles.held[0], [tmp_path / "h.spice"], {"istrike0": "xdut.c2"}, "klu", ["xdut.c2"])
    assert "xdut       d d_n clk clk_n q q_n vb vcc 0  voted" in text
    assert re.search(r"(?m)^vclock +vcc +clock0 +0.4$", text) and re.search(r"(?m)^vclock_n +vcc +clock0_n +0$", text)
    assert re.search(r"(?m)^xload +q +q_n ", text)
    assert "v(xdut.qa)={vdd - 0.4*(1 - stored)}" in text and ".save v(xdut.c2)" in text


# ------------------------------------------------------------------------------
# trains against single strikes
# ------------------------------------------------------------------------------

def pair(name, train_reads, single_reads, train_upset=False, single_upset=False):
    return agree.Pair(name, 100.0, (train_upset, False, train_reads), (single_upset, False, single_reads))


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_read_difference(order):
    pairs = [pair("a", [0.400, 0.380], [0.401, 0.380]), pair("b", [0.400, 0.380], [0.400, 0.3849])][::order]
    count, differs, largest, worst = agree.summary(pairs)
    assert (count, differs, worst.name) == (2, 0, "b") and largest == pytest.approx(4.9e-3)


@pytest.mark.parametrize("train_upset, single_upset", [(True, False), (False, True)])
def test_agreement_counts_a_differing_decision(train_upset, single_upset):
    pairs = [pair("a", [0.4], [0.4], train_upset, single_upset), pair("b", [0.4], [0.4])]
    assert agree.summary(pairs)[1] == 1


def test_agreement_of_garbled_runs_fails():
    with pytest.raises(BenchError, match="read 2 and 1 copies"):
        pair("a", [0.4, 0.4], [0.4]).read_difference
    with pytest.raises(BenchError, match="no strike was made both ways"):
        agree.summary([])
    case = seu.Case("c2", "xdut.c2", "istrike9", 1, 1)
    with pytest.raises(BenchError, match="was not struck at 100 fC"):
        agree.outcome(case, 100.0)
    case.upsets[100.0] = False
    with pytest.raises(BenchError, match="was not struck in the single run"):
        agree.compare([case], [], set(), 100.0)


def test_agreement_strikes_the_named_cases():
    """The single run takes the train run's picks, whatever its own screen would pick."""
    found = [seu.Case(net, net, f"istrike{index}", 1, -1) for index, net in enumerate("abcd")]
    struck = []

    class Stub:
        def strike(self, case, charge):
            struck.append((case.net, charge))
            case.upsets[charge] = False
            return False, {"a": 0.1, "b": 0.9, "c": 0.5, "d": 0.3}[case.net]

    picked = agree.strikes(Stub(), found, 100.0, {found[1].name})
    assert [case.net for case in picked] == ["b"]
    assert struck[4:] == [("b", 640.0), ("b", 1280.0)]
    struck.clear()
    assert [case.net for case in agree.strikes(Stub(), found, 100.0)] == ["a", "d", "c"]
