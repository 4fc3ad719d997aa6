# ==============================================================================
# toggle.py: highest clock at which a flip-flop divides by two
# ==============================================================================

import argparse
import math
import os
import sys
import time
import tomllib
from pathlib import Path

from .seu import Ngspice, fixtures, read_window
from .spice import BenchError, read_netlist

ROOT = Path(__file__).resolve().parents[2]

# output cycles
SETTLE    = 5           # before the judged ones
JUDGED    = 20
SLACK     = 4           # clock periods after the last judged edge

# search in GHz: a ladder up from the first rung, then bisections
LADDER    = tuple(10.0 + 4.0 * rung for rung in range(15))
BISECTIONS = 4
CHECKS    = (0.9, 1.1)

# time steps a clock period
STEPS     = 25


# ------------------------------------------------------------------------------
# judging one clock
# ------------------------------------------------------------------------------

def rising_crossings(moments, values):
    """Times at which values cross zero upwards, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after and after > before:
            share = -before / (after - before)
            found.append(moments[index - 1] + share * (moments[index] - moments[index - 1]))
    return found


def swing_between(moments, values, start, stop):
    inside = [value for moment, value in zip(moments, values) if start <= moment <= stop]
    if len(inside) < 2:
        raise BenchError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
    return max(inside) - min(inside)


def judge(moments, true, complement, frequency, least_swing):
    """None where the output divides the clock by exactly two for the judged
    cycles after settling and each output keeps least_swing in each of them,
    else the reason why not."""
    period = 1.0 / frequency
    difference = [a - b for a, b in zip(true, complement)]
    edges = rising_crossings(moments, difference)
    if len(edges) < SETTLE + JUDGED + 1:
        return f"{len(edges)} rising output edges, {SETTLE + JUDGED + 1} needed"
    edges = edges[SETTLE:SETTLE + JUDGED + 1]
    for first, second in zip(edges, edges[1:]):
        # a synchronous output moves in whole clock periods
        if abs((second - first) - 2 * period) > 0.5 * period:
            return f"an output period of {(second - first) / period:.2f} clock periods at {first:.4g} s"
        for name, values in (("Q", true), ("Q_N", complement)):
            swing = swing_between(moments, values, first, second)
            if swing < least_swing:
                return f"{name} swings {swing * 1e3:.0f} mV in the output cycle at {first:.4g} s"
    return None


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

def search(passes, ladder=LADDER, bisections=BISECTIONS):
    """The highest clock that passes: up the ladder to the first failing rung,
    then bisected. The first rung must pass. Returns (clock, capped), capped
    where every rung passed."""
    if not passes(ladder[0]):
        raise BenchError(f"the flip-flop does not divide at the ladder's first rung, {ladder[0]:g} GHz")
    good = ladder[0]
    for rung in ladder[1:]:
        if not passes(rung):
            bad = rung
            break
        good = rung
    else:
        return good, True
    for _ in range(bisections):
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good, False


def least_swing(cell, limits=ROOT / "signoff/cml.limits.toml"):
    """The swing row's bound of the cell, in volts."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits}: {error}") from None
    for row in table.get("spec", []):
        if row.get("name") == f"swing_{cell}":
            least = row.get("min")
            if row.get("unit") != "mV" or isinstance(least, bool) or not isinstance(least, (int, float)) \
                    or not math.isfinite(least) or not least > 0:
                raise BenchError(f"{limits}: the row swing_{cell} gives no least swing in mV, as a positive number")
            return row["min"] * 1e-3
    raise BenchError(f"{limits}: no row swing_{cell}")


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def deck_text(circuit, includes, solver="klu"):
    body = [line.replace("$ROOT", str(ROOT)) for line in circuit.split("\n")[1:] if line.strip().lower() != ".end"]
    # KLU takes each transient of the flip-flop in about 40% of the default
    # solver's time, and finds the operating point at -40 C only with gminfactor=3
    options = [".option gminfactor=3"] + ([".option klu"] if solver == "klu" else [])
    return "\n".join(["* toggle bench run", *(f'.include "{path}"' for path in includes), *options, *body, ".end"]) + "\n"


