# ==============================================================================
# bias.py: VB and tail current of cml_bias under load
# ==============================================================================

import sys

from . import headroom, post
from .spice import BenchError


def bias_cells(instances):
    found = [instance for instance in instances if "iref" in instance.ports and "vb" in instance.ports and not instance.tails]
    if not found:
        raise BenchError("the deck holds no bias cell (one with IREF and VB ports)")
    return found


def figures(run):
    """VB of each bias cell, and the least and greatest of its tails' currents over IREF."""
    plots = run.plots()
    instances = headroom.instances(run.deck, run.netlist)
    for plot in plots.values():
        for bias in bias_cells(instances):
            rail = bias.node("vb")
            tails = [bipolar for instance in instances if instance is not bias for bipolar in instance.bipolars if bipolar.base == rail]
            if not tails:
                raise BenchError(f"no tail hangs on {bias.name}'s VB rail ({rail})")
            reference = headroom.source_current(plot, run.deck, bias.node("iref"))
            ratios = [plot.current(tail.device, "ic") / reference for tail in tails]
            yield from [("vb_v", plot.voltage(rail)), ("iref_to_tail_ratio", min(ratios)), ("iref_to_tail_ratio", max(ratios))]


if __name__ == "__main__":
    sys.exit(post.main("bias", figures))
