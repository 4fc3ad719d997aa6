v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_dff_2.sym: symbol of the voted D flip-flop
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 -120 50 -100 50 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -10 -85 0 {}
L 4 -85 0 -100 10 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=D dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D_N dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CLK_N dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=Q dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=Q_N dir=out}
B 5 -122.5 47.5 -117.5 52.5 {name=VB dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VEE dir=inout}
T {D} -95 -56 0 0 0.2 0.2 {}
T {D_N} -95 -36 0 0 0.2 0.2 {}
T {CLK} -95 -6 0 0 0.2 0.2 {}
T {CLK_N} -95 14 0 0 0.2 0.2 {}
T {Q} 95 -56 0 1 0.2 0.2 {}
T {Q_N} 95 -36 0 1 0.2 0.2 {}
T {VB} -95 44 0 0 0.2 0.2 {}
T {VCC} -4 -76 0 1 0.2 0.2 {}
T {VEE} -4 64 0 1 0.2 0.2 {}
T {@symname} 0 5 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
