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

from twinrail.cells import CELLS, Held

from . import headroom
from .spice import BenchError, number, read_netlist

ROOT       = Path(__file__).resolve().parents[2]
FIXTURES   = ("cml_bias", "cml_buf_2")
SUPPLIES   = {"VB": "vb", "VCC": "vcc", "VEE": "0"}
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

# trains
GAP        = 50e-12     # from a strike's read time to the next strike
SPACING    = 500e-12    # least time from one strike to the next
RESIDUE    = 2e-3       # drift of a net from its quiet value that ends a train
LONG       = 1e-6       # stop time of a train's transient, never reached

# output pair
OUTPUT_SHARE = 0.5      # of its static differential, at the read time
CROSSING     = 5e-12    # longest time across zero after a strike elsewhere

# charges in fC
SCREEN     = 100.0
LADDER     = (10, 20, 40, 80, 160, 320, 640, 1280)
BISECTIONS = 4
EXTRA      = 3
RETRY      = 4

# one ngspice command, in seconds
TIMEOUT    = 600

FAILED     = re.compile(r"(?im)^\s*(error|fatal)\b.*$|error:.*$|timestep too small.*$|simulation\(s\) aborted|"
                        r"no such vector.*$|^undefined parameter.*$|no data written.*$|have different lengths.*$")
QUESTION   = re.compile(r"y/n \?")
VALUE      = re.compile(r"\s*(\S+)\s*=\s*(\S+)\s*")


# ------------------------------------------------------------------------------
# the cell's roles
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Roles:
    """Pins of the cell by what the bench does with them, and its held states."""
    ports: list
    data: list          # input pairs driven against the stored value
    clock: tuple
    output: tuple
    held: list


def pairs_of(names):
    """(X, X_N) pairs of a list of pin names, each name in one pair."""
    upper = {name.upper(): name for name in names}
    found, lone = [], []
    for name in names:
        if name.upper().endswith("_N"):
            if name.upper()[:-2] not in upper:
                lone.append(name)
            continue
        if name.upper() + "_N" in upper:
            found.append((name, upper[name.upper() + "_N"]))
        else:
            lone.append(name)
    if lone:
        raise BenchError(f"pins {', '.join(lone)} have no complement, so the bench cannot drive them as pairs")
    return found


def roles(ports, clock, output, held):
    """The data pairs are the pins that are neither clock, output nor supply."""
    upper = [port.upper() for port in ports]
    for pair, what in ((clock, "clock"), (output, "output")):
        if len(pair) != 2 or any(pin.upper() not in upper for pin in pair):
            raise BenchError(f"the {what} pins {' '.join(pair) or 'none'} are not a pair of ports of the cell ({' '.join(ports)})")
    missing = [pin for pin in SUPPLIES if pin not in upper]
    if missing:
        raise BenchError(f"the cell has no port {', '.join(missing)}")
    if not held:
        raise BenchError("the cell has no held state")
    taken = {pin.upper() for pin in (*clock, *output, *SUPPLIES)}
    data = pairs_of([port for port in ports if port.upper() not in taken])
    return Roles(list(ports), data, tuple(clock), tuple(output), list(held))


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
    state: int = 0                  # index of the held state
    clock: int = 0                  # the clock level of that state
    on_output: bool = False         # struck on the output pair itself
    named_clock: bool = False       # the cell holds at both clock levels
    upsets: dict = dataclasses.field(default_factory=dict)
    outputs: dict = dataclasses.field(default_factory=dict)   # output pair across zero, for a strike on it
    reads: dict = dataclasses.field(default_factory=dict)     # copies' differentials at the read time, in V
    unfinished: list = dataclasses.field(default_factory=list)
    retried: list = dataclasses.field(default_factory=list)   # finished only at the finer step
    failed: list = dataclasses.field(default_factory=list)    # never finished, counted as upsets
    disturbance: float = math.inf

    @property
    def direction(self):
        return "pulled up" if self.sign > 0 else "pulled down"

    @property
    def name(self):
        return f"{self.node} stored {self.stored}{self.level} {self.direction}"

    @property
    def level(self):
        return f" clock {'high' if self.clock else 'low'}" if self.named_clock else ""

    @property
    def upset(self):
        return any(self.upsets.values())

    @property
    def critical(self):
        """The least charge that upset the case, or None where it held up to the ladder's top."""
        return min((charge for charge, upset in self.upsets.items() if upset), default=None)

    @property
    def output_critical(self):
        return min((charge for charge, upset in self.outputs.items() if upset), default=None)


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
        return SUPPLIES.get(net.upper(), net.lower())
    return f"xdut.{net.lower()}"


