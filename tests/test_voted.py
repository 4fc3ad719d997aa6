# ==============================================================================
# test_voted.py: the voting rules on the latch netlist
# ==============================================================================

import re
from pathlib import Path

import pytest
from conftest import require

from twinrail.benches.spice import read_circuit
from twinrail.cells import CELLS

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/spice/cml_latch_2.spice"
CELL    = "cml_latch_2"


# ------------------------------------------------------------------------------
# Reading the netlist
# ------------------------------------------------------------------------------

class Netlist:
    def __init__(self, text, cell):
        part = read_circuit(text).subcircuits[cell.lower()]
        self.npn, self.rppd, self.cmim = [], [], []
        for element in part.elements:
            model = element.model.lower()
            if model == "npn13g2":
                self.npn.append((element.name, *element.nodes[:3]))
            elif model == "rppd":
                self.rppd.append((element.name, *element.nodes[:2]))
            elif model == "cap_cmim":
                self.cmim.append((element.name, *element.nodes[:2]))

    def resistors_between(self, net, other):
        return [name for name, plus, minus in self.rppd if {plus, minus} == {net, other}]

    def followers(self):
        """npn13G2 whose emitter has a pull-down to VEE."""
        pulled = {plus for _, plus, minus in self.rppd if minus == "VEE"}
        return [device for device in self.npn if device[3] in pulled]


def copies_reached(netlist, net, copies, seen=None):
    """Copies whose collectors a signal net steers, through followers, lower and upper pairs."""
    seen = set() if seen is None else seen
    if net in copies:
        return {copies[net]}
    if net in seen:
        return set()
    seen.add(net)
    pulled = {device[3] for device in netlist.followers()}
    reached = set()
    for _, collector, base, emitter in netlist.npn:
        if base != net:
            continue
        if emitter in pulled:
            reached |= copies_reached(netlist, emitter, copies, seen)
        else:
            # a lower switch steers the upper pair that stands on its collector
            upper = [device for device in netlist.npn if device[3] == collector]
            reached |= {copies[device[1]] for device in upper if device[1] in copies}
            if collector in copies:
                reached.add(copies[collector])
    return reached


# ------------------------------------------------------------------------------
# The rules
# ------------------------------------------------------------------------------

def vote_problems(netlist, storage, output=()):
    copies = {net: index for index, pair in enumerate(storage) for net in pair}
    problems = []
    followers = netlist.followers()

    # own clock chain for every copy
    first = [device for device in followers if device[2] in ("CLK", "CLK_N")]
    second = [device for device in followers if device[2] in {f[3] for f in first}]
    for name, collector, base, emitter in first + second:
        reached = copies_reached(netlist, emitter, copies)
        if len(reached) != 1:
            problems.append(f"clock follower {name} steers copies {sorted(reached)}")
    if len(first) != 2 * len(storage) or len(second) != 2 * len(storage):
        problems.append(f"{len(first)} first and {len(second)} second clock followers for {len(storage)} copies")

    # second followers hang from a diode below VCC
    diodes = {emitter for _, collector, base, emitter in netlist.npn if collector == base == "VCC"}
    for name, collector, _, _ in second:
        if collector not in diodes:
            problems.append(f"second clock follower {name} has its collector on {collector}, not a diode below VCC")

    # a hold follower pair for every third
    hold = [device for device in followers if device[2] in copies]
    feeds = {}
    for name, collector, base, emitter in netlist.npn:
        feeds.setdefault(base, []).append((name, collector, emitter))
    held, stage = {}, {}
    for name, _, base, emitter in hold:
        switches = [switch for switch in feeds.get(emitter, []) if switch[1] not in output]
        outputs = [switch for switch in feeds.get(emitter, []) if switch[1] in output]
        if len(switches) != 1 or len(outputs) > 1:
            problems.append(f"hold follower {name} drives {len(switches)} switches of the copies and {len(outputs)} of the output")
            continue
        _, collector, pair_emitter = switches[0]
        if collector not in copies:
            problems.append(f"hold follower {name} drives a switch off the copies' collectors")
            continue
        held.setdefault((copies[collector], pair_emitter), set()).add(copies[base])

        # a voted output stage reads each copy through that copy's own third
        if outputs:
            if copies[collector] != copies[base]:
                problems.append(f"hold follower {name} drives the output from copy {copies[base]} through copy {copies[collector]}")
            stage.setdefault(copies[base], set()).add(outputs[0][1])
    if output and stage and stage != {copy: set(output) for copy in range(len(storage))}:
        problems.append(f"the output stage reads the copies as {dict(sorted((copy, sorted(pins)) for copy, pins in stage.items()))}")
    for (copy, _), holders in held.items():
        if len(holders) != 1:
            problems.append(f"a hold pair of copy {copy} takes its bases from copies {sorted(holders)}")
    for copy in range(len(storage)):
        holders = sorted(next(iter(h)) for (c, _), h in held.items() if c == copy and len(h) == 1)
        if holders != list(range(len(storage))):
            problems.append(f"copy {copy} is held by copies {holders}")

    # each copy's tails on their own isolated, decoupled VB
    tail_bases = {}
    for name, collector, base, emitter in netlist.npn:
        if base == "VB" or netlist.resistors_between(base, "VB"):
            tail_bases.setdefault(base, []).append(name)
    if "VB" in tail_bases:
        problems.append(f"tails {', '.join(tail_bases['VB'])} take VB with no isolation resistor")
    for base in tail_bases:
        if base == "VB":
            continue
        if len(netlist.resistors_between(base, "VB")) != 1:
            problems.append(f"{base} is joined to VB by {len(netlist.resistors_between(base, 'VB'))} resistors")
        if not [name for name, plus, minus in netlist.cmim if {plus, minus} == {base, "VEE"}]:
            problems.append(f"{base} has no cmim to VEE")
    if len([base for base in tail_bases if base != "VB"]) != len(storage):
        problems.append(f"{len(tail_bases)} tail bias nets for {len(storage)} copies")
    return problems


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def text():
    require([], [NETLIST])
    return NETLIST.read_text()


