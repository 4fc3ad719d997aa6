* The cells of bench dc
* cml_bias, extracted by Magic
.subckt cml_bias IREF VB VCC VEE
X0 nvbf VEE VEE rppd l=10u w=1u b=0
X1 nre VEE VEE rppd l=0.5u w=1u b=0
X2 VB nvbf VEE rppd l=0.89u w=1u b=0
XQF nfc IREF nvbf VEE npn13g2 nx=1
XQDR IREF IREF nrc VEE npn13g2 nx=1
XQD2 nd1 nd1 nfc VEE npn13g2 nx=1
XQD1 VCC VCC nd1 VEE npn13g2 nx=1
XQR nrc nvbf nre VEE npn13g2 nx=1
Cw0 IREF VB 5.27e-17
Cw1 IREF VEE 1.72953e-15
Cw2 IREF nd1 1.41e-18
Cw3 IREF nfc 2.681e-17
Cw4 IREF nrc 5.8704e-16
Cw5 IREF nvbf 4.0705e-16
Cw6 VB VCC 1.398e-17
Cw7 VB VEE 1.80673e-15
Cw8 VB nd1 3.72e-17
Cw9 VB net_14_4_0_93 6.54e-18
Cw10 VB net_9_11_9 4.474e-17
Cw11 VB nfc 3.043e-17
Cw12 VB nrc 5.22e-18
Cw13 VB nvbf 2.1522e-16
Cw14 VCC VEE 9.39522e-15
Cw15 VCC nd1 4.3791e-16
Cw16 VCC nfc 9.685e-17
Cw17 VCC nvbf 6.37e-18
Cw18 VEE nd1 1.18166e-15
Cw19 VEE net_14_4_0_93 1.88304e-15
Cw20 VEE net_17_74_0_93 1.3332e-16
Cw21 VEE net_9_11_9 1.5709e-16
Cw22 VEE nfc 1.10029e-15
Cw23 VEE nrc 1.3511e-15
Cw24 VEE nre 1.54192e-15
Cw25 VEE nvbf 2.92143e-15
Cw26 nd1 nfc 6.3496e-16
Cw27 nd1 nvbf 2.225e-17
Cw28 net_14_4_0_93 net_17_74_0_93 2.53e-18
Cw29 net_14_4_0_93 nrc 1.123e-17
Cw30 net_14_4_0_93 nre 1.229e-16
Cw31 net_14_4_0_93 nvbf 7.76e-17
Cw32 net_17_74_0_93 nre 2.065e-17
Cw33 net_9_11_9 nrc 1.07e-18
Cw34 net_9_11_9 nvbf 4.112e-17
Cw35 nfc nvbf 3.9204e-16
Cw36 nrc nre 7.5191e-16
Cw37 nrc nvbf 3.7595e-16
Cw38 nre nvbf 2.0258e-16
Rfloat0 net_14_4_0_93 0 1e15
Rfloat1 net_17_74_0_93 0 1e15
Rfloat2 net_9_11_9 0 1e15
.ends cml_bias

