# ==============================================================================
# chain_cell.py: test row cell holding one clock follower chain
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from twinrail import blocks
from twinrail import template as tp
from twinrail.layout import CellBuilder, at, box, output_path

CELL  = "chain_cell"
SITES = 11

X_FIRST   = 6.31
PULLDOWNS = (dict(w=1.0, l=22.9), dict(w=1.0, l=9.0))
TAP       = (8.0, 1.4, 11.0, 2.2)

cell = CellBuilder(CELL, SITES)
cell.rails()
chain = blocks.clock_chain(cell, ("QC1", "RC1", "QCD", "QC2", "RC2"), at(X_FIRST, 20.15), PULLDOWNS,
                           "CLK", (2, 7), (2, 8))
cell.pin("L2", "Metal2", chain["output"])
area, perimeter = cell.ptap_strip(box(*TAP), tp.VEE_Y)

cell.write(output_path(CELL))
print("%s: %d sites, tap area %.4f um2 perimeter %.4f um" % (CELL, SITES, area, perimeter))
