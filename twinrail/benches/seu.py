# ==============================================================================
# seu.py: critical charge of a storage cell's stored state
# ==============================================================================

import argparse
import csv
import dataclasses
import math
import os
import queue
import re
import statistics
import subprocess
import sys
import threading
import time
from pathlib import Path

from twinrail.cells import CELLS

from . import headroom
from .spice import BenchError, number, read_netlist, read_raw

ROOT       = Path(__file__).resolve().parents[2]
FIXTURES   = ("cml_bias", "cml_buf_2")
PINS       = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VB", "VCC", "VEE")
RAILS      = ("vcc", "vee", "0", "sub!")
RESISTORS  = ("rppd", "rsil", "rhigh")
SWING      = 0.4

# strike current
TAU_RISE   = 5e-12
TAU_FALL   = 50e-12
START      = 50e-12
SETTLE     = 200e-12
TAIL_SHARE = 0.1
QUIET      = 1e-9

# charges in fC
SCREEN     = 100.0
LADDER     = (10, 20, 40, 80, 160, 320, 640, 1280)
BISECTIONS = 4
EXTRA      = 3
RETRY      = 4

# one ngspice command, in seconds
TIMEOUT    = 600

FAILED     = re.compile(r"(?im)^\s*(error|fatal)\b.*$|error:.*$|timestep too small.*$|simulation\(s\) aborted|"
                        r"no such vector.*$|^undefined parameter.*$")
QUESTION   = re.compile(r"y/n \?")


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    net: str
    node: str
    source: str
    stored: int
    sign: int
    upsets: dict = dataclasses.field(default_factory=dict)
    unfinished: list = dataclasses.field(default_factory=list)
    retried: list = dataclasses.field(default_factory=list)   # finished only at the finer step
    failed: list = dataclasses.field(default_factory=list)    # never finished, counted as upsets
    disturbance: float = math.inf

    @property
    def direction(self):
        return "pulled up" if self.sign > 0 else "pulled down"

    @property
    def name(self):
        return f"{self.node} stored {self.stored} {self.direction}"

    @property
    def upset(self):
        return any(self.upsets.values())

    @property
    def critical(self):
        return min((charge for charge, upset in self.upsets.items() if upset), default=float(LADDER[-1]))


# a plain resistor at least this large only holds a floating node to ground
SHUNT = 1e12


def parasitic(element):
    """A capacitor, or the shunt that signoff hangs on a floating node."""
    if element.name[0] in "Cc":
        return True
    if element.name[0] in "Rr":
        words = element.text.split()
        if len(words) < 4:
            raise BenchError(f"{element.text!r}: a resistor with no value")
        # a value that is an expression is left to ngspice
        try:
            return number(words[3]) >= SHUNT
        except BenchError:
            return False
    return False


def nets(subcircuit):
    """Every pin and net of the cell but its rails, in netlist order.

    A net that only capacitors and shunts reach is left out: Magic's C
    extraction keeps each resistor's body as such a node of its own, which
    no device holds.
    """
    found = subcircuit.ports + [net for element in subcircuit.elements if not parasitic(element)
                                for net in element.nodes]
    return [net for net in dict.fromkeys(found) if net.lower() not in RAILS]


def bipolars(subcircuit):
    return [element for element in subcircuit.elements if element.model.lower().startswith("npn13g2")]


def collectors(subcircuit):
    return {element.nodes[0].lower() for element in bipolars(subcircuit)}


def tails(subcircuit):
    """The npn13G2 whose base is VB, or a net that a resistor joins to VB and that holds only bases."""
    resistors = [tuple(net.lower() for net in element.nodes[:2]) for element in subcircuit.elements
                 if element.name[0] in "Rr" or element.model.lower() in RESISTORS]
    terminals = [tuple(net.lower() for net in element.nodes[:3]) for element in bipolars(subcircuit)]
    joined = headroom.bias_nets("vb", resistors, terminals)
    found = [element for element in bipolars(subcircuit) if element.nodes[1].lower() in joined]
    if not found:
        raise BenchError(f"{subcircuit.name} has no npn13G2 with its base on VB or one resistor from it, so no tail current sets the read time")
    return found


def node(net, pins):
    """A pin is struck where the testbench drives it, an inner net inside the cell."""
    if net.upper() in pins:
        return "0" if net.upper() == "VEE" else net.lower()
    return f"xdut.{net.lower()}"


