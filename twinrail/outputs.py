# ==============================================================================
# outputs.py: wiring capacitance of the differential outputs
# ==============================================================================

import argparse
import sys
from pathlib import Path

from twinrail.benches.spice import BenchError, number, read_netlist
from twinrail.cells import cell as table_cell

# The two rails of an output pair must load their switches alike, or the
# crossing point and the duty cycle move; a clock buffer is the worst case.
MISMATCH_LIMIT = 0.05


class OutputError(Exception):
    pass


def output_pairs(name):
    """(true, complement) names of each differential output of a cell."""
    outputs = [port.name for port in table_cell(name).ports if port.direction == "OUTPUT"]
    return [(port, port + "_N") for port in outputs if port + "_N" in outputs]


def net_capacitance(path, name):
    """Total capacitance in fF on each net of the extracted cell, coupling
    capacitance counted on both of its nets."""
    try:
        circuit = read_netlist(path)
    except BenchError as error:
        raise OutputError(str(error)) from None
    subcircuit = circuit.subcircuits.get(name.lower())
    if subcircuit is None:
        raise OutputError(f"{path}: no subcircuit {name}")
    totals = {}
    for element in subcircuit.elements:
        if element.name[0] not in "Cc":
            continue
        words = element.text.split()
        try:
            value = number(words[3]) * 1e15
        except (IndexError, BenchError):
            raise OutputError(f"{path}: capacitor line {element.text!r} has no value") from None
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise OutputError(f"{path}: {name} holds no capacitor")
    return totals


def mismatch(totals, true, complement):
    """Difference of the two rails over the smaller one."""
    missing = [net for net in (true, complement) if net not in totals]
    if missing:
        raise OutputError(f"no capacitance on {', '.join(missing)}")
    low, high = sorted((totals[true], totals[complement]))
    if low <= 0:
        raise OutputError(f"{true} and {complement} carry {totals[true]:g} and {totals[complement]:g} fF")
    return (high - low) / low


def check(path, name):
    """Lines of the report and whether every pair is within the limit."""
    pairs = output_pairs(name)
    if not pairs:
        raise OutputError(f"{name} has no differential output")
    totals = net_capacitance(path, name)
    lines, passed = [], True
    for true, complement in pairs:
        found = mismatch(totals, true, complement)
        verdict = "ok" if found <= MISMATCH_LIMIT else "FAIL"
        passed &= found <= MISMATCH_LIMIT
        lines.append(f"{name}: {true} {totals[true]:.3f} fF, {complement} {totals[complement]:.3f} fF, "
                     f"{100 * found:.1f} % against {100 * MISMATCH_LIMIT:.0f} % {verdict}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the wiring capacitance of each differential output pair.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    args = parser.parse_args(argv)
    status = 0
    for name in args.cells:
        try:
            lines, passed = check(Path(args.extracted) / f"{name}.spice", name)
        except (OutputError, KeyError) as error:
            lines, passed = [f"{name}: FAIL {error}"], False
        print("\n".join(lines))
        status |= not passed
    return status


if __name__ == "__main__":
    sys.exit(main())
