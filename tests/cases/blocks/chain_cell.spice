* chain_cell: one clock follower chain, written by hand for the block test
.subckt chain_cell CLK L2 VCC VEE
XQC1 VCC CLK l1 sub! npn13G2 Nx=1
XRC1 l1 VEE sub! rppd w=1e-6 l=22.9e-6 m=1 b=0
XQCD VCC VCC nd sub! npn13G2 Nx=1
XQC2 nd l1 L2 sub! npn13G2 Nx=1
XRC2 L2 VEE sub! rppd w=1e-6 l=9e-6 m=1 b=0
XTAP VEE sub! ptap1 w=0.8e-6 l=3e-6
.ends
