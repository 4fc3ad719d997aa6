# ==============================================================================
# cells.py: the table of drawn cells
# ==============================================================================

import dataclasses
import sys
from collections import namedtuple

Port = namedtuple("Port", "name direction use")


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


SUPPLIES = (
    Port("VCC", "INOUT", "POWER"),
    Port("VEE", "INOUT", "GROUND"),
)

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


if __name__ == "__main__":
    sys.stdout.write(" ".join(names()) + "\n")