def cases(subcircuit):
    pins = {port.upper() for port in subcircuit.ports}
    pulled_down = collectors(subcircuit)
    found = []
    for stored in (1, 0):
        for index, net in enumerate(nets(subcircuit)):
            for sign in (-1,) if net.lower() in pulled_down else (1, -1):
                found.append(Case(net, node(net, pins), f"istrike{index}", stored, sign))
    return found


# ------------------------------------------------------------------------------
# strike current and its read time
# ------------------------------------------------------------------------------

def peak_current(charge):
    """I0 of the EXP source that carries the charge in fC."""
    return charge * 1e-15 / (TAU_FALL - TAU_RISE)


def pulse(charge, moment):
    if moment <= 0:
        return 0.0
    return peak_current(charge) * (math.exp(-moment / TAU_FALL) - math.exp(-moment / TAU_RISE))


def read_time(charge, tail):
    """SETTLE after the pulse has fallen below TAIL_SHARE of the tail current."""
    floor = TAIL_SHARE * tail
    top = math.log(TAU_FALL / TAU_RISE) * TAU_RISE * TAU_FALL / (TAU_FALL - TAU_RISE)
    fall = 0.0
    if pulse(charge, top) > floor:
        low, high = top, top + 100 * TAU_FALL
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if pulse(charge, middle) > floor else (low, middle)
        fall = high
    return START + fall + SETTLE


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def failure(text):
    """The first line of ngspice's answer that voids the run, or ""."""
    found = FAILED.search(text)
    return found[0].strip() if found else ""


