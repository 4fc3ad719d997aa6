# ==============================================================================
# nodecap.py: capacitance on one net, device by device
# ==============================================================================

import dataclasses
import math
import re
import sys

from . import dc, headroom, post
from .spice import BenchError, number

# VBIC capacitances on a collector and on a base. ngspice shows no overlap
# capacitance (cbco, cbeo), so an Nx=1 collector reads 0.59 fF low and a base
# 0.80 fF low.
COLLECTOR_CAPS = ("cbc", "cbcx", "cbep", "cbcp")

# A follower's cbe is bootstrapped by its emitter, yet it counts in full here,
# so a net that drives followers reads high against the AC probe.
BASE_CAPS      = ("cbe", "cbex", "cbc", "cbcx", "cbep")

TERMINALS      = ("collector", "base", "emitter")
FEMTO          = 1e-15


@dataclasses.dataclass
class Leaf:
    path: str
    model: str
    nodes: list
    text: str


@dataclasses.dataclass
class Item:
    device: str
    kind: str
    farads: float = None


# ------------------------------------------------------------------------------
# deck and netlist
# ------------------------------------------------------------------------------

def probe(deck):
    """The node that the deck's AC current source feeds from ground, with +1
    where the source drives current into it and -1 where it draws current out."""
    sources = [element for element in deck.elements
               if element.name[0] in "Ii" and re.search(r"(?i)(^|\s)ac(\s|=|$)", element.text)]
    if len(sources) != 1:
        raise BenchError(f"the deck has {len(sources)} AC current sources, where exactly one probes the net")
    plus, minus = (node.lower() for node in sources[0].nodes[:2])
    if (plus in headroom.GROUNDS) == (minus in headroom.GROUNDS):
        raise BenchError(f"{sources[0].name} must run between ground and the probed net")
    return (minus, 1) if plus in headroom.GROUNDS else (plus, -1)


def redirected(deck, command):
    """The file that the first control line of a command writes with '>'."""
    for line in deck.control:
        words = line.split()
        if words[0].lower() == command and ">" in words[:-1]:
            return words[words.index(">") + 1]
    raise BenchError(f"no {command} of the deck's control section writes to a file")


def leaves(netlist, cell, prefix, nodes, depth=0):
    """Every element below an instance, with its path and its nodes as the deck names them."""
    if depth > 20:
        raise BenchError(f"subcircuit {cell} contains itself")
    part = netlist.subcircuits[cell.lower()]
    if len(nodes) != len(part.ports):
        raise BenchError(f"{prefix} gives {len(nodes)} nodes to {part.name}, which has {len(part.ports)} ports")
    mapped = {port.lower(): node for port, node in zip(part.ports, nodes)}

    def node(net):
        net = net.lower()
        return net if net in headroom.GROUNDS else mapped.get(net, f"{prefix}.{net}")

    for element in part.elements:
        path = f"{prefix}.{element.name.lower()}"
        model = element.model.lower()
        nets = [node(net) for net in element.nodes]
        if element.name[0] in "Xx" and model in netlist.subcircuits:
            yield from leaves(netlist, model, path, nets, depth + 1)
        else:
            yield Leaf(path, model or element.name[0].lower(), nets, element.text)


def capacitor(leaf):
    """Farads of a plain capacitor line such as 'CW4 mqa VEE 29.685f m=1'."""
    words = leaf.text.split()
    if len(words) < 4:
        raise BenchError(f"{leaf.text!r}: a capacitor with no value")
    multiplier = 1.0
    for word in words[4:]:
        key, _, value = word.partition("=")
        if key.lower() == "m":
            multiplier = number(value)
    return number(words[3]) * multiplier


# ------------------------------------------------------------------------------
# simulator output
# ------------------------------------------------------------------------------

def read_show(path):
    """Device to {parameter: word} from the altshow form of ngspice's show."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found, device = {}, None
    for line in path.read_text(errors="replace").split("\n"):
        header = re.fullmatch(r"(\S+):", line.strip())
        if header and not line.startswith(" "):
            device = found.setdefault(header[1].lower(), {})
            continue
        words = line.split()
        if device is not None and len(words) == 2:
            device[words[0].lower()] = words[1]
    if not found:
        raise BenchError(f"{path}: no device was shown")
    return found


def read_printed(path):
    """Name to value of the 'name = value' lines of ngspice's print."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = {}
    for name, word in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            raise BenchError(f"{path}: {name} is {word!r}, not a number") from None
    return found


