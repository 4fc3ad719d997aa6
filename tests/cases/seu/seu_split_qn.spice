* ==============================================================================
* seu_split_qn.spice: RC pair with Q_N just below 100 fC and Q just above
* ==============================================================================
.subckt seu_split_qn D D_N CLK CLK_N Q Q_N VB VCC VEE

* tail that sets the read time
XQT   nt    VB    nte   sub! npn13G2 Nx=2
XRET  nte   VEE   sub!  rppd w=2e-6 l=0.5e-6 m=1 b=0
XRT   VCC   nt    sub!  rppd w=2e-6 l=2.815e-6 m=1 b=0
XTAP  VEE   sub!  ptap1 R=6.947 w=1.0222e-6 l=45.9978e-6

* stored pair
CQ    Q     VEE   250f
CQN   Q_N   VEE   210f
BQ    VEE   Q     I = 20u*tanh((v(Q) - v(Q_N))/10m) - 10m*max(v(Q) - v(VCC), 0) - 10m*min(v(Q) - v(VCC) + 0.4, 0)
BQN   VEE   Q_N   I = 20u*tanh((v(Q_N) - v(Q))/10m) - 10m*max(v(Q_N) - v(VCC), 0) - 10m*min(v(Q_N) - v(VCC) + 0.4, 0)
.ends
