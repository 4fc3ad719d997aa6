* divider bench: two cml_latch_2 as a divide-by-two at a clock of freq
* ==============================================================================
* divider.sp: whether the voted latches still divide at freq (30 GHz)
* ==============================================================================
* A cml_dff_2 of two voted latches toggles as a divider. The clock driver
* takes a sine between the L0 levels. The output must hold a period of two
* clock periods from the 11th to the 15th output cycle, within 40 clock periods.

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* clock
.param freq=30g
.csparam freq={freq}
vck         vcc      ck0      sin(0.2  0.2 {freq})
vckn        vcc      ck0_n    sin(0.2 -0.2 {freq})
xclock      ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2

* master transparent while the clock is low, slave while it is high
xmaster     s_n      s        ck_n     ck       m        m_n      vb       vcc      0    cml_latch_2
xslave      m        m_n      ck       ck_n     s        s_n      vb       vcc      0    cml_latch_2
xload       s        s_n      z        z_n      vb       vcc      0        cml_buf_2

.ic v(xslave.qa)={vdd} v(xslave.qa_n)={vdd-0.4} v(xslave.qb)={vdd} v(xslave.qb_n)={vdd-0.4}
+   v(xslave.qc)={vdd} v(xslave.qc_n)={vdd-0.4}

.control
let period = 1 / freq
let stop = 40 * period
let half = 20 * period
tran 0.5p $&stop 0 0.5p
let sd = v(s) - v(s_n)
meas tran first  when sd=0 rise=11
meas tran last   when sd=0 rise=15
meas tran swing  pp sd from=$&half to=$&stop
let ratio = (last - first) / 4 / period
let swing_mv = swing * 500
echo "divider_period_ratio = $&ratio"
echo "divider_swing_mv = $&swing_mv"
.endc

.end
