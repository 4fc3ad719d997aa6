# ==============================================================================
# undriven.py: headroom of buffers behind an unplugged input
# ==============================================================================

import sys

from . import headroom, post
from .spice import BenchError


def figures(run):
    """Worst VCE and forward VBC of every logic cell in the deck, each against its own tail."""
    plots = run.plots()
    logic = [instance for instance in headroom.instances(run.deck, run.netlist) if instance.tails]
    if not logic:
        raise BenchError(f"{run.deck_path}: the deck holds no cell with a tail on VB")

    vce, vbc = [], []
    for plot in plots.values():
        for instance in logic:
            found, tail = headroom.stresses(plot, instance), headroom.tail_current(plot, instance)
            vce.append(headroom.vce_on_max(found, tail))
            vbc.append(headroom.vbc_fwd_max(found, tail))
    return [("undriven_vce_on_max_v", max(vce)), ("undriven_vbc_fwd_max_v", max(vbc))]


if __name__ == "__main__":
    sys.exit(post.main("undriven", figures))
