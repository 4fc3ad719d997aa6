* dc bench of cml_latch_2: transparent and held states
* ==============================================================================
* dc_latch.sp: static states of the latch before it is drawn
* ==============================================================================
* signoff/cml_latch_2.toml runs this deck as the latch's dc bench on its
* schematic. It joins benches/dc.sp when the latch is drawn.

.option savecurrents

* supply and bias
vcc         vcc   0      {vdd}
iref        vcc   iref   500u
xcml_bias   iref  vb     vcc    0      cml_bias

* drivers from ideal L0 levels, given as drops below VCC so that they follow
* vdd. In the hold states the clock falls at 50 ps and D swaps at 150 ps.
.param d_first=0 d_then=0 clock_first=0 clock_then=0
vd          vcc   d0     pwl(0 {d_first}         150p {d_first}         170p {d_then})
vdn         vcc   d0_n   pwl(0 {0.4-d_first}     150p {0.4-d_first}     170p {0.4-d_then})
xdata       d0    d0_n   d      d_n    vb     vcc    0      cml_buf_2
vck         vcc   ck0    pwl(0 {clock_first}     50p  {clock_first}     70p  {clock_then})
vckn        vcc   ck0_n  pwl(0 {0.4-clock_first} 50p  {0.4-clock_first} 70p  {0.4-clock_then})
xclock      ck0   ck0_n  ck     ck_n   vb     vcc    0      cml_buf_2

* latch under test and its load
xcml_latch_2  d   d_n    ck     ck_n   q      q_n    vb     vcc    0      cml_latch_2
xload         q   q_n    z      z_n    vb     vcc    0      cml_buf_2

* A latch in hold has a metastable solution besides its two states, and a
* nodeset did not keep ngspice's operating point off it. The hold states are
* therefore reached by a transient from a transparent operating point, and
* the post script reads their last point. A largest step of 1 ps keeps the
* transient from stopping at the clock edge.
.option interp

.control
set filetype=ascii

* D high, clock high
op
write dc_a_high.raw

* D low, clock high
alterparam d_first=0.4
alterparam d_then=0.4
reset
op
write dc_a_low.raw

* holding high with D low
alterparam d_first=0
alterparam d_then=0.4
alterparam clock_then=0.4
reset
tran 50p 400p 0 1p
write dc_hold_high.raw

* holding low with D high
alterparam d_first=0.4
alterparam d_then=0
reset
tran 50p 400p 0 1p
write dc_hold_low.raw
.endc

.end
