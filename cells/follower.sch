v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -240 0 0 {name=p7 lab=fb}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=selb}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPG l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=selb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=np}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MPG power gate 4/0.4: wide and short, 25 mV drop at 20 uA (headroom of the pair); off leak ~0.16 nA at ff 85 C} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MT1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=np}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDDA}
T {MT1 tail unit 20/1 = colbias MD: 10 uA; wide for a small Vdsat (input range at slow_cold)} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=np}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDDA}
T {MT2 second tail unit (repeated, not m=2): tail = 2 x ibias = 20 uA} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=nd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDDA}
T {MP1 input (non-inverting, diode side) 6/0.5: gm ~ 85 uS -> GBW ~ 13 MHz into 1 pF; WL 3 um2 -> offset sigma ~4.6 mV with the mirror; input load on sns ~4.7 fF (not bootstrapped: body effect)} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=out}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VDDA}
T {MP2 inverting input 6/0.5, gate on port fb, tied to out in the column (unity gain; a port so that follower_ac can open the loop); matches MP1; bulks at VDDA so out never forward-biases a well when unselected} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 260 0 0 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 240 260 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 280 290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l24 lab=VSS}
T {MN1 mirror diode 8/4: WL 32 um2 -> 1.75 mV x gm_n/gm_p ~ 1 mV at the input; pole ~ 150 MHz, PM ~ 82 deg} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MN2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l25 lab=out}
C {lab_pin.sym} 500 260 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 540 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 540 260 0 0 {name=l28 lab=VSS}
T {MN2 mirror output 8/4, matches MN1; off (gate at VSS) while unselected: out high-impedance} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 760 260 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 800 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l32 lab=VSS}
T {MN3 pull-down 0.3/0.45: holds the mirror gate at VSS while selb is high; minimum, it carries no current} 720 310 0 0 0.15 0.15 {}
