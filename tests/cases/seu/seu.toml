# ==============================================================================
# seu.toml: sign-off configuration of the seu bench's test cells
# ==============================================================================

# signoff wants a typical and a slow corner for kind "cells", and a fast one
# too for "analog"; these are the two corners of signoff/cml.limits.toml.
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["seu_latch", "seu_rc", "seu_split_q", "seu_split_qn", "seu_stuck", "seu_broken", "plain_dff"]
schematic = "tests/cases/seu/{cell}.spice"
layout    = ""

[[corner]]
name    = "tt_27"
process = "tt"
vdd     = 3.6
temp    = 27

[[corner]]
name    = "ss_125"
process = "ss"
vdd     = 3.42
temp    = 125
hbt     = "wcs"
res     = "wcs"
cap     = "wcs"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

[[bench]]
name    = "seu_latch"
command = "python3 -m twinrail.benches.seu --cell seu_latch"
cell    = "seu_latch"

[[bench]]
name    = "seu_rc"
command = "python3 -m twinrail.benches.seu --cell seu_rc"
cell    = "seu_rc"

[[bench]]
name    = "seu_rc_half"
command = "python3 -m twinrail.benches.seu --cell seu_rc --step 1p"
cell    = "seu_rc"

[[bench]]
name    = "seu_split_q"
command = "python3 -m twinrail.benches.seu --cell seu_split_q"
cell    = "seu_split_q"

[[bench]]
name    = "seu_split_qn"
command = "python3 -m twinrail.benches.seu --cell seu_split_qn"
cell    = "seu_split_qn"

[[bench]]
name    = "seu_stuck"
command = "python3 -m twinrail.benches.seu --cell seu_stuck"
cell    = "seu_stuck"

[[bench]]
name    = "seu_broken"
command = "python3 -m twinrail.benches.seu --cell seu_broken"
cell    = "seu_broken"

# The plain flip-flop beside cml_dff_2 (signoff/cml_dff_2.toml), with the
# slave holding while the clock is low, the one held state that --copies names.
[[bench]]
name    = "seu_plain_dff"
command = "python3 -m twinrail.benches.seu --cell plain_dff"
cell    = "plain_dff"
