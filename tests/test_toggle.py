# ==============================================================================
# test_toggle.py: divide-by-two bench of the flip-flop
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from twinrail.benches import seu, toggle
from twinrail.benches.spice import BenchError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests/cases/dff"
CELLS    = CASES / "cells.spice"
DECK     = ROOT / "benches/toggle.sp"

CLOCK    = 20e9
PERIOD   = 1 / CLOCK
LEAST    = 0.3          # least swing, V
MIDDLE   = 3.4
EDGE     = 0.1          # of an output period, each way
NEEDED   = toggle.SETTLE + toggle.JUDGED + 1


# ------------------------------------------------------------------------------
# output waves
# ------------------------------------------------------------------------------

def shape(phase):
    """A trapezoid from -0.5 to 0.5 that rises through zero at phase 0."""
    phase = (phase + EDGE / 2) % 1.0
    if phase < EDGE:
        return phase / EDGE - 0.5
    if phase < 0.5:
        return 0.5
    if phase < 0.5 + EDGE:
        return 0.5 - (phase - 0.5) / EDGE
    return -0.5


def output(period, crossings=30, swings=lambda cycle: (0.4, 0.4), clock=CLOCK, stop=None):
    """Moments, Q and Q_N sampled at the bench's step, the differential
    rising through zero at (k + 0.25) periods. swings gives (Q, Q_N) of
    cycle k, which runs from crossing k to crossing k + 1."""
    step = 1 / clock / toggle.STEPS
    stop = crossings * period if stop is None else stop
    moments = [index * step for index in range(int(stop / step) + 1)]
    true, complement = [], []
    for moment in moments:
        phase = moment / period - 0.25
        swing, swing_n = swings(math.floor(phase))
        true.append(MIDDLE + swing * shape(phase))
        complement.append(MIDDLE - swing_n * shape(phase))
    return moments, true, complement


def short_in(cycles, which, swing=LEAST - 0.001):
    def swings(cycle):
        if cycle not in cycles:
            return 0.4, 0.4
        return (swing, 0.4) if which == "Q" else (0.4, swing)
    return swings


def test_wave_has_the_crossings_asked_for():
    moments, true, complement = output(2 * PERIOD, crossings=26)
    edges = toggle.rising_crossings(moments, [a - b for a, b in zip(true, complement)])
    assert edges == pytest.approx([(index + 0.25) * 2 * PERIOD for index in range(26)], rel=1e-9)


# ------------------------------------------------------------------------------
# crossings and swing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([-1.0, 1.0], [0.5]),
    ([-1.0, 3.0], [0.25]),
    ([-1.0, 0.0, 1.0], [1.0]),            # a sample on zero counts once
    ([1.0, -1.0], []),
    ([0.0, 0.0, 0.0], []),
    ([-1.0, 1.0, -1.0, 1.0], [0.5, 2.5]),
])
def test_rising_crossings(values, expected):
    assert toggle.rising_crossings([float(index) for index in range(len(values))], values) == pytest.approx(expected)


def test_swing_between_takes_the_points_inside():
    moments = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [9.0, 3.5, 3.1, 3.3, -9.0]
    assert toggle.swing_between(moments, values, 1.0, 3.0) == pytest.approx(0.4)
    assert toggle.swing_between(moments, values, 0.5, 2.5) == pytest.approx(0.4)


@pytest.mark.parametrize("start, stop", [(1.5, 1.9), (1.0, 1.0), (5.0, 6.0)])
def test_swing_between_fewer_than_two_points_fails(start, stop):
    with pytest.raises(BenchError, match="fewer than two points"):
        toggle.swing_between([0.0, 1.0, 2.0, 3.0], [3.2, 3.6, 3.2, 3.6], start, stop)


# ------------------------------------------------------------------------------
# judging one clock
# ------------------------------------------------------------------------------

def test_division_by_two_passes():
    assert toggle.judge(*output(2 * PERIOD), CLOCK, LEAST) is None


@pytest.mark.parametrize("ratio, passes", [(2.49, True), (2.51, False), (1.51, True), (1.49, False)])
def test_output_period_tolerance(ratio, passes):
    found = toggle.judge(*output(ratio * PERIOD), CLOCK, LEAST)
    if passes:
        assert found is None
    else:
        assert found.startswith(f"an output period of {ratio:.2f} clock periods")


def test_output_at_the_clock_fails():
    assert toggle.judge(*output(PERIOD, crossings=60), CLOCK, LEAST).startswith("an output period of 1.00 clock periods")


