# ==============================================================================
# wiring.py: wiring capacitance of each net of an extracted cell
# ==============================================================================

import math

from twinrail.benches.spice import BenchError, number, read_netlist


class WiringError(Exception):
    """An extracted netlist that gives no trustworthy capacitance."""


def capacitance(path, cell):
    """Farads on each net of the cell's extracted subcircuit.

    A capacitor between two nets counts in full on each, as if its other
    plate stood still, so a pair that switches in opposite senses reads low
    and one that switches together reads high.
    """
    try:
        netlist = read_netlist(path)
    except BenchError as error:
        raise WiringError(str(error)) from None
    part = netlist.subcircuits.get(cell.lower())
    if part is None:
        raise WiringError(f"{path}: no subcircuit {cell}")

    found = {}
    for element in part.elements:
        if element.name[0] not in "Cc":
            continue
        words = element.text.split()
        if len(words) != 4:
            raise WiringError(f"{path}: {element.text!r} is not a capacitor between two nets")
        try:
            value = number(words[3])
        except BenchError as error:
            raise WiringError(f"{path}: {error}") from None
        if not 0 <= value < math.inf:
            raise WiringError(f"{path}: {element.text!r} has a negative or infinite capacitance")
        for net in dict.fromkeys(words[1:3]):
            found[net] = found.get(net, 0.0) + value
    if not found:
        raise WiringError(f"{path}: {cell} holds no capacitor, so it was not extracted with its wiring")
    return found
