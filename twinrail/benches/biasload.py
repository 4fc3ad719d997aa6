# ==============================================================================
# biasload.py: VB ripple after a current kick
# ==============================================================================

import bisect
import sys

from . import headroom, post
from .bias import bias_cells
from .spice import BenchError, parameter


def _at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    before, after = times[index - 1], times[index]
    if after == before:
        return values[index]
    share = (time - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def ripple(times, values, kick, settle, window):
    """Largest distance from the value at the kick, in the window that starts settle after it."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("the waveform has fewer than two points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the waveform's time runs backwards")
    if not window > 0 or not settle >= 0:
        raise BenchError(f"the window ({window:g} s) or the settling time ({settle:g} s) is out of range")
    start, end = kick + settle, kick + settle + window
    if times[0] > kick or times[-1] < end * (1 - 1e-9):
        raise BenchError(f"the run covers {times[0]:g} s to {times[-1]:g} s, not the kick at {kick:g} s and the window to {end:g} s")

    before = _at(times, values, kick)
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    inside += [_at(times, values, start), _at(times, values, end)]
    return max(abs(value - before) for value in inside)


def figures(run):
    plots = run.plots()
    if len(plots) != 1:
        raise BenchError(f"{run.deck_path}: the deck must write exactly one raw file, not {len(plots)}")
    plot = next(iter(plots.values()))
    biases = bias_cells(headroom.instances(run.deck, run.netlist))
    if len(biases) != 1:
        raise BenchError(f"{run.deck_path}: the deck holds {len(biases)} bias cells, not one")

    times, values = plot.vector("time"), plot.vector(f"v({biases[0].node('vb')})")
    found = ripple(times, values, *(parameter(run.deck, name) for name in ("tkick", "settle", "window")))
    return [("vb_ripple_mv", 1e3 * found)]


if __name__ == "__main__":
    sys.exit(post.main("biasload", figures))
