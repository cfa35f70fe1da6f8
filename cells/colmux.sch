v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN1 1u/0.45u: TG NMOS: carries the low end (0.15 VDDA); Ron 3.2 kOhm worst at 0.6 VDDA slow_cold with MP1} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
T {MP1 3u/0.4u: TG PMOS: carries the top of the range (0.6 VDDA, Vsg 1.2 V at slow_cold); smallest pair with Ron < 5 kOhm and ~35 % margin} 340 60 0 0 0.15 0.15 {}