def cases(subcircuit, cell_roles, only=None):
    """Every net in every held state and stored value, collectors pulled down only."""
    pins = {port.upper() for port in subcircuit.ports}
    pulled_down = collectors(subcircuit)
    output = {pin.upper() for pin in cell_roles.output}
    found = []
    for state, held in enumerate(cell_roles.held):
        for stored in (1, 0):
            for index, net in enumerate(nets(subcircuit)):
                if only and net.lower() not in only:
                    continue
                for sign in (-1,) if net.lower() in pulled_down else (1, -1):
                    found.append(Case(net, node(net, pins), f"istrike{index}", stored, sign, state, held.clock,
                                      net.upper() in output, len(cell_roles.held) > 1))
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


def read_delay(charge, tail):
    """SETTLE after the pulse has fallen below TAIL_SHARE of the tail current, from the strike."""
    floor = TAIL_SHARE * tail
    top = math.log(TAU_FALL / TAU_RISE) * TAU_RISE * TAU_FALL / (TAU_FALL - TAU_RISE)
    fall = 0.0
    if pulse(charge, top) > floor:
        low, high = top, top + 100 * TAU_FALL
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if pulse(charge, middle) > floor else (low, middle)
        fall = high
    return fall + SETTLE


def next_start(start, read):
    """The next strike of a train: GAP after the read time, and never sooner than SPACING after the strike."""
    return max(read + GAP, start + SPACING)


# ------------------------------------------------------------------------------
# judging a strike
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Window:
    """Differentials (true minus complement) from a strike to its read time."""
    moments: list
    copies: list        # one list a copy
    output: list


@dataclasses.dataclass
class Verdict:
    upset: bool             # a copy wrong at the read time, or the output pair upset by a strike elsewhere
    output: bool            # the output pair below half, or across zero for CROSSING
    disturbance: float      # the least median copy margin over its static value
    reads: list             # each copy's differential at the read time, signed to the stored value


def value_at(moments, values, moment):
    for point in range(1, len(moments)):
        if moments[point] >= moment:
            span = moments[point] - moments[point - 1]
            share = (moment - moments[point - 1]) / span if span > 0 else 1.0
            return values[point - 1] + share * (values[point] - values[point - 1])
    raise BenchError(f"the run ends at {moments[-1]:.4g} s, before {moment:.4g} s")


def longest_below(moments, values, start):
    """Longest stretch after start in which values stay below zero, crossings interpolated."""
    longest, since = 0.0, None
    for point in range(1, len(moments)):
        first, second = moments[point - 1], moments[point]
        if second <= start:
            continue
        low, high = values[point - 1], values[point]
        if low < 0 and since is None:
            since = max(first, start)
        if (low < 0) != (high < 0):
            crossing = first + (second - first) * low / (low - high)
            if high < 0:
                since = max(crossing, start)
            else:
                longest = max(longest, crossing - since)
                since = None
    if since is not None:
        longest = max(longest, moments[-1] - since)
    return longest


def judge(window, stored, static, start, read, on_output):
    """The verdict of one strike.

    static holds the quiet differentials of the copies and of the output
    pair, signed to the stored value. The copies are judged by their sign
    alone, because the vote restores a copy near zero. The output pair is
    read by other cells, so it is upset below half its static differential
    at the read time, or across zero for CROSSING; when the strike is on the
    output pair itself, that is the output figure, and the cell is judged by
    its copies.
    """
    sign = 1 if stored else -1
    copies = [[sign * value for value in values] for values in window.copies]
    output = [sign * value for value in window.output]
    if not all(value > 0 for value in static["copies"]) or not static["output"] > 0:
        raise BenchError(f"the quiet differentials {static} do not all hold the stored value")

    reads = [value_at(window.moments, values, read) for values in copies]
    output_upset = (value_at(window.moments, output, read) < OUTPUT_SHARE * static["output"]
                    or longest_below(window.moments, output, start) >= CROSSING)
    upset = any(value < 0 for value in reads) or (output_upset and not on_output)

    quiet = statistics.median(static["copies"])
    medians = [statistics.median(values[point] for values in copies) for point in range(len(window.moments))]
    return Verdict(upset, output_upset, min(medians) / quiet, reads)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def failure(text):
    """The first line of ngspice's answer that voids the run, or ""."""
    found = FAILED.search(text)
    return found[0].strip() if found else ""


