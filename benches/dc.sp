* dc bench: every static input state of cml_bias, cml_buf_2 and cml_latch_2
* ==============================================================================
* dc.sp: static states, swing, tail current and headroom
* ==============================================================================
* Each cell under test is the instance named x and its cell's name. The post
* script finds every npn13G2 of it in the netlist that signoff simulates.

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

* A latch in hold has a metastable solution besides its two states. Each hold
* state sets the stored value on every copy by .ic, with D at the other
* value, and the post script reads the transient's last point.
.ic v(xcml_latch_2.qa)={vdd - 0.4*(1 - stored)} v(xcml_latch_2.qa_n)={vdd - 0.4*stored}
+   v(xcml_latch_2.qb)={vdd - 0.4*(1 - stored)} v(xcml_latch_2.qb_n)={vdd - 0.4*stored}
+   v(xcml_latch_2.qc)={vdd - 0.4*(1 - stored)} v(xcml_latch_2.qc_n)={vdd - 0.4*stored}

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
