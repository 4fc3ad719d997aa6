v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_latch_2.sch: triple current-voted D latch, written by cml_latch_2.py
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p0 lab=D}
C {ipin.sym} -400 -1140 0 0 {name=p1 lab=D_N}
C {ipin.sym} -400 -1080 0 0 {name=p2 lab=CLK}
C {ipin.sym} -400 -1020 0 0 {name=p3 lab=CLK_N}
C {opin.sym} -400 -960 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -900 0 0 {name=p5 lab=Q_N}
C {ipin.sym} -400 -840 0 0 {name=p6 lab=VB}
C {iopin.sym} -400 -780 0 0 {name=p7 lab=VCC}
C {iopin.sym} -400 -720 0 0 {name=p8 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -1200 0 0 {name=QFD
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -1230 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -1170 0 0 {name=l3 sig_type=std_logic lab=dl}
C {lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 200 -1200 0 0 {name=RFD
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -1230 0 0 {name=l5 sig_type=std_logic lab=dl}
C {lab_pin.sym} 200 -1170 0 0 {name=l6 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 400 -1200 0 0 {name=QFDN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -1230 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 -1200 0 0 {name=l8 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 420 -1170 0 0 {name=l9 sig_type=std_logic lab=dl_n}
C {lab_pin.sym} 420 -1200 0 0 {name=l10 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 600 -1200 0 0 {name=RFDN
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -1230 0 0 {name=l11 sig_type=std_logic lab=dl_n}
C {lab_pin.sym} 600 -1170 0 0 {name=l12 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 800 -1200 0 0 {name=RLAP
w=2e-06
l=2.815e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -1230 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 -1170 0 0 {name=l14 sig_type=std_logic lab=Q}
C {sg13g2_pr/rppd.sym} 1000 -1200 0 0 {name=RLAN
w=2e-06
l=2.815e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -1230 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -1170 0 0 {name=l16 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/npn13G2.sym} 1200 -1200 0 0 {name=QDAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -1230 0 0 {name=l17 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1180 -1200 0 0 {name=l18 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1220 -1170 0 0 {name=l19 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1220 -1200 0 0 {name=l20 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1400 -1200 0 0 {name=QDAP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -1230 0 0 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 -1200 0 0 {name=l22 sig_type=std_logic lab=dl_n}
C {lab_pin.sym} 1420 -1170 0 0 {name=l23 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1420 -1200 0 0 {name=l24 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1600 -1200 0 0 {name=QCA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -1230 0 0 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 -1200 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 -1170 0 0 {name=l27 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 1620 -1200 0 0 {name=l28 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1800 -1200 0 0 {name=RCA1
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -1230 0 0 {name=l29 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 1800 -1170 0 0 {name=l30 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2000 -1200 0 0 {name=QCA1N
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 -1230 0 0 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1980 -1200 0 0 {name=l32 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 2020 -1170 0 0 {name=l33 sig_type=std_logic lab=ca1_n}
C {lab_pin.sym} 2020 -1200 0 0 {name=l34 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2200 -1200 0 0 {name=RCA1N
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -1230 0 0 {name=l35 sig_type=std_logic lab=ca1_n}
C {lab_pin.sym} 2200 -1170 0 0 {name=l36 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -1040 0 0 {name=QKA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -1070 0 0 {name=l37 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -1040 0 0 {name=l38 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -1010 0 0 {name=l39 sig_type=std_logic lab=ka}
C {lab_pin.sym} 20 -1040 0 0 {name=l40 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 200 -1040 0 0 {name=QCA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -1070 0 0 {name=l41 sig_type=std_logic lab=ka}
C {lab_pin.sym} 180 -1040 0 0 {name=l42 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 220 -1010 0 0 {name=l43 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 220 -1040 0 0 {name=l44 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 400 -1040 0 0 {name=RCA2
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -1070 0 0 {name=l45 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 400 -1010 0 0 {name=l46 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -1040 0 0 {name=QCA2N
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -1070 0 0 {name=l47 sig_type=std_logic lab=ka}
C {lab_pin.sym} 580 -1040 0 0 {name=l48 sig_type=std_logic lab=ca1_n}
C {lab_pin.sym} 620 -1010 0 0 {name=l49 sig_type=std_logic lab=ca2_n}
C {lab_pin.sym} 620 -1040 0 0 {name=l50 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 800 -1040 0 0 {name=RCA2N
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -1070 0 0 {name=l51 sig_type=std_logic lab=ca2_n}
C {lab_pin.sym} 800 -1010 0 0 {name=l52 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 1000 -1040 0 0 {name=RVA
w=5e-07
l=7.6e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -1070 0 0 {name=l53 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1000 -1010 0 0 {name=l54 sig_type=std_logic lab=vba}
C {sg13g2_pr/cap_cmim.sym} 1200 -1040 0 0 {name=CVA
model=cap_cmim
spiceprefix=X
w=8.2e-06
l=8.2e-06
m=1
}
C {lab_pin.sym} 1200 -1070 0 0 {name=l55 sig_type=std_logic lab=vba}
C {lab_pin.sym} 1200 -1010 0 0 {name=l56 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1400 -1040 0 0 {name=QCKAA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -1070 0 0 {name=l57 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1380 -1040 0 0 {name=l58 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 1420 -1010 0 0 {name=l59 sig_type=std_logic lab=taa}
C {lab_pin.sym} 1420 -1040 0 0 {name=l60 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1600 -1040 0 0 {name=QCKAAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -1070 0 0 {name=l61 sig_type=std_logic lab=haa}
C {lab_pin.sym} 1580 -1040 0 0 {name=l62 sig_type=std_logic lab=ca2_n}
C {lab_pin.sym} 1620 -1010 0 0 {name=l63 sig_type=std_logic lab=taa}
C {lab_pin.sym} 1620 -1040 0 0 {name=l64 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1800 -1040 0 0 {name=QTAA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 -1070 0 0 {name=l65 sig_type=std_logic lab=taa}
C {lab_pin.sym} 1780 -1040 0 0 {name=l66 sig_type=std_logic lab=vba}
C {lab_pin.sym} 1820 -1010 0 0 {name=l67 sig_type=std_logic lab=raa}
C {lab_pin.sym} 1820 -1040 0 0 {name=l68 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2000 -1040 0 0 {name=RTAA
w=1e-06
l=6.5e-07
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -1070 0 0 {name=l69 sig_type=std_logic lab=raa}
C {lab_pin.sym} 2000 -1010 0 0 {name=l70 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2200 -1040 0 0 {name=QHAAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 -1070 0 0 {name=l71 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 2180 -1040 0 0 {name=l72 sig_type=std_logic lab=faa}
C {lab_pin.sym} 2220 -1010 0 0 {name=l73 sig_type=std_logic lab=haa}
C {lab_pin.sym} 2220 -1040 0 0 {name=l74 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 0 -880 0 0 {name=QHAAP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -910 0 0 {name=l75 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 -880 0 0 {name=l76 sig_type=std_logic lab=faa_n}
C {lab_pin.sym} 20 -850 0 0 {name=l77 sig_type=std_logic lab=haa}
C {lab_pin.sym} 20 -880 0 0 {name=l78 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 200 -880 0 0 {name=QFAA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -910 0 0 {name=l79 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 -880 0 0 {name=l80 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 -850 0 0 {name=l81 sig_type=std_logic lab=faa}
C {lab_pin.sym} 220 -880 0 0 {name=l82 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 400 -880 0 0 {name=RFAA
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -910 0 0 {name=l83 sig_type=std_logic lab=faa}
C {lab_pin.sym} 400 -850 0 0 {name=l84 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -880 0 0 {name=QFAAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -910 0 0 {name=l85 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 580 -880 0 0 {name=l86 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 620 -850 0 0 {name=l87 sig_type=std_logic lab=faa_n}
C {lab_pin.sym} 620 -880 0 0 {name=l88 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 800 -880 0 0 {name=RFAAN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -910 0 0 {name=l89 sig_type=std_logic lab=faa_n}
C {lab_pin.sym} 800 -850 0 0 {name=l90 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1000 -880 0 0 {name=QCKAB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -910 0 0 {name=l91 sig_type=std_logic lab=ea}
C {lab_pin.sym} 980 -880 0 0 {name=l92 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 1020 -850 0 0 {name=l93 sig_type=std_logic lab=tab}
C {lab_pin.sym} 1020 -880 0 0 {name=l94 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1200 -880 0 0 {name=QCKABN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -910 0 0 {name=l95 sig_type=std_logic lab=hab}
C {lab_pin.sym} 1180 -880 0 0 {name=l96 sig_type=std_logic lab=ca2_n}
C {lab_pin.sym} 1220 -850 0 0 {name=l97 sig_type=std_logic lab=tab}
C {lab_pin.sym} 1220 -880 0 0 {name=l98 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1400 -880 0 0 {name=QTAB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -910 0 0 {name=l99 sig_type=std_logic lab=tab}
C {lab_pin.sym} 1380 -880 0 0 {name=l100 sig_type=std_logic lab=vba}
C {lab_pin.sym} 1420 -850 0 0 {name=l101 sig_type=std_logic lab=rab}
C {lab_pin.sym} 1420 -880 0 0 {name=l102 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1600 -880 0 0 {name=RTAB
w=1e-06
l=1.22e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -910 0 0 {name=l103 sig_type=std_logic lab=rab}
C {lab_pin.sym} 1600 -850 0 0 {name=l104 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1800 -880 0 0 {name=QHABN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 -910 0 0 {name=l105 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1780 -880 0 0 {name=l106 sig_type=std_logic lab=fab}
C {lab_pin.sym} 1820 -850 0 0 {name=l107 sig_type=std_logic lab=hab}
C {lab_pin.sym} 1820 -880 0 0 {name=l108 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 2000 -880 0 0 {name=QHABP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 -910 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1980 -880 0 0 {name=l110 sig_type=std_logic lab=fab_n}
C {lab_pin.sym} 2020 -850 0 0 {name=l111 sig_type=std_logic lab=hab}
C {lab_pin.sym} 2020 -880 0 0 {name=l112 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 2200 -880 0 0 {name=QFAB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 -910 0 0 {name=l113 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2180 -880 0 0 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 -850 0 0 {name=l115 sig_type=std_logic lab=fab}
C {lab_pin.sym} 2220 -880 0 0 {name=l116 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=RFAB
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -750 0 0 {name=l117 sig_type=std_logic lab=fab}
C {lab_pin.sym} 0 -690 0 0 {name=l118 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 -720 0 0 {name=QFABN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -750 0 0 {name=l119 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 -720 0 0 {name=l120 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 220 -690 0 0 {name=l121 sig_type=std_logic lab=fab_n}
C {lab_pin.sym} 220 -720 0 0 {name=l122 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 400 -720 0 0 {name=RFABN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -750 0 0 {name=l123 sig_type=std_logic lab=fab_n}
C {lab_pin.sym} 400 -690 0 0 {name=l124 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -720 0 0 {name=QCKAC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -750 0 0 {name=l125 sig_type=std_logic lab=ea}
C {lab_pin.sym} 580 -720 0 0 {name=l126 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 620 -690 0 0 {name=l127 sig_type=std_logic lab=tac}
C {lab_pin.sym} 620 -720 0 0 {name=l128 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 800 -720 0 0 {name=QCKACN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -750 0 0 {name=l129 sig_type=std_logic lab=hac}
C {lab_pin.sym} 780 -720 0 0 {name=l130 sig_type=std_logic lab=ca2_n}
C {lab_pin.sym} 820 -690 0 0 {name=l131 sig_type=std_logic lab=tac}
C {lab_pin.sym} 820 -720 0 0 {name=l132 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1000 -720 0 0 {name=QTAC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -750 0 0 {name=l133 sig_type=std_logic lab=tac}
C {lab_pin.sym} 980 -720 0 0 {name=l134 sig_type=std_logic lab=vba}
C {lab_pin.sym} 1020 -690 0 0 {name=l135 sig_type=std_logic lab=rac}
C {lab_pin.sym} 1020 -720 0 0 {name=l136 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1200 -720 0 0 {name=RTAC
w=1e-06
l=1.22e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -750 0 0 {name=l137 sig_type=std_logic lab=rac}
C {lab_pin.sym} 1200 -690 0 0 {name=l138 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1400 -720 0 0 {name=QHACN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -750 0 0 {name=l139 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1380 -720 0 0 {name=l140 sig_type=std_logic lab=fac}
C {lab_pin.sym} 1420 -690 0 0 {name=l141 sig_type=std_logic lab=hac}
C {lab_pin.sym} 1420 -720 0 0 {name=l142 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1600 -720 0 0 {name=QHACP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -750 0 0 {name=l143 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 -720 0 0 {name=l144 sig_type=std_logic lab=fac_n}
C {lab_pin.sym} 1620 -690 0 0 {name=l145 sig_type=std_logic lab=hac}
C {lab_pin.sym} 1620 -720 0 0 {name=l146 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1800 -720 0 0 {name=QFAC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 -750 0 0 {name=l147 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1780 -720 0 0 {name=l148 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1820 -690 0 0 {name=l149 sig_type=std_logic lab=fac}
C {lab_pin.sym} 1820 -720 0 0 {name=l150 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2000 -720 0 0 {name=RFAC
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -750 0 0 {name=l151 sig_type=std_logic lab=fac}
C {lab_pin.sym} 2000 -690 0 0 {name=l152 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2200 -720 0 0 {name=QFACN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 -750 0 0 {name=l153 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2180 -720 0 0 {name=l154 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} 2220 -690 0 0 {name=l155 sig_type=std_logic lab=fac_n}
C {lab_pin.sym} 2220 -720 0 0 {name=l156 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=RFACN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -590 0 0 {name=l157 sig_type=std_logic lab=fac_n}
C {lab_pin.sym} 0 -530 0 0 {name=l158 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 200 -560 0 0 {name=RLBP
w=2e-06
l=2.815e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -590 0 0 {name=l159 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -530 0 0 {name=l160 sig_type=std_logic lab=qb}
C {sg13g2_pr/rppd.sym} 400 -560 0 0 {name=RLBN
w=2e-06
l=2.815e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -590 0 0 {name=l161 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 -530 0 0 {name=l162 sig_type=std_logic lab=qb_n}
C {sg13g2_pr/npn13G2.sym} 600 -560 0 0 {name=QDBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -590 0 0 {name=l163 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 580 -560 0 0 {name=l164 sig_type=std_logic lab=dl}
C {lab_pin.sym} 620 -530 0 0 {name=l165 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 -560 0 0 {name=l166 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 800 -560 0 0 {name=QDBP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -590 0 0 {name=l167 sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 -560 0 0 {name=l168 sig_type=std_logic lab=dl_n}
C {lab_pin.sym} 820 -530 0 0 {name=l169 sig_type=std_logic lab=eb}
C {lab_pin.sym} 820 -560 0 0 {name=l170 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1000 -560 0 0 {name=QCB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -590 0 0 {name=l171 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 -560 0 0 {name=l172 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -530 0 0 {name=l173 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1020 -560 0 0 {name=l174 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1200 -560 0 0 {name=RCB1
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -590 0 0 {name=l175 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1200 -530 0 0 {name=l176 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1400 -560 0 0 {name=QCB1N
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -590 0 0 {name=l177 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 -560 0 0 {name=l178 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 1420 -530 0 0 {name=l179 sig_type=std_logic lab=cb1_n}
C {lab_pin.sym} 1420 -560 0 0 {name=l180 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1600 -560 0 0 {name=RCB1N
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -590 0 0 {name=l181 sig_type=std_logic lab=cb1_n}
C {lab_pin.sym} 1600 -530 0 0 {name=l182 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1800 -560 0 0 {name=QKB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 -590 0 0 {name=l183 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1780 -560 0 0 {name=l184 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1820 -530 0 0 {name=l185 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1820 -560 0 0 {name=l186 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 2000 -560 0 0 {name=QCB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 -590 0 0 {name=l187 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1980 -560 0 0 {name=l188 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 2020 -530 0 0 {name=l189 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2020 -560 0 0 {name=l190 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2200 -560 0 0 {name=RCB2
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -590 0 0 {name=l191 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 2200 -530 0 0 {name=l192 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=QCB2N
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -430 0 0 {name=l193 sig_type=std_logic lab=kb}
C {lab_pin.sym} -20 -400 0 0 {name=l194 sig_type=std_logic lab=cb1_n}
C {lab_pin.sym} 20 -370 0 0 {name=l195 sig_type=std_logic lab=cb2_n}
C {lab_pin.sym} 20 -400 0 0 {name=l196 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RCB2N
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -430 0 0 {name=l197 sig_type=std_logic lab=cb2_n}
C {lab_pin.sym} 200 -370 0 0 {name=l198 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RVB
w=5e-07
l=7.6e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -430 0 0 {name=l199 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 -370 0 0 {name=l200 sig_type=std_logic lab=vbb}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CVB
model=cap_cmim
spiceprefix=X
w=8.2e-06
l=8.2e-06
m=1
}
C {lab_pin.sym} 600 -430 0 0 {name=l201 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 600 -370 0 0 {name=l202 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=QCKBA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -430 0 0 {name=l203 sig_type=std_logic lab=eb}
C {lab_pin.sym} 780 -400 0 0 {name=l204 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 820 -370 0 0 {name=l205 sig_type=std_logic lab=tba}
C {lab_pin.sym} 820 -400 0 0 {name=l206 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=QCKBAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -430 0 0 {name=l207 sig_type=std_logic lab=hba}
C {lab_pin.sym} 980 -400 0 0 {name=l208 sig_type=std_logic lab=cb2_n}
C {lab_pin.sym} 1020 -370 0 0 {name=l209 sig_type=std_logic lab=tba}
C {lab_pin.sym} 1020 -400 0 0 {name=l210 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=QTBA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -430 0 0 {name=l211 sig_type=std_logic lab=tba}
C {lab_pin.sym} 1180 -400 0 0 {name=l212 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1220 -370 0 0 {name=l213 sig_type=std_logic lab=rba}
C {lab_pin.sym} 1220 -400 0 0 {name=l214 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RTBA
w=1e-06
l=1.22e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -430 0 0 {name=l215 sig_type=std_logic lab=rba}
C {lab_pin.sym} 1400 -370 0 0 {name=l216 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 0 {name=QHBAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -430 0 0 {name=l217 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 1580 -400 0 0 {name=l218 sig_type=std_logic lab=fba}
C {lab_pin.sym} 1620 -370 0 0 {name=l219 sig_type=std_logic lab=hba}
C {lab_pin.sym} 1620 -400 0 0 {name=l220 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1800 -400 0 0 {name=QHBAP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 -430 0 0 {name=l221 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -400 0 0 {name=l222 sig_type=std_logic lab=fba_n}
C {lab_pin.sym} 1820 -370 0 0 {name=l223 sig_type=std_logic lab=hba}
C {lab_pin.sym} 1820 -400 0 0 {name=l224 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 2000 -400 0 0 {name=QFBA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 -430 0 0 {name=l225 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1980 -400 0 0 {name=l226 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 -370 0 0 {name=l227 sig_type=std_logic lab=fba}
C {lab_pin.sym} 2020 -400 0 0 {name=l228 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=RFBA
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -430 0 0 {name=l229 sig_type=std_logic lab=fba}
C {lab_pin.sym} 2200 -370 0 0 {name=l230 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -240 0 0 {name=QFBAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -270 0 0 {name=l231 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -240 0 0 {name=l232 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 20 -210 0 0 {name=l233 sig_type=std_logic lab=fba_n}
C {lab_pin.sym} 20 -240 0 0 {name=l234 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 200 -240 0 0 {name=RFBAN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -270 0 0 {name=l235 sig_type=std_logic lab=fba_n}
C {lab_pin.sym} 200 -210 0 0 {name=l236 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 400 -240 0 0 {name=QCKBB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -270 0 0 {name=l237 sig_type=std_logic lab=eb}
C {lab_pin.sym} 380 -240 0 0 {name=l238 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 420 -210 0 0 {name=l239 sig_type=std_logic lab=tbb}
C {lab_pin.sym} 420 -240 0 0 {name=l240 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 600 -240 0 0 {name=QCKBBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -270 0 0 {name=l241 sig_type=std_logic lab=hbb}
C {lab_pin.sym} 580 -240 0 0 {name=l242 sig_type=std_logic lab=cb2_n}
C {lab_pin.sym} 620 -210 0 0 {name=l243 sig_type=std_logic lab=tbb}
C {lab_pin.sym} 620 -240 0 0 {name=l244 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 800 -240 0 0 {name=QTBB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -270 0 0 {name=l245 sig_type=std_logic lab=tbb}
C {lab_pin.sym} 780 -240 0 0 {name=l246 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 820 -210 0 0 {name=l247 sig_type=std_logic lab=rbb}
C {lab_pin.sym} 820 -240 0 0 {name=l248 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=RTBB
w=1e-06
l=6.5e-07
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -270 0 0 {name=l249 sig_type=std_logic lab=rbb}
C {lab_pin.sym} 1000 -210 0 0 {name=l250 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 -240 0 0 {name=QHBBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -270 0 0 {name=l251 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 1180 -240 0 0 {name=l252 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 1220 -210 0 0 {name=l253 sig_type=std_logic lab=hbb}
C {lab_pin.sym} 1220 -240 0 0 {name=l254 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1400 -240 0 0 {name=QHBBP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -270 0 0 {name=l255 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 -240 0 0 {name=l256 sig_type=std_logic lab=fbb_n}
C {lab_pin.sym} 1420 -210 0 0 {name=l257 sig_type=std_logic lab=hbb}
C {lab_pin.sym} 1420 -240 0 0 {name=l258 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1600 -240 0 0 {name=QFBB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -270 0 0 {name=l259 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 -240 0 0 {name=l260 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -210 0 0 {name=l261 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 1620 -240 0 0 {name=l262 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1800 -240 0 0 {name=RFBB
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -270 0 0 {name=l263 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 1800 -210 0 0 {name=l264 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2000 -240 0 0 {name=QFBBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 -270 0 0 {name=l265 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1980 -240 0 0 {name=l266 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 2020 -210 0 0 {name=l267 sig_type=std_logic lab=fbb_n}
C {lab_pin.sym} 2020 -240 0 0 {name=l268 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2200 -240 0 0 {name=RFBBN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -270 0 0 {name=l269 sig_type=std_logic lab=fbb_n}
C {lab_pin.sym} 2200 -210 0 0 {name=l270 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=QCKBC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -110 0 0 {name=l271 sig_type=std_logic lab=eb}
C {lab_pin.sym} -20 -80 0 0 {name=l272 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 20 -50 0 0 {name=l273 sig_type=std_logic lab=tbc}
C {lab_pin.sym} 20 -80 0 0 {name=l274 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 200 -80 0 0 {name=QCKBCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -110 0 0 {name=l275 sig_type=std_logic lab=hbc}
C {lab_pin.sym} 180 -80 0 0 {name=l276 sig_type=std_logic lab=cb2_n}
C {lab_pin.sym} 220 -50 0 0 {name=l277 sig_type=std_logic lab=tbc}
C {lab_pin.sym} 220 -80 0 0 {name=l278 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 400 -80 0 0 {name=QTBC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -110 0 0 {name=l279 sig_type=std_logic lab=tbc}
C {lab_pin.sym} 380 -80 0 0 {name=l280 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 420 -50 0 0 {name=l281 sig_type=std_logic lab=rbc}
C {lab_pin.sym} 420 -80 0 0 {name=l282 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 600 -80 0 0 {name=RTBC
w=1e-06
l=1.22e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -110 0 0 {name=l283 sig_type=std_logic lab=rbc}
C {lab_pin.sym} 600 -50 0 0 {name=l284 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 -80 0 0 {name=QHBCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -110 0 0 {name=l285 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 780 -80 0 0 {name=l286 sig_type=std_logic lab=fbc}
C {lab_pin.sym} 820 -50 0 0 {name=l287 sig_type=std_logic lab=hbc}
C {lab_pin.sym} 820 -80 0 0 {name=l288 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1000 -80 0 0 {name=QHBCP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -110 0 0 {name=l289 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 -80 0 0 {name=l290 sig_type=std_logic lab=fbc_n}
C {lab_pin.sym} 1020 -50 0 0 {name=l291 sig_type=std_logic lab=hbc}
C {lab_pin.sym} 1020 -80 0 0 {name=l292 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1200 -80 0 0 {name=QFBC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -110 0 0 {name=l293 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1180 -80 0 0 {name=l294 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1220 -50 0 0 {name=l295 sig_type=std_logic lab=fbc}
C {lab_pin.sym} 1220 -80 0 0 {name=l296 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1400 -80 0 0 {name=RFBC
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -110 0 0 {name=l297 sig_type=std_logic lab=fbc}
C {lab_pin.sym} 1400 -50 0 0 {name=l298 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1600 -80 0 0 {name=QFBCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -110 0 0 {name=l299 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 -80 0 0 {name=l300 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} 1620 -50 0 0 {name=l301 sig_type=std_logic lab=fbc_n}
C {lab_pin.sym} 1620 -80 0 0 {name=l302 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1800 -80 0 0 {name=RFBCN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -110 0 0 {name=l303 sig_type=std_logic lab=fbc_n}
C {lab_pin.sym} 1800 -50 0 0 {name=l304 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 2000 -80 0 0 {name=RLCP
w=2e-06
l=2.815e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -110 0 0 {name=l305 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2000 -50 0 0 {name=l306 sig_type=std_logic lab=qc}
C {sg13g2_pr/rppd.sym} 2200 -80 0 0 {name=RLCN
w=2e-06
l=2.815e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -110 0 0 {name=l307 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2200 -50 0 0 {name=l308 sig_type=std_logic lab=qc_n}
C {sg13g2_pr/npn13G2.sym} 0 80 0 0 {name=QDCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 50 0 0 {name=l309 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} -20 80 0 0 {name=l310 sig_type=std_logic lab=dl}
C {lab_pin.sym} 20 110 0 0 {name=l311 sig_type=std_logic lab=ec}
C {lab_pin.sym} 20 80 0 0 {name=l312 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 200 80 0 0 {name=QDCP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 50 0 0 {name=l313 sig_type=std_logic lab=qc}
C {lab_pin.sym} 180 80 0 0 {name=l314 sig_type=std_logic lab=dl_n}
C {lab_pin.sym} 220 110 0 0 {name=l315 sig_type=std_logic lab=ec}
C {lab_pin.sym} 220 80 0 0 {name=l316 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 400 80 0 0 {name=QCC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 50 0 0 {name=l317 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 80 0 0 {name=l318 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 110 0 0 {name=l319 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 420 80 0 0 {name=l320 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 600 80 0 0 {name=RCC1
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 50 0 0 {name=l321 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 600 110 0 0 {name=l322 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 80 0 0 {name=QCC1N
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 50 0 0 {name=l323 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 80 0 0 {name=l324 sig_type=std_logic lab=CLK_N}
C {lab_pin.sym} 820 110 0 0 {name=l325 sig_type=std_logic lab=cc1_n}
C {lab_pin.sym} 820 80 0 0 {name=l326 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1000 80 0 0 {name=RCC1N
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 50 0 0 {name=l327 sig_type=std_logic lab=cc1_n}
C {lab_pin.sym} 1000 110 0 0 {name=l328 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 80 0 0 {name=QKC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 50 0 0 {name=l329 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1180 80 0 0 {name=l330 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 110 0 0 {name=l331 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1220 80 0 0 {name=l332 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1400 80 0 0 {name=QCC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 50 0 0 {name=l333 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1380 80 0 0 {name=l334 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 1420 110 0 0 {name=l335 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 1420 80 0 0 {name=l336 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1600 80 0 0 {name=RCC2
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 50 0 0 {name=l337 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 1600 110 0 0 {name=l338 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1800 80 0 0 {name=QCC2N
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 50 0 0 {name=l339 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1780 80 0 0 {name=l340 sig_type=std_logic lab=cc1_n}
C {lab_pin.sym} 1820 110 0 0 {name=l341 sig_type=std_logic lab=cc2_n}
C {lab_pin.sym} 1820 80 0 0 {name=l342 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2000 80 0 0 {name=RCC2N
w=1e-06
l=2.29e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 50 0 0 {name=l343 sig_type=std_logic lab=cc2_n}
C {lab_pin.sym} 2000 110 0 0 {name=l344 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 2200 80 0 0 {name=RVC
w=5e-07
l=7.6e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 50 0 0 {name=l345 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2200 110 0 0 {name=l346 sig_type=std_logic lab=vbc}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CVC
model=cap_cmim
spiceprefix=X
w=8.2e-06
l=8.2e-06
m=1
}
C {lab_pin.sym} 0 210 0 0 {name=l347 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 0 270 0 0 {name=l348 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 240 0 0 {name=QCKCA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 210 0 0 {name=l349 sig_type=std_logic lab=ec}
C {lab_pin.sym} 180 240 0 0 {name=l350 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 220 270 0 0 {name=l351 sig_type=std_logic lab=tca}
C {lab_pin.sym} 220 240 0 0 {name=l352 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 400 240 0 0 {name=QCKCAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 210 0 0 {name=l353 sig_type=std_logic lab=hca}
C {lab_pin.sym} 380 240 0 0 {name=l354 sig_type=std_logic lab=cc2_n}
C {lab_pin.sym} 420 270 0 0 {name=l355 sig_type=std_logic lab=tca}
C {lab_pin.sym} 420 240 0 0 {name=l356 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 600 240 0 0 {name=QTCA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 210 0 0 {name=l357 sig_type=std_logic lab=tca}
C {lab_pin.sym} 580 240 0 0 {name=l358 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 270 0 0 {name=l359 sig_type=std_logic lab=rca}
C {lab_pin.sym} 620 240 0 0 {name=l360 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 800 240 0 0 {name=RTCA
w=1e-06
l=1.22e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 210 0 0 {name=l361 sig_type=std_logic lab=rca}
C {lab_pin.sym} 800 270 0 0 {name=l362 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1000 240 0 0 {name=QHCAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 210 0 0 {name=l363 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} 980 240 0 0 {name=l364 sig_type=std_logic lab=fca}
C {lab_pin.sym} 1020 270 0 0 {name=l365 sig_type=std_logic lab=hca}
C {lab_pin.sym} 1020 240 0 0 {name=l366 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1200 240 0 0 {name=QHCAP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 210 0 0 {name=l367 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1180 240 0 0 {name=l368 sig_type=std_logic lab=fca_n}
C {lab_pin.sym} 1220 270 0 0 {name=l369 sig_type=std_logic lab=hca}
C {lab_pin.sym} 1220 240 0 0 {name=l370 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1400 240 0 0 {name=QFCA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 210 0 0 {name=l371 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 240 0 0 {name=l372 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 270 0 0 {name=l373 sig_type=std_logic lab=fca}
C {lab_pin.sym} 1420 240 0 0 {name=l374 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1600 240 0 0 {name=RFCA
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 210 0 0 {name=l375 sig_type=std_logic lab=fca}
C {lab_pin.sym} 1600 270 0 0 {name=l376 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1800 240 0 0 {name=QFCAN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 210 0 0 {name=l377 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1780 240 0 0 {name=l378 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1820 270 0 0 {name=l379 sig_type=std_logic lab=fca_n}
C {lab_pin.sym} 1820 240 0 0 {name=l380 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 2000 240 0 0 {name=RFCAN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 210 0 0 {name=l381 sig_type=std_logic lab=fca_n}
C {lab_pin.sym} 2000 270 0 0 {name=l382 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2200 240 0 0 {name=QCKCB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 210 0 0 {name=l383 sig_type=std_logic lab=ec}
C {lab_pin.sym} 2180 240 0 0 {name=l384 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 2220 270 0 0 {name=l385 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 2220 240 0 0 {name=l386 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QCKCBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 370 0 0 {name=l387 sig_type=std_logic lab=hcb}
C {lab_pin.sym} -20 400 0 0 {name=l388 sig_type=std_logic lab=cc2_n}
C {lab_pin.sym} 20 430 0 0 {name=l389 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 20 400 0 0 {name=l390 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QTCB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 370 0 0 {name=l391 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 180 400 0 0 {name=l392 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 220 430 0 0 {name=l393 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 220 400 0 0 {name=l394 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RTCB
w=1e-06
l=1.22e-06
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 370 0 0 {name=l395 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 400 430 0 0 {name=l396 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QHCBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 370 0 0 {name=l397 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} 580 400 0 0 {name=l398 sig_type=std_logic lab=fcb}
C {lab_pin.sym} 620 430 0 0 {name=l399 sig_type=std_logic lab=hcb}
C {lab_pin.sym} 620 400 0 0 {name=l400 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QHCBP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 370 0 0 {name=l401 sig_type=std_logic lab=qc}
C {lab_pin.sym} 780 400 0 0 {name=l402 sig_type=std_logic lab=fcb_n}
C {lab_pin.sym} 820 430 0 0 {name=l403 sig_type=std_logic lab=hcb}
C {lab_pin.sym} 820 400 0 0 {name=l404 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QFCB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 370 0 0 {name=l405 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 400 0 0 {name=l406 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 430 0 0 {name=l407 sig_type=std_logic lab=fcb}
C {lab_pin.sym} 1020 400 0 0 {name=l408 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RFCB
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 370 0 0 {name=l409 sig_type=std_logic lab=fcb}
C {lab_pin.sym} 1200 430 0 0 {name=l410 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QFCBN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 370 0 0 {name=l411 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 400 0 0 {name=l412 sig_type=std_logic lab=qb_n}
C {lab_pin.sym} 1420 430 0 0 {name=l413 sig_type=std_logic lab=fcb_n}
C {lab_pin.sym} 1420 400 0 0 {name=l414 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RFCBN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 370 0 0 {name=l415 sig_type=std_logic lab=fcb_n}
C {lab_pin.sym} 1600 430 0 0 {name=l416 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QCKCC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 370 0 0 {name=l417 sig_type=std_logic lab=ec}
C {lab_pin.sym} 1780 400 0 0 {name=l418 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 1820 430 0 0 {name=l419 sig_type=std_logic lab=tcc}
C {lab_pin.sym} 1820 400 0 0 {name=l420 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=QCKCCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2020 370 0 0 {name=l421 sig_type=std_logic lab=hcc}
C {lab_pin.sym} 1980 400 0 0 {name=l422 sig_type=std_logic lab=cc2_n}
C {lab_pin.sym} 2020 430 0 0 {name=l423 sig_type=std_logic lab=tcc}
C {lab_pin.sym} 2020 400 0 0 {name=l424 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=QTCC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 370 0 0 {name=l425 sig_type=std_logic lab=tcc}
C {lab_pin.sym} 2180 400 0 0 {name=l426 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2220 430 0 0 {name=l427 sig_type=std_logic lab=rcc}
C {lab_pin.sym} 2220 400 0 0 {name=l428 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RTCC
w=1e-06
l=6.5e-07
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 530 0 0 {name=l429 sig_type=std_logic lab=rcc}
C {lab_pin.sym} 0 590 0 0 {name=l430 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 560 0 0 {name=QHCCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 530 0 0 {name=l431 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} 180 560 0 0 {name=l432 sig_type=std_logic lab=fcc}
C {lab_pin.sym} 220 590 0 0 {name=l433 sig_type=std_logic lab=hcc}
C {lab_pin.sym} 220 560 0 0 {name=l434 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 400 560 0 0 {name=QHCCP
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 530 0 0 {name=l435 sig_type=std_logic lab=qc}
C {lab_pin.sym} 380 560 0 0 {name=l436 sig_type=std_logic lab=fcc_n}
C {lab_pin.sym} 420 590 0 0 {name=l437 sig_type=std_logic lab=hcc}
C {lab_pin.sym} 420 560 0 0 {name=l438 sig_type=std_logic lab=sub!}
C {sg13g2_pr/npn13G2.sym} 600 560 0 0 {name=QFCC
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 530 0 0 {name=l439 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 580 560 0 0 {name=l440 sig_type=std_logic lab=qc}
C {lab_pin.sym} 620 590 0 0 {name=l441 sig_type=std_logic lab=fcc}
C {lab_pin.sym} 620 560 0 0 {name=l442 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=RFCC
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 530 0 0 {name=l443 sig_type=std_logic lab=fcc}
C {lab_pin.sym} 800 590 0 0 {name=l444 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1000 560 0 0 {name=QFCCN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 530 0 0 {name=l445 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 560 0 0 {name=l446 sig_type=std_logic lab=qc_n}
C {lab_pin.sym} 1020 590 0 0 {name=l447 sig_type=std_logic lab=fcc_n}
C {lab_pin.sym} 1020 560 0 0 {name=l448 sig_type=std_logic lab=sub!}
C {sg13g2_pr/rppd.sym} 1200 560 0 0 {name=RFCCN
w=5e-07
l=4e-05
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 530 0 0 {name=l449 sig_type=std_logic lab=fcc_n}
C {lab_pin.sym} 1200 590 0 0 {name=l450 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ptap1.sym} 1400 560 0 0 {name=TAP
model=ptap1
spiceprefix=X
w=1.0222e-06
l=4.59978e-05
}
C {lab_pin.sym} 1400 530 0 0 {name=l451 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1400 590 0 0 {name=l452 sig_type=std_logic lab=sub!}
