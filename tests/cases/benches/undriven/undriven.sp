* undriven bench: cml_buf_2 with both input rails at VCC, and the buffer after it
* ==============================================================================
* undriven.sp: headroom behind an unplugged terminated input
* ==============================================================================

.option savecurrents

* supply and bias
vcc       vcc    0      {vdd}
iref      vcc    iref   500u
xbias     iref   vb     vcc    0     cml_bias

* both rails held at VCC, as a termination holds an unplugged link
xfirst    vcc    vcc    y      y_n   vb    vcc   0   cml_buf_2
xsecond   y      y_n    z      z_n   vb    vcc   0   cml_buf_2

.control
set filetype=ascii
op
write undriven.raw
.endc

.end
