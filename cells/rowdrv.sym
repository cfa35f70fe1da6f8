v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=rst dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=cplb dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=sel dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=selb dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=fon dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=rst_k dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=cplb_k dir=out}
B 5 57.5 17.5 62.5 22.5 {name=selb_k dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -60 -40 -40 -40 {}
T {rst} -36 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {cplb} -36 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {sel} -36 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {selb} -36 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {fon} -36 34 0 0 0.15 0.15 {}
L 4 40 -20 60 -20 {}
T {rst_k} 36 -26 0 1 0.15 0.15 {}
L 4 40 0 60 0 {}
T {cplb_k} 36 -6 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
T {selb_k} 36 14 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {VDDA} 3 -58 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {VSS} 3 46 0 0 0.15 0.15 {}
T {@symname} -36 -90 0 0 0.2 0.2 {}
T {@name} -36 84 0 0 0.2 0.2 {}