def printed(text, names):
    """The values of 'print a b ...', one 'name = value' line each, in the order of names."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"ngspice printed {line.strip()!r}, which gives no value")
        found[match[1].lower()] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no value of {', '.join(missing[:4])}")
    return [found[name.lower()] for name in names]


def currents(text, devices):
    """The answer of 'print @dev[ic] ...', one line each."""
    try:
        return printed(text, devices)
    except BenchError as error:
        raise BenchError(str(error).replace("gives no value", "gives no current").replace("no value of", "no current of")) from None


def read_window(path, count):
    """The columns of wrdata with one scale: time, then count vectors."""
    path = Path(path)
    if not path.is_file() or not path.stat().st_size:
        raise BenchError(f"{path}: ngspice wrote no window")
    rows = []
    for line in path.read_text(errors="replace").split("\n"):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}: {line.strip()!r} is not a row of numbers") from None
        if len(row) != count + 1 or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}: {line.strip()!r} does not hold time and {count} values")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two points")
    columns = list(zip(*rows))
    return list(columns[0]), [list(column) for column in columns[1:]]


# ------------------------------------------------------------------------------
# ngspice in pipe mode
# ------------------------------------------------------------------------------

class Ngspice:
    """One ngspice that takes commands on stdin and answers up to an echoed marker."""

    def __init__(self, deck, folder, log="ngspice.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log, "w")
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

def deck_text(cell, cell_roles, held, includes, sources, solver, saved):
    pins = {port.upper() for port in cell_roles.ports}
    dut = " ".join(node(port, pins) for port in cell_roles.ports)
    states = []
    for true, complement in held.copies:
        states += [f"v({node(true, pins)})={{vdd - {SWING}*(1 - stored)}}", f"v({node(complement, pins)})={{vdd - {SWING}*stored}}"]
    idle = f"exp(0 0 {START:g} {TAU_RISE:g} {START:g} {TAU_FALL:g})"
    # each source hangs its rail that far below VCC
    clock = "0" if held.clock else f"{SWING:g}"
    complement_clock = f"{SWING:g}" if held.clock else "0"
    lines = [
        f"* seu bench of {cell}",
        *(f'.include "{path}"' for path in includes),
        ".option noinit",
        "",
    ]
    if solver == "klu":
        lines += [
            "* KLU takes the gmin stepping of each operating point about four times",
            "* faster than the default solver, with the same result to six digits",
            ".option klu",
        ]
    lines += [
        ".option gminfactor=3",
        ".param stored=1",
        "",
        "* supply and bias",
        "vcc        vcc       0         {vdd}",
        "iref       vcc       iref      500u",
        "xbias      iref      vb        vcc       0         cml_bias",
        "",
        "* data opposite to the stored value",
    ]
    for index, (true, complement) in enumerate(cell_roles.data):
        lines += [
            f"vdata{index}     vcc       data{index}     {{{SWING}*stored}}",
            f"vdata{index}_n   vcc       data{index}_n   {{{SWING} - {SWING}*stored}}",
            f"xdata{index}     data{index}     data{index}_n   {true.lower():<9} {complement.lower():<9} vb  vcc  0  cml_buf_2",
        ]
    true, complement = cell_roles.clock
    output, output_complement = cell_roles.output
    lines += [
        "",
        f"* clock {'high' if held.clock else 'low'}, the copies below holding",
        f"vclock     vcc       clock0    {clock}",
        f"vclock_n   vcc       clock0_n  {complement_clock}",
        f"xclock     clock0    clock0_n  {true.lower():<9} {complement.lower():<9} vb  vcc  0  cml_buf_2",
        "",
        "* cell under test and its load",
        f"xdut       {dut}  {cell}",
        f"xload      {output.lower():<9} {output_complement.lower():<9} load      load_n    vb        vcc       0         cml_buf_2",
        "",
        "* strikes, idle until altered",
        *(f"{source:<10} 0         {struck:<9} {idle}" for source, struck in sources.items()),
        "",
        "* stored value on every copy",
        ".ic " + " ".join(states),
        "",
        "* a train's plot keeps only the nets that the bench reads",
        *(f".save v({name})" for name in saved),
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Train:
    """The transient that is running: its state, where it stopped and its last strike."""
    key: tuple
    plot: str
    start: float = 0.0
    read: float = 0.0
    source: str = ""
    index: int = 0          # the point where the next window begins


class Bench:
    """The strikes of one held state, in one ngspice."""

    def __init__(self, sim, subcircuit, cell_roles, state, folder, step, trains=True, solver="klu"):
        self.sim = sim
        self.folder = folder
        self.step = step
        self.trains = trains
        self.solver = solver
        self.state = state
        pins = {port.upper() for port in subcircuit.ports}
        held = cell_roles.held[state]
        self.copies = [(node(true, pins), node(complement, pins)) for true, complement in held.copies]
        self.output = tuple(node(net, pins) for net in cell_roles.output)
        self.nets = [node(net, pins) for net in nets(subcircuit)]
        self.devices = [f"@q.xdut.{element.name.lower()}.qnpn13g2[ic]" for element in tails(subcircuit)]
        self.stored = 1
        self.tail = {}
        self.quiet_values = {}
        self.static = {}
        self.strikes = 0
        self.trains_run = 0
        self.train = None

        # differentials of the window, copies first
        self.vectors = [f"v({true})-v({complement})" for true, complement in [*self.copies, self.output]]

    # ---- state ---------------------------------------------------------------

    def store(self, stored):
        if stored != self.stored:
            self.end()
            self.sim.check(f"alterparam stored={stored}", "reset")
            self.stored = stored

    def last_values(self, names):
        text = self.sim.check("let last = length(time) - 1", "print " + " ".join(f"v({name})[last]" for name in names))
        return printed(text, [f"v({name})[last]" for name in names])

    def quiet(self, stored):
        """A run with no strike, which must hold the stored value. Returns "" or why ngspice failed."""
        self.store(stored)
        text = self.sim.ask(f"tran {self.step:g} {QUIET:g} 0 {self.step:g}")
        if why := failure(text):
            self.sim.ask("destroy all")
            return why
        sign = 1 if stored else -1
        values = dict(zip(self.nets, self.last_values(self.nets)))
        self.quiet_values[stored] = values

        def differential(pair):
            return sign * (values[pair[0]] - values[pair[1]])

        self.static[stored] = {"copies": [differential(pair) for pair in self.copies], "output": differential(self.output)}
        self.tail[stored] = min(currents(self.sim.check("print " + " ".join(self.devices)), self.devices))
        self.sim.check("destroy all")
        held = self.static[stored]
        if not all(value > 0 for value in held["copies"]) or not held["output"] > 0:
            raise BenchError(f"with no strike, stored {stored} is not held: copies at "
                             f"{', '.join(f'{value:+.3g}' for value in held['copies'])} V, output at {held['output']:+.3g} V")
        if not self.tail[stored] > 0:
            raise BenchError(f"the tail current is {self.tail[stored]:.3g} A at stored {stored}")
        return ""

    # ---- trains --------------------------------------------------------------

    def end(self):
        """Ends the running train, its last strike idle so that a new transient does not repeat it."""
        if self.train:
            self.sim.check("destroy all", "delete all", self.idle(self.train.source))
            self.train = None

    @staticmethod
    def idle(source):
        return f"alter @{source}[exp] = [ 0 0 {START:g} {TAU_RISE:g} {START:g} {TAU_FALL:g} ]"

    def stop_at(self, moment):
        self.sim.check("delete all", f"stop when time > {moment:.6e}")

    def stopped(self, text, moment):
        """"" if the transient stands at or past moment, else why it does not."""
        if why := failure(text):
            return why
        reached = printed(self.sim.check("let last = length(time) - 1", "print time[last]"), ["time[last]"])[0]
        if reached < moment * (1 - 1e-9):
            return f"the run stopped at {reached:.4g} s"
        return ""

    def drift(self):
        """The largest drift of a net of the cell from its quiet value, in V."""
        values = self.last_values(self.nets)
        quiet = self.quiet_values[self.stored]
        return max(abs(value - quiet[name]) for name, value in zip(self.nets, values))

    def window(self, first):
        """The window's differentials from point first to the end, through a plot of its own."""
        path = self.folder / "window.txt"
        path.unlink(missing_ok=True)
        plot = self.train.plot
        names = [f"w{index}" for index in range(len(self.vectors))]
        commands = ["let last = length(time) - 1", "setplot new", f"let wt = {plot}.time[{first},{plot}.last]"]
        for name, vector in zip(names, self.vectors):
            terms = re.sub(r"v\(([^)]*)\)", lambda match: f"{plot}.v({match[1]})[{first},{plot}.last]", vector)
            commands.append(f"let {name} = {terms}")
        text = self.sim.check(*commands, "setscale wt", f"wrdata {path.name} {' '.join(names)}", "echo plot $curplot")
        scratch = re.search(r"(?m)^plot (\S+)\s*$", text)
        if not scratch:
            raise BenchError(f"ngspice named no plot for the window; see {self.sim.log.name}")
        self.sim.check(f"setplot {plot}", f"destroy {scratch[1]}")
        moments, columns = read_window(path, len(names))
        return Window(moments, columns[:-1], columns[-1])

    def begin(self, source, amplitude, start, read):
        """A new train, its first strike at start."""
        self.end()
        self.sim.check(f"alter @{source}[exp] = [ 0 {amplitude:.6e} {start:.6e} {TAU_RISE:g} {start:.6e} {TAU_FALL:g} ]")
        self.stop_at(read)
        text = self.sim.ask(f"tran {self.step:g} {LONG:g} 0 {self.step:g}")
        self.trains_run += 1
        plot = re.search(r"(?m)^plot (\S+)\s*$", self.sim.ask("echo plot $curplot"))
        self.train = Train((self.state, self.stored), plot[1] if plot else "", start, read, source, 0)
        if not plot:
            raise BenchError(f"ngspice named no plot for the transient; see {self.sim.log.name}")
        return self.stopped(text, read)

    def follow(self, source, amplitude, charge):
        """The next strike of the running train, or None if the train must end first."""
        train = self.train
        start = next_start(train.start, train.read)
        read = start + read_delay(charge, self.tail[self.stored])

        # the last strike idle, the next one armed, and a stop just before it
        self.sim.check(self.idle(train.source),
                       f"alter @{source}[exp] = [ 0 {amplitude:.6e} {start:.6e} {TAU_RISE:g} {start:.6e} {TAU_FALL:g} ]")
        self.stop_at(start - self.step / 2)
        text = self.sim.ask("resume")
        if why := self.stopped(text, start - self.step / 2):
            return why, start, read
        if self.drift() > RESIDUE:
            return None, start, read

        first = int(printed(self.sim.check("print length(time)"), ["length(time)"])[0]) - 1
        self.stop_at(read)
        text = self.sim.ask("resume")
        train.start, train.read, train.source, train.index = start, read, source, first
        return self.stopped(text, read), start, read

    def shoot(self, case, charge):
        """One strike, in the running train where it can: (why it did not finish, start, read)."""
        amplitude = case.sign * peak_current(charge)
        if self.trains and self.train and self.train.key == (self.state, self.stored):
            why, start, read = self.follow(case.source, amplitude, charge)
            if why is not None:
                return why, start, read
        start = START
        read = start + read_delay(charge, self.tail[self.stored])
        return self.begin(case.source, amplitude, start, read), start, read

    def strike(self, case, charge):
        """(upset, disturbance) of one strike, with case's record updated."""
        self.store(case.stored)
        why, start, read = self.shoot(case, charge)
        self.strikes += 1

        # A strike that ngspice stops with a time step too small is run once
        # more alone at a quarter of the step, which has finished such cases;
        # if it stops again it counts as an upset.
        if why:
            case.unfinished.append((charge, why))
            self.end()
            step, self.step = self.step, self.step / RETRY
            try:
                why, start, read = self.shoot(case, charge)
                self.strikes += 1
            finally:
                self.step = step
            if why:
                case.unfinished.append((charge, f"again at {self.step / RETRY:g} s: {why}"))
                case.failed.append(charge)
                self.end()
                case.upsets[charge] = True
                if case.on_output:
                    case.outputs[charge] = True
                return True, -math.inf
            case.retried.append(charge)
            verdict = judge(self.window(self.train.index), case.stored, self.static[case.stored], start, read, case.on_output)
            self.end()
        else:
            verdict = judge(self.window(self.train.index), case.stored, self.static[case.stored], start, read, case.on_output)
            if verdict.upset or verdict.output or not self.trains:
                self.end()

        case.upsets[charge] = verdict.upset
        if case.on_output:
            case.outputs[charge] = verdict.output
        case.reads[charge] = verdict.reads
        return verdict.upset, verdict.disturbance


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


