* cost bench: supply current and clock-to-Q of the voted and a plain flip-flop
* ==============================================================================
* cost_dff.sp: what the triple vote costs beside a plain flip-flop
* ==============================================================================
* The plain 1 mA master-slave flip-flop plain_dff is a bench case, not a cell
* of the library. Each flip-flop has its own supply, data driver and load,
* and both share one clock, from two 1 mA buffers in parallel. D rises at
* 100 ps and falls at 500 ps, and the clock rises at 200 ps and 600 ps.

.include "$ROOT/tests/cases/seu/seu_latch.spice"
.include "$ROOT/tests/cases/seu/plain_dff.spice"

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* clock: 400 ps period, 20 ps edges, low first
vck         vcc      ck0      pulse(0.4 0 200p 20p 20p 180p 400p)
vckn        vcc      ck0_n    pulse(0 0.4 200p 20p 20p 180p 400p)
xclock      ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2
xclock2     ck0      ck0_n    ck       ck_n     vb       vcc      0        cml_buf_2

* data
vd          vcc      d0       pwl(0 0.4 100p 0.4 120p 0   500p 0   520p 0.4)
vdn         vcc      d0_n     pwl(0 0   100p 0   120p 0.4 500p 0.4 520p 0)

* voted flip-flop on its own supply
vvoted      vcc      vcc_v    0
xdvoted     d0       d0_n     dv       dv_n     vb       vcc      0        cml_buf_2
xcml_dff_2  dv       dv_n     ck       ck_n     qv       qv_n     vb       vcc_v    0    cml_dff_2
xlvoted     qv       qv_n     zv       zv_n     vb       vcc      0        cml_buf_2

* plain flip-flop on its own supply
vplain      vcc      vcc_p    0
xdplain     d0       d0_n     dp       dp_n     vb       vcc      0        cml_buf_2
xplain_dff  dp       dp_n     ck       ck_n     qp       qp_n     vb       vcc_p    0    plain_dff
xlplain     qp       qp_n     zp       zp_n     vb       vcc      0        cml_buf_2

* both holding 0 at the start
.ic v(xcml_dff_2.sqa)={vdd-0.4} v(xcml_dff_2.sqa_n)={vdd} v(xcml_dff_2.sqb)={vdd-0.4} v(xcml_dff_2.sqb_n)={vdd}
+   v(xcml_dff_2.sqc)={vdd-0.4} v(xcml_dff_2.sqc_n)={vdd} v(qp)={vdd-0.4} v(qp_n)={vdd}

.control
tran 0.2p 900p 0 0.2p
let ckd = v(ck) - v(ck_n)
let qvd = v(qv) - v(qv_n)
let qpd = v(qp) - v(qp_n)
meas tran voted_rise trig ckd val=0 rise=1 targ qvd val=0 rise=1
meas tran voted_fall trig ckd val=0 rise=2 targ qvd val=0 fall=1
meas tran plain_rise trig ckd val=0 rise=1 targ qpd val=0 rise=1
meas tran plain_fall trig ckd val=0 rise=2 targ qpd val=0 fall=1
meas tran voted_a avg i(vvoted) from=400p to=800p
meas tran plain_a avg i(vplain) from=400p to=800p
let voted_ps = (voted_rise + voted_fall) / 2 * 1e12
let plain_ps = (plain_rise + plain_fall) / 2 * 1e12
let voted_ma = voted_a * 1000
let plain_ma = plain_a * 1000
echo "cost_voted_clock_q_ps = $&voted_ps"
echo "cost_plain_clock_q_ps = $&plain_ps"
echo "cost_voted_supply_ma = $&voted_ma"
echo "cost_plain_supply_ma = $&plain_ma"
.endc

.end
