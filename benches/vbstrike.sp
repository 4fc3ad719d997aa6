* vbstrike bench: 100 fC on the isolated VB node of copy A, latch in hold
* ==============================================================================
* vbstrike.sp: output dropout after a strike on a copy's own VB node
* ==============================================================================

.option klu
.param charge=100

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* data against the stored 1, clock low
vdata       vcc      data0    0.4
vdata_n     vcc      data0_n  0
xdata       data0    data0_n  d        d_n      vb       vcc      0        cml_buf_2
vclock      vcc      clock0   0.4
vclock_n    vcc      clock0_n 0
xclock      clock0   clock0_n clk      clk_n    vb       vcc      0        cml_buf_2

* latch and load
xdut        d        d_n      clk      clk_n    q        q_n      vb       vcc      0    cml_latch_2
xload       q        q_n      load     load_n   vb       vcc      0        cml_buf_2

* strikes of charge fC, I0 = Q / 45 ps, one at a time
istrike_vb  xdut.vba 0        exp(0 {charge*1e-15/45e-12} 50p 5p 50p 50p)
istrike_q   q        0        exp(0 0 50p 5p 50p 50p)

.ic v(q)={vdd} v(q_n)={vdd-0.4} v(xdut.qb)={vdd} v(xdut.qb_n)={vdd-0.4}
+   v(xdut.qc)={vdd} v(xdut.qc_n)={vdd-0.4}

.control
* read 200 ps after the pulse falls under 10% of the 0.31 mA third
let read = 463e-12

tran 1p 2.5n 0 1p
let da = v(q) - v(q_n)
let db = v(xdut.qb) - v(xdut.qb_n)
let dc = v(xdut.qc) - v(xdut.qc_n)
meas tran vb_a_quiet find da at=40p
meas tran vb_a_read find da at=$&read
meas tran vb_b_read find db at=$&read
meas tran vb_c_read find dc at=$&read
meas tran vb_a_least min da
meas tran vb_a_low_from when da=0.2 fall=1
meas tran vb_a_low_to when da=0.2 rise=last
meas tran vb_vba_least min v(xdut.vba)
meas tran vb_a_end find da at=2.4n
let vb_q_dropout_ps = (vb_a_low_to - vb_a_low_from) * 1e12
let vb_a_read_mv = vb_a_read * 1000
let vb_a_quiet_mv = vb_a_quiet * 1000
echo "vb_q_dropout_ps = $&vb_q_dropout_ps"
echo "vb_a_read_mv = $&vb_a_read_mv"
echo "vb_a_quiet_mv = $&vb_a_quiet_mv"
destroy all

* the same charge on Q itself, for comparison
alter @istrike_vb[exp] = [ 0 0 50p 5p 50p 50p ]
let peak = 100e-15 / 45e-12
alter @istrike_q[exp] = [ 0 $&peak 50p 5p 50p 50p ]
tran 1p 2.5n 0 1p
let da = v(q) - v(q_n)
meas tran q_a_read find da at=$&read
meas tran q_a_low_from when da=0.2 fall=1
meas tran q_a_low_to when da=0.2 rise=last
let q_q_dropout_ps = (q_a_low_to - q_a_low_from) * 1e12
echo "q_q_dropout_ps = $&q_q_dropout_ps"
.endc

.end
