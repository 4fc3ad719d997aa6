* divider bench: two cml_latch_2 as a divide-by-two at a 30 GHz clock
* ==============================================================================
* divider.sp: whether the voted latches still divide at 30 GHz
* ==============================================================================
* A cml_dff_2 of two voted latches toggles as a divider. The clock driver
* takes a sine between the L0 levels. The output must hold a period of two
* clock periods from the 11th to the 15th output cycle.

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* clock
vck         vcc      ck0      sin(0.2  0.2 30g)
vckn        vcc      ck0_n    sin(0.2 -0.2 30g)
xclock      ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2

* master transparent while the clock is low, slave while it is high
xmaster     s_n      s        ck_n     ck       m        m_n      vb       vcc      0    cml_latch_2
xslave      m        m_n      ck       ck_n     s        s_n      vb       vcc      0    cml_latch_2
xload       s        s_n      z        z_n      vb       vcc      0        cml_buf_2

.ic v(s)={vdd} v(s_n)={vdd-0.4}

.control
let period = 1 / 30e9
tran 0.5p 1.2n 0 0.5p
let sd = v(s) - v(s_n)
meas tran first  when sd=0 rise=11
meas tran last   when sd=0 rise=15
meas tran swing  pp sd from=0.7n to=1.2n
let ratio = (last - first) / 4 / period
let swing_mv = swing * 500
echo "divider_period_ratio = $&ratio"
echo "divider_swing_mv = $&swing_mv"
.endc

.end
