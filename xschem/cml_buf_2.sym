v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_buf_2.sym: symbol of the E2CL buffer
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
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 -120 30 -100 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=A_N dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=Y dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=Y_N dir=out}
B 5 -122.5 27.5 -117.5 32.5 {name=VB dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VEE dir=inout}
T {A} -95 -36 0 0 0.2 0.2 {}
T {A_N} -95 -16 0 0 0.2 0.2 {}
T {Y} 95 -36 0 1 0.2 0.2 {}
T {Y_N} 95 -16 0 1 0.2 0.2 {}
T {VB} -95 24 0 0 0.2 0.2 {}
T {VCC} -4 -56 0 1 0.2 0.2 {}
T {VEE} -4 44 0 1 0.2 0.2 {}
T {@symname} 0 5 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
