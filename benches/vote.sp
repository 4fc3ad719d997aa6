* vote bench: supply current and D-to-Q delay of the voted and a plain latch
* ==============================================================================
* vote.sp: what the triple vote costs beside a plain latch
* ==============================================================================
* The plain 1 mA series-gated latch seu_latch is a bench case, not a cell of
* the library. Both latches are transparent, each with its own supply, data
* driver and load, and D swaps at 100 ps and back at 300 ps.

.include "$ROOT/tests/cases/seu/seu_latch.spice"

* supply and bias
vcc         vcc      0        {vdd}
iref        vcc      iref     500u
xbias       iref     vb       vcc      0        cml_bias

* clock held high, from one driver
xclock      vcc      ck_low   ck       ck_n     vb       vcc      0        cml_buf_2
vck         vcc      ck_low   0.4

* data, swapped with 20 ps edges
vd          vcc      d0       pwl(0 0   100p 0   120p 0.4 300p 0.4 320p 0)
vdn         vcc      d0_n     pwl(0 0.4 100p 0.4 120p 0   300p 0   320p 0.4)

* voted latch on its own supply
vvoted      vcc      vcc_v    0
xdvoted     d0       d0_n     dv       dv_n     vb       vcc      0        cml_buf_2
xcml_latch_2 dv      dv_n     ck       ck_n     qv       qv_n     vb       vcc_v    0    cml_latch_2
xlvoted     qv       qv_n     zv       zv_n     vb       vcc      0        cml_buf_2

* plain latch on its own supply
vplain      vcc      vcc_p    0
xdplain     d0       d0_n     dp       dp_n     vb       vcc      0        cml_buf_2
xseu_latch  dp       dp_n     ck       ck_n     qp       qp_n     vb       vcc_p    0    seu_latch
xlplain     qp       qp_n     zp       zp_n     vb       vcc      0        cml_buf_2

.control
op
let voted_ma = i(vvoted) * 1000
let plain_ma = i(vplain) * 1000
echo "vote_voted_supply_ma = $&voted_ma"
echo "vote_plain_supply_ma = $&plain_ma"

tran 0.2p 500p 0 0.2p
let dvd = v(dv) - v(dv_n)
let qvd = v(qv) - v(qv_n)
let dpd = v(dp) - v(dp_n)
let qpd = v(qp) - v(qp_n)
meas tran voted_fall trig dvd val=0 fall=1 targ qvd val=0 fall=1
meas tran voted_rise trig dvd val=0 rise=1 targ qvd val=0 rise=1
meas tran plain_fall trig dpd val=0 fall=1 targ qpd val=0 fall=1
meas tran plain_rise trig dpd val=0 rise=1 targ qpd val=0 rise=1
let voted_ps = (voted_fall + voted_rise) / 2 * 1e12
let plain_ps = (plain_fall + plain_rise) / 2 * 1e12
echo "vote_voted_dq_ps = $&voted_ps"
echo "vote_plain_dq_ps = $&plain_ps"
.endc

.end
