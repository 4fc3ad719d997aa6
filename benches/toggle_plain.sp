* toggle bench: the plain flip-flop plain_dff as a divide-by-two at a clock of freq
* ==============================================================================
* toggle_plain.sp: the plain flip-flop beside cml_dff_2, Q_N fed back to D
* ==============================================================================
* twinrail.benches.toggle runs this circuit at each clock of its search and
* judges the output's period and swing.

.include "$ROOT/tests/cases/seu/seu_latch.spice"
.include "$ROOT/tests/cases/seu/plain_dff.spice"

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* clock: a sine between the L0 levels, squared by two 1 mA buffers in
* parallel, which stand for the 2 mA cml_ckbuf_4 until it is drawn
.param freq=20g
vck         vcc      ck0      sin(0.2  0.2 {freq})
vckn        vcc      ck0_n    sin(0.2 -0.2 {freq})
xclock      ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2
xclock2     ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2

* divide-by-two and its load
xdut        q_n      q        ck       ck_n     q        q_n      vb       vcc      0    plain_dff
xload       q        q_n      z        z_n      vb       vcc      0        cml_buf_2

* slave holding 1, master 0
.ic v(q)={vdd} v(q_n)={vdd-0.4} v(xdut.mq)={vdd-0.4} v(xdut.mq_n)={vdd}

.end