class SolverError(BenchError):
    """The solver found no operating point to start a transient from."""


class Toggle:
    """One ngspice that runs the circuit at each clock asked for."""

    def __init__(self, sim, folder, swing):
        self.sim = sim
        self.folder = folder
        self.swing = swing
        self.runs = []          # (GHz, reason or None)

    def __call__(self, ghz):
        frequency = ghz * 1e9
        period = 1.0 / frequency
        stop = (2 * (SETTLE + JUDGED) + SLACK) * period
        step = period / STEPS
        window = self.folder / f"toggle_{len(self.runs)}.txt"
        self.sim.check(f"alterparam freq={frequency:.6g}", "reset")
        text = self.sim.ask(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        why = None
        if "transient op failed" in text.lower() or "operating point could not be simulated" in text.lower():
            raise SolverError(f"no operating point at {ghz:g} GHz")
        if "timestep too small" in text.lower() or "aborted" in text.lower():
            why = "the transient did not finish"
        else:
            self.sim.check(f"wrdata {window.name} v(q) v(q_n)")
            moments, (true, complement) = read_window(window, 2)
            why = judge(moments, true, complement, frequency, self.swing)
        self.sim.check("destroy all")
        self.runs.append((ghz, why))
        return why is None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twinrail.benches.toggle",
                                     description="Highest clock at which a flip-flop divides by two.")
    parser.add_argument("deck", help="the bench's circuit, such as benches/toggle.sp")
    parser.add_argument("--cell", default="cml_dff_2", help="the cell whose swing row holds the output")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        for option in ("netlist", "header", "dir"):
            if not getattr(arguments, option):
                raise BenchError(f"no {option}: give --{option} or set SIGNOFF_{option.upper()}")
        circuit = Path(arguments.deck)
        if not circuit.is_file():
            raise BenchError(f"{circuit}: no such deck")
        if not Path(arguments.header).is_file():
            raise BenchError(f"{arguments.header}: no such header")
        netlist = read_netlist(arguments.netlist)
        if arguments.cell.lower() not in netlist.subcircuits:
            raise BenchError(f"{arguments.netlist}: no subcircuit {arguments.cell}")
        includes = [Path(arguments.header).resolve(), Path(arguments.netlist).resolve(), *fixtures(netlist)]
        folder = Path(arguments.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        swing = least_swing(arguments.cell)

        # KLU found no operating point of the flip-flop with two parallel
        # clock buffers at -40 C, where the default solver did
        failures = []
        for solver in ("klu", "default"):
            deck = folder / f"toggle_{solver}.sp"
            deck.write_text(deck_text(circuit.read_text(), includes, solver))
            try:
                with Ngspice(deck, folder, f"ngspice_{solver}.log") as sim:
                    sim.check("set filetype=ascii", "set num_threads=1", "set wr_singlescale")
                    toggle = Toggle(sim, folder, swing)
                    fmax, capped = search(toggle)
                    checks = {share: toggle(share * fmax) for share in CHECKS}
                break
            except SolverError as error:
                failures.append(f"{solver}: {error}")
        else:
            raise BenchError(f"no solver starts the transient ({'; '.join(failures)})")
    except (BenchError, OSError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    if not checks[CHECKS[0]]:
        why = toggle.runs[-2][1]
        print(f"toggle: the search found {fmax:g} GHz, but {CHECKS[0]:g} times that fails ({why})", file=sys.stderr)
        return 1

    print(f"fmax_ghz = {fmax:.4g}")
    print(f"runs = {len(toggle.runs)}")
    print(f"* solver {solver}")
    for ghz, why in sorted(toggle.runs):
        print(f"* {ghz:7.3f} GHz: {why or 'divides'}")
    if capped:
        print(f"* every rung divided, so fmax is above {fmax:g} GHz")
    if checks[CHECKS[1]]:
        print(f"* {CHECKS[1]:g} times fmax divides too, so the search stopped below a passing clock")
    print(f"* {len(toggle.runs)} runs, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
