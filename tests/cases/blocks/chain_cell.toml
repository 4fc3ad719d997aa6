# ==============================================================================
# chain_cell.toml: sign-off of the clock chain's test cell, drc and lvs only
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["chain_cell"]
layout    = "build/blocks/{cell}.gds"
schematic = "tests/cases/blocks/{cell}.spice"

[[cell]]
name   = "chain_cell"
ports  = "CLK L2 VCC VEE"
