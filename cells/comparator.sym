v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 0 {}
L 4 -120 20 -100 20 {}
T {inp} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inp dir=in}
L 4 -120 40 -100 40 {}
T {inn} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
L 4 -120 60 -100 60 {}
T {clk} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=clk dir=in}
L 4 100 20 120 20 {}
T {out} 95 14 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=out dir=out}
L 4 100 40 120 40 {}
T {VDDA} 95 34 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=VDDA dir=inout}
L 4 100 60 120 60 {}
T {VDDL} 95 54 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VDDL dir=inout}
L 4 100 80 120 80 {}
T {VSS} 95 74 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
T {@symname} -90 105 0 0 0.2 0.2 {}
T {@name} -90 -25 0 0 0.2 0.2 {}