def currents(text, devices):
    """The answer of 'print @dev[ic] ...', one line each."""
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*(@\S+\[ic\])\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            found[match[1].lower()] = value
        elif line.strip().startswith("@"):
            raise BenchError(f"ngspice printed {line.strip()!r}, which gives no current")
    missing = [device for device in devices if device.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no current of {', '.join(missing)}")
    return [found[device.lower()] for device in devices]


def margin(plot, copies, stored, pick=statistics.median):
    """Time and the differential over copies, each signed towards the stored value, taken by pick."""
    sign = 1 if stored else -1
    moments = plot.vector("time")
    pairs = [(plot.vector(f"v({true})"), plot.vector(f"v({complement})")) for true, complement in copies]
    return moments, [pick(sign * (true[point] - complement[point]) for true, complement in pairs)
                     for point in range(len(moments))]


def value_at(moments, values, moment):
    for point in range(1, len(moments)):
        if moments[point] >= moment:
            share = (moment - moments[point - 1]) / (moments[point] - moments[point - 1])
            return values[point - 1] + share * (values[point] - values[point - 1])
    raise BenchError(f"the run ends at {moments[-1]:.4g} s, before {moment:.4g} s")


def verdict(text, raw, copies, stored, read):
    """(upset, disturbance, why it did not finish) of one strike.

    The cell is upset when any copy is off its stored value at the read time,
    because a copy that the others do not restore leaves Q wrong or the vote
    one strike from flipping. The disturbance is the least median over the
    run, the nearest that the vote came to flipping.
    """
    why = failure(text)
    if not why and not (raw.is_file() and raw.stat().st_size):
        why = "no output"
    if not why:
        plot = read_raw(raw)
        moments, values = margin(plot, copies, stored)
        _, least = margin(plot, copies, stored, min)
        if moments[-1] < read * (1 - 1e-9):
            why = f"the run stopped at {moments[-1]:.4g} s"
    if why:
        return True, -math.inf, why
    start = values[0]
    if not start > 0:
        raise BenchError(f"{raw}: the stored value is not held at t = 0 (margin {start:.4g} V)")
    return value_at(moments, least, read) < 0, min(values) / start, ""


# ------------------------------------------------------------------------------
# ngspice in pipe mode
# ------------------------------------------------------------------------------

class Ngspice:
    """One ngspice that takes commands on stdin and answers up to an echoed marker."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / "ngspice.log", "w")
        self.count = 0
        try:
            # Without stdbuf the answers wait in ngspice's buffer and the marker never comes.
            self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", Path(deck).name], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, errors="replace", env=os.environ | {"OMP_NUM_THREADS": "1"})
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def ask(self, *commands):
        self.count += 1
        marker = f"seu_answer_{self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in (*commands, f"echo {marker}")))
            self.process.stdin.flush()
        except OSError:
            raise BenchError(f"the pipe to ngspice is closed (exit code {self.process.poll()}); see {self.log.name}") from None
        text, deadline = [], time.monotonic() + TIMEOUT
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise BenchError(f"ngspice gave no answer to {commands[0]!r} within {TIMEOUT} s; see {self.log.name}") from None
            if line is None:
                try:
                    code = self.process.wait(10)
                except subprocess.TimeoutExpired:
                    code = "none"
                raise BenchError(f"ngspice stopped (exit code {code}) during {commands[0]!r}; see {self.log.name}")
            self.log.write(line + "\n")
            if line.strip() == marker:
                return "\n".join(text)
            text.append(line)

            # ngspice asks whether to run a deck that did not load, and would wait for the answer.
            if QUESTION.search(line):
                why = failure("\n".join(text[:-1])) or line.strip()
                raise BenchError(f"ngspice did not load the deck ({why}); see {self.log.name}")

    def check(self, *commands):
        text = self.ask(*commands)
        if why := failure(text):
            raise BenchError(f"ngspice failed at {commands[0]!r}: {why}; see {self.log.name}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


# ------------------------------------------------------------------------------
# testbench
# ------------------------------------------------------------------------------

def deck_text(cell, subcircuit, includes, copies, sources):
    pins = {port.upper() for port in subcircuit.ports}
    if pins != set(PINS) or len(subcircuit.ports) != len(PINS):
        raise BenchError(f"{cell} has ports {' '.join(subcircuit.ports)}; the bench wires exactly {' '.join(PINS)}")
    dut = " ".join(node(port, pins) for port in subcircuit.ports)
    states = []
    for true, complement in copies:
        states += [f"v({node(true, pins)})={{vdd - {SWING}*(1 - stored)}}", f"v({node(complement, pins)})={{vdd - {SWING}*stored}}"]
    idle = f"exp(0 0 {START:g} {TAU_RISE:g} {START:g} {TAU_FALL:g})"
    lines = [
        f"* seu bench of {cell}",
        *(f'.include "{path}"' for path in includes),
        ".option noinit",
        "",
        "* KLU takes the gmin stepping of each operating point about four times",
        "* faster than the default solver, with the same result to six digits",
        ".option klu",
        ".param stored=1",
        "",
        "* supply and bias",
        "vcc        vcc       0         {vdd}",
        "iref       vcc       iref      500u",
        "xbias      iref      vb        vcc       0         cml_bias",
        "",
        "* data opposite to the stored value, clock held low",
        f"vdata      vcc       data0     {{{SWING}*stored}}",
        f"vdata_n    vcc       data0_n   {{{SWING} - {SWING}*stored}}",
        "xdata      data0     data0_n   d         d_n       vb        vcc       0         cml_buf_2",
        f"vclock     vcc       clock0    {SWING}",
        "vclock_n   vcc       clock0_n  0",
        "xclock     clock0    clock0_n  clk       clk_n     vb        vcc       0         cml_buf_2",
        "",
        "* cell under test and its load",
        f"xdut       {dut}  {cell}",
        "xload      q         q_n       load      load_n    vb        vcc       0         cml_buf_2",
        "",
        "* strikes, idle until altered",
        *(f"{source:<10} 0         {struck:<9} {idle}" for source, struck in sources.items()),
        "",
        "* stored value on every copy",
        ".ic " + " ".join(states),
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, subcircuit, folder, copies, step):
        self.folder = folder
        pins = {port.upper() for port in subcircuit.ports}
        self.copies = [(node(true, pins), node(complement, pins)) for true, complement in copies]
        self.devices = [f"@q.xdut.{element.name.lower()}.qnpn13g2[ic]" for element in tails(subcircuit)]
        self.step = step
        self.stored = 1
        self.tail = {}
        self.strikes = 0
        self.vectors = " ".join(f"v({name})" for pair in self.copies for name in pair)

    def store(self, sim, stored):
        if stored != self.stored:
            sim.check(f"alterparam stored={stored}", "reset")
            self.stored = stored

    def quiet(self, sim):
        """A run with no strike, which must hold the stored value, and the tail current of its operating point."""
        raw = self.folder / f"quiet_{self.stored}.raw"
        raw.unlink(missing_ok=True)
        sim.check(f"tran {self.step:g} {QUIET:g} 0 {self.step:g}", f"write {raw.name} {self.vectors}")
        self.tail[self.stored] = min(currents(sim.check("print " + " ".join(self.devices)), self.devices))
        sim.check("destroy all")
        moments, values = margin(read_raw(raw), self.copies, self.stored)
        if not values[-1] > values[0] / 2:
            raise BenchError(f"with no strike, stored {self.stored} falls from {values[0]:.3g} V to {values[-1]:.3g} V, so the cell does not hold it")
        if not self.tail[self.stored] > 0:
            raise BenchError(f"the tail current is {self.tail[self.stored]:.3g} A at stored {self.stored}")

    def strike(self, sim, case, charge):
        # Every transient starts from its own operating point with the .ic of
        # its state. ngspice cannot hand one transient's operating point to the
        # next (snload refuses while a circuit is loaded), so the cases of a
        # state repeat the same one.
        self.store(sim, case.stored)
        read = read_time(charge, self.tail[case.stored])
        shape = f"{START:g} {TAU_RISE:g} {START:g} {TAU_FALL:g}"
        raw = self.folder / "strike.raw"

        sim.check(f"alter @{case.source}[exp] = [ 0 {case.sign * peak_current(charge):.6e} {shape} ]")
        upset, disturbance, why = self.transient(sim, case, raw, read, self.step)

        # A strike that ngspice stops with a time step too small is run once
        # more at a quarter of the step, which has finished such cases; if it
        # stops again it counts as an upset.
        if why:
            case.unfinished.append((charge, why))
            upset, disturbance, why = self.transient(sim, case, raw, read, self.step / RETRY)
            if why:
                case.unfinished.append((charge, f"again at {self.step / RETRY:g} s: {why}"))
                case.failed.append(charge)
            else:
                case.retried.append(charge)
        sim.check(f"alter @{case.source}[exp] = [ 0 0 {shape} ]")

        case.upsets[charge] = upset
        return upset, disturbance

    def transient(self, sim, case, raw, read, step):
        raw.unlink(missing_ok=True)
        text = sim.ask(f"tran {step:g} {read + step:.6g} 0 {step:g}", f"write {raw.name} {self.vectors}")
        sim.check("destroy all")
        self.strikes += 1
        return verdict(text, raw, self.copies, case.stored, read)


def search(case, strike):
    """Step the ladder up to the first upset, then bisect below it."""
    lower = 0.0
    for rung in LADDER:
        if strike(case, float(rung))[0]:
            upper = float(rung)
            break
        lower = float(rung)
    else:
        return
    for _ in range(BISECTIONS):
        middle = (lower + upper) / 2
        if strike(case, middle)[0]:
            upper = middle
        else:
            lower = middle


def chosen(found):
    """Every case that the screen upset, and the most disturbed of those it did not."""
    held = sorted((case for case in found if not case.upset), key=lambda case: case.disturbance)
    return [case for case in found if case.upset] + held[:EXTRA]


def run(cell, subcircuit, includes, folder, copies, step, screen):
    found = cases(subcircuit)
    pins = {port.upper() for port in subcircuit.ports}
    sources = {f"istrike{index}": node(net, pins) for index, net in enumerate(nets(subcircuit))}
    deck = folder / "seu.sp"
    deck.write_text(deck_text(cell, subcircuit, includes, copies, sources))
    bench = Bench(subcircuit, folder, copies, step)

    with Ngspice(deck, folder) as sim:
        sim.check("set filetype=ascii")
        for stored in (1, 0):
            bench.store(sim, stored)
            bench.quiet(sim)

        # screen
        for case in sorted(found, key=lambda case: case.stored):
            case.disturbance = bench.strike(sim, case, screen)[1]

        # search
        searched = chosen(found)
        for case in sorted(searched, key=lambda case: -case.stored):
            search(case, lambda case, charge: bench.strike(sim, case, charge))
    return found, searched, bench.strikes


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def figure_name(net):
    return re.sub(r"\W", "_", net.lower())


def report(found, searched, folder, screen):
    with open(folder / "seu_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "stored", "direction", "screen_upset", "disturbance", "searched", "qcrit_fc", "upset", "unfinished"])
        for case in found:
            writer.writerow([case.node, case.stored, case.direction, int(case.upsets.get(screen, False)), f"{case.disturbance:.4g}",
                             int(case in searched), f"{case.critical:.4g}" if case in searched else "", int(case.upset),
                             "; ".join(f"{charge:g} fC: {why}" for charge, why in case.unfinished)])


def figures(searched, runs, seconds):
    weakest = min(searched, key=lambda case: case.critical)
    lines = [("qcrit_min_fc", weakest.critical)]
    for net in dict.fromkeys(case.net for case in searched):
        lines.append((f"qcrit_{figure_name(net)}_fc", min(case.critical for case in searched if case.net == net)))
    lines += [("seu_runs", runs), ("seu_seconds", seconds)]
    return lines, weakest


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def storage(arguments):
    if arguments.copies:
        return [tuple(pair.split(":")) for pair in arguments.copies.split(",")]
    if arguments.cell in CELLS:
        return list(CELLS[arguments.cell].storage)
    return [("Q", "Q_N")] if arguments.other else []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twinrail.benches.seu",
                                     description="Critical charge of every net of a storage cell, in hold.")
    parser.add_argument("cell", nargs="?", help="a cell of the table")
    parser.add_argument("--cell", dest="other", help="a cell that is not in the table (copies default to Q:Q_N)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, .temp and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--copies", help="true:complement nets of each stored copy, such as Q:Q_N,qb:qb_n")
    parser.add_argument("--step", default="1p", help="largest time step of the transient (default 1p)")
    parser.add_argument("--charges", type=float, default=SCREEN, help=f"screen charge in fC (default {SCREEN:g})")
    arguments = parser.parse_args(argv)
    began = time.monotonic()
    try:
        if bool(arguments.cell) == bool(arguments.other):
            raise BenchError("name one cell: a cell of the table, or --cell for another")
        if arguments.cell and arguments.cell not in CELLS:
            raise BenchError(f"{arguments.cell} is not in the cell table; give --cell {arguments.cell} and --copies")
        name = arguments.cell or arguments.other
        for option in ("netlist", "header", "dir"):
            if not getattr(arguments, option):
                raise BenchError(f"no {option}: give --{option} or set SIGNOFF_{option.upper()}")
        copies = storage(arguments)
        if not copies or any(len(pair) != 2 or not all(pair) for pair in copies):
            raise BenchError(f"{name} has no stored copies to judge ({arguments.copies or 'none in the cell table'})")
        step = number(arguments.step)
        if not step > 0 or not arguments.charges > 0:
            raise BenchError("the time step and the screen charge must be positive")

        folder = Path(arguments.dir).resolve()
        header = Path(arguments.header).resolve()
        if not header.is_file():
            raise BenchError(f"{header}: no such header")
        netlist = read_netlist(arguments.netlist)
        subcircuit = netlist.subcircuits.get(name.lower())
        if subcircuit is None:
            raise BenchError(f"{arguments.netlist}: no subcircuit {name} (only {', '.join(netlist.subcircuits)})")
        known = {net.lower() for net in nets(subcircuit)}
        strange = [net for pair in copies for net in pair if net.lower() not in known]
        if strange:
            raise BenchError(f"{name} has no net {', '.join(strange)}, which the stored copies name")

        includes = [header, Path(arguments.netlist).resolve()]
        for fixture in FIXTURES:
            if fixture not in netlist.subcircuits:
                path = ROOT / "build/spice" / f"{fixture}.spice"
                if not path.is_file():
                    raise BenchError(f"{path}: no such netlist of the fixture cell {fixture} (make views)")
                includes.append(path)

        folder.mkdir(parents=True, exist_ok=True)
        found, searched, runs = run(name, subcircuit, includes, folder, copies, step, arguments.charges)
        report(found, searched, folder, arguments.charges)
        lines, weakest = figures(searched, runs, time.monotonic() - began)
    except (BenchError, OSError) as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1

    # seu_runs counts the strikes, without the two quiet runs
    for name, value in lines:
        print(f"{name} = {value + 0.0:.6g}")
    print(f"* weakest: {weakest.net}, stored {weakest.stored}, {weakest.direction}, {weakest.critical:.4g} fC"
          + ("" if weakest.upset else f", no upset up to {LADDER[-1]} fC"))
    for case in found:
        for charge in case.failed:
            print(f"* not finished: {case.name} at {charge:.4g} fC, counted as an upset")
        for charge in case.retried:
            print(f"* finished only at a quarter of the step: {case.name} at {charge:.4g} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
