# ==============================================================================
# post.py: command line of the bench post scripts
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from .spice import BenchError, read_deck, read_netlist, read_raw, written_files


class Run:
    """What one run of a deck left: the deck, the cells' netlist and the raw files."""

    def __init__(self, deck, folder, netlist):
        self.deck_path = Path(deck)
        self.folder = Path(folder)
        self.deck = read_deck(self.deck_path)
        self.netlist = read_netlist(netlist)
        self.files = written_files(self.deck)
        if not self.files:
            raise BenchError(f"{self.deck_path}: the deck writes no raw file")
        if len({Path(name).stem for name in self.files}) != len(self.files):
            raise BenchError(f"{self.deck_path}: the deck writes one raw file twice, so a state would be lost")

    def plots(self):
        return {Path(name).stem: read_raw(self.folder / name) for name in self.files}


def main(bench, figures, argv=None):
    """Print the figures as 'name = number', or nothing and exit 1 if any is missing."""
    parser = argparse.ArgumentParser(prog=f"python3 -m twinrail.benches.{bench}")
    parser.add_argument("deck", help="the bench's deck")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells simulated (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
        if not arguments.netlist:
            raise BenchError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        found = list(figures(Run(arguments.deck, arguments.dir, arguments.netlist)))
        if not found:
            raise BenchError("the run gave no figure")
        for name, value in found:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{name} is {value!r}, not a finite number")
    except (BenchError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value + 0.0:.6g}")
    return 0
