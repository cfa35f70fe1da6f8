v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=in}
L 4 -80 -60 -60 -60 {}
T {in} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fb dir=in}
L 4 -80 -40 -60 -40 {}
T {fb} -55 -46 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
L 4 60 -60 80 -60 {}
T {out} 55 -66 0 1 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbp dir=in}
L 4 -80 -20 -60 -20 {}
T {vbp} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=selb dir=in}
L 4 -80 20 -60 20 {}
T {selb} -55 14 0 0 0.15 0.15 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDDA dir=inout}
L 4 -20 -100 -20 -80 {}
T {VDDA} -30 -75 0 0 0.15 0.15 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
L 4 -20 80 -20 100 {}
T {VSS} -30 65 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