def test_flat_output_fails():
    moments = [index * PERIOD / toggle.STEPS for index in range(1000)]
    found = toggle.judge(moments, [3.6] * 1000, [3.2] * 1000, CLOCK, LEAST)
    assert found == f"0 rising output edges, {NEEDED} needed"


@pytest.mark.parametrize("crossings, passes", [(NEEDED, True), (NEEDED - 1, False)])
def test_edges_needed(crossings, passes):
    found = toggle.judge(*output(2 * PERIOD, crossings=crossings), CLOCK, LEAST)
    assert found is None if passes else found == f"{crossings} rising output edges, {NEEDED} needed"


@pytest.mark.parametrize("which", ["Q", "Q_N"])
@pytest.mark.parametrize("swing, passes", [(LEAST + 0.001, True), (LEAST - 0.001, False)])
def test_swing_limit_of_each_output(which, swing, passes):
    found = toggle.judge(*output(2 * PERIOD, swings=short_in(range(100), which, swing)), CLOCK, LEAST)
    if passes:
        assert found is None
    else:
        assert found.startswith(f"{which} swings 299 mV in the output cycle at ")


@pytest.mark.parametrize("which", ["Q", "Q_N"])
@pytest.mark.parametrize("cycle, passes", [
    (toggle.SETTLE - 1, True), (toggle.SETTLE, False),
    (toggle.SETTLE + toggle.JUDGED - 1, False), (toggle.SETTLE + toggle.JUDGED, True),
])
def test_only_judged_cycles_count(which, cycle, passes):
    found = toggle.judge(*output(2 * PERIOD, swings=short_in({cycle}, which)), CLOCK, LEAST)
    if passes:
        assert found is None
    else:
        # the crossing into the short cycle moves by a fraction of a step
        start = re.fullmatch(rf"{which} swings 299 mV in the output cycle at (\S+) s", found)
        assert float(start[1]) == pytest.approx((cycle + 0.25) * 2 * PERIOD, abs=PERIOD / toggle.STEPS)


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

def below(threshold):
    asked = []

    def passes(ghz):
        asked.append(ghz)
        return ghz <= threshold

    return passes, asked


def test_search_ladder_then_bisections():
    passes, asked = below(31)
    assert toggle.search(passes) == (31, False)
    assert asked == [10, 14, 18, 22, 26, 30, 34, 32, 31, 31.5, 31.25]


@pytest.mark.parametrize("threshold, expected, capped", [
    (10, 10, False),
    (13.99, 13.75, False),
    (65.9, 65.75, False),
    (66, 66, True),
    (1000, 66, True),
])
def test_search_finds_the_highest_passing_clock(threshold, expected, capped):
    passes, asked = below(threshold)
    assert toggle.search(passes) == (expected, capped)
    rungs = [rung for rung in asked if rung in toggle.LADDER]
    assert len(asked) == len(rungs) + (0 if capped else toggle.BISECTIONS)


@pytest.mark.parametrize("threshold", [9.99, 0])
def test_search_first_rung_must_pass(threshold):
    passes, asked = below(threshold)
    with pytest.raises(BenchError, match="first rung, 10 GHz"):
        toggle.search(passes)
    assert asked == [10]


def test_search_of_a_short_ladder():
    passes, asked = below(2.6)
    assert toggle.search(passes, ladder=(1, 2, 3, 4), bisections=2) == (2.5, False)
    assert asked == [1, 2, 3, 2.5, 2.75]


# ------------------------------------------------------------------------------
# least swing from the limits
# ------------------------------------------------------------------------------

