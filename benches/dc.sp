* dc bench: every static input state of cml_bias, cml_buf_2 and cml_latch_2
* ==============================================================================
* dc.sp: static states, swing, tail current and headroom
* ==============================================================================
* Each cell under test is the instance named x and its cell's name, or that
* name and _rated for the same cell on a cml_bias at its rated load. The post
* script finds every npn13G2 of them in the netlist that signoff simulates.

.option savecurrents

* supply and bias
vcc           vcc   0      {vdd}
iref          vcc   iref   500u
xcml_bias     iref  vb     vcc    0      cml_bias

* drivers from ideal L0 levels, given as drops below VCC so that they follow vdd
.param a_low=0 d_low=0 clock_low=0 stored=1
va            vcc   a0     {0.4*a_low}
van           vcc   a0_n   {0.4 - 0.4*a_low}
xdriver       a0    a0_n   a      a_n    vb     vcc    0      cml_buf_2
vd            vcc   d0     {0.4*d_low}
vdn           vcc   d0_n   {0.4 - 0.4*d_low}
xdata         d0    d0_n   d      d_n    vb     vcc    0      cml_buf_2
vck           vcc   ck0    {0.4*clock_low}
vckn          vcc   ck0_n  {0.4 - 0.4*clock_low}
xclock        ck0   ck0_n  ck     ck_n   vb     vcc    0      cml_buf_2

* cells under test and their loads
xcml_buf_2    a     a_n    y      y_n    vb     vcc    0      cml_buf_2
xload         y     y_n    z      z_n    vb     vcc    0      cml_buf_2
xcml_latch_2  d     d_n    ck     ck_n   q      q_n    vb     vcc    0      cml_latch_2
xlatch_load   q     q_n    w      w_n    vb     vcc    0      cml_buf_2

* The latch again, on a cml_bias at its rated load: tails of 16 mA in total,
* the latch's 4 mA and twelve cml_buf_2 (its load and eleven more, fed from
* the ideal levels), and 1 pF of VB rail. Its drivers stand on a cml_bias of
* their own.
irated        vcc   irated 500u
xbias_rated   irated vbr   vcc    0      cml_bias
cvb_rated     vbr   0      1p
idrivers      vcc   idrive 500u
xbias_drivers idrive vbd   vcc    0      cml_bias
xdata_rated   d0    d0_n   dr     dr_n   vbd    vcc    0      cml_buf_2
xclock_rated  ck0   ck0_n  ckr    ckr_n  vbd    vcc    0      cml_buf_2
xcml_latch_2_rated dr dr_n ckr    ckr_n  qr     qr_n   vbr    vcc    0      cml_latch_2
xrated_load   qr    qr_n   wr     wr_n   vbr    vcc    0      cml_buf_2
xfill1        a0    a0_n   f1     f1_n   vbr    vcc    0      cml_buf_2
xfill2        a0    a0_n   f2     f2_n   vbr    vcc    0      cml_buf_2
xfill3        a0    a0_n   f3     f3_n   vbr    vcc    0      cml_buf_2
xfill4        a0    a0_n   f4     f4_n   vbr    vcc    0      cml_buf_2
xfill5        a0    a0_n   f5     f5_n   vbr    vcc    0      cml_buf_2
xfill6        a0    a0_n   f6     f6_n   vbr    vcc    0      cml_buf_2
xfill7        a0    a0_n   f7     f7_n   vbr    vcc    0      cml_buf_2
xfill8        a0    a0_n   f8     f8_n   vbr    vcc    0      cml_buf_2
xfill9        a0    a0_n   f9     f9_n   vbr    vcc    0      cml_buf_2
xfill10       a0    a0_n   f10    f10_n  vbr    vcc    0      cml_buf_2
xfill11       a0    a0_n   f11    f11_n  vbr    vcc    0      cml_buf_2

* A latch in hold has a metastable solution besides its two states. Each hold
* state sets the stored value on every copy by .ic, with D at the other
* value, and the post script reads the transient's last point.
.ic v(xcml_latch_2.qa)={vdd - 0.4*(1 - stored)} v(xcml_latch_2.qa_n)={vdd - 0.4*stored}
+   v(xcml_latch_2.qb)={vdd - 0.4*(1 - stored)} v(xcml_latch_2.qb_n)={vdd - 0.4*stored}
+   v(xcml_latch_2.qc)={vdd - 0.4*(1 - stored)} v(xcml_latch_2.qc_n)={vdd - 0.4*stored}
+   v(xcml_latch_2_rated.qa)={vdd - 0.4*(1 - stored)} v(xcml_latch_2_rated.qa_n)={vdd - 0.4*stored}
+   v(xcml_latch_2_rated.qb)={vdd - 0.4*(1 - stored)} v(xcml_latch_2_rated.qb_n)={vdd - 0.4*stored}
+   v(xcml_latch_2_rated.qc)={vdd - 0.4*(1 - stored)} v(xcml_latch_2_rated.qc_n)={vdd - 0.4*stored}

.control
set filetype=ascii

* A and D high, clock high
op
write dc_a_high.raw

* A and D low, clock high
alterparam a_low=1
alterparam d_low=1
reset
op
write dc_a_low.raw

* holding high with D low
alterparam clock_low=1
reset
tran 10p 300p 0 1p
write dc_hold_high.raw

* holding low with D high
alterparam d_low=0
alterparam stored=0
reset
tran 10p 300p 0 1p
write dc_hold_low.raw
.endc

.end
