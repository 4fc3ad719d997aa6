# ==============================================================================
# kitlvs.py: kit KLayout LVS deck on every cell
# ==============================================================================

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb

from twinrail.cells import drawn

KIT_DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
OUTPUT   = "run_lvs.out"
SHOWN    = 4

XREF      = kdb.NetlistCrossReference
MATCHED   = (XREF.Match, XREF.MatchWithWarning)
VERDICT   = re.compile(r"Comparison mode: (PASS|FAIL)\b")
LOG_ERROR = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")

# run_lvs.py hands the paths to a shell without quotes
SAFE_PATH = re.compile(r"[\w./+,=@%-]+")

Result = namedtuple("Result", "cell passed detail ran")


class KitLvsError(Exception):
    pass


# ------------------------------------------------------------------------------
# reading a finished run
# ------------------------------------------------------------------------------

def comparison(log):
    """True or False from the 'Comparison mode' line of run_lvs.py's log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise KitLvsError(f"{log}: unreadable log ({error.strerror})")
    found = set(VERDICT.findall(text))
    if not found:
        raise KitLvsError(f"{log}: the log holds no comparison result")
    if len(found) > 1:
        raise KitLvsError(f"{log}: the log reports both PASS and FAIL")
    return found == {"PASS"}


def log_errors(lvsdb):
    """Error messages the comparison left in the cross-reference (port mismatches)."""
    text = Path(lvsdb).read_text(errors="replace")
    start = text.rfind("\nZ(")
    if start < 0:
        return []
    return [message.replace("\\'", "'").replace("\\\\", "\\") for message in LOG_ERROR.findall(text[start:])]


def name(item):
    return item.expanded_name() if hasattr(item, "expanded_name") else item.name


def describe(kind, pair):
    layout, schematic = pair.first(), pair.second()
    if layout is None:
        return f"{kind} {name(schematic)} only in schematic"
    if schematic is None:
        return f"{kind} {name(layout)} only in layout"
    text = f"{kind} {name(schematic)} (layout {name(layout)})"
    if kind == "device" and pair.status() == XREF.MatchWithWarning:
        text += " parameters differ"
    return text


def mismatches(xref, top):
    """Unmatched items of the top circuit, parameter mismatches first."""
    devices = list(xref.each_device_pair(top))
    items = [describe("device", pair) for pair in devices if pair.status() == XREF.MatchWithWarning]
    items += [describe("device", pair) for pair in devices if pair.status() not in MATCHED]
    items += [describe("net", pair) for pair in xref.each_net_pair(top) if pair.status() not in MATCHED]
    items += [describe("pin", pair) for pair in xref.each_pin_pair(top) if pair.status() not in MATCHED]
    items += [describe("subcircuit", pair) for pair in xref.each_subcircuit_pair(top) if pair.status() not in MATCHED]
    return items


def cross_reference(lvsdb, cell):
    """Status of the top circuit pair and its unmatched items, from the .lvsdb."""
    if not Path(lvsdb).is_file():
        raise KitLvsError(f"{lvsdb}: no such file, the deck wrote no cross-reference")
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise KitLvsError(f"{lvsdb}: unreadable ({str(error).split(' in LayoutVsSchematic')[0]})")
    xref = database.xref()
    if xref is None or xref.circuit_count() == 0:
        raise KitLvsError(f"{lvsdb}: holds no cross-reference")

    pairs = list(xref.each_circuit_pair())
    top = next((pair for pair in pairs if pair.first() is not None and pair.first().name == cell), None)
    if top is None:
        raise KitLvsError(f"{lvsdb}: no layout circuit {cell} in the cross-reference")

    items = mismatches(xref, top)
    if top.status() == XREF.Skipped:
        items += [f"circuit {name(pair.first() or pair.second())} {pair.status()}" for pair in pairs if pair.status() not in MATCHED]
    return top.status(), items


def summary(items):
    shown = "; ".join(items[:SHOWN])
    if len(items) > SHOWN:
        shown += f"; and {len(items) - SHOWN} more"
    return shown


def verdict(log, lvsdb, cell):
    """(passed, detail) of one run. Both the log and the .lvsdb must report a match."""
    says_match = comparison(log)
    status, items = cross_reference(lvsdb, cell)
    errors = log_errors(lvsdb)

    if says_match and status in MATCHED and not errors:
        return True, "with warnings" if status == XREF.MatchWithWarning else ""
    if says_match and status in MATCHED:
        return False, f"the log reports a match but the cross-reference holds errors: {summary(errors)}"
    if says_match:
        return False, f"the log reports a match but the cross-reference status is {status}: {summary(errors + items)}"
    if not errors and not items:
        return False, f"the deck reports a mismatch that the cross-reference ({status}) does not show"
    return False, summary(errors + items)


def outputs(folder, cell):
    """run_lvs.py's own log and the deck's .lvsdb in a run folder."""
    folder = Path(folder)
    logs = sorted(folder.glob("lvs_run_*.log"))
    if not logs:
        raise KitLvsError(f"{folder}: no run log (lvs_run_*.log)")
    if len(logs) > 1:
        raise KitLvsError(f"{folder}: {len(logs)} run logs, expected one")
    return logs[0], folder / f"{cell}.lvsdb"


# ------------------------------------------------------------------------------
# running the deck
# ------------------------------------------------------------------------------

def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitLvsError("PDK_ROOT is not set")
    deck = Path(root) / KIT_DECK
    if not deck.is_file():
        raise KitLvsError(f"no LVS deck at {deck}, check PDK_ROOT ({root})")
    return deck


def deck_outputs(cell):
    return {f"{cell}.lvsdb", f"{cell}.log", f"{cell}_extracted.cir", OUTPUT}


def empty(folder, cell):
    """Empty a run folder, but only one that holds nothing except deck outputs."""
    folder = Path(folder)
    if folder.exists():
        if not folder.is_dir():
            raise KitLvsError(f"{folder}: not a folder")
        foreign = [path.name for path in folder.iterdir()
                   if path.name not in deck_outputs(cell) and not re.fullmatch(r"lvs_run_[\d_]+\.log", path.name)]
        if foreign:
            raise KitLvsError(f"{folder}: will not empty a folder that holds other files ({', '.join(sorted(foreign)[:3])})")
        shutil.rmtree(folder)
    try:
        folder.mkdir(parents=True)
    except OSError as error:
        raise KitLvsError(f"{folder}: cannot make the run folder ({error.strerror})")


def first_error(output):
    try:
        lines = Path(output).read_text(errors="replace").splitlines()
    except OSError:
        return "no output"
    for line in lines:
        if "ERROR" in line:
            return line.split("| ERROR   |")[-1].strip()[:240]
    return lines[-1].strip()[:240] if lines else "no output"


def check_cell(cell, layout, netlist):
    if cell not in drawn():
        raise KitLvsError(f"{cell} is no drawn cell (drawn cells: {', '.join(drawn())})")
    if not layout.is_file():
        raise KitLvsError(f"{layout}: no such layout")
    if not netlist.is_file():
        raise KitLvsError(f"{netlist}: no such netlist")


def run_cell(cell, gds, netlists, runs, deck=None):
    layout = Path(gds) / f"{cell}.gds"
    netlist = Path(netlists) / f"{cell}.cdl"
    folder = Path(runs) / cell
    try:
        check_cell(cell, layout, netlist)
        deck = Path(deck) if deck else kit_deck()
        paths = [path.resolve() for path in (deck, layout, netlist, folder)]
        unsafe = [str(path) for path in paths if not SAFE_PATH.fullmatch(str(path))]
        if unsafe:
            raise KitLvsError(f"{unsafe[0]}: spaces or shell characters in the path, which run_lvs.py passes to a shell")
        empty(folder, cell)
    except KitLvsError as error:
        return Result(cell, False, str(error), False)

    # run_lvs.py exits 0 on a mismatch, so only a crash shows in its exit code
    command = [sys.executable, str(paths[0]), f"--layout={paths[1]}", f"--netlist={paths[2]}",
               f"--topcell={cell}", "--run_mode=deep", f"--run_dir={paths[3]}"]
    output = folder / OUTPUT
    with open(output, "w") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0:
        return Result(cell, False, f"the deck exited with code {code}: {first_error(output)}", True)

    try:
        log, lvsdb = outputs(folder, cell)
        passed, detail = verdict(log, lvsdb, cell)
    except KitLvsError as error:
        return Result(cell, False, str(error), True)
    return Result(cell, passed, detail, True)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twinrail.kitlvs", description="Run the kit's KLayout LVS deck on cells.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--netlists", default="build/lvs", help="folder of CELL.cdl (default build/lvs)")
    parser.add_argument("--runs", default="build/lvs-kit", help="run folders go in RUNS/CELL (default build/lvs-kit)")
    parser.add_argument("--deck", help="run_lvs.py to use (default the kit's, under $PDK_ROOT)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="cells run at once (default the cores)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    cells = list(dict.fromkeys(arguments.cells))
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(arguments.jobs, len(cells))) as pool:
        jobs = [pool.submit(run_cell, cell, arguments.gds, arguments.netlists, arguments.runs, arguments.deck) for cell in cells]
        results = []
        for job in jobs:
            result = job.result()
            results.append(result)
            word = "PASS" if result.passed else "FAIL"
            print(f"{result.cell}: {word} {result.detail}".rstrip(), flush=True)

    runs = sum(result.ran for result in results)
    print(f"kit lvs: {runs} run{'s' if runs != 1 else ''}, {time.monotonic() - start:.0f} s")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
