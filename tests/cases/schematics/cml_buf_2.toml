# ==============================================================================
# cml_buf_2.toml: devices expected in the cml_buf_2 netlists
# ==============================================================================
# Nodes are C B E for npn13G2 and P M for rppd and ptap1, without the
# substrate node that the checks add.

[devices]
QFA  = {model = "npn13G2", nodes = ["VCC", "A", "la"],      params = {Nx = 1}}
QFAN = {model = "npn13G2", nodes = ["VCC", "A_N", "lan"],   params = {Nx = 1}}
RFA  = {model = "rppd",    nodes = ["la", "VEE"],           params = {w = 1e-6, l = 22.9e-6, b = 0, m = 1}}
RFAN = {model = "rppd",    nodes = ["lan", "VEE"],          params = {w = 1e-6, l = 22.9e-6, b = 0, m = 1}}
QS1  = {model = "npn13G2", nodes = ["Y_N", "la", "ne"],     params = {Nx = 1}}
QS2  = {model = "npn13G2", nodes = ["Y", "lan", "ne"],      params = {Nx = 1}}
RL1  = {model = "rppd",    nodes = ["VCC", "Y_N"],          params = {w = 2e-6, l = 2.815e-6, b = 0, m = 1}}
RL2  = {model = "rppd",    nodes = ["VCC", "Y"],            params = {w = 2e-6, l = 2.815e-6, b = 0, m = 1}}
QDS  = {model = "npn13G2", nodes = ["ne", "ne", "nt"],      params = {Nx = 1}}
QT   = {model = "npn13G2", nodes = ["nt", "VB", "nte"],     params = {Nx = 2}}
RET  = {model = "rppd",    nodes = ["nte", "VEE"],          params = {w = 2e-6, l = 0.5e-6, b = 0, m = 1}}
TAP  = {model = "ptap1",   nodes = ["VEE", "sub!"],         params = {w = 1.0222e-6, l = 45.9978e-6}}
