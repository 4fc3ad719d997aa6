# ==============================================================================
# headroom.py: bipolar terminal voltages and the breakdown rules
# ==============================================================================

import dataclasses

from .spice import BenchError

# a device conducts above this share of its cell's tail current
CONDUCTING      = 0.01
OUTPUT_NAMES    = ("y", "q")
GROUNDS         = ("0", "gnd")


@dataclasses.dataclass
class Bipolar:
    path: str
    collector: str
    base: str
    emitter: str

    @property
    def device(self):
        return f"q.{self.path}.qnpn13g2"

    @property
    def internal_collector(self):
        return f"{self.device}#collci"


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    ports: dict
    bipolars: list
    resistors: list = dataclasses.field(default_factory=list)   # (plus, minus) of each rppd

    def node(self, port):
        try:
            return self.ports[port.lower()]
        except KeyError:
            raise BenchError(f"instance {self.name} of {self.cell} has no port {port}") from None

    @property
    def bias_nets(self):
        if "vb" not in self.ports:
            return []
        terminals = [(bipolar.collector, bipolar.base, bipolar.emitter) for bipolar in self.bipolars]
        return bias_nets(self.ports["vb"], self.resistors, terminals)

    @property
    def tails(self):
        """The tail sources: every npn13G2 whose base is VB or an isolated copy of it."""
        nets = self.bias_nets
        return [bipolar for bipolar in self.bipolars if bipolar.base in nets]

    @property
    def output_stage(self):
        """Tails of a voted output stage: those whose pairs collect on the output
        pins, where they take their bias from more than one copy."""
        pins = {net for pair in self.outputs for net in pair}
        emitters = {bipolar.emitter for bipolar in self.bipolars if bipolar.collector in pins}

        # down through the diodes between a pair and its tail
        diodes = [bipolar for bipolar in self.bipolars if bipolar.collector == bipolar.base]
        while True:
            below = {diode.emitter for diode in diodes if diode.collector in emitters} - emitters
            if not below:
                break
            emitters |= below
        found = [tail for tail in self.tails if tail.collector in emitters]
        return found if len({tail.base for tail in found}) > 1 else []

    @property
    def tail_groups(self):
        """Tails grouped by their bias net, one group for each voted copy, and a
        voted output stage's tails as a group of their own."""
        stage = self.output_stage
        groups = [[bipolar for bipolar in self.bipolars if bipolar.base == net and bipolar not in stage]
                  for net in self.bias_nets]
        return [group for group in groups + [stage] if group]

    @property
    def outputs(self):
        return [(self.ports[name], self.ports[name + "_n"]) for name in OUTPUT_NAMES if name in self.ports and name + "_n" in self.ports]


def bias_nets(vb, resistors, terminals):
    """VB and each net that a resistor joins to VB and that holds only bases, as a voted copy's isolated bias.

    resistors are (plus, minus) pairs and terminals (collector, base, emitter)
    triples of npn13G2.
    """
    joined = {minus if plus == vb else plus for plus, minus in resistors if vb in (plus, minus)} - {vb}
    driven = {net for collector, _, emitter in terminals for net in (collector, emitter)}
    return [vb] + sorted(joined - driven)


@dataclasses.dataclass
class Stress:
    name: str
    vce: float
    vcb: float
    ic: float
    vbc_int: float = None

    @property
    def vbc(self):
        return -self.vcb


# ------------------------------------------------------------------------------
# instances of the deck
# ------------------------------------------------------------------------------

def _bipolars(netlist, cell, prefix, nodes, depth=0, resistors=None):
    if depth > 20:
        raise BenchError(f"subcircuit {cell} contains itself")
    part = netlist.subcircuits[cell.lower()]
    if len(nodes) != len(part.ports):
        raise BenchError(f"{prefix} gives {len(nodes)} nodes to {part.name}, which has {len(part.ports)} ports")
    mapped = {port.lower(): node for port, node in zip(part.ports, nodes)}

    def node(net):
        net = net.lower()
        return net if net in GROUNDS else mapped.get(net, f"{prefix}.{net}")

    found = []
    for element in part.elements:
        if element.name[0] not in "Xx":
            continue
        path = f"{prefix}.{element.name.lower()}"
        if element.model.lower().startswith("npn13g2"):
            if len(element.nodes) < 3:
                raise BenchError(f"{element.text!r}: an npn13G2 with fewer than three pins")
            found.append(Bipolar(path, *map(node, element.nodes[:3])))
        elif element.model.lower() == "rppd":
            if len(element.nodes) < 2:
                raise BenchError(f"{element.text!r}: an rppd with fewer than two pins")
            if resistors is not None:
                resistors.append(tuple(map(node, element.nodes[:2])))
        elif element.model.lower() in netlist.subcircuits:
            found += _bipolars(netlist, element.model, path, [node(net) for net in element.nodes], depth + 1, resistors)
    return found


