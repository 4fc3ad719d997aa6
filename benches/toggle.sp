* toggle bench: cml_dff_2 as a divide-by-two at a clock of freq
* ==============================================================================
* toggle.sp: cml_dff_2 with Q_N fed back to D
* ==============================================================================
* twinrail.benches.toggle runs this circuit at each clock of its search and
* judges the output's period and swing.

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
xdut        q_n      q        ck       ck_n     q        q_n      vb       vcc      0    cml_dff_2
xload       q        q_n      z        z_n      vb       vcc      0        cml_buf_2

* slave holding 1, master 0
.ic v(xdut.sqa)={vdd} v(xdut.sqa_n)={vdd-0.4} v(xdut.sqb)={vdd} v(xdut.sqb_n)={vdd-0.4}
+   v(xdut.sqc)={vdd} v(xdut.sqc_n)={vdd-0.4}
+   v(xdut.mqa)={vdd-0.4} v(xdut.mqa_n)={vdd} v(xdut.mqb)={vdd-0.4} v(xdut.mqb_n)={vdd}
+   v(xdut.mqc)={vdd-0.4} v(xdut.mqc_n)={vdd}

.end