def output_strike(bench, case):
    """A strike on the output pair, judged by the output pair alone, for the output figure."""
    def strike(case, charge):
        if charge not in case.outputs:
            bench.strike(case, charge)
        return case.outputs[charge], 0.0
    return strike


# ------------------------------------------------------------------------------
# a held state's run
# ------------------------------------------------------------------------------

def open_state(cell, subcircuit, cell_roles, state, includes, folder, step, trains):
    """A Bench on a new ngspice whose quiet runs hold both stored values,
    with KLU, or with the default solver where KLU finds no operating point."""
    pins = {port.upper() for port in subcircuit.ports}
    sources = {f"istrike{index}": node(net, pins) for index, net in enumerate(nets(subcircuit))}
    held = cell_roles.held[state]
    failures = []
    for solver in ("klu", "default"):
        deck = folder / f"seu_{state}_{solver}.sp"
        saved = dict.fromkeys([*sources.values(), *(node(net, pins) for pair in held.copies for net in pair),
                               *(node(net, pins) for net in cell_roles.output)])
        deck.write_text(deck_text(cell, cell_roles, held, includes, sources, solver, [name for name in saved if name != "0"]))
        sim = Ngspice(deck, folder, f"ngspice_{state}_{solver}.log")
        try:
            sim.check("set filetype=ascii", "set num_threads=1", "set wr_singlescale")
            bench = Bench(sim, subcircuit, cell_roles, state, folder, step, trains, solver)
            whys = [why for stored in (1, 0) if (why := bench.quiet(stored))]
        except BaseException:
            sim.close()
            raise
        if not whys:
            return bench
        sim.close()
        failures.append(f"{solver}: {whys[0]}")
    raise BenchError(f"no solver finds the operating point of held state {state} ({'; '.join(failures)})")


