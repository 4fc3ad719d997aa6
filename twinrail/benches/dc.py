# ==============================================================================
# dc.py: swing, tail current and headroom of every cell
# ==============================================================================

import re
import sys

from twinrail.cells import CELLS

from . import headroom, post
from .spice import BenchError

# plots of the deck in which a storage cell holds: the value that it holds
# and, for a cell that holds at both clock levels, the level
HELD = re.compile(r"dc_hold_(high|low)(?:_clock_(low|high))?(?:_d_(?:low|high))?")

# a held copy must stand at least this far from its metastable point
HELD_MARGIN = 0.1


def cells_under_test(run):
    """The instances named x and their cell's name (xcml_buf_2); drivers and loads are not judged."""
    found = [instance for instance in headroom.instances(run.deck, run.netlist) if instance.name == "x" + instance.cell.lower()]
    if not found:
        raise BenchError(f"{run.deck_path}: no instance is named after its cell (xcml_buf_2), so no cell is under test")
    return found


def held_state(name):
    """(value, clock level or None) of a plot in which a cell holds, or None
    for a plot in which nothing holds."""
    match = HELD.fullmatch(name)
    if not match:
        if name.startswith("dc_hold"):
            raise BenchError(f"plot {name}: not a held state (dc_hold_high or _low, then _clock_low or _high and _d_low or _high)")
        return None
    return (1 if match[1] == "high" else -1), (None if match[2] is None else int(match[2] == "high"))


def held_problems(plot, instance, value, clock=None):
    """Copies of a stored value that the operating point did not keep; at a
    clock level, only the copies that hold at that level."""
    table = CELLS.get(instance.cell)
    if table is None or not table.storage:
        return []
    copies = table.storage
    if clock is not None:
        copies = tuple(pair for state in table.held if state.clock == clock for pair in state.copies)
        if not copies:
            raise BenchError(f"{instance.cell} holds nothing with the clock {'high' if clock else 'low'}")
    problems = []
    for true, complement in copies:
        nodes = [instance.ports.get(net.lower(), f"{instance.name}.{net.lower()}") for net in (true, complement)]
        difference = value * (plot.voltage(nodes[0]) - plot.voltage(nodes[1]))
        if difference < HELD_MARGIN:
            problems.append(f"{true}/{complement} at {difference:+.3f} V")
    return problems


def cell_figures(plots, deck, instance):
    cell = instance.cell
    for state, plot in plots.items():
        held = held_state(state)
        if held:
            problems = held_problems(plot, instance, *held)
            if problems:
                raise BenchError(f"{instance.name} did not hold its value in {state}: {', '.join(problems)}")
    stresses = {state: headroom.stresses(plot, instance, intrinsic=True) for state, plot in plots.items()}
    references = {state: headroom.reference_current(plot, deck, instance) for state, plot in plots.items()}

    figures = []
    if instance.outputs:
        figures.append((f"{cell}_swing_mv", 1e3 * min(headroom.swing(plot, instance) for plot in plots.values())))
    if instance.tails:
        tails = [current for plot in plots.values() for current in headroom.copy_tail_currents(plot, instance)]
        figures += [(f"{cell}_tail_ua", 1e6 * min(tails)), (f"{cell}_tail_ua", 1e6 * max(tails))]
    figures += [
        (f"{cell}_vce_on_max_v", max(headroom.vce_on_max(stresses[state], references[state]) for state in plots)),
        (f"{cell}_vcb_max_v", max(headroom.vcb_max(stresses[state]) for state in plots)),
        (f"{cell}_vbc_fwd_max_v", max(headroom.vbc_fwd_max(stresses[state], references[state]) for state in plots)),
        (f"{cell}_vbc_int_fwd_max_v", max(headroom.vbc_int_fwd_max(stresses[state], references[state]) for state in plots)),
    ]
    return figures


def figures(run):
    plots = {state: plot.settled() for state, plot in run.plots().items()}
    for instance in cells_under_test(run):
        yield from cell_figures(plots, run.deck, instance)


if __name__ == "__main__":
    sys.exit(post.main("dc", figures))
