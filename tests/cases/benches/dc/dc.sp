* dc bench: every static input state of cml_bias and cml_buf_2
* ==============================================================================
* dc.sp: the dc bench of the run captured beside it
* ==============================================================================
* benches/dc.sp as it stood when the run was made, before it held cml_latch_2.
* Each cell under test is the instance named x and its cell's name. The post
* script finds every npn13G2 of it in the netlist that signoff simulates.

.option savecurrents

* supply and bias
vcc         vcc   0      {vdd}
iref        vcc   iref   500u
xcml_bias   iref  vb     vcc    0      cml_bias

* driver from ideal L0 levels, held below VCC so that they follow vdd
va          vcc   a0     0
van         vcc   a0_n   0.4
xdriver     a0    a0_n   a      a_n    vb     vcc    0      cml_buf_2

* buffer under test and its load
xcml_buf_2  a     a_n    y      y_n    vb     vcc    0      cml_buf_2
xload       y     y_n    z      z_n    vb     vcc    0      cml_buf_2

.control
set filetype=ascii

* A high
op
write dc_a_high.raw

* A low
alter va dc=0.4
alter van dc=0
op
write dc_a_low.raw
.endc

.end
