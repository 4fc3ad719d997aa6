v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* cml_bias.sym: symbol of the tail bias generator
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
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VEE dir=inout}
T {IREF} -95 -6 0 0 0.2 0.2 {}
T {VB} 95 -6 0 1 0.2 0.2 {}
T {VCC} -4 -56 0 1 0.2 0.2 {}
T {VEE} -4 44 0 1 0.2 0.2 {}
T {@symname} 0 15 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -80 0 0 0.2 0.2 {}
