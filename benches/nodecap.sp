* nodecap bench: capacitance on the slave collector net sqa of cml_dff_2
* ==============================================================================
* nodecap.sp: device, wiring and AC capacitance of one net
* ==============================================================================
* The operating point is that of dc_dff.sp with the clock low and the slave
* holding 1. twinrail.benches.nodecap itemises the net that iprobe feeds.

* supply and bias
vcc           vcc   0      {vdd}
iref          vcc   iref   500u
xcml_bias     iref  vb     vcc    0      cml_bias

* drivers from ideal L0 levels, given as drops below VCC
vd            vcc   d0     0
vdn           vcc   d0_n   0.4
xdata         d0    d0_n   d      d_n    vb     vcc    0      cml_buf_2
vck           vcc   ck0    0.4
vckn          vcc   ck0_n  0
xclock        ck0   ck0_n  ck     ck_n   vb     vcc    0      cml_buf_2

* cell under test and its load
xcml_dff_2    d     d_n    ck     ck_n   q      q_n    vb     vcc    0      cml_dff_2
xdff_load     q     q_n    w      w_n    vb     vcc    0      cml_buf_2

* AC probe
iprobe        0     xcml_dff_2.sqa     dc 0   ac 1

* slave held at 1
* op ignores .ic, and a .nodeset alone let the thirds variant settle at the
* metastable point. Each source pushes up to 0.5 mA into its copy's true side
* while the copy stands under 100 mV, so that 1 is the only operating point.
* At a held swing of 300 mV or more it carries under a nanoamp.
bhold_a       xcml_dff_2.sqa_n   xcml_dff_2.sqa   i = 0.25m * (1 - tanh((v(xcml_dff_2.sqa) - v(xcml_dff_2.sqa_n) - 0.1) / 0.03))
bhold_b       xcml_dff_2.sqb_n   xcml_dff_2.sqb   i = 0.25m * (1 - tanh((v(xcml_dff_2.sqb) - v(xcml_dff_2.sqb_n) - 0.1) / 0.03))
bhold_c       xcml_dff_2.sqc_n   xcml_dff_2.sqc   i = 0.25m * (1 - tanh((v(xcml_dff_2.sqc) - v(xcml_dff_2.sqc_n) - 0.1) / 0.03))

.control
set filetype=ascii

* operating point and device capacitances
* altshow gives each instance its own block, because the column form of show
* cuts names to 21 characters.
set altshow
op
write dc_hold_high_clock_low.raw
show q : cbe cbex cbc cbcx cbep cbcp > nodecap_devices.txt

* The admittance at 1 GHz gives the capacitance whatever the load resistor,
* and the series resistances inside the devices are still negligible there.
ac lin 1 1g 1g
let z_real = real(v(xcml_dff_2.sqa))
let z_imag = imag(v(xcml_dff_2.sqa))
let f_probe = real(frequency)
print f_probe z_real z_imag > nodecap_ac.txt
.endc

.end
