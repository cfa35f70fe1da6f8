v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=in dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=out dir=out}
B 5 57.5 7.5 62.5 12.5 {name=outb dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDDL dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=VDDA dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 -60 -10 -40 -10 {}
T {in} -36 -16 0 0 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {out} 36 -16 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {outb} 36 4 0 1 0.15 0.15 {}
L 4 -20 -50 -20 -30 {}
T {VDDL} -17 -28 0 0 0.15 0.15 {}
L 4 20 -50 20 -30 {}
T {VDDA} 23 -28 0 0 0.15 0.15 {}
L 4 0 30 0 50 {}
T {VSS} 3 16 0 0 0.15 0.15 {}
T {@symname} -36 -60 0 0 0.2 0.2 {}
T {@name} -36 54 0 0 0.2 0.2 {}
