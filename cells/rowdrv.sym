v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=rst dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=cplb dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=sel dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=selb dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=rst_k dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=cplb_k dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 -60 -30 -40 -30 {}
T {rst} -36 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
T {cplb} -36 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {sel} -36 4 0 0 0.15 0.15 {}
L 4 -60 30 -40 30 {}
T {selb} -36 24 0 0 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {rst_k} 36 -36 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {cplb_k} 36 -16 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
T {VDDA} 3 -48 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
T {VSS} 3 36 0 0 0.15 0.15 {}
T {@symname} -36 -80 0 0 0.2 0.2 {}
T {@name} -36 74 0 0 0.2 0.2 {}
