v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=b dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=enb dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -60 -20 -40 -20 {}
T {a} -36 -26 0 0 0.15 0.15 {}
L 4 40 -20 60 -20 {}
T {b} 36 -26 0 1 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {en} -36 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {enb} -36 14 0 0 0.15 0.15 {}
L 4 0 -60 0 -40 {}
T {VDDA} 3 -38 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
T {VSS} 3 26 0 0 0.15 0.15 {}
T {@symname} -36 -70 0 0 0.2 0.2 {}
T {@name} -36 64 0 0 0.2 0.2 {}
