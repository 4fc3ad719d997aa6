* dc bench: every static input state of cml_bias, cml_buf_2 and cml_latch_2
* ==============================================================================
* dc.sp: static states, swing, tail current and headroom
* ==============================================================================
* Each cell under test is the instance named x and its cell's name. The post
* script finds every npn13G2 of it in the netlist that signoff simulates.
* cml_bias under test carries cml_buf_2 under test among 10 mA of tails.
* The latch stands on a cml_bias of its own at its rated load.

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

* cells under test and their loads; five more cml_buf_2 bring the tails on
* VB to 10 mA
xcml_buf_2    a     a_n    y      y_n    vb     vcc    0      cml_buf_2
xload         y     y_n    z      z_n    vb     vcc    0      cml_buf_2
xfill1        a0    a0_n   f1     f1_n   vb     vcc    0      cml_buf_2
xfill2        a0    a0_n   f2     f2_n   vb     vcc    0      cml_buf_2
xfill3        a0    a0_n   f3     f3_n   vb     vcc    0      cml_buf_2
xfill4        a0    a0_n   f4     f4_n   vb     vcc    0      cml_buf_2
xfill5        a0    a0_n   f5     f5_n   vb     vcc    0      cml_buf_2

* The latch on a cml_bias at its rated load: tails of 16 mA in total, the
* latch's 4 mA and twelve cml_buf_2 (its load and eleven more, fed from the
* ideal levels), and 1 pF of VB rail. Its data and clock drivers stand on VB
* above.
irated        vcc   irated 500u
xbias_rated   irated vbr   vcc    0      cml_bias
cvb_rated     vbr   0      1p
xcml_latch_2  d     d_n    ck     ck_n   q      q_n    vbr    vcc    0      cml_latch_2
xlatch_load   q     q_n    w      w_n    vbr    vcc    0      cml_buf_2
xrated1       a0    a0_n   r1     r1_n   vbr    vcc    0      cml_buf_2
xrated2       a0    a0_n   r2     r2_n   vbr    vcc    0      cml_buf_2
xrated3       a0    a0_n   r3     r3_n   vbr    vcc    0      cml_buf_2
xrated4       a0    a0_n   r4     r4_n   vbr    vcc    0      cml_buf_2
xrated5       a0    a0_n   r5     r5_n   vbr    vcc    0      cml_buf_2
xrated6       a0    a0_n   r6     r6_n   vbr    vcc    0      cml_buf_2
xrated7       a0    a0_n   r7     r7_n   vbr    vcc    0      cml_buf_2
xrated8       a0    a0_n   r8     r8_n   vbr    vcc    0      cml_buf_2
xrated9       a0    a0_n   r9     r9_n   vbr    vcc    0      cml_buf_2
xrated10      a0    a0_n   r10    r10_n  vbr    vcc    0      cml_buf_2
xrated11      a0    a0_n   r11    r11_n  vbr    vcc    0      cml_buf_2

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
