* held bench: copy B of cml_latch_2 forced wrong in hold
* ==============================================================================
* held.sp: the two good copies against one copy held wrong
* ==============================================================================

.option klu

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* data against the stored one, clock low
vd          vcc      d0       0.4
vdn         vcc      d0_n     0
xdata       d0       d0_n     d        d_n      vb       vcc      0        cml_buf_2
vck         vcc      ck0      0.4
vckn        vcc      ck0_n    0
xclock      ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2

* latch and load
xdut        d        d_n      ck       ck_n     q        q_n      vb       vcc      0    cml_latch_2
xload       q        q_n      z        z_n      vb       vcc      0        cml_buf_2

* copy B held at 0 with its full swing, A and C start at x
.param x=0.4
vwrong      vcc      wrong        0.4
vwrong_n    vcc      wrong_n      0
rwrong      wrong    xdut.qb      1
rwrong_n    wrong_n  xdut.qb_n    1
.ic v(xdut.qa)={vdd} v(xdut.qa_n)={vdd-x} v(xdut.qc)={vdd} v(xdut.qc_n)={vdd-x}

.control
tran 0.2p 1.5n 0 0.5p
let da = v(xdut.qa) - v(xdut.qa_n)
let dc = v(xdut.qc) - v(xdut.qc_n)
meas tran end_a find da at=1.4n
meas tran end_c find dc at=1.4n
let held_a_mv = end_a * 1000
let held_c_mv = end_c * 1000
echo "held_a_mv = $&held_a_mv"
echo "held_c_mv = $&held_c_mv"
.endc

.end