ROW = """
[[spec]]
name = "swing_cml_buf_2"
min = 280
unit = "mV"

[[spec]]
name = "swing_cml_dff_2"
min = 300
unit = "mV"
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_least_swing_of_the_library():
    assert toggle.least_swing("cml_dff_2") == pytest.approx(0.3)


@pytest.mark.parametrize("cell, expected", [("cml_dff_2", 0.3), ("cml_buf_2", 0.28)])
def test_least_swing_reads_the_cell_row(tmp_path, cell, expected):
    assert toggle.least_swing(cell, limits(tmp_path, ROW)) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [
    (ROW.replace("swing_cml_dff_2", "swing_cml_dff_4"), "no row swing_cml_dff_2"),
    ("", "no row swing_cml_dff_2"),
    (ROW.replace("min = 300\n", ""), "gives no least swing in mV"),
    (ROW.replace('min = 300\nunit = "mV"', 'min = 0.3\nunit = "V"'), "gives no least swing in mV"),
    (ROW.replace('min = 300\nunit = "mV"', "min = 300"), "gives no least swing in mV"),
    (ROW.replace("min = 300", 'min = "300"'), "gives no least swing in mV"),
    (ROW.replace("[[spec]]", "[[spec]", 1), "limits.toml"),
    (ROW.replace("min = 300", "min = 300 mV"), "limits.toml"),
])
def test_least_swing_of_a_bad_row_fails(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        toggle.least_swing("cml_dff_2", limits(tmp_path, text))


@pytest.mark.parametrize("bound", ["nan", "-300", "0", "true", "inf"])
def test_least_swing_that_bounds_nothing_fails(tmp_path, bound):
    with pytest.raises(BenchError, match="as a positive number"):
        toggle.least_swing("cml_dff_2", limits(tmp_path, ROW.replace("min = 300", f"min = {bound}")))


def test_least_swing_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="limits.toml"):
        toggle.least_swing("cml_dff_2", tmp_path / "limits.toml")


# ------------------------------------------------------------------------------
# run deck
# ------------------------------------------------------------------------------

def test_deck_text():
    circuit = "* title of the bench\nvcc vcc 0 {vdd}\n.subckt pad A\n.ends\n  .END  \n"
    text = toggle.deck_text(circuit, [Path("/kit/header.spice"), Path("/run/cells.spice")])
    assert text.split("\n") == ["* toggle bench run", '.include "/kit/header.spice"', '.include "/run/cells.spice"',
                                ".option gminfactor=3", ".option klu", "vcc vcc 0 {vdd}", ".subckt pad A", ".ends", "", ".end", ""]


# ------------------------------------------------------------------------------
# one clock against a scripted ngspice
# ------------------------------------------------------------------------------

NOT_FINISHED = ("doAnalyses: TRAN:  Timestep too small; time = 1.1e-11, timestep = 1.25e-24: trouble with node \"xdut.sqa\"\n"
                "tran simulation(s) aborted")


class Simulator:
    """Stands in for ngspice: behaviour(GHz) names what the transient at
    that clock gives, and wrdata writes it."""

    def __init__(self, folder, behaviour, deck=None):
        self.folder, self.behaviour, self.deck = Path(folder), behaviour, deck
        self.commands, self.frequency, self.closed = [], None, False

    def write(self, path):
        ghz = self.frequency / 1e9
        kind = self.behaviour(ghz)
        if kind == "garbled":
            path.write_text(" 1.0e-10  3.6e+00  3.2e+00 \n 1.02e-10  3.6e+0x  3.2e+00 \n")
            return
        if kind == "empty":
            path.write_text("")
            return
        if kind == "flat":
            moments = [index * self.step for index in range(int(self.stop / self.step) + 1)]
            true, complement = [3.6] * len(moments), [3.2] * len(moments)
        else:
            # no_klu_op divides once a solver starts it
            period = (2 if kind in ("divides", "no_klu_op") else 1) / self.frequency
            moments, true, complement = output(period, clock=self.frequency, stop=self.stop)
        path.write_text("".join(f" {a:.9e}  {b:.9e}  {c:.9e} \n" for a, b, c in zip(moments, true, complement)))

    def ask(self, *commands):
        answer = []
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if self.deck is not None:
                missing = [path for path in re.findall(r'(?m)^\.include "(.*)"$', Path(self.deck).read_text())
                           if not Path(path).is_file()]
                # ngspice exits 1 on an include that it cannot find
                if missing:
                    raise BenchError(f"ngspice stopped (exit code 1) during {commands[0]!r}; see ngspice.log")
            if words[0] == "alterparam":
                self.frequency = float(words[1].split("=")[1])
            elif words[0] == "tran":
                self.step, self.stop = float(words[1]), float(words[2])
                kind = self.behaviour(self.frequency / 1e9)
                if kind == "no_klu_op" and self.deck is not None and ".option klu" in Path(self.deck).read_text():
                    answer.append("Error: Transient op failed, timestep too small\n"
                                  "Error: The operating point could not be simulated successfully.")
                if kind == "crash":
                    raise BenchError(f"ngspice stopped (exit code -11) during {command!r}; see ngspice.log")
                if kind == "stuck":
                    answer.append(NOT_FINISHED)
                if kind == "aborted":
                    answer.append("tran simulation(s) aborted")
            elif words[0] == "wrdata":
                self.write(self.folder / words[1])
        return "\n".join(answer)

    check = ask

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.closed = True


def up_to(threshold, other="clock", also=(), gaps=()):
    """Divides at and below threshold GHz and within the spans of also, but
    not within the spans of gaps; else does other."""
    def behaviour(ghz):
        inside = ghz <= threshold or any(low <= ghz <= high for low, high in also)
        if any(low <= ghz <= high for low, high in gaps):
            inside = False
        return "divides" if inside else other
    return behaviour


def test_one_clock_that_divides(tmp_path):
    sim = Simulator(tmp_path, up_to(30))
    bench = toggle.Toggle(sim, tmp_path, LEAST)
    assert bench(20) is True
    assert sim.commands == ["alterparam freq=2e+10", "reset", "tran 2e-12 2.7e-09 0 2e-12",
                            "wrdata toggle_0.txt v(q) v(q_n)", "destroy all"]
    assert bench.runs == [(20, None)]
    assert (tmp_path / "toggle_0.txt").is_file()


def test_each_clock_writes_its_own_window(tmp_path):
    sim = Simulator(tmp_path, up_to(30))
    bench = toggle.Toggle(sim, tmp_path, LEAST)
    assert [bench(ghz) for ghz in (10, 31, 12.5)] == [True, False, True]
    assert sorted(path.name for path in tmp_path.glob("toggle_*.txt")) == ["toggle_0.txt", "toggle_1.txt", "toggle_2.txt"]
    assert "alterparam freq=1.25e+10" in sim.commands


@pytest.mark.parametrize("kind, reason", [
    ("clock", "an output period of 1.00 clock periods"),
    ("flat", f"0 rising output edges, {NEEDED} needed"),
    ("stuck", "the transient did not finish"),
    ("aborted", "the transient did not finish"),
])
def test_one_clock_that_fails(tmp_path, kind, reason):
    sim = Simulator(tmp_path, up_to(10, kind))
    bench = toggle.Toggle(sim, tmp_path, LEAST)
    assert bench(20) is False
    assert bench.runs[0][0] == 20 and bench.runs[0][1].startswith(reason)
    written = any(command.startswith("wrdata") for command in sim.commands)
    assert written == (kind not in ("stuck", "aborted"))


@pytest.mark.parametrize("kind, message", [("garbled", "is not a row of numbers"), ("empty", "wrote no window")])
def test_garbled_window_fails(tmp_path, kind, message):
    bench = toggle.Toggle(Simulator(tmp_path, up_to(10, kind)), tmp_path, LEAST)
    with pytest.raises(BenchError, match=message):
        bench(20)


# ------------------------------------------------------------------------------
# the command
# ------------------------------------------------------------------------------

@pytest.fixture
def command(tmp_path, monkeypatch):
    """Runs main against Simulators of the given behaviour: (exit code, Simulators made)."""
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.6\n")

    def run(behaviour, *options, starts=True, **given):
        made = []

        def start(deck, folder, log="ngspice.log"):
            if not starts:
                raise BenchError("ngspice did not start: [Errno 2] No such file or directory: 'stdbuf'")
            made.append(Simulator(folder, behaviour, deck))
            return made[-1]

        monkeypatch.setattr(toggle, "Ngspice", start)
        arguments = {"deck": DECK, "netlist": CELLS, "header": header, "dir": tmp_path / "run"} | given
        argv = [str(arguments["deck"])] + [f"--{name}={arguments[name]}" for name in ("netlist", "header", "dir")
                                           if arguments[name] is not None]
        code = toggle.main(argv + list(options))
        return code, made

    return run


def test_command_finds_the_highest_clock(command, capsys, tmp_path):
    code, made = command(up_to(31))
    out, err = capsys.readouterr()
    assert code == 0, err
    lines = out.split("\n")
    assert lines[:2] == ["fmax_ghz = 31", "runs = 13"]
    assert "*  27.900 GHz: divides" in lines and any(line.startswith("*  34.100 GHz: an output period") for line in lines)
    clocks = [float(line.split()[1]) for line in lines if line.startswith("* ") and "GHz:" in line]
    assert clocks == sorted(clocks)
    assert "above" not in out and "1.1 times" not in out

    sim, = made
    assert sim.commands[:3] == ["set filetype=ascii", "set num_threads=1", "set wr_singlescale"] and sim.closed
    deck = (tmp_path / "run/toggle_klu.sp").read_text()
    assert deck.startswith("* toggle bench run\n") and deck.endswith("\n.end\n")
    assert f'.include "{CELLS}"' in deck and ".option klu" in deck and "cml_dff_2" in deck


def test_command_takes_the_environment(command, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CELLS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    code, made = command(up_to(9), netlist=None, header=None, dir=None)
    assert code == 1 and "first rung" in capsys.readouterr().err
    assert made[0].folder == tmp_path / "elsewhere"


def test_command_above_the_ladder(command, capsys):
    code, _ = command(up_to(1000))
    out = capsys.readouterr().out
    assert code == 0 and out.startswith("fmax_ghz = 66\n")
    assert "every rung divided, so fmax is above 66 GHz" in out


def test_command_notes_a_passing_clock_above(command, capsys):
    code, _ = command(up_to(31, also=[(34.05, 34.15)]))
    out = capsys.readouterr().out
    assert code == 0 and out.startswith("fmax_ghz = 31\n")
    assert "1.1 times fmax divides too" in out


def test_transient_that_does_not_finish_is_a_failing_clock(command, capsys):
    code, _ = command(up_to(31, "stuck"))
    out = capsys.readouterr().out
    assert code == 0 and out.startswith("fmax_ghz = 31\n")
    assert "*  34.000 GHz: the transient did not finish" in out


def test_command_fails_when_a_lower_clock_fails(command, capsys):
    code, _ = command(up_to(31, gaps=[(27, 29)]))
    out, err = capsys.readouterr()
    assert code == 1 and "fmax_ghz" not in out
    assert "the search found 31 GHz, but 0.9 times that fails (an output period of 1.00 clock periods" in err


def test_command_fails_at_the_first_rung(command, capsys):
    code, _ = command(up_to(9))
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "does not divide at the ladder's first rung, 10 GHz" in err


@pytest.mark.parametrize("behaviour, message", [
    (up_to(31, "crash"), "ngspice stopped (exit code -11) during 'tran "),
    (up_to(0, "garbled"), "is not a row of numbers"),
    (up_to(0, "empty"), "wrote no window"),
])
def test_command_fails_on_a_broken_run(command, capsys, behaviour, message):
    code, _ = command(behaviour)
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert err.startswith("toggle: ") and message in err


def test_command_fails_when_ngspice_does_not_start(command, capsys):
    code, _ = command(up_to(31), starts=False)
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "toggle: ngspice did not start" in err


@pytest.mark.parametrize("given, message", [
    ({"netlist": None}, "no netlist: give --netlist or set SIGNOFF_NETLIST"),
    ({"header": None}, "no header: give --header or set SIGNOFF_HEADER"),
    ({"dir": None}, "no dir: give --dir or set SIGNOFF_DIR"),
    ({"deck": Path("/nonexistent/toggle.sp")}, "/nonexistent/toggle.sp: no such deck"),
    ({"netlist": Path("/nonexistent/cells.spice")}, "/nonexistent/cells.spice: no such netlist"),
    ({"header": Path("/nonexistent/header.spice")}, "/nonexistent/header.spice: no such header"),
])
def test_command_fails_on_a_missing_input(command, capsys, given, message):
    code, made = command(up_to(31), **given)
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert message in err


def test_command_fails_on_a_netlist_without_the_cell(command, capsys, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("cml_dff_2", "cml_latch_2"))
    code, made = command(up_to(31), netlist=netlist)
    out, err = capsys.readouterr()
    assert code == 1 and out == "" and not made
    assert f"{netlist}: no subcircuit cml_dff_2" in err


def test_command_fails_on_a_cell_without_a_swing_row(command, capsys, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("cml_dff_2", "cml_toy_2"))
    code, _ = command(up_to(31), "--cell", "cml_toy_2", netlist=netlist)
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "no row swing_cml_toy_2" in err


def test_command_fails_without_a_fixture_netlist(command, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(seu, "ROOT", tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().split(".subckt cml_bias")[0])
    code, made = command(up_to(31), netlist=netlist)
    out, err = capsys.readouterr()
    assert code == 1 and out == "" and not made
    assert "cml_bias.spice: no such netlist of the fixture cell cml_bias (make views)" in err


# ------------------------------------------------------------------------------
# solver
# ------------------------------------------------------------------------------

def test_no_operating_point_with_klu_falls_back_to_the_default_solver(command, capsys, tmp_path):
    def behaviour(ghz):
        return "no_klu_op" if ghz <= 30 else "clock"

    code, made = command(behaviour)
    assert code == 0, capsys.readouterr().err
    out = capsys.readouterr().out
    assert "* solver default" in out and "fmax_ghz = 30" in out
    assert len(made) == 2
    assert ".option klu" not in (tmp_path / "run/toggle_default.sp").read_text()
    assert ".option gminfactor=3" in (tmp_path / "run/toggle_default.sp").read_text()


def test_no_operating_point_with_either_solver_fails(tmp_path):
    bench = toggle.Toggle(Simulator(tmp_path, up_to(10, "clock")), tmp_path, LEAST)

    def never(*_):
        return "Error: The operating point could not be simulated successfully."

    bench.sim.ask = never
    with pytest.raises(toggle.SolverError, match="no operating point at 20 GHz"):
        bench(20)
