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

from twinrail.benches import seu
from twinrail.benches.spice import BenchError, Subcircuit, read_circuit, read_netlist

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


def test_latch_cases():
    cell = latch()
    found = seu.cases(cell)
    assert seu.nets(cell) == ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB"] + LATCH_INNER
    for case in found:
        assert case.sign in ((-1,) if case.net in LATCH_PULLED else (1, -1))
        assert case.node == (case.net.lower() if case.net.isupper() else f"xdut.{case.net}")
    assert len(found) == 2 * (len(LATCH_PULLED) + 2 * (7 + len(LATCH_INNER) - len(LATCH_PULLED)))
    assert [tail.name for tail in seu.tails(cell)] == ["XQT"]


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
# strike current and read time
# ------------------------------------------------------------------------------

def test_strike_charge():
    assert seu.peak_current(45) == pytest.approx(1e-3)
    step = 0.01e-12
    total = sum(seu.pulse(45, step * (point + 0.5)) for point in range(200000)) * step
    assert total == pytest.approx(45e-15, rel=1e-4)


@pytest.mark.parametrize("charge", [10, 100, 1280])
def test_read_time(charge):
    tail = 1e-3
    fall = seu.read_time(charge, tail) - seu.START - seu.SETTLE
    assert seu.pulse(charge, fall) == pytest.approx(seu.TAIL_SHARE * tail, rel=1e-6)
    assert seu.pulse(charge, fall * 1.01) < seu.TAIL_SHARE * tail < seu.pulse(charge, fall * 0.99)


def test_read_time_of_a_small_pulse():
    assert seu.read_time(1, 1e-3) == pytest.approx(seu.START + seu.SETTLE)
    assert seu.read_time(10, 1e-3) < seu.read_time(20, 1e-3) < seu.read_time(1280, 1e-3)


# ------------------------------------------------------------------------------
# ngspice answers
# ------------------------------------------------------------------------------

FINISHED = """\
ngspice 21 -> tran 1e-12 3.0e-10 0 1e-12
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

The temperature limiting function received NaN.
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes q.xbias.xqf.qnpn13g2#collCI and xbias.xrpd.dt

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed

No. of Data Rows : 508
ngspice 22 -> write strike.raw v(q) v(q_n)
ASCII raw file "strike.raw"
"""

NOT_FINISHED = """\
ngspice 56 -> tran 1e-12 3.0e-10 0 1e-12
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 59
doAnalyses: TRAN:  Timestep too small; time = 1.10362e-11, timestep = 1.25e-24: trouble with node "xdut.nx"

tran simulation(s) aborted
ngspice 57 -> write strike.raw v(q) v(q_n)
ASCII raw file "strike.raw"
"""