def run(cell, subcircuit, cell_roles, includes, folder, step, screen, trains=True, only=None, every=False):
    """Screen every case, then search the upset and the most disturbed ones (or every one), one held state at a time."""
    found = cases(subcircuit, cell_roles, only)
    if not found:
        raise BenchError(f"{cell} has no net to strike{' among ' + ', '.join(sorted(only)) if only else ''}")
    searched, solvers, strikes, trains_run = [], [], 0, 0
    for state in range(len(cell_roles.held)):
        mine = [case for case in found if case.state == state]
        bench = open_state(cell, subcircuit, cell_roles, state, includes, folder, step, trains)
        with bench.sim:
            solvers.append(bench.solver)
            for case in sorted(mine, key=lambda case: -case.stored):
                case.disturbance = bench.strike(case, screen)[1]
            picked = list(mine) if every else chosen(mine)
            for case in sorted(picked, key=lambda case: -case.stored):
                search(case, bench.strike)
            for case in sorted((case for case in mine if case.on_output), key=lambda case: -case.stored):
                search(case, output_strike(bench, case))
            bench.end()
            strikes += bench.strikes
            trains_run += bench.trains_run
        searched += picked
    return found, searched, strikes, trains_run, solvers


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def figure_name(net):
    return re.sub(r"\W", "_", net.lower())