def problems_of(text):
    return vote_problems(Netlist(text, CELL), CELLS[CELL].storage, CELLS[CELL].output)


def test_latch_keeps_the_voting_rules(text):
    assert problems_of(text) == []


def test_shared_clock_follower_fails(text):
    # copy B's clock pairs on copy A's L2 clock
    broken = re.sub(r"(?m)^(XQCKB\w+ \S+) cb2 ", r"\1 ca2 ", text)
    assert broken != text
    assert any("steers copies" in problem for problem in problems_of(broken))


def test_shared_hold_follower_fails(text):
    # the matching third of copy B held through copy A's follower
    broken = re.sub(r"(?m)^(XQHBAN \S+) fba ", r"\1 faa ", text)
    assert broken != text
    assert any("drives 2 switches of the copies" in problem for problem in problems_of(broken))


def test_output_stage_read_through_another_copy_fails(text):
    # copy B's output pair on copy A's own follower
    broken = re.sub(r"(?m)^(XQOBN Q_N) fbb ", r"\1 faa ", text)
    assert broken != text
    assert problems_of(broken) == ["hold follower XQFAA drives 1 switches of the copies and 2 of the output",
                                   "the output stage reads the copies as {0: ['Q'], 1: ['Q'], 2: ['Q', 'Q_N']}"]


def test_output_stage_missing_a_copy_fails(text):
    # copy C's output pair taken off the pins
    broken = re.sub(r"(?m)^XQOCN Q_N ", "XQOCN qc_n ", text)
    assert broken != text
    assert any("drives 2 switches of the copies and 0 of the output" in problem for problem in problems_of(broken))


def test_tail_on_vb_fails(text):
    broken = re.sub(r"(?m)^(XQTCC \S+) vbc ", r"\1 VB ", text)
    assert broken != text
    assert any("no isolation resistor" in problem for problem in problems_of(broken))


def test_missing_decoupling_fails(text):
    broken = re.sub(r"(?m)^XCVB .*\n", "", text)
    assert broken != text
    assert problems_of(broken) == ["vbb has no cmim to VEE"]


def test_second_follower_on_vcc_fails(text):
    broken = re.sub(r"(?m)^XQCA2 ka ", "XQCA2 VCC ", text)
    assert broken != text
    assert problems_of(broken) == ["second clock follower XQCA2 has its collector on VCC, not a diode below VCC"]
