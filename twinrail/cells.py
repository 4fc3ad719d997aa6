# ==============================================================================
# cells.py: drawn cells and their ports
# ==============================================================================

from collections import namedtuple

Port = namedtuple("Port", "name direction use")

# ports in the order of the schematic's .subckt line
CELLS = {
    "cml_bias": [
        Port("IREF", "INPUT",  "ANALOG"),
        Port("VB",   "OUTPUT", "ANALOG"),
        Port("VCC",  "INOUT",  "POWER"),
        Port("VEE",  "INOUT",  "GROUND"),
    ],
    "cml_buf_2": [
        Port("A",    "INPUT",  "SIGNAL"),
        Port("A_N",  "INPUT",  "SIGNAL"),
        Port("Y",    "OUTPUT", "SIGNAL"),
        Port("Y_N",  "OUTPUT", "SIGNAL"),
        Port("VB",   "INPUT",  "ANALOG"),
        Port("VCC",  "INOUT",  "POWER"),
        Port("VEE",  "INOUT",  "GROUND"),
    ],
}


def ports(cell):
    if cell not in CELLS:
        raise KeyError("unknown cell %s (drawn cells: %s)" % (cell, ", ".join(sorted(CELLS))))
    return CELLS[cell]
