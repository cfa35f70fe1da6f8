v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 0 120 0 {}
L 4 120 0 120 380 {}
L 4 120 380 -120 380 {}
L 4 -120 380 -120 0 {}
L 4 -140 20 -120 20 {}
T {vin} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vin dir=in}
L 4 120 20 140 20 {}
T {top} 115 14 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=top dir=inout}
L 4 -140 40 -120 40 {}
T {vcm} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vcm dir=in}
L 4 -140 60 -120 60 {}
T {samp} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=samp dir=in}
L 4 -140 80 -120 80 {}
T {sampb} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=sampb dir=in}
L 4 -140 100 -120 100 {}
T {tsamp} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=tsamp dir=in}
L 4 -140 120 -120 120 {}
T {tsampb} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=tsampb dir=in}
L 4 -140 140 -120 140 {}
T {b5} -115 134 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=b5 dir=in}
L 4 -140 160 -120 160 {}
T {b4} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=b4 dir=in}
L 4 -140 180 -120 180 {}
T {b3} -115 174 0 0 0.15 0.15 {}
B 5 -142.5 177.5 -137.5 182.5 {name=b3 dir=in}
L 4 -140 200 -120 200 {}
T {b2} -115 194 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=b2 dir=in}
L 4 -140 220 -120 220 {}
T {b1} -115 214 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=b1 dir=in}
L 4 -140 240 -120 240 {}
T {b0} -115 234 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=b0 dir=in}
L 4 -140 260 -120 260 {}
T {bb5} -115 254 0 0 0.15 0.15 {}
B 5 -142.5 257.5 -137.5 262.5 {name=bb5 dir=in}
L 4 -140 280 -120 280 {}
T {bb4} -115 274 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=bb4 dir=in}
L 4 -140 300 -120 300 {}
T {bb3} -115 294 0 0 0.15 0.15 {}
B 5 -142.5 297.5 -137.5 302.5 {name=bb3 dir=in}
L 4 -140 320 -120 320 {}
T {bb2} -115 314 0 0 0.15 0.15 {}
B 5 -142.5 317.5 -137.5 322.5 {name=bb2 dir=in}
L 4 -140 340 -120 340 {}
T {bb1} -115 334 0 0 0.15 0.15 {}
B 5 -142.5 337.5 -137.5 342.5 {name=bb1 dir=in}
L 4 -140 360 -120 360 {}
T {bb0} -115 354 0 0 0.15 0.15 {}
B 5 -142.5 357.5 -137.5 362.5 {name=bb0 dir=in}
L 4 120 40 140 40 {}
T {VDDA} 115 34 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=VDDA dir=inout}
L 4 120 60 140 60 {}
T {VSS} 115 54 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout}
T {@symname} -110 385 0 0 0.2 0.2 {}
T {@name} -110 -25 0 0 0.2 0.2 {}