def charge_text(charge):
    return f"{charge:.4g}" if charge is not None else f">{LADDER[-1]}"


def report(found, searched, folder, screen):
    with open(folder / "seu_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "stored", "clock", "direction", "screen_upset", "disturbance", "screen_reads_mv", "searched",
                         "qcrit_fc", "upset", "output_fc", "unfinished"])
        for case in found:
            reads = case.reads.get(screen, [])
            writer.writerow([case.node, case.stored, case.clock, case.direction, int(case.upsets.get(screen, False)),
                             f"{case.disturbance:.4g}", " ".join(f"{1e3 * value:.2f}" for value in reads),
                             int(case in searched), charge_text(case.critical) if case in searched else "", int(case.upset),
                             charge_text(case.output_critical) if case.on_output else "",
                             "; ".join(f"{charge:g} fC: {why}" for charge, why in case.unfinished)])


def figures(searched, found, runs, seconds):
    """Figure lines of the cell; a net that held up to the ladder's top has none."""
    upset = [case for case in searched if case.critical is not None]
    lines = []
    if upset:
        weakest = min(upset, key=lambda case: case.critical)
        lines.append(("qcrit_min_fc", weakest.critical))
    else:
        weakest = None
    for net in dict.fromkeys(case.net for case in upset):
        lines.append((f"qcrit_{figure_name(net)}_fc", min(case.critical for case in upset if case.net == net)))
    outputs = [case.output_critical for case in found if case.on_output and case.output_critical is not None]
    if outputs:
        lines.append(("qout_min_fc", min(outputs)))
    lines += [("seu_runs", runs), ("seu_seconds", seconds)]
    return lines, weakest


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def cell_roles(arguments, subcircuit):
    """The table's roles of a cell, or those given for a cell outside it."""
    if arguments.cell:
        table = CELLS[arguments.cell]
        if not table.held or not table.output or not table.clock:
            raise BenchError(f"{arguments.cell} has no held states, output or clock pins in the cell table")
        ports = [port.name for port in table.ports]
        if [port.upper() for port in ports] != [port.upper() for port in subcircuit.ports]:
            raise BenchError(f"{arguments.cell} has ports {' '.join(subcircuit.ports)} in its netlist and {' '.join(ports)} in the cell table")
        return roles(subcircuit.ports, table.clock, table.output, table.held)
    copies = [tuple(pair.split(":")) for pair in (arguments.copies or "Q:Q_N").split(",")]
    if any(len(pair) != 2 or not all(pair) for pair in copies):
        raise BenchError(f"{arguments.other}: --copies {arguments.copies!r} is not a list of true:complement pairs")
    return roles(subcircuit.ports, ("CLK", "CLK_N"), ("Q", "Q_N"), [Held(0, tuple(copies))])


