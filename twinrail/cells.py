# ==============================================================================
# cells.py: the table of the library's cells
# ==============================================================================

import argparse
import dataclasses
import json
import math
import re
import sys
from collections import namedtuple

from twinrail.files import write

Port = namedtuple("Port", "name direction use")

# A state in which a storage cell holds: the level of its clock pin and the
# (true, complement) nets of each copy that holds, copy A first.
Held = namedtuple("Held", "clock copies")


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    function: str
    tail: str
    ports: tuple                # in the order of the schematic's .subckt line
    ring: bool                  # differential pairs in a closed ptap1 guard ring
    benches: tuple              # the project's benches that measure the cell
    signoff: dict               # the cell's own keys of signoff's [[cell]] table
    row: bool = True            # a row cell, else a block placed by hand
    drawn: bool = True          # has a layout; else only its schematic is simulated
    held: tuple = ()            # Held states of a storage cell
    clock: tuple = ()           # (true, complement) clock pins
    output: tuple = ()          # (true, complement) output pins read by the next cell

    @property
    def storage(self):
        """(true, complement) nets of every copy of every held state."""
        return tuple(dict.fromkeys(pair for state in self.held for pair in state.copies))


SUPPLIES = (
    Port("VCC", "INOUT", "POWER"),
    Port("VEE", "INOUT", "GROUND"),
)

# ports and sign-off keys of the clocked cells
CLOCKED_PORTS = (Port("D", "INPUT", "SIGNAL"), Port("D_N", "INPUT", "SIGNAL"),
                 Port("CLK", "INPUT", "SIGNAL"), Port("CLK_N", "INPUT", "SIGNAL"),
                 Port("Q", "OUTPUT", "SIGNAL"), Port("Q_N", "OUTPUT", "SIGNAL"),
                 Port("VB", "INPUT", "ANALOG")) + SUPPLIES
CLOCKED = {
    "legal":   "(D ^ D_N) & (CLK ^ CLK_N)",
    "bias":    {"VB": "open"},
    "fixture": "xbias IREF VB VCC VEE cml_bias\niref VCC IREF 500u",
    "levels":  {"D":   ["vdd - 0.4", "vdd"], "D_N":   ["vdd - 0.4", "vdd"],
                "CLK": ["vdd - 0.4", "vdd"], "CLK_N": ["vdd - 0.4", "vdd"],
                "Q":   ["vdd - 0.3", "vdd - 0.1"], "Q_N": ["vdd - 0.3", "vdd - 0.1"]},
}

TABLE = (
    Cell(
        name="cml_bias",
        function="tail bias VB from the reference current IREF",
        tail="",
        ports=(Port("IREF", "INPUT", "ANALOG"), Port("VB", "OUTPUT", "ANALOG")) + SUPPLIES,
        ring=False,
        benches=("dc", "bias", "biasload"),
        signoff={
            "bench":  "bias",
            "reason": "it has no logic: it turns the reference current into the tail bias VB",
        },
    ),
    Cell(
        name="cml_buf_2",
        function="buffer, Y = A",
        tail="1 mA",
        ports=(Port("A", "INPUT", "SIGNAL"), Port("A_N", "INPUT", "SIGNAL"),
               Port("Y", "OUTPUT", "SIGNAL"), Port("Y_N", "OUTPUT", "SIGNAL"),
               Port("VB", "INPUT", "ANALOG")) + SUPPLIES,
        ring=True,
        benches=("dc", "undriven"),
        signoff={
            "legal":   "A ^ A_N",
            "bias":    {"VB": "open"},
            "fixture": "xbias IREF VB VCC VEE cml_bias\niref VCC IREF 500u",
            "levels":  {"A":   ["vdd - 0.4", "vdd"], "A_N": ["vdd - 0.4", "vdd"],
                        "Y":   ["vdd - 0.3", "vdd - 0.1"], "Y_N": ["vdd - 0.3", "vdd - 0.1"]},
        },
    ),
    Cell(
        name="cml_latch_2",
        function="D latch, transparent while CLK is high, triple current-voted",
        tail="3 x 1 mA, output 1 mA",
        ports=CLOCKED_PORTS,
        ring=True,
        benches=("dc", "seu_cml_latch_2"),
        signoff=CLOCKED,
        held=(Held(clock=0, copies=(("qa", "qa_n"), ("qb", "qb_n"), ("qc", "qc_n"))),),
        clock=("CLK", "CLK_N"),
        output=("Q", "Q_N"),
    ),
    Cell(
        name="cml_dff_2",
        function="D flip-flop, rising edge, of two triple current-voted latches",
        tail="6 x 1 mA, output 1 mA",
        ports=CLOCKED_PORTS,
        ring=True,
        benches=("dc", "toggle", "seu_cml_dff_2"),
        signoff=CLOCKED,
        drawn=False,
        held=(Held(clock=0, copies=(("sqa", "sqa_n"), ("sqb", "sqb_n"), ("sqc", "sqc_n"))),
              Held(clock=1, copies=(("mqa", "mqa_n"), ("mqb", "mqb_n"), ("mqc", "mqc_n")))),
        clock=("CLK", "CLK_N"),
        output=("Q", "Q_N"),
    ),
)

