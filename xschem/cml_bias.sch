v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_bias.sch: tail bias from a reference current
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -180 -400 320 -400 {lab=VCC}
N 220 320 320 320 {lab=VEE}
N -180 -350 -180 -330 {lab=VCC}
N -180 -400 -180 -350 {lab=VCC}
N -220 -350 -220 -300 {lab=VCC}
N -220 -350 -180 -350 {lab=VCC}
N -180 -300 -120 -300 {lab=sub!}
N -180 -270 -180 -240 {lab=nd1}
N -180 -240 -180 -220 {lab=nd1}
N -220 -240 -220 -190 {lab=nd1}
N -220 -240 -180 -240 {lab=nd1}
N -180 -190 -120 -190 {lab=sub!}
N -180 -160 -180 -110 {lab=nfc}
N -260 -80 -220 -80 {lab=IREF}
N -180 -80 -120 -80 {lab=sub!}
N -180 -50 -180 20 {lab=nvbf}
N -180 20 -180 60 {lab=nvbf}
N -180 60 -180 140 {lab=nvbf}
N -180 200 -180 320 {lab=VEE}
N -280 60 -180 60 {lab=nvbf}
N -280 60 -280 90 {lab=nvbf}
N -280 150 -280 220 {lab=VB}
N -400 220 -280 220 {lab=VB}
N 220 -240 220 -210 {lab=IREF}
N 220 -300 220 -240 {lab=IREF}
N 60 -300 220 -300 {lab=IREF}
N 180 -240 180 -180 {lab=IREF}
N 180 -240 220 -240 {lab=IREF}
N 220 -180 280 -180 {lab=sub!}
N 220 -150 220 -10 {lab=nrc}
N -180 20 180 20 {lab=nvbf}
N 220 20 280 20 {lab=sub!}
N 220 50 220 140 {lab=nre}
N 220 200 220 320 {lab=VEE}
N 40 150 40 170 {lab=VEE}
N 40 230 40 250 {lab=sub!}
N -420 -400 -180 -400 {lab=VCC}
N -420 320 -180 320 {lab=VEE}
N -180 320 220 320 {lab=VEE}
C {iopin.sym} -420 -400 0 1 {name=p2 lab=VCC}
C {iopin.sym} -420 320 0 1 {name=p3 lab=VEE}
C {sg13g2_pr/npn13G2.sym} -200 -300 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -120 -300 0 1 {name=l1 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} -200 -190 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -180 -260 0 1 {name=l2 sig_type=std_logic lab=nd1}
C {lab_pin.sym} -120 -190 0 1 {name=l3 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} -200 -80 0 0 {name=QF
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -180 -130 0 1 {name=l4 sig_type=std_logic lab=nfc}
C {lab_pin.sym} -260 -80 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -120 -80 0 1 {name=l6 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} -180 170 0 0 {name=RPD
w=1e-6
l=10e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=2.654k
}
C {sg13g2_pr/rppd.sym} -280 120 0 1 {name=RISO
w=1e-6
l=0.89e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=300
}
C {lab_pin.sym} -230 60 0 0 {name=l7 sig_type=std_logic lab=nvbf}
C {opin.sym} -400 220 0 1 {name=p1 lab=VB}
C {sg13g2_pr/npn13G2.sym} 200 -180 0 0 {name=QDR
model=npn13G2
spiceprefix=X
Nx=1
}
C {ipin.sym} 60 -300 0 0 {name=p0 lab=IREF}
C {lab_pin.sym} 280 -180 0 1 {name=l8 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 200 20 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -80 0 1 {name=l9 sig_type=std_logic lab=nrc}
C {lab_pin.sym} 280 20 0 1 {name=l10 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 220 170 0 0 {name=RER
w=1e-6
l=0.5e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
value=199.2
}
C {lab_pin.sym} 220 90 0 1 {name=l11 sig_type=std_logic lab=nre}
C {sg13g2_pr/ptap1.sym} 40 200 0 0 {name=TAP
model=ptap1
spiceprefix=X
w=0.8e-6
l=3e-6
}
C {lab_pin.sym} 40 150 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 40 250 0 1 {name=l13 sig_type=std_logic lab=sub!}