def device_capacitance(shown, path, device, names):
    values = shown.get(device)
    if values is None:
        raise BenchError(f"{path}: ngspice printed nothing of {device}")
    total = 0.0
    for name in names:
        word = values.get(name)
        if word is None:
            raise BenchError(f"{path}: ngspice printed no {name} of {device}")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}: {name} of {device} is {word!r}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{path}: {name} of {device} is {value:g} F")
        total += value
    return total


def probe_capacitance(printed, path, sign):
    """C from the admittance at the probe frequency, which holds whatever
    resistance shunts the net."""
    try:
        frequency, real, imaginary = (printed[name] for name in ("f_probe", "z_real", "z_imag"))
    except KeyError as missing:
        raise BenchError(f"{path}: ngspice printed no {missing.args[0]}") from None
    if not frequency > 0 or not (real or imaginary):
        raise BenchError(f"{path}: no impedance at {frequency:g} Hz")
    admittance = 1 / (sign * complex(real, imaginary))
    farads = admittance.imag / (2 * math.pi * frequency)
    if not farads > 0:
        raise BenchError(f"{path}: the net reads {farads:g} F, so it is not a capacitance")
    return farads


# ------------------------------------------------------------------------------
# itemising the net
# ------------------------------------------------------------------------------

def items(run, net, shown, shown_path):
    found = []
    for instance in headroom.instances(run.deck, run.netlist):
        for leaf in leaves(run.netlist, instance.cell, instance.name, list(instance.ports.values())):
            touching = [index for index, node in enumerate(leaf.nodes) if node == net]
            if not touching:
                continue
            if leaf.model.startswith("npn13g2"):
                if len(leaf.nodes) < 3:
                    raise BenchError(f"{leaf.text!r}: an npn13G2 with fewer than three pins")
                bipolar = headroom.Bipolar(leaf.path, *leaf.nodes[:3])
                if touching == [0]:
                    found.append(Item(leaf.path, "collector",
                                      device_capacitance(shown, shown_path, bipolar.device, COLLECTOR_CAPS)))
                elif touching == [1]:
                    found.append(Item(leaf.path, "base", device_capacitance(shown, shown_path, bipolar.device, BASE_CAPS)))
                else:
                    terminals = " and ".join(TERMINALS[index] for index in touching if index < len(TERMINALS))
                    raise BenchError(f"{leaf.path} has its {terminals} on {net}, and only a lone collector or base is itemised")
            elif leaf.model == "rppd":
                # r3_cmc shows no capacitance, so an rppd end is listed
                # without a figure and stays out of the total.
                found += [Item(leaf.path, "rppd_end") for end in touching if end < 2]
            elif leaf.model == "c":
                if len(touching) > 1:
                    raise BenchError(f"{leaf.path} has both ends on {net}")
                found.append(Item(leaf.path, "wire", capacitor(leaf)))
            else:
                raise BenchError(f"{leaf.path} ({leaf.model}) is on {net}, and its capacitance is not itemised")
    if not found:
        raise BenchError(f"no device of the netlist touches {net}")
    return found


def figures(run, listed=None):
    net, sign = probe(run.deck)

    # held state
    for state, plot in run.plots().items():
        held = dc.held_state(state)
        if held:
            for instance in dc.cells_under_test(run):
                problems = dc.held_problems(plot, instance, *held)
                if problems:
                    raise BenchError(f"{instance.name} did not hold its value in {state}: {', '.join(problems)}")

    # items and probe
    shown_path = run.folder / redirected(run.deck, "show")
    printed_path = run.folder / redirected(run.deck, "print")
    found = items(run, net, read_show(shown_path), shown_path)
    probed = probe_capacitance(read_printed(printed_path), printed_path, sign)

    # figures
    devices = sum(item.farads for item in found if item.kind in ("collector", "base"))
    wire = sum(item.farads for item in found if item.kind == "wire")
    label = net.rpartition(".")[2]
    if listed is not None:
        listed += [f"* {item.device} {item.kind} {'unread' if item.farads is None else f'{item.farads / FEMTO:.4g}'}"
                   for item in found]
    return [
        (f"{label}_devices_ff", devices / FEMTO),
        (f"{label}_wire_ff",    wire / FEMTO),
        (f"{label}_total_ff",   (devices + wire) / FEMTO),
        (f"{label}_ac_ff",      probed / FEMTO),
    ]


def main(argv=None):
    listed = []
    code = post.main("nodecap", lambda run: figures(run, listed), argv)
    if code == 0:
        print("\n".join(listed))
    return code


if __name__ == "__main__":
    sys.exit(main())
