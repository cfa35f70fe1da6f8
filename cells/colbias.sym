v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbp dir=out}
L 4 60 -40 80 -40 {}
T {vbp} 55 -46 0 1 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=inout}
L 4 -80 -40 -60 -40 {}
T {ibias} -55 -46 0 0 0.15 0.15 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDA dir=inout}
L 4 -20 -80 -20 -60 {}
T {VDDA} -30 -55 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
L 4 -20 60 -20 80 {}
T {VSS} -30 45 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
