# ==============================================================================
# agree.py: strike trains against single strikes
# ==============================================================================

import csv
import dataclasses
import sys
import time

from . import seu
from .spice import BenchError, number

TRAIN_STEP  = "2p"
SINGLE_STEP = "1p"
RUNGS       = (640.0, 1280.0)
READ_LIMIT  = 5e-3      # largest difference of a copy's read differential, in V


@dataclasses.dataclass
class Pair:
    """One strike made both ways."""
    name: str
    charge: float
    train: tuple        # (upset, output upset, reads)
    single: tuple

    @property
    def differs(self):
        return self.train[0] != self.single[0] or self.train[1] != self.single[1]

    @property
    def read_difference(self):
        first, second = self.train[2], self.single[2]
        if not first or len(first) != len(second):
            raise BenchError(f"{self.name} at {self.charge:g} fC: the two runs read {len(first)} and {len(second)} copies")
        return max(abs(one - other) for one, other in zip(first, second))


def outcome(case, charge):
    if charge not in case.upsets:
        raise BenchError(f"{case.name} was not struck at {charge:g} fC")
    return case.upsets[charge], case.outputs.get(charge, False), case.reads.get(charge, [])


def strikes(bench, found, screen, names=None):
    """The screen of every case, then the top two rungs of the cases that the
    screen picks, or of the cases named, so that both runs strike the same."""
    for case in sorted(found, key=lambda case: -case.stored):
        case.disturbance = bench.strike(case, screen)[1]
    picked = seu.chosen(found) if names is None else [case for case in found if case.name in names]
    for case in sorted(picked, key=lambda case: -case.stored):
        for charge in RUNGS:
            bench.strike(case, charge)
    return picked


def compare(trained, single, picked_names, screen):
    """Pairs of the same case and charge in both runs."""
    by_name = {case.name: case for case in single}
    pairs = []
    for case in trained:
        other = by_name.get(case.name)
        if other is None:
            raise BenchError(f"{case.name} was not struck in the single run")
        charges = [screen] + (list(RUNGS) if case.name in picked_names else [])
        pairs += [Pair(case.name, charge, outcome(case, charge), outcome(other, charge)) for charge in charges]
    return pairs


def summary(pairs):
    """(strikes, decisions that differ, largest read difference in V, its strike)."""
    if not pairs:
        raise BenchError("no strike was made both ways")
    worst = max(pairs, key=lambda pair: pair.read_difference)
    return len(pairs), sum(pair.differs for pair in pairs), worst.read_difference, worst


def main(argv=None):
    parser = seu.parser("python3 -m twinrail.benches.agree",
                        "Every screen case and the searched cases' top rungs, in trains and as single strikes.")
    arguments = parser.parse_args(argv)
    try:
        setup = seu.prepare(arguments)
        cell, roles = setup.subcircuit, setup.roles
        runs, timing, names = {}, {}, None
        for method, step, trains in (("train", TRAIN_STEP, True), ("single", SINGLE_STEP, False)):
            folder = setup.folder / method
            folder.mkdir(parents=True, exist_ok=True)
            began = time.monotonic()
            found, picked, count = [], [], 0
            for state in range(len(roles.held)):
                mine = [case for case in seu.cases(cell, roles) if case.state == state]
                bench = seu.open_state(setup.name, cell, roles, state, setup.includes, folder, number(step), trains)
                with bench.sim:
                    chosen = strikes(bench, mine, arguments.charges, names)
                    bench.end()
                    count += bench.strikes
                found += mine
                picked += chosen
            runs[method] = (found, picked)
            timing[method] = (count, time.monotonic() - began)
            names = {case.name for case in picked}
        trained, picked = runs["train"]
        pairs = compare(trained, runs["single"][0], {case.name for case in picked}, arguments.charges)
        count, differs, largest, worst = summary(pairs)
    except (BenchError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    with open(setup.folder / "agree.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "charge_fc", "train_upset", "single_upset", "train_output", "single_output", "read_difference_mv"])
        for pair in pairs:
            writer.writerow([pair.name, f"{pair.charge:g}", int(pair.train[0]), int(pair.single[0]), int(pair.train[1]),
                             int(pair.single[1]), f"{1e3 * pair.read_difference:.3f}"])
    print(f"agree_strikes = {count}")
    print(f"agree_differ = {differs}")
    print(f"agree_read_mv = {1e3 * largest:.6g}")
    for method, (strikes_made, seconds) in timing.items():
        print(f"agree_{method}_strikes = {strikes_made}")
        print(f"agree_{method}_seconds = {seconds:.6g}")
    print(f"* largest read difference: {worst.name} at {worst.charge:g} fC")
    for pair in pairs:
        if pair.differs:
            print(f"* differs: {pair.name} at {pair.charge:g} fC, train {pair.train[:2]}, single {pair.single[:2]}")
    if largest > READ_LIMIT:
        print(f"* read differences above {1e3 * READ_LIMIT:g} mV: "
              f"{sum(pair.read_difference > READ_LIMIT for pair in pairs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
