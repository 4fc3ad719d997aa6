v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_buf_2.sch: E2CL buffer with input followers, Y = A
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 340 -440 460 -440 {lab=VCC}
N 340 440 460 440 {lab=VEE}
N -340 -440 -340 -350 {lab=VCC}
N -440 -320 -380 -320 {lab=A}
N -340 -320 -280 -320 {lab=sub!}
N -340 -290 -340 0 {lab=la}
N -340 0 -340 340 {lab=la}
N -340 400 -340 440 {lab=VEE}
N 340 -440 340 -350 {lab=VCC}
N 380 -320 440 -320 {lab=A_N}
N 280 -320 340 -320 {lab=sub!}
N 340 -290 340 0 {lab=lan}
N 340 0 340 340 {lab=lan}
N 340 400 340 440 {lab=VEE}
N -340 0 -180 0 {lab=la}
N 180 0 340 0 {lab=lan}
N -140 0 -80 0 {lab=sub!}
N 80 0 140 0 {lab=sub!}
N -140 -440 -140 -280 {lab=VCC}
N 140 -440 140 -280 {lab=VCC}
N -140 -220 -140 -130 {lab=Y_N}
N -140 -130 -140 -30 {lab=Y_N}
N -240 -130 -140 -130 {lab=Y_N}
N 140 -220 140 -130 {lab=Y}
N 140 -130 140 -30 {lab=Y}
N 140 -130 240 -130 {lab=Y}
N -140 30 0 30 {lab=ne}
N 0 30 140 30 {lab=ne}
N 0 30 0 70 {lab=ne}
N 0 70 0 100 {lab=ne}
N -40 70 -40 130 {lab=ne}
N -40 70 0 70 {lab=ne}
N 0 130 60 130 {lab=sub!}
N 0 160 0 210 {lab=nt}
N -120 240 -40 240 {lab=VB}
N 0 240 60 240 {lab=sub!}
N 0 270 0 320 {lab=nte}
N 0 380 0 440 {lab=VEE}
N 200 250 200 270 {lab=VEE}
N 200 330 200 350 {lab=sub!}
N -460 -440 -340 -440 {lab=VCC}
N -460 440 -340 440 {lab=VEE}
N 140 -440 340 -440 {lab=VCC}
N 0 440 340 440 {lab=VEE}
N -340 -440 -140 -440 {lab=VCC}
N -140 -440 140 -440 {lab=VCC}
N -340 440 0 440 {lab=VEE}
C {iopin.sym} -460 -440 0 1 {name=p5 lab=VCC}
C {iopin.sym} -460 440 0 1 {name=p6 lab=VEE}
C {sg13g2_pr/npn13G2.sym} -360 -320 0 0 {name=QFA
model=npn13G2
spiceprefix=X
Nx=1
}
C {ipin.sym} -440 -320 0 0 {name=p0 lab=A}
C {lab_pin.sym} -280 -320 0 1 {name=l1 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} -340 370 0 0 {name=RFA
w=1e-6
l=22.9e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=5.988k
}
C {sg13g2_pr/npn13G2.sym} 360 -320 0 1 {name=QFAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {ipin.sym} 440 -320 0 1 {name=p1 lab=A_N}
C {lab_pin.sym} 280 -320 0 0 {name=l2 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 340 370 0 1 {name=RFAN
w=1e-6
l=22.9e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=5.988k
}
C {sg13g2_pr/npn13G2.sym} -160 0 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=QS2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -250 0 0 1 {name=l3 sig_type=std_logic lab=la}
C {lab_pin.sym} 250 0 0 0 {name=l4 sig_type=std_logic lab=lan}
C {lab_pin.sym} -80 0 0 1 {name=l5 sig_type=std_logic lab=sub!}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} -140 -250 0 0 {name=RL1
w=2e-6
l=2.815e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=399.9
}
C {sg13g2_pr/rppd.sym} 140 -250 0 1 {name=RL2
w=2e-6
l=2.815e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=399.9
}
C {opin.sym} -240 -130 0 1 {name=p3 lab=Y_N}
C {opin.sym} 240 -130 0 0 {name=p2 lab=Y}
C {sg13g2_pr/npn13G2.sym} -20 130 0 0 {name=QDS
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 0 50 0 1 {name=l7 sig_type=std_logic lab=ne}
C {lab_pin.sym} 60 130 0 1 {name=l8 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} -20 240 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 0 180 0 0 {name=l9 sig_type=std_logic lab=nt}
C {ipin.sym} -120 240 0 0 {name=p4 lab=VB}
C {lab_pin.sym} 60 240 0 1 {name=l10 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=RET
w=2e-6
l=0.5e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=99.81
}
C {lab_pin.sym} 0 290 0 0 {name=l11 sig_type=std_logic lab=nte}
C {sg13g2_pr/ptap1.sym} 200 300 0 0 {name=TAP
model=ptap1
spiceprefix=X
w=1.0222e-6
l=45.9978e-6
}
C {lab_pin.sym} 200 250 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 200 350 0 1 {name=l13 sig_type=std_logic lab=sub!}