def parser(program, description):
    found = argparse.ArgumentParser(prog=program, description=description)
    found.add_argument("cell", nargs="?", help="a cell of the table")
    found.add_argument("--cell", dest="other", help="a cell that is not in the table (copies default to Q:Q_N)")
    found.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell's netlist (default $SIGNOFF_NETLIST)")
    found.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, .temp and vdd (default $SIGNOFF_HEADER)")
    found.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    found.add_argument("--copies", help="true:complement nets of each stored copy of a cell outside the table, such as Q:Q_N,qb:qb_n")
    found.add_argument("--charges", type=float, default=SCREEN, help=f"screen charge in fC (default {SCREEN:g})")
    return found


@dataclasses.dataclass
class Setup:
    name: str
    subcircuit: object
    roles: Roles
    includes: list
    folder: Path
    known: set


def fixtures(netlist):
    """Netlists of the fixture cells that the simulated netlist lacks."""
    found = []
    for fixture in FIXTURES:
        if fixture not in netlist.subcircuits:
            path = ROOT / "build/spice" / f"{fixture}.spice"
            if not path.is_file():
                raise BenchError(f"{path}: no such netlist of the fixture cell {fixture} (make views)")
            found.append(path)
    return found


def prepare(arguments):
    """The cell, its roles and the decks' includes, from the command line."""
    if bool(arguments.cell) == bool(arguments.other):
        raise BenchError("name one cell: a cell of the table, or --cell for another")
    if arguments.cell and arguments.cell not in CELLS:
        raise BenchError(f"{arguments.cell} is not in the cell table; give --cell {arguments.cell} and --copies")
    if arguments.cell and arguments.copies:
        raise BenchError(f"{arguments.cell} takes its copies from the cell table, not from --copies")
    name = arguments.cell or arguments.other
    for option in ("netlist", "header", "dir"):
        if not getattr(arguments, option):
            raise BenchError(f"no {option}: give --{option} or set SIGNOFF_{option.upper()}")
    if not arguments.charges > 0:
        raise BenchError("the screen charge must be positive")

    folder = Path(arguments.dir).resolve()
    header = Path(arguments.header).resolve()
    if not header.is_file():
        raise BenchError(f"{header}: no such header")
    netlist = read_netlist(arguments.netlist)
    subcircuit = netlist.subcircuits.get(name.lower())
    if subcircuit is None:
        raise BenchError(f"{arguments.netlist}: no subcircuit {name} (only {', '.join(netlist.subcircuits)})")
    found_roles = cell_roles(arguments, subcircuit)
    known = {net.lower() for net in nets(subcircuit)}
    strange = [net for held in found_roles.held for pair in held.copies for net in pair if net.lower() not in known]
    if strange:
        raise BenchError(f"{name} has no net {', '.join(strange)}, which the stored copies name")

    includes = [header, Path(arguments.netlist).resolve(), *fixtures(netlist)]
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(name, subcircuit, found_roles, includes, folder, known)


