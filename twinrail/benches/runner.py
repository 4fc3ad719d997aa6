# ==============================================================================
# runner.py: a bench deck run by ngspice outside signoff
# ==============================================================================

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from .spice import BenchError

ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*$|simulation\(s\) aborted|Timestep too small|no such command")


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 3.6
    temp: float = 27
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise BenchError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(corner):
    """Models, temperature and supply, as signoff gives them to a deck."""
    models = kit() / "libs.tech/ngspice/models"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}")]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines)


def deck_text(deck, corner):
    """The deck with its title first, the header and cells.spice after it, and its own .end last."""
    lines = deck.rstrip().split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], header(corner), ".include cells.spice", *body, ".end", ""])


def run(deck, folder, netlists, corner=Corner(), timeout=900):
    """Run a deck's text in its own folder on one thread, and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for path in map(Path, netlists):
        if not path.is_file():
            raise BenchError(f"{path}: no such netlist")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / "run.sp").write_text(deck_text(deck, corner))

    init = kit() / "libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder / 'run.sp'}: ngspice did not finish within {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or (found := ERRORS.search(log)):
        raise BenchError(f"{folder / 'run.log'}: ngspice failed ({found[0].strip() if done.returncode == 0 else f'exit {done.returncode}'})")
    return log