def write_raw(path, moments, columns):
    """An ASCII raw file as ngspice's write makes it."""
    names = ["time", *columns]
    lines = ["Title: * seu", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(moments)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, moment in enumerate(moments):
        lines.append(f" {point}\t{moment:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns.values()]
    path.write_text("\n".join(lines) + "\n")


def test_failure_lines():
    assert seu.failure(FINISHED) == ""
    assert "Timestep too small" in seu.failure(NOT_FINISHED)
    assert seu.failure("Error: no such vector v(xdut.qb)")
    assert seu.failure("Undefined parameter [nokit_ohms]")


def test_verdict(tmp_path):
    raw = tmp_path / "strike.raw"
    moments = [index * 10e-12 for index in range(31)]
    read = 290e-12
    copies = [("q", "q_n")]

    # held, dipped to a quarter
    high = [3.6 - (0.3 if 5 <= index <= 8 else 0.0) for index in range(31)]
    write_raw(raw, moments, {"v(q)": high, "v(q_n)": [3.2] * 31})
    upset, disturbance, why = seu.verdict(FINISHED, raw, copies, 1, read)
    assert (upset, why) == (False, "") and disturbance == pytest.approx(0.25)

    # flipped, read from the complement's side
    write_raw(raw, moments, {"v(q)": [3.2] * 5 + [3.6] * 26, "v(q_n)": [3.6] * 5 + [3.2] * 26})
    upset, disturbance, why = seu.verdict(FINISHED, raw, copies, 0, read)
    assert upset and why == "" and disturbance == pytest.approx(-1)

    # a strike that ngspice did not finish is an upset, whatever the file holds
    write_raw(raw, moments, {"v(q)": [3.6] * 31, "v(q_n)": [3.2] * 31})
    upset, _, why = seu.verdict(NOT_FINISHED, raw, copies, 1, read)
    assert upset and "Timestep too small" in why

    # so is a run that stopped early or wrote nothing
    upset, _, why = seu.verdict(FINISHED, raw, copies, 1, 400e-12)
    assert upset and "stopped" in why
    raw.unlink()
    upset, _, why = seu.verdict(FINISHED, raw, copies, 1, read)
    assert upset and why == "no output"


def test_median_over_three_copies(tmp_path):
    raw = tmp_path / "strike.raw"
    write_raw(raw, [0, 1e-12], {"v(q)": [3.6, 3.2], "v(q_n)": [3.2, 3.6], "v(xdut.qb)": [3.6, 3.6], "v(xdut.qb_n)": [3.2, 3.2],
                                "v(xdut.qc)": [3.6, 3.5], "v(xdut.qc_n)": [3.2, 3.3]})
    moments, values = seu.margin(seu.read_raw(raw), [("q", "q_n"), ("xdut.qb", "xdut.qb_n"), ("xdut.qc", "xdut.qc_n")], 1)
    assert values == pytest.approx([0.4, 0.2])


THREE = [("q", "q_n"), ("xdut.qb", "xdut.qb_n"), ("xdut.qc", "xdut.qc_n")]


@pytest.mark.parametrize("wrong", [0, 2])
def test_one_copy_left_wrong_is_an_upset(tmp_path, wrong):
    # the median stays on the stored side, but one copy has not come back
    raw = tmp_path / "strike.raw"
    moments = [index * 10e-12 for index in range(31)]
    vectors = {}
    for index, (true, complement) in enumerate(THREE):
        late = 3.2 if index == wrong else 3.6
        vectors[f"v({true})"] = [3.6] * 10 + [late] * 21
        vectors[f"v({complement})"] = [3.2] * 10 + [6.8 - late] * 21
    write_raw(raw, moments, vectors)
    upset, disturbance, why = seu.verdict(FINISHED, raw, THREE, 1, 290e-12)
    assert upset and why == ""
    assert disturbance == pytest.approx(1.0)


@pytest.mark.parametrize("late", [3.6 - 0.001, 3.6 + 0.001])
def test_copy_just_either_side_of_zero_at_the_read_time(tmp_path, late):
    raw = tmp_path / "strike.raw"
    moments = [index * 10e-12 for index in range(31)]
    vectors = {"v(q)": [3.6] * 31, "v(q_n)": [3.2] * 31, "v(xdut.qb)": [3.6] * 31, "v(xdut.qb_n)": [3.2] * 31,
               "v(xdut.qc)": [3.6] * 31, "v(xdut.qc_n)": [3.2] * 10 + [late] * 21}
    write_raw(raw, moments, vectors)
    upset, _, _ = seu.verdict(FINISHED, raw, THREE, 1, 290e-12)
    assert upset == (late > 3.6)


def test_currents():
    devices = ["@q.xdut.xqt.qnpn13g2[ic]", "@q.xdut.xqt2.qnpn13g2[ic]"]
    text = ("ngspice 69 -> print @q.xdut.xqt.qnpn13g2[ic] @q.xdut.xqt2.qnpn13g2[ic]\n"
            "@q.xdut.xqt.qnpn13g2[ic] = 9.9121608703e-04\n@q.xdut.xqt2.qnpn13g2[ic] = 5.0e-04\n")
    assert seu.currents(text, devices) == [9.9121608703e-04, 5.0e-04]
    with pytest.raises(BenchError, match="gives no current"):
        seu.currents(text.replace("9.9121608703e-04", "9.91216#8703e-04"), devices)
    with pytest.raises(BenchError, match="gives no current"):
        seu.currents(text.replace("5.0e-04", "nan"), devices)
    with pytest.raises(BenchError, match="no current of @q.xdut.xqt2"):
        seu.currents(text.split("\n@q.xdut.xqt2")[0], devices)


# ------------------------------------------------------------------------------
# search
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
    assert case.critical == seu.LADDER[-1] and not case.upset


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
    lines, least = seu.figures(searched, 42, 1.5)
    assert dict(lines) == {"qcrit_min_fc": 25, "qcrit_c_fc": 30, "qcrit_e_fc": 25, "qcrit_b_fc": 1280, "qcrit_d_fc": 1280,
                           "seu_runs": 42, "seu_seconds": 1.5}
    assert least.net == "e"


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
    ("print", 'echo "@q.xdut.xqt.qnpn13g2[ic] = 9.91e-0#4"', "gives no current"),
    ("print", 'echo "@q.xdut.xqt.qnpn13g2[ic]"', "gives no current"),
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
    assert outcome.figures["seu_runs"] > len(outcome.cases) == len(seu.cases(latch()))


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
# a strike that ngspice stops once
# ------------------------------------------------------------------------------

class FakeSim:
    """Answers the bench's commands and writes a held strike.raw, stopping the first `stops` transients."""

    def __init__(self, folder, stops):
        self.folder, self.stops, self.steps = folder, stops, []

    def ask(self, *commands):
        if commands[0].startswith("tran"):
            self.steps.append(float(commands[0].split()[1]))
            moments = [index * 10e-12 for index in range(61)]
            write_raw(self.folder / "strike.raw", moments, {"v(q)": [3.6] * 61, "v(q_n)": [3.2] * 61})
            if len(self.steps) <= self.stops:
                return NOT_FINISHED
        return FINISHED

    check = ask


@pytest.mark.parametrize("stops, upset, failed, retried", [(1, False, [], [100.0]), (2, True, [100.0], [])])
def test_stopped_strike_is_run_again_at_a_finer_step(tmp_path, stops, upset, failed, retried):
    bench = seu.Bench.__new__(seu.Bench)
    bench.folder, bench.copies, bench.step, bench.stored = tmp_path, [("q", "q_n")], 1e-12, 1
    bench.tail, bench.strikes, bench.vectors = {1: 1e-3}, 0, "v(q) v(q_n)"
    sim = FakeSim(tmp_path, stops)
    case = seu.Case("q", "q", "istrike0", 1, -1)
    assert bench.strike(sim, case, 100.0)[0] == upset
    assert sim.steps == [1e-12, 0.25e-12]
    assert (case.failed, case.retried, bench.strikes) == (failed, retried, 2)