CELLS = {cell.name: cell for cell in TABLE}


def cell(name):
    if name not in CELLS:
        raise KeyError("unknown cell %s (drawn cells: %s)" % (name, ", ".join(sorted(CELLS))))
    return CELLS[name]


def ports(name):
    return cell(name).ports


def names():
    return [cell.name for cell in TABLE]


def drawn():
    return [cell.name for cell in TABLE if cell.drawn]


# ------------------------------------------------------------------------------
# Cell part of the sign-off configuration
# ------------------------------------------------------------------------------

TOML_BANNER = """\
# ==============================================================================
# cells.toml: written by twinrail/cells.py from its cell table
# ==============================================================================
# Regenerate with `python3 -m twinrail.cells --toml signoff/cells.toml`.
"""


def toml_key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        # Every escape of JSON is valid in a TOML basic string, but TOML also
        # wants DEL escaped, which JSON leaves as it is.
        return json.dumps(value, ensure_ascii=False).replace("\x7f", "\\u007f")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float) and math.isfinite(value):
        return repr(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join("%s = %s" % (toml_key(key), toml_value(item)) for key, item in value.items()) + "}"
    raise ValueError("no TOML form for %r" % (value,))


def signoff_table(cell):
    """The cell's [[cell]] table of the sign-off configuration."""
    clashes = sorted({"name", "row"} & set(cell.signoff))
    if clashes:
        raise ValueError("%s: signoff keys %s come from the table's own fields" % (cell.name, ", ".join(clashes)))
    table = {"name": cell.name}
    table.update(cell.signoff)
    if not cell.row:
        table["row"] = False
    return table


def signoff_toml(table=TABLE):
    """The drawn cells only: a cell with no layout yet is simulated from signoff/CELL.toml."""
    table = [cell for cell in table if cell.drawn]
    lines = [TOML_BANNER, "[library]", "cells = " + toml_value([cell.name for cell in table])]
    for cell in table:
        entries = signoff_table(cell)
        width = max(len(toml_key(key)) for key in entries)
        lines += ["", "[[cell]]"]
        lines += ["%-*s = %s" % (width, toml_key(key), toml_value(value)) for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twinrail.cells",
                                     description="Print the cells of the table, or write the drawn ones' part of the sign-off configuration.")
    parser.add_argument("--toml", metavar="PATH", help="write the cell list and [[cell]] tables to PATH")
    parser.add_argument("--drawn", action="store_true", help="print only the cells that have a layout")
    arguments = parser.parse_args(argv)
    if arguments.toml:
        try:
            text = signoff_toml()
        except ValueError as error:
            sys.stderr.write("error: %s\n" % error)
            return 1
        write(arguments.toml, text)
    else:
        sys.stdout.write(" ".join(drawn() if arguments.drawn else names()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
