v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MI1 1u/0.45u: hv inverter on VDDL (hv: ~10x less leakage than lv at fast_hot): drives MN2's gate (~12 fF)} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MI2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=inb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDL}
T {MI2 2u/0.4u: hv inverter pull-up at Vsg = VDDL 1.08 V} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {MN1 4u/0.45u: pull-down at Vgs = VDDL 1.08 V (~45 uA/um at ss/sf cold) beats MP2 ~5x at VDDA 3.6 V; one finger: one device to simulate (its unshared drain adds 0.1 to 0.3 ns to the flips)} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=na}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {MN2 4u/0.45u: same as MN1 (symmetric edges)} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=na}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VDDA}
T {MP1 0.5u/1.5u: cross-coupled load: long L keeps it ~5x weaker than MN2 at sf/ss cold 3.6 V; still pulls na (~15 fF) up in ~2 ns} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=na}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VDDA}
T {MP2 0.5u/1.5u: same as MP1} 340 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VSS}
T {MO1 2u/0.45u: output inverter: 0.3 pF in ~2-3 ns (~430 uA/um at ss cold 3.0 V); one finger, as every device here} 740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MO2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VDDA}
T {MO2 4u/0.4u: output inverter: 2x NMOS width for the hv PMOS's ~190 uA/um} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=outb}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=na}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VSS}
T {MO3 2u/0.45u: same as MO1, for outb} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MO4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=na}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=outb}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=VDDA}
T {MO4 4u/0.4u: same as MO2, for outb} 340 660 0 0 0.15 0.15 {}