def main(argv=None):
    found_parser = parser("python3 -m twinrail.benches.seu", "Critical charge of every net of a storage cell, in hold.")
    found_parser.add_argument("--step", default="2p", help="largest time step of the transient (default 2p)")
    found_parser.add_argument("--single", action="store_true", help="each strike in a transient of its own, not in trains")
    found_parser.add_argument("--nets", help="strike only these nets, comma separated (a study; the figures cover only them)")
    found_parser.add_argument("--all", dest="every", action="store_true", help="search every case, not only the upset and most disturbed")
    arguments = found_parser.parse_args(argv)
    began = time.monotonic()
    try:
        setup = prepare(arguments)
        step = number(arguments.step)
        if not step > 0:
            raise BenchError("the time step must be positive")
        only = None
        if arguments.nets:
            only = {net.strip().lower() for net in arguments.nets.split(",") if net.strip()}
            if not only or only - setup.known:
                raise BenchError(f"{setup.name} has no net {', '.join(sorted(only - setup.known)) or '(none given)'} to strike")
        found_roles = setup.roles
        found, searched, runs, trains, solvers = run(setup.name, setup.subcircuit, found_roles, setup.includes, setup.folder,
                                                     step, arguments.charges, not arguments.single, only, arguments.every)
        report(found, searched, setup.folder, arguments.charges)
        seconds = time.monotonic() - began
        lines, weakest = figures(searched, found, runs, seconds)
    except (BenchError, OSError) as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1

    # seu_runs counts the strikes, without the quiet runs
    for figure, value in lines:
        print(f"{figure} = {value + 0.0:.6g}")
    for state, solver in enumerate(solvers):
        print(f"* held state {state} (clock {'high' if found_roles.held[state].clock else 'low'}): solver {solver}")
    print(f"* {runs} strikes in {trains} transients, {seconds:.0f} s")
    if weakest:
        print(f"* weakest: {weakest.net}, stored {weakest.stored}{weakest.level}, {weakest.direction}, {weakest.critical:.4g} fC")
    else:
        print(f"* weakest: none, every searched case held up to {LADDER[-1]} fC, so its charge is above {LADDER[-1]} fC")
    for net in dict.fromkeys(case.net for case in searched):
        if all(case.critical is None for case in searched if case.net == net):
            print(f"* {net}: above {LADDER[-1]} fC")
    for case in found:
        if case.on_output:
            print(f"* output figure, {case.name}: {charge_text(case.output_critical)} fC")
        for charge in case.failed:
            print(f"* not finished: {case.name} at {charge:.4g} fC, counted as an upset")
        for charge in case.retried:
            print(f"* finished only at a quarter of the step: {case.name} at {charge:.4g} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
