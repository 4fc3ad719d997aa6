* biasload bench: VB ripple after a 0.2 mA, 20 ps kick at sixteen tails and 1 pF
* ==============================================================================
* biasload.sp: VB kick and ripple
* ==============================================================================
* The ripple is read from settle after the start of the kick, for window.

.param tkick=1n settle=2n window=1n

* supply and tail inputs, A high
vcc       vcc    0      {vdd}
vlow      vcc    al     0.4

* bias at its fan-out limit
iref      vcc    iref   500u
xbias     iref   vb     vcc    0     cml_bias
crail     vb     0      1p
xtail1    vcc   al    y1    y1_n    vb   vcc  0  cml_buf_2
xtail2    vcc   al    y2    y2_n    vb   vcc  0  cml_buf_2
xtail3    vcc   al    y3    y3_n    vb   vcc  0  cml_buf_2
xtail4    vcc   al    y4    y4_n    vb   vcc  0  cml_buf_2
xtail5    vcc   al    y5    y5_n    vb   vcc  0  cml_buf_2
xtail6    vcc   al    y6    y6_n    vb   vcc  0  cml_buf_2
xtail7    vcc   al    y7    y7_n    vb   vcc  0  cml_buf_2
xtail8    vcc   al    y8    y8_n    vb   vcc  0  cml_buf_2
xtail9    vcc   al    y9    y9_n    vb   vcc  0  cml_buf_2
xtail10   vcc   al    y10   y10_n   vb   vcc  0  cml_buf_2
xtail11   vcc   al    y11   y11_n   vb   vcc  0  cml_buf_2
xtail12   vcc   al    y12   y12_n   vb   vcc  0  cml_buf_2
xtail13   vcc   al    y13   y13_n   vb   vcc  0  cml_buf_2
xtail14   vcc   al    y14   y14_n   vb   vcc  0  cml_buf_2
xtail15   vcc   al    y15   y15_n   vb   vcc  0  cml_buf_2
xtail16   vcc   al    y16   y16_n   vb   vcc  0  cml_buf_2

* kick into the rail, 20 ps at half height
ikick     0      vb     pulse(0 0.2m {tkick} 1p 1p 19p 1)

.control
set filetype=ascii
tran 1p 4n 0 1p
write biasload.raw v(vb)
.endc

.end