def instances(deck, netlist):
    """Every instance of the deck whose cell the netlist defines, with its npn13G2 devices."""
    found = []
    for element in deck.elements:
        if element.name[0] in "Xx" and element.model.lower() in netlist.subcircuits:
            part = netlist.subcircuits[element.model.lower()]
            name = element.name.lower()
            nodes = [node.lower() for node in element.nodes]
            resistors = []
            bipolars = _bipolars(netlist, element.model, name, nodes, resistors=resistors)
            found.append(Instance(name, part.name, {port.lower(): node for port, node in zip(part.ports, nodes)},
                                  bipolars, resistors))
    if not found:
        raise BenchError(f"the deck instantiates none of the netlist's cells ({', '.join(netlist.subcircuits)})")
    return found


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

def internal_collector(plot, bipolar):
    """The VBIC collCI node of an npn13G2, inside rcx and rci."""
    try:
        return plot.voltage(bipolar.internal_collector)
    except BenchError:
        raise BenchError(f"{plot.path}: no vector v({bipolar.internal_collector}), so the intrinsic VBC "
                         f"of {bipolar.path} cannot be measured") from None


def stresses(plot, instance, intrinsic=False):
    found = []
    for bipolar in instance.bipolars:
        collector, base, emitter = (plot.voltage(node) for node in (bipolar.collector, bipolar.base, bipolar.emitter))
        stress = Stress(bipolar.path, collector - emitter, collector - base, plot.current(bipolar.device, "ic"))

        # ngspice writes no internal base node (#baseBI) to the raw file, so
        # the base terminal stands in for it. The base current across rbx and
        # rbi then reads the junction more forward, by at most 0.47 mV against
        # the model's own vbc on the schematic at every corner, temperature
        # and supply of the rows.
        if intrinsic:
            stress.vbc_int = base - internal_collector(plot, bipolar)
        found.append(stress)
    if not found:
        raise BenchError(f"instance {instance.name} of {instance.cell} holds no npn13G2")
    return found


def tail_current(plot, instance):
    tails = instance.tails
    if not tails:
        raise BenchError(f"{instance.cell} has no npn13G2 with its base on VB")
    return sum(plot.current(tail.device, "ic") for tail in tails)


def copy_tail_currents(plot, instance):
    """The tail current of each voted copy, or of the cell where it has one bias net."""
    groups = instance.tail_groups
    if not groups:
        raise BenchError(f"{instance.cell} has no npn13G2 with its base on VB")
    return [sum(plot.current(tail.device, "ic") for tail in group) for group in groups]


def source_current(plot, deck, node):
    """The current of the deck's current sources on a node, such as the ideal IREF."""
    sources = [element.name.lower() for element in deck.elements if element.name[0] in "Ii" and node in (n.lower() for n in element.nodes)]
    if not sources:
        raise BenchError(f"no current source feeds node {node}")
    total = sum(abs(plot.current(source, "current")) for source in sources)
    if not total > 0:
        raise BenchError(f"the current sources on node {node} give no current")
    return total


def reference_current(plot, deck, instance):
    """The tail current of a logic cell, or the current into the IREF port of a bias cell."""
    if instance.tails:
        return tail_current(plot, instance)
    if "iref" in instance.ports:
        return source_current(plot, deck, instance.node("iref"))
    raise BenchError(f"{instance.cell} has neither a tail on VB nor an IREF port")


def swing(plot, instance):
    pairs = instance.outputs
    if not pairs:
        raise BenchError(f"{instance.cell} has no output pair ({', '.join(name.upper() for name in OUTPUT_NAMES)})")
    return min(abs(plot.voltage(true) - plot.voltage(complement)) for true, complement in pairs)


# ------------------------------------------------------------------------------
# breakdown rules
# ------------------------------------------------------------------------------

def conducting(found, reference):
    if not reference > 0:
        raise BenchError(f"the reference current is {reference:g} A, so no device can be said to conduct")
    return [stress for stress in found if stress.ic > CONDUCTING * reference]


def vce_on_max(found, reference):
    on = conducting(found, reference)
    if not on:
        raise BenchError("no npn13G2 conducts")
    return max(stress.vce for stress in on)


def vcb_max(found):
    return max(stress.vcb for stress in found)


def vbc_fwd_max(found, reference):
    on = conducting(found, reference)
    if not on:
        raise BenchError("no npn13G2 conducts")
    return max(stress.vbc for stress in on)


def vbc_int_fwd_max(found, reference):
    on = conducting(found, reference)
    if not on:
        raise BenchError("no npn13G2 conducts")
    unread = [stress.name for stress in on if stress.vbc_int is None]
    if unread:
        raise BenchError(f"the intrinsic VBC of {', '.join(unread)} was not read")
    return max(stress.vbc_int for stress in on)