* cml_buf_2, extracted by Magic
.subckt cml_buf_2 A A_N Y Y_N VB VCC VEE
X0 VCC Y VEE rppd l=2.815u w=2u b=0
X1 la VEE VEE rppd l=22.9u w=1u b=0
X2 VCC Y_N VEE rppd l=2.815u w=2u b=0
X3 nte VEE VEE rppd l=0.5u w=2u b=0
X4 lan VEE VEE rppd l=22.9u w=1u b=0
XQT nt VB nte VEE npn13g2 nx=2
XQS2 Y lan ne VEE npn13g2 nx=1
XQFA VCC A la VEE npn13g2 nx=1
XQDS ne ne nt VEE npn13g2 nx=1
XQFAN VCC A_N lan VEE npn13g2 nx=1
XQS1 Y_N la ne VEE npn13g2 nx=1
Cw0 A VB 8.69e-18
Cw1 A VCC 2.418e-17
Cw2 A VEE 2.5471e-16
Cw3 A Y 6.26e-18
Cw4 A Y_N 4.47e-18
Cw5 A la 2.309e-16
Cw6 A net_0_6_2_43 4.27e-18
Cw7 A_N VB 1.027e-17
Cw8 A_N VCC 2.418e-17
Cw9 A_N VEE 2.2207e-16
Cw10 A_N Y_N 2.71e-17
Cw11 A_N lan 2.718e-16
Cw12 A_N net_23_2_43 4.03e-18
Cw13 VB VCC 1.212e-17
Cw14 VB VEE 2.62547e-15
Cw15 VB Y 1.1083e-16
Cw16 VB Y_N 4.5057e-16
Cw17 VB la 6.681e-17
Cw18 VB lan 6.682e-17
Cw19 VB ne 2.4033e-16
Cw20 VB net_0_6_2_43 4.176e-17
Cw21 VB net_23_2_43 4.168e-17
Cw22 VB nt 3.6199e-16
Cw23 VB nte 3.1308e-16
Cw24 VCC VEE 1.02792e-14
Cw25 VCC Y 1.0373e-16
Cw26 VCC Y_N 1.5131e-16
Cw27 VCC la 3.9852e-16
Cw28 VCC lan 5.5636e-16
Cw29 VCC net_0_6_2_43 3.533e-17
Cw30 VCC net_13_4_25_1 1.6505e-16
Cw31 VCC net_23_2_43 3.47e-17
Cw32 VCC net_9_56_25_1 1.6427e-16
Cw33 VEE Y 1.90486e-15
Cw34 VEE Y_N 2.51852e-15
Cw35 VEE la 2.16081e-15
Cw36 VEE lan 2.31497e-15
Cw37 VEE ne 2.4177e-15
Cw38 VEE net_0_6_2_43 4.16248e-15
Cw39 VEE net_13_4_25_1 7.1753e-16
Cw40 VEE net_23_2_43 4.15176e-15
Cw41 VEE net_2_45_0_93 2.146e-16
Cw42 VEE net_9_56_25_1 7.1759e-16
Cw43 VEE nt 1.67237e-15
Cw44 VEE nte 1.92244e-15
Cw45 Y Y_N 8.1692e-16
Cw46 Y la 1.767e-17
Cw47 Y lan 2.373e-17
Cw48 Y ne 3.4351e-16
Cw49 Y net_9_56_25_1 1.1666e-16
Cw50 Y_N la 5.78e-17
Cw51 Y_N lan 1.482e-16
Cw52 Y_N ne 5.5109e-16
Cw53 Y_N net_0_6_2_43 6.55e-18
Cw54 Y_N net_13_4_25_1 1.1666e-16
Cw55 Y_N net_23_2_43 5.78e-18
Cw56 la lan 1.41e-18
Cw57 la ne 1.6889e-16
Cw58 la net_0_6_2_43 2.3745e-16
Cw59 la net_9_56_25_1 2.44e-18
Cw60 la nte 8.64e-18
Cw61 lan ne 3.5888e-16
Cw62 lan net_13_4_25_1 4.34e-18
Cw63 lan net_23_2_43 1.6725e-16
Cw64 lan nt 1.06e-18
Cw65 ne net_0_6_2_43 3.07e-18
Cw66 ne net_23_2_43 1.405e-17
Cw67 ne nt 8.2062e-16
Cw68 ne nte 7.9e-18
Cw69 net_0_6_2_43 nt 3.77e-18
Cw70 net_0_6_2_43 nte 2.864e-17
Cw71 net_13_4_25_1 net_9_56_25_1 1.813e-17
Cw72 net_23_2_43 nt 5.87e-18
Cw73 net_2_45_0_93 nte 4.21e-17
Cw74 nt nte 1.39614e-15
Rfloat0 net_0_6_2_43 0 1e15
Rfloat1 net_13_4_25_1 0 1e15
Rfloat2 net_23_2_43 0 1e15
Rfloat3 net_2_45_0_93 0 1e15
Rfloat4 net_9_56_25_1 0 1e15
.ends cml_buf_2
