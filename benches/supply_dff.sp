* supply bench: current of cml_dff_2 from VCC
* ==============================================================================
* supply_dff.sp: supply current of the voted flip-flop, slave holding
* ==============================================================================
* The flip-flop takes VCC through its own meter; its clock and data drivers
* and its load do not count.

* supply and bias
vcc           vcc    0      {vdd}
vmeter        vcc    vcc_dff 0
iref          vcc    iref   500u
xcml_bias     iref   vb     vcc    0      cml_bias

* drivers: clock low, D low, the slave holding 1
vd            vcc    d0     0.4
vdn           vcc    d0_n   0
xdata         d0     d0_n   d      d_n    vb     vcc    0      cml_buf_2
vck           vcc    ck0    0.4
vckn          vcc    ck0_n  0
xclock        ck0    ck0_n  ck     ck_n   vb     vcc    0      cml_buf_2

xcml_dff_2    d      d_n    ck     ck_n   q      q_n    vb     vcc_dff 0   cml_dff_2
xdff_load     q      q_n    w      w_n    vb     vcc    0      cml_buf_2

.ic v(xcml_dff_2.sqa)={vdd} v(xcml_dff_2.sqa_n)={vdd - 0.4}
+   v(xcml_dff_2.sqb)={vdd} v(xcml_dff_2.sqb_n)={vdd - 0.4}
+   v(xcml_dff_2.sqc)={vdd} v(xcml_dff_2.sqc_n)={vdd - 0.4}

.control
tran 10p 400p 0 1p
meas tran supply avg i(vmeter) from=300p to=400p
let supply_ma = 1000 * supply
echo "cml_dff_2_supply_ma = $&supply_ma"
.endc

.end
