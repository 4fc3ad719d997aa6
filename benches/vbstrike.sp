* vbstrike bench: a strike on the isolated VB node of copy A, latch in hold
* ==============================================================================
* vbstrike.sp: output dropout after a strike on a copy's own VB node
* ==============================================================================

.option klu
* charge and second_charge in fC, read in s: 200 ps after a 100 fC pulse
* falls under 10% of a 0.31 mA third
.param charge=100 second_charge=100 read=463p
.csparam read={read}
.csparam second_charge={second_charge}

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

.ic v(xdut.qa)={vdd} v(xdut.qa_n)={vdd-0.4} v(xdut.qb)={vdd} v(xdut.qb_n)={vdd-0.4}
+   v(xdut.qc)={vdd} v(xdut.qc_n)={vdd-0.4}

.control
tran 1p 2.5n 0 1p
let dq = v(q) - v(q_n)
let da = v(xdut.qa) - v(xdut.qa_n)
let db = v(xdut.qb) - v(xdut.qb_n)
let dc = v(xdut.qc) - v(xdut.qc_n)
meas tran vb_q_quiet find dq at=40p
meas tran vb_q_read find dq at=$&read
meas tran vb_q_least min dq
meas tran vb_a_read find da at=$&read
meas tran vb_b_read find db at=$&read
meas tran vb_c_read find dc at=$&read
meas tran vb_vba_least min v(xdut.vba)
let vb_q_read_share = vb_q_read / vb_q_quiet
let vb_q_least_share = vb_q_least / vb_q_quiet
echo "vb_q_read_share = $&vb_q_read_share"
echo "vb_q_least_share = $&vb_q_least_share"
destroy all

* the second charge on Q itself, for comparison
alter @istrike_vb[exp] = [ 0 0 50p 5p 50p 50p ]
let peak = second_charge * 1e-15 / 45e-12
alter @istrike_q[exp] = [ 0 $&peak 50p 5p 50p 50p ]
tran 1p 2.5n 0 1p
let dq = v(q) - v(q_n)
meas tran q_q_read find dq at=$&read
meas tran q_q_least min dq
.endc

.end
