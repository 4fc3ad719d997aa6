# ==============================================================================
# cml_bias.toml: devices expected in the cml_bias netlists
# ==============================================================================
# Nodes are C B E for npn13G2 and P M for rppd and ptap1, without the
# substrate node that the checks add.

[devices]
QD1  = {model = "npn13G2", nodes = ["VCC", "VCC", "nd1"],   params = {Nx = 1}}
QD2  = {model = "npn13G2", nodes = ["nd1", "nd1", "nfc"],   params = {Nx = 1}}
QF   = {model = "npn13G2", nodes = ["nfc", "IREF", "nvbf"], params = {Nx = 1}}
RPD  = {model = "rppd",    nodes = ["nvbf", "VEE"],         params = {w = 1e-6, l = 10e-6, b = 0, m = 1}}
RISO = {model = "rppd",    nodes = ["nvbf", "VB"],          params = {w = 1e-6, l = 0.89e-6, b = 0, m = 1}}
QDR  = {model = "npn13G2", nodes = ["IREF", "IREF", "nrc"], params = {Nx = 1}}
QR   = {model = "npn13G2", nodes = ["nrc", "nvbf", "nre"],  params = {Nx = 1}}
RER  = {model = "rppd",    nodes = ["nre", "VEE"],          params = {w = 1e-6, l = 0.5e-6, b = 0, m = 1}}
TAP  = {model = "ptap1",   nodes = ["VEE", "sub!"],         params = {w = 0.8e-6, l = 3e-6}}
