* ==============================================================================
* seu_latch.spice: plain 1 mA series-gated CML D latch
* ==============================================================================
.subckt seu_latch D D_N CLK CLK_N Q Q_N VB VCC VEE

* data followers
XQFD   VCC   D     d1    sub! npn13G2 Nx=1
XRFD   d1    VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0
XQFDN  VCC   D_N   d1n   sub! npn13G2 Nx=1
XRFDN  d1n   VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0

* output followers of the hold pair
XQFQ   VCC   Q     q1    sub! npn13G2 Nx=1
XRFQ   q1    VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0
XQFQN  VCC   Q_N   q1n   sub! npn13G2 Nx=1
XRFQN  q1n   VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0

* clock followers, L1 then L2
XQFC   VCC   CLK   c1    sub! npn13G2 Nx=1
XRFC   c1    VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0
XQFCN  VCC   CLK_N c1n   sub! npn13G2 Nx=1
XRFCN  c1n   VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0
XQDC   VCC   VCC   nc    sub! npn13G2 Nx=1
XQFC2  nc    c1    c2    sub! npn13G2 Nx=1
XRFC2  c2    VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0
XQFCN2 nc    c1n   c2n   sub! npn13G2 Nx=1
XRFCN2 c2n   VEE   sub!  rppd w=1e-6 l=22.9e-6 m=1 b=0

* loads
XRL1   VCC   Q_N   sub!  rppd w=2e-6 l=2.815e-6 m=1 b=0
XRL2   VCC   Q     sub!  rppd w=2e-6 l=2.815e-6 m=1 b=0

* data and hold pairs
XQD1   Q_N   d1    ed    sub! npn13G2 Nx=1
XQD2   Q     d1n   ed    sub! npn13G2 Nx=1
XQH1   Q_N   q1    eh    sub! npn13G2 Nx=1
XQH2   Q     q1n   eh    sub! npn13G2 Nx=1

* clock pair and tail
XQC1   ed    c2    nt    sub! npn13G2 Nx=1
XQC2   eh    c2n   nt    sub! npn13G2 Nx=1
XQT    nt    VB    nte   sub! npn13G2 Nx=2
XRET   nte   VEE   sub!  rppd w=2e-6 l=0.5e-6 m=1 b=0
XTAP   VEE   sub!  ptap1 R=6.947 w=1.0222e-6 l=45.9978e-6
.ends
