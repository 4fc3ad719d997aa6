* bias bench: cml_bias at its lightest load and at its fan-out limit
* ==============================================================================
* bias.sp: VB and tail current at one and sixteen tails
* ==============================================================================

.option savecurrents

* supply and tail inputs, A high
vcc       vcc         0           {vdd}
vlow      vcc         al          0.4

* one tail
ilight    vcc         iref_light  500u
xlight    iref_light  vb_light    vcc    0     cml_bias
xtail0    vcc   al    y0    y0_n    vb_light  vcc  0  cml_buf_2

* sixteen tails and 1 pF of rail
ifull     vcc         iref_full   500u
xfull     iref_full   vb_full     vcc    0     cml_bias
crail     vb_full     0           1p
xtail1    vcc   al    y1    y1_n    vb_full   vcc  0  cml_buf_2
xtail2    vcc   al    y2    y2_n    vb_full   vcc  0  cml_buf_2
xtail3    vcc   al    y3    y3_n    vb_full   vcc  0  cml_buf_2
xtail4    vcc   al    y4    y4_n    vb_full   vcc  0  cml_buf_2
xtail5    vcc   al    y5    y5_n    vb_full   vcc  0  cml_buf_2
xtail6    vcc   al    y6    y6_n    vb_full   vcc  0  cml_buf_2
xtail7    vcc   al    y7    y7_n    vb_full   vcc  0  cml_buf_2
xtail8    vcc   al    y8    y8_n    vb_full   vcc  0  cml_buf_2
xtail9    vcc   al    y9    y9_n    vb_full   vcc  0  cml_buf_2
xtail10   vcc   al    y10   y10_n   vb_full   vcc  0  cml_buf_2
xtail11   vcc   al    y11   y11_n   vb_full   vcc  0  cml_buf_2
xtail12   vcc   al    y12   y12_n   vb_full   vcc  0  cml_buf_2
xtail13   vcc   al    y13   y13_n   vb_full   vcc  0  cml_buf_2
xtail14   vcc   al    y14   y14_n   vb_full   vcc  0  cml_buf_2
xtail15   vcc   al    y15   y15_n   vb_full   vcc  0  cml_buf_2
xtail16   vcc   al    y16   y16_n   vb_full   vcc  0  cml_buf_2

.control
set filetype=ascii
op
write bias.raw
.endc

.end
