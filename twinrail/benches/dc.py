# ==============================================================================
# dc.py: swing, tail current and headroom of every cell
# ==============================================================================

import sys

from . import headroom, post
from .spice import BenchError


def cells_under_test(run):
    """The instances named x and their cell's name (xcml_buf_2); drivers and loads are not judged."""
    found = [instance for instance in headroom.instances(run.deck, run.netlist) if instance.name == "x" + instance.cell.lower()]
    if not found:
        raise BenchError(f"{run.deck_path}: no instance is named after its cell (xcml_buf_2), so no cell is under test")
    return found


def cell_figures(plots, deck, instance):
    cell = instance.cell
    stresses = {state: headroom.stresses(plot, instance, intrinsic=True) for state, plot in plots.items()}
    references = {state: headroom.reference_current(plot, deck, instance) for state, plot in plots.items()}

    figures = []
    if instance.outputs:
        figures.append((f"{cell}_swing_mv", 1e3 * min(headroom.swing(plot, instance) for plot in plots.values())))
    if instance.tails:
        tails = [headroom.tail_current(plot, instance) for plot in plots.values()]
        figures += [(f"{cell}_tail_ua", 1e6 * min(tails)), (f"{cell}_tail_ua", 1e6 * max(tails))]
    figures += [
        (f"{cell}_vce_on_max_v", max(headroom.vce_on_max(stresses[state], references[state]) for state in plots)),
        (f"{cell}_vcb_max_v", max(headroom.vcb_max(stresses[state]) for state in plots)),
        (f"{cell}_vbc_fwd_max_v", max(headroom.vbc_fwd_max(stresses[state], references[state]) for state in plots)),
        (f"{cell}_vbc_int_fwd_max_v", max(headroom.vbc_int_fwd_max(stresses[state], references[state]) for state in plots)),
    ]
    return figures


def figures(run):
    plots = run.plots()
    for instance in cells_under_test(run):
        yield from cell_figures(plots, run.deck, instance)


if __name__ == "__main__":
    sys.exit(post.main("dc", figures))
