* dc bench: every static state of cml_dff_2
* ==============================================================================
* dc_dff.sp: swing, tail current and headroom of the voted flip-flop
* ==============================================================================
* One half of the flip-flop holds at each clock level: the slave while the
* clock is low, the master while it is high. Each state sets the holding
* copies by .ic and the post script reads the transient's last point.

.option savecurrents

* supply and bias
vcc           vcc   0      {vdd}
iref          vcc   iref   500u
xcml_bias     iref  vb     vcc    0      cml_bias

* drivers from ideal L0 levels, given as drops below VCC so that they follow vdd
.param d_low=0 clock_low=1 stored=1
vd            vcc   d0     {0.4*d_low}
vdn           vcc   d0_n   {0.4 - 0.4*d_low}
xdata         d0    d0_n   d      d_n    vb     vcc    0      cml_buf_2
vck           vcc   ck0    {0.4*clock_low}
vckn          vcc   ck0_n  {0.4 - 0.4*clock_low}
xclock        ck0   ck0_n  ck     ck_n   vb     vcc    0      cml_buf_2

* eight more cml_buf_2 bring the tails on VB to 10 mA
xfill1        d0    d0_n   f1     f1_n   vb     vcc    0      cml_buf_2
xfill2        d0    d0_n   f2     f2_n   vb     vcc    0      cml_buf_2
xfill3        d0    d0_n   f3     f3_n   vb     vcc    0      cml_buf_2
xfill4        d0    d0_n   f4     f4_n   vb     vcc    0      cml_buf_2
xfill5        d0    d0_n   f5     f5_n   vb     vcc    0      cml_buf_2
xfill6        d0    d0_n   f6     f6_n   vb     vcc    0      cml_buf_2
xfill7        d0    d0_n   f7     f7_n   vb     vcc    0      cml_buf_2
xfill8        d0    d0_n   f8     f8_n   vb     vcc    0      cml_buf_2

* The flip-flop on a cml_bias at its rated load: tails of 16 mA in total, the
* flip-flop's 7 mA and nine cml_buf_2 (its load and eight more, fed from the
* ideal levels), and 1 pF of VB rail. Its data and clock drivers stand on VB
* above.
irated        vcc   irated 500u
xbias_rated   irated vbr   vcc    0      cml_bias
cvb_rated     vbr   0      1p
xcml_dff_2    d     d_n    ck     ck_n   q      q_n    vbr    vcc    0      cml_dff_2
xdff_load     q     q_n    w      w_n    vbr    vcc    0      cml_buf_2
xrated1       d0    d0_n   r1     r1_n   vbr    vcc    0      cml_buf_2
xrated2       d0    d0_n   r2     r2_n   vbr    vcc    0      cml_buf_2
xrated3       d0    d0_n   r3     r3_n   vbr    vcc    0      cml_buf_2
xrated4       d0    d0_n   r4     r4_n   vbr    vcc    0      cml_buf_2
xrated5       d0    d0_n   r5     r5_n   vbr    vcc    0      cml_buf_2
xrated6       d0    d0_n   r6     r6_n   vbr    vcc    0      cml_buf_2
xrated7       d0    d0_n   r7     r7_n   vbr    vcc    0      cml_buf_2
xrated8       d0    d0_n   r8     r8_n   vbr    vcc    0      cml_buf_2

* the stored value on both halves; the transparent one is then written
.ic v(xcml_dff_2.sqa)={vdd - 0.4*(1 - stored)} v(xcml_dff_2.sqa_n)={vdd - 0.4*stored}
+   v(xcml_dff_2.sqb)={vdd - 0.4*(1 - stored)} v(xcml_dff_2.sqb_n)={vdd - 0.4*stored}
+   v(xcml_dff_2.sqc)={vdd - 0.4*(1 - stored)} v(xcml_dff_2.sqc_n)={vdd - 0.4*stored}
+   v(xcml_dff_2.mqa)={vdd - 0.4*(1 - stored)} v(xcml_dff_2.mqa_n)={vdd - 0.4*stored}
+   v(xcml_dff_2.mqb)={vdd - 0.4*(1 - stored)} v(xcml_dff_2.mqb_n)={vdd - 0.4*stored}
+   v(xcml_dff_2.mqc)={vdd - 0.4*(1 - stored)} v(xcml_dff_2.mqc_n)={vdd - 0.4*stored}

.control
set filetype=ascii

* clock low: the slave holds, the master follows D
tran 10p 400p 0 1p
write dc_hold_high_clock_low_d_high.raw
alterparam d_low=1
reset
tran 10p 400p 0 1p
write dc_hold_high_clock_low_d_low.raw
alterparam stored=0
reset
tran 10p 400p 0 1p
write dc_hold_low_clock_low_d_low.raw
alterparam d_low=0
reset
tran 10p 400p 0 1p
write dc_hold_low_clock_low_d_high.raw

* clock high: the master holds, the slave follows it
alterparam clock_low=0
reset
tran 10p 400p 0 1p
write dc_hold_low_clock_high_d_high.raw
alterparam d_low=1
reset
tran 10p 400p 0 1p
write dc_hold_low_clock_high_d_low.raw
alterparam stored=1
reset
tran 10p 400p 0 1p
write dc_hold_high_clock_high_d_low.raw
alterparam d_low=0
reset
tran 10p 400p 0 1p
write dc_hold_high_clock_high_d_high.raw
.endc

.end
