v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sardac: 6-bit bottom-plate-sampling cap_cmim DAC} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=vin}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=top}
C {ipin.sym} -900 -640 0 0 {name=p3 lab=vcm}
C {ipin.sym} -900 -610 0 0 {name=p4 lab=samp}
C {ipin.sym} -900 -580 0 0 {name=p5 lab=sampb}
C {ipin.sym} -900 -550 0 0 {name=p6 lab=tsamp}
C {ipin.sym} -900 -520 0 0 {name=p7 lab=tsampb}
C {ipin.sym} -900 -490 0 0 {name=p8 lab=b5}
C {ipin.sym} -900 -460 0 0 {name=p9 lab=b4}
C {ipin.sym} -900 -430 0 0 {name=p10 lab=b3}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=b2}
C {ipin.sym} -900 -370 0 0 {name=p12 lab=b1}
C {ipin.sym} -900 -340 0 0 {name=p13 lab=b0}
C {ipin.sym} -900 -310 0 0 {name=p14 lab=bb5}
C {ipin.sym} -900 -280 0 0 {name=p15 lab=bb4}
C {ipin.sym} -900 -250 0 0 {name=p16 lab=bb3}
C {ipin.sym} -900 -220 0 0 {name=p17 lab=bb2}
C {ipin.sym} -900 -190 0 0 {name=p18 lab=bb1}
C {ipin.sym} -900 -160 0 0 {name=p19 lab=bb0}
C {iopin.sym} -900 -130 0 0 {name=p20 lab=VDDA}
C {iopin.sym} -900 -100 0 0 {name=p21 lab=VSS}
T {6-bit binary-weighted bottom-plate-sampling DAC: 32:16:8:4:2:1 units + 1 dummy unit, unit Cu = cap_cmim 1.8 x 1.8 um (1.5 fF/um2 x 3.24 um2 + fringe = 5.2 fF; 64 Cu = 330 fF). Each unit is its own instance (own mismatch draw, no m=).} -900 0 0 0 0.2 0.2 {}
T {Top plate to vcm by a TG while tsamp; bottom plates to vin by a TG while samp, else driven to VDDA (b=1) or VSS (b=0) by a tristate inverter on bb. Drivers enabled by en = NOR(samp, not sampb, samp delayed): break-before-make.} -900 30 0 0 0.2 0.2 {}
T {b5..b0 are not used inside (each driver needs only bb_i); they stand in the port list for the shifter pairs.} -900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 300 0 0 {name=C5_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 270 0 0 {name=l1 lab=top}
C {lab_pin.sym} -900 330 0 0 {name=l2 lab=bp5}
T {C5_0: bit 5: 32 units} -870 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -820 300 0 0 {name=C5_1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 270 0 0 {name=l3 lab=top}
C {lab_pin.sym} -820 330 0 0 {name=l4 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -740 300 0 0 {name=C5_2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -740 270 0 0 {name=l5 lab=top}
C {lab_pin.sym} -740 330 0 0 {name=l6 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -660 300 0 0 {name=C5_3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -660 270 0 0 {name=l7 lab=top}
C {lab_pin.sym} -660 330 0 0 {name=l8 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -580 300 0 0 {name=C5_4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l9 lab=top}
C {lab_pin.sym} -580 330 0 0 {name=l10 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -500 300 0 0 {name=C5_5 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 270 0 0 {name=l11 lab=top}
C {lab_pin.sym} -500 330 0 0 {name=l12 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -420 300 0 0 {name=C5_6 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 270 0 0 {name=l13 lab=top}
C {lab_pin.sym} -420 330 0 0 {name=l14 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -340 300 0 0 {name=C5_7 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 270 0 0 {name=l15 lab=top}
C {lab_pin.sym} -340 330 0 0 {name=l16 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -260 300 0 0 {name=C5_8 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 270 0 0 {name=l17 lab=top}
C {lab_pin.sym} -260 330 0 0 {name=l18 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -180 300 0 0 {name=C5_9 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l19 lab=top}
C {lab_pin.sym} -180 330 0 0 {name=l20 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=C5_10 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=l21 lab=top}
C {lab_pin.sym} -100 330 0 0 {name=l22 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -20 300 0 0 {name=C5_11 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l23 lab=top}
C {lab_pin.sym} -20 330 0 0 {name=l24 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 60 300 0 0 {name=C5_12 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 270 0 0 {name=l25 lab=top}
C {lab_pin.sym} 60 330 0 0 {name=l26 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 140 300 0 0 {name=C5_13 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 270 0 0 {name=l27 lab=top}
C {lab_pin.sym} 140 330 0 0 {name=l28 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C5_14 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=top}
C {lab_pin.sym} 220 330 0 0 {name=l30 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C5_15 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l31 lab=top}
C {lab_pin.sym} 300 330 0 0 {name=l32 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -900 420 0 0 {name=C5_16 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 390 0 0 {name=l33 lab=top}
C {lab_pin.sym} -900 450 0 0 {name=l34 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -820 420 0 0 {name=C5_17 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 390 0 0 {name=l35 lab=top}
C {lab_pin.sym} -820 450 0 0 {name=l36 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -740 420 0 0 {name=C5_18 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -740 390 0 0 {name=l37 lab=top}
C {lab_pin.sym} -740 450 0 0 {name=l38 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -660 420 0 0 {name=C5_19 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -660 390 0 0 {name=l39 lab=top}
C {lab_pin.sym} -660 450 0 0 {name=l40 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -580 420 0 0 {name=C5_20 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 390 0 0 {name=l41 lab=top}
C {lab_pin.sym} -580 450 0 0 {name=l42 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -500 420 0 0 {name=C5_21 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 390 0 0 {name=l43 lab=top}
C {lab_pin.sym} -500 450 0 0 {name=l44 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -420 420 0 0 {name=C5_22 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 390 0 0 {name=l45 lab=top}
C {lab_pin.sym} -420 450 0 0 {name=l46 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -340 420 0 0 {name=C5_23 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 390 0 0 {name=l47 lab=top}
C {lab_pin.sym} -340 450 0 0 {name=l48 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -260 420 0 0 {name=C5_24 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 390 0 0 {name=l49 lab=top}
C {lab_pin.sym} -260 450 0 0 {name=l50 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -180 420 0 0 {name=C5_25 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 390 0 0 {name=l51 lab=top}
C {lab_pin.sym} -180 450 0 0 {name=l52 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -100 420 0 0 {name=C5_26 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 390 0 0 {name=l53 lab=top}
C {lab_pin.sym} -100 450 0 0 {name=l54 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -20 420 0 0 {name=C5_27 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l55 lab=top}
C {lab_pin.sym} -20 450 0 0 {name=l56 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 60 420 0 0 {name=C5_28 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 390 0 0 {name=l57 lab=top}
C {lab_pin.sym} 60 450 0 0 {name=l58 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 140 420 0 0 {name=C5_29 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 390 0 0 {name=l59 lab=top}
C {lab_pin.sym} 140 450 0 0 {name=l60 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 220 420 0 0 {name=C5_30 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l61 lab=top}
C {lab_pin.sym} 220 450 0 0 {name=l62 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 0 {name=C5_31 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 390 0 0 {name=l63 lab=top}
C {lab_pin.sym} 300 450 0 0 {name=l64 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} -900 540 0 0 {name=C4_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 510 0 0 {name=l65 lab=top}
C {lab_pin.sym} -900 570 0 0 {name=l66 lab=bp4}
T {C4_0: bit 4: 16 units} -870 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -820 540 0 0 {name=C4_1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 510 0 0 {name=l67 lab=top}
C {lab_pin.sym} -820 570 0 0 {name=l68 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -740 540 0 0 {name=C4_2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -740 510 0 0 {name=l69 lab=top}
C {lab_pin.sym} -740 570 0 0 {name=l70 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -660 540 0 0 {name=C4_3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -660 510 0 0 {name=l71 lab=top}
C {lab_pin.sym} -660 570 0 0 {name=l72 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -580 540 0 0 {name=C4_4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 510 0 0 {name=l73 lab=top}
C {lab_pin.sym} -580 570 0 0 {name=l74 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -500 540 0 0 {name=C4_5 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 510 0 0 {name=l75 lab=top}
C {lab_pin.sym} -500 570 0 0 {name=l76 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -420 540 0 0 {name=C4_6 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 510 0 0 {name=l77 lab=top}
C {lab_pin.sym} -420 570 0 0 {name=l78 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -340 540 0 0 {name=C4_7 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 510 0 0 {name=l79 lab=top}
C {lab_pin.sym} -340 570 0 0 {name=l80 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -260 540 0 0 {name=C4_8 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 510 0 0 {name=l81 lab=top}
C {lab_pin.sym} -260 570 0 0 {name=l82 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -180 540 0 0 {name=C4_9 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 510 0 0 {name=l83 lab=top}
C {lab_pin.sym} -180 570 0 0 {name=l84 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -100 540 0 0 {name=C4_10 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 510 0 0 {name=l85 lab=top}
C {lab_pin.sym} -100 570 0 0 {name=l86 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -20 540 0 0 {name=C4_11 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l87 lab=top}
C {lab_pin.sym} -20 570 0 0 {name=l88 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 60 540 0 0 {name=C4_12 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 510 0 0 {name=l89 lab=top}
C {lab_pin.sym} 60 570 0 0 {name=l90 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 140 540 0 0 {name=C4_13 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 510 0 0 {name=l91 lab=top}
C {lab_pin.sym} 140 570 0 0 {name=l92 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 220 540 0 0 {name=C4_14 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l93 lab=top}
C {lab_pin.sym} 220 570 0 0 {name=l94 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 300 540 0 0 {name=C4_15 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 510 0 0 {name=l95 lab=top}
C {lab_pin.sym} 300 570 0 0 {name=l96 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} -900 660 0 0 {name=C3_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 630 0 0 {name=l97 lab=top}
C {lab_pin.sym} -900 690 0 0 {name=l98 lab=bp3}
T {C3_0: bit 3: 8 units} -870 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -820 660 0 0 {name=C3_1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 630 0 0 {name=l99 lab=top}
C {lab_pin.sym} -820 690 0 0 {name=l100 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -740 660 0 0 {name=C3_2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -740 630 0 0 {name=l101 lab=top}
C {lab_pin.sym} -740 690 0 0 {name=l102 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -660 660 0 0 {name=C3_3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -660 630 0 0 {name=l103 lab=top}
C {lab_pin.sym} -660 690 0 0 {name=l104 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -580 660 0 0 {name=C3_4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 630 0 0 {name=l105 lab=top}
C {lab_pin.sym} -580 690 0 0 {name=l106 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -500 660 0 0 {name=C3_5 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 630 0 0 {name=l107 lab=top}
C {lab_pin.sym} -500 690 0 0 {name=l108 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -420 660 0 0 {name=C3_6 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 630 0 0 {name=l109 lab=top}
C {lab_pin.sym} -420 690 0 0 {name=l110 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -340 660 0 0 {name=C3_7 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -340 630 0 0 {name=l111 lab=top}
C {lab_pin.sym} -340 690 0 0 {name=l112 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -260 660 0 0 {name=C2_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 630 0 0 {name=l113 lab=top}
C {lab_pin.sym} -260 690 0 0 {name=l114 lab=bp2}
T {C2_0: bit 2: 4 units} -230 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -180 660 0 0 {name=C2_1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 630 0 0 {name=l115 lab=top}
C {lab_pin.sym} -180 690 0 0 {name=l116 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} -100 660 0 0 {name=C2_2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 630 0 0 {name=l117 lab=top}
C {lab_pin.sym} -100 690 0 0 {name=l118 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} -20 660 0 0 {name=C2_3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 630 0 0 {name=l119 lab=top}
C {lab_pin.sym} -20 690 0 0 {name=l120 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 60 660 0 0 {name=C1_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 630 0 0 {name=l121 lab=top}
C {lab_pin.sym} 60 690 0 0 {name=l122 lab=bp1}
T {C1_0: bit 1: 2 units} 90 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 140 660 0 0 {name=C1_1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 630 0 0 {name=l123 lab=top}
C {lab_pin.sym} 140 690 0 0 {name=l124 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 220 660 0 0 {name=C0_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l125 lab=top}
C {lab_pin.sym} 220 690 0 0 {name=l126 lab=bp0}
T {C0_0: bit 0: 1 units} 250 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 660 0 0 {name=Cd_0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 630 0 0 {name=l127 lab=top}
C {lab_pin.sym} 300 690 0 0 {name=l128 lab=bpd}
T {Cd_0: dummy unit (bottom to VSS after sampling), makes 64 Cu in all} 330 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MTN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l145 lab=top}
C {lab_pin.sym} 620 -570 0 0 {name=l146 lab=vcm}
C {lab_pin.sym} 580 -600 0 0 {name=l147 lab=tsamp}
C {lab_pin.sym} 620 -600 0 0 {name=l148 lab=VSS}
T {MTN: top switch NMOS: 330 fF x Ron ~3 kOhm << the 1T track; small for charge injection (code-independent)} 660 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MTP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l149 lab=vcm}
C {lab_pin.sym} 1020 -570 0 0 {name=l150 lab=top}
C {lab_pin.sym} 980 -600 0 0 {name=l151 lab=tsampb}
C {lab_pin.sym} 1020 -600 0 0 {name=l152 lab=VDDA}
T {MTP 1/0.4: its channel charge at vcm about MTN's, so that the two cancel when the top plate opens (0.5 um left the plate 1.1 mV low, 1 um 0.05 mV high: schematic, typ, even edges)} 1060 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1100 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1130 0 0 {name=l153 lab=sbn}
C {lab_pin.sym} 1520 -1070 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1480 -1100 0 0 {name=l155 lab=sampb}
C {lab_pin.sym} 1520 -1100 0 0 {name=l156 lab=VSS}
T {MI1N: sampb inverter} 1560 -1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1220 0 0 {name=MI1P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1250 0 0 {name=l157 lab=VDDA}
C {lab_pin.sym} 1520 -1190 0 0 {name=l158 lab=sbn}
C {lab_pin.sym} 1480 -1220 0 0 {name=l159 lab=sampb}
C {lab_pin.sym} 1520 -1220 0 0 {name=l160 lab=VDDA}
T {MI1P: sampb inverter} 1560 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -1100 0 0 {name=MI2N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -1130 0 0 {name=l161 lab=sd1}
C {lab_pin.sym} 1920 -1070 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1880 -1100 0 0 {name=l163 lab=samp}
C {lab_pin.sym} 1920 -1100 0 0 {name=l164 lab=VSS}
T {MI2N: delay inverter: L 4u, ~1.5 ns a stage at ff (more at ss), so the drivers wait for the TGs to open} 1960 -1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -1220 0 0 {name=MI2P l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1250 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 1920 -1190 0 0 {name=l166 lab=sd1}
C {lab_pin.sym} 1880 -1220 0 0 {name=l167 lab=samp}
C {lab_pin.sym} 1920 -1220 0 0 {name=l168 lab=VDDA}
T {MI2P: delay inverter} 1960 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -1100 0 0 {name=MI3N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -1130 0 0 {name=l169 lab=sd}
C {lab_pin.sym} 2320 -1070 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 2280 -1100 0 0 {name=l171 lab=sd1}
C {lab_pin.sym} 2320 -1100 0 0 {name=l172 lab=VSS}
T {MI3N: delay inverter} 2360 -1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -1220 0 0 {name=MI3P l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -1250 0 0 {name=l173 lab=VDDA}
C {lab_pin.sym} 2320 -1190 0 0 {name=l174 lab=sd}
C {lab_pin.sym} 2280 -1220 0 0 {name=l175 lab=sd1}
C {lab_pin.sym} 2320 -1220 0 0 {name=l176 lab=VDDA}
T {MI3P: delay inverter} 2360 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1340 0 0 {name=MR1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1370 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 2720 -1310 0 0 {name=l178 lab=r1}
C {lab_pin.sym} 2680 -1340 0 0 {name=l179 lab=samp}
C {lab_pin.sym} 2720 -1340 0 0 {name=l180 lab=VDDA}
T {MR1P: NOR3 series pull-up} 2760 -1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1220 0 0 {name=MR2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1250 0 0 {name=l181 lab=r1}
C {lab_pin.sym} 2720 -1190 0 0 {name=l182 lab=r2}
C {lab_pin.sym} 2680 -1220 0 0 {name=l183 lab=sbn}
C {lab_pin.sym} 2720 -1220 0 0 {name=l184 lab=VDDA}
T {MR2P: NOR3 series pull-up} 2760 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1100 0 0 {name=MR3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1130 0 0 {name=l185 lab=r2}
C {lab_pin.sym} 2720 -1070 0 0 {name=l186 lab=en}
C {lab_pin.sym} 2680 -1100 0 0 {name=l187 lab=sd}
C {lab_pin.sym} 2720 -1100 0 0 {name=l188 lab=VDDA}
T {MR3P: NOR3 series pull-up} 2760 -1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -1100 0 0 {name=MR1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -1130 0 0 {name=l189 lab=en}
C {lab_pin.sym} 3120 -1070 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 3080 -1100 0 0 {name=l191 lab=samp}
C {lab_pin.sym} 3120 -1100 0 0 {name=l192 lab=VSS}
T {MR1N: NOR3 pull-down on samp: drivers off as soon as samp rises} 3160 -1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -980 0 0 {name=MR2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -1010 0 0 {name=l193 lab=en}
C {lab_pin.sym} 3120 -950 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 3080 -980 0 0 {name=l195 lab=sbn}
C {lab_pin.sym} 3120 -980 0 0 {name=l196 lab=VSS}
T {MR2N: NOR3 pull-down} 3160 -990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -860 0 0 {name=MR3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -890 0 0 {name=l197 lab=en}
C {lab_pin.sym} 3120 -830 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 3080 -860 0 0 {name=l199 lab=sd}
C {lab_pin.sym} 3120 -860 0 0 {name=l200 lab=VSS}
T {MR3N: NOR3 pull-down} 3160 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -1100 0 0 {name=MI4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -1130 0 0 {name=l201 lab=enb}
C {lab_pin.sym} 3520 -1070 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 3480 -1100 0 0 {name=l203 lab=en}
C {lab_pin.sym} 3520 -1100 0 0 {name=l204 lab=VSS}
T {MI4N: enb inverter: drives 6 gates} 3560 -1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1220 0 0 {name=MI4P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -1250 0 0 {name=l205 lab=VDDA}
C {lab_pin.sym} 3520 -1190 0 0 {name=l206 lab=enb}
C {lab_pin.sym} 3480 -1220 0 0 {name=l207 lab=en}
C {lab_pin.sym} 3520 -1220 0 0 {name=l208 lab=VDDA}
T {MI4P: enb inverter} 3560 -1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MSN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l209 lab=bp5}
C {lab_pin.sym} 620 -170 0 0 {name=l210 lab=vin}
C {lab_pin.sym} 580 -200 0 0 {name=l211 lab=samp}
C {lab_pin.sym} 620 -200 0 0 {name=l212 lab=VSS}
T {MSN5: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -80 0 0 {name=MSP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l213 lab=vin}
C {lab_pin.sym} 620 -50 0 0 {name=l214 lab=bp5}
C {lab_pin.sym} 580 -80 0 0 {name=l215 lab=sampb}
C {lab_pin.sym} 620 -80 0 0 {name=l216 lab=VDDA}
T {MSP5: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 60 0 0 {name=MEP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l217 lab=VDDA}
C {lab_pin.sym} 620 90 0 0 {name=l218 lab=pu5}
C {lab_pin.sym} 580 60 0 0 {name=l219 lab=enb}
C {lab_pin.sym} 620 60 0 0 {name=l220 lab=VDDA}
T {MEP5: driver enable (PMOS): settles its 1..32 Cu in a few ns} 660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 180 0 0 {name=MDP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l221 lab=pu5}
C {lab_pin.sym} 620 210 0 0 {name=l222 lab=bp5}
C {lab_pin.sym} 580 180 0 0 {name=l223 lab=bb5}
C {lab_pin.sym} 620 180 0 0 {name=l224 lab=VDDA}
T {MDP5: driver data PMOS: bp to VDDA when b=1 (bb=0)} 660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 180 0 0 {name=MDN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 150 0 0 {name=l225 lab=bp5}
C {lab_pin.sym} 870 210 0 0 {name=l226 lab=pd5}
C {lab_pin.sym} 830 180 0 0 {name=l227 lab=bb5}
C {lab_pin.sym} 870 180 0 0 {name=l228 lab=VSS}
T {MDN5: driver data NMOS: bp to VSS when b=0 (bb=1)} 910 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 300 0 0 {name=MEN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 0 0 {name=l229 lab=pd5}
C {lab_pin.sym} 870 330 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 830 300 0 0 {name=l231 lab=en}
C {lab_pin.sym} 870 300 0 0 {name=l232 lab=VSS}
T {MEN5: driver enable (NMOS)} 910 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=MSN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l233 lab=bp4}
C {lab_pin.sym} 1120 -170 0 0 {name=l234 lab=vin}
C {lab_pin.sym} 1080 -200 0 0 {name=l235 lab=samp}
C {lab_pin.sym} 1120 -200 0 0 {name=l236 lab=VSS}
T {MSN4: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 1160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 0 0 {name=MSP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 0 {name=l237 lab=vin}
C {lab_pin.sym} 1120 -50 0 0 {name=l238 lab=bp4}
C {lab_pin.sym} 1080 -80 0 0 {name=l239 lab=sampb}
C {lab_pin.sym} 1120 -80 0 0 {name=l240 lab=VDDA}
T {MSP4: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 1160 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 60 0 0 {name=MEP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l241 lab=VDDA}
C {lab_pin.sym} 1120 90 0 0 {name=l242 lab=pu4}
C {lab_pin.sym} 1080 60 0 0 {name=l243 lab=enb}
C {lab_pin.sym} 1120 60 0 0 {name=l244 lab=VDDA}
T {MEP4: driver enable (PMOS): settles its 1..32 Cu in a few ns} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 180 0 0 {name=MDP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=l245 lab=pu4}
C {lab_pin.sym} 1120 210 0 0 {name=l246 lab=bp4}
C {lab_pin.sym} 1080 180 0 0 {name=l247 lab=bb4}
C {lab_pin.sym} 1120 180 0 0 {name=l248 lab=VDDA}
T {MDP4: driver data PMOS: bp to VDDA when b=1 (bb=0)} 1160 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 180 0 0 {name=MDN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 150 0 0 {name=l249 lab=bp4}
C {lab_pin.sym} 1370 210 0 0 {name=l250 lab=pd4}
C {lab_pin.sym} 1330 180 0 0 {name=l251 lab=bb4}
C {lab_pin.sym} 1370 180 0 0 {name=l252 lab=VSS}
T {MDN4: driver data NMOS: bp to VSS when b=0 (bb=1)} 1410 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 300 0 0 {name=MEN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 270 0 0 {name=l253 lab=pd4}
C {lab_pin.sym} 1370 330 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1330 300 0 0 {name=l255 lab=en}
C {lab_pin.sym} 1370 300 0 0 {name=l256 lab=VSS}
T {MEN4: driver enable (NMOS)} 1410 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MSN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l257 lab=bp3}
C {lab_pin.sym} 1620 -170 0 0 {name=l258 lab=vin}
C {lab_pin.sym} 1580 -200 0 0 {name=l259 lab=samp}
C {lab_pin.sym} 1620 -200 0 0 {name=l260 lab=VSS}
T {MSN3: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 1660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -80 0 0 {name=MSP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 0 {name=l261 lab=vin}
C {lab_pin.sym} 1620 -50 0 0 {name=l262 lab=bp3}
C {lab_pin.sym} 1580 -80 0 0 {name=l263 lab=sampb}
C {lab_pin.sym} 1620 -80 0 0 {name=l264 lab=VDDA}
T {MSP3: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 1660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 60 0 0 {name=MEP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l265 lab=VDDA}
C {lab_pin.sym} 1620 90 0 0 {name=l266 lab=pu3}
C {lab_pin.sym} 1580 60 0 0 {name=l267 lab=enb}
C {lab_pin.sym} 1620 60 0 0 {name=l268 lab=VDDA}
T {MEP3: driver enable (PMOS): settles its 1..32 Cu in a few ns} 1660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 180 0 0 {name=MDP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 150 0 0 {name=l269 lab=pu3}
C {lab_pin.sym} 1620 210 0 0 {name=l270 lab=bp3}
C {lab_pin.sym} 1580 180 0 0 {name=l271 lab=bb3}
C {lab_pin.sym} 1620 180 0 0 {name=l272 lab=VDDA}
T {MDP3: driver data PMOS: bp to VDDA when b=1 (bb=0)} 1660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 180 0 0 {name=MDN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 150 0 0 {name=l273 lab=bp3}
C {lab_pin.sym} 1870 210 0 0 {name=l274 lab=pd3}
C {lab_pin.sym} 1830 180 0 0 {name=l275 lab=bb3}
C {lab_pin.sym} 1870 180 0 0 {name=l276 lab=VSS}
T {MDN3: driver data NMOS: bp to VSS when b=0 (bb=1)} 1910 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 300 0 0 {name=MEN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 270 0 0 {name=l277 lab=pd3}
C {lab_pin.sym} 1870 330 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 1830 300 0 0 {name=l279 lab=en}
C {lab_pin.sym} 1870 300 0 0 {name=l280 lab=VSS}
T {MEN3: driver enable (NMOS)} 1910 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=MSN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l281 lab=bp2}
C {lab_pin.sym} 2120 -170 0 0 {name=l282 lab=vin}
C {lab_pin.sym} 2080 -200 0 0 {name=l283 lab=samp}
C {lab_pin.sym} 2120 -200 0 0 {name=l284 lab=VSS}
T {MSN2: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 2160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -80 0 0 {name=MSP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 0 {name=l285 lab=vin}
C {lab_pin.sym} 2120 -50 0 0 {name=l286 lab=bp2}
C {lab_pin.sym} 2080 -80 0 0 {name=l287 lab=sampb}
C {lab_pin.sym} 2120 -80 0 0 {name=l288 lab=VDDA}
T {MSP2: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 2160 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 60 0 0 {name=MEP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l289 lab=VDDA}
C {lab_pin.sym} 2120 90 0 0 {name=l290 lab=pu2}
C {lab_pin.sym} 2080 60 0 0 {name=l291 lab=enb}
C {lab_pin.sym} 2120 60 0 0 {name=l292 lab=VDDA}
T {MEP2: driver enable (PMOS): settles its 1..32 Cu in a few ns} 2160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 180 0 0 {name=MDP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 150 0 0 {name=l293 lab=pu2}
C {lab_pin.sym} 2120 210 0 0 {name=l294 lab=bp2}
C {lab_pin.sym} 2080 180 0 0 {name=l295 lab=bb2}
C {lab_pin.sym} 2120 180 0 0 {name=l296 lab=VDDA}
T {MDP2: driver data PMOS: bp to VDDA when b=1 (bb=0)} 2160 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 180 0 0 {name=MDN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 150 0 0 {name=l297 lab=bp2}
C {lab_pin.sym} 2370 210 0 0 {name=l298 lab=pd2}
C {lab_pin.sym} 2330 180 0 0 {name=l299 lab=bb2}
C {lab_pin.sym} 2370 180 0 0 {name=l300 lab=VSS}
T {MDN2: driver data NMOS: bp to VSS when b=0 (bb=1)} 2410 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 300 0 0 {name=MEN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 270 0 0 {name=l301 lab=pd2}
C {lab_pin.sym} 2370 330 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 2330 300 0 0 {name=l303 lab=en}
C {lab_pin.sym} 2370 300 0 0 {name=l304 lab=VSS}
T {MEN2: driver enable (NMOS)} 2410 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=MSN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l305 lab=bp1}
C {lab_pin.sym} 2620 -170 0 0 {name=l306 lab=vin}
C {lab_pin.sym} 2580 -200 0 0 {name=l307 lab=samp}
C {lab_pin.sym} 2620 -200 0 0 {name=l308 lab=VSS}
T {MSN1: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 2660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -80 0 0 {name=MSP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 0 {name=l309 lab=vin}
C {lab_pin.sym} 2620 -50 0 0 {name=l310 lab=bp1}
C {lab_pin.sym} 2580 -80 0 0 {name=l311 lab=sampb}
C {lab_pin.sym} 2620 -80 0 0 {name=l312 lab=VDDA}
T {MSP1: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 2660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 60 0 0 {name=MEP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l313 lab=VDDA}
C {lab_pin.sym} 2620 90 0 0 {name=l314 lab=pu1}
C {lab_pin.sym} 2580 60 0 0 {name=l315 lab=enb}
C {lab_pin.sym} 2620 60 0 0 {name=l316 lab=VDDA}
T {MEP1: driver enable (PMOS): settles its 1..32 Cu in a few ns} 2660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 180 0 0 {name=MDP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 0 {name=l317 lab=pu1}
C {lab_pin.sym} 2620 210 0 0 {name=l318 lab=bp1}
C {lab_pin.sym} 2580 180 0 0 {name=l319 lab=bb1}
C {lab_pin.sym} 2620 180 0 0 {name=l320 lab=VDDA}
T {MDP1: driver data PMOS: bp to VDDA when b=1 (bb=0)} 2660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 180 0 0 {name=MDN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 150 0 0 {name=l321 lab=bp1}
C {lab_pin.sym} 2870 210 0 0 {name=l322 lab=pd1}
C {lab_pin.sym} 2830 180 0 0 {name=l323 lab=bb1}
C {lab_pin.sym} 2870 180 0 0 {name=l324 lab=VSS}
T {MDN1: driver data NMOS: bp to VSS when b=0 (bb=1)} 2910 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 300 0 0 {name=MEN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 270 0 0 {name=l325 lab=pd1}
C {lab_pin.sym} 2870 330 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 2830 300 0 0 {name=l327 lab=en}
C {lab_pin.sym} 2870 300 0 0 {name=l328 lab=VSS}
T {MEN1: driver enable (NMOS)} 2910 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -200 0 0 {name=MSN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 0 {name=l329 lab=bp0}
C {lab_pin.sym} 3120 -170 0 0 {name=l330 lab=vin}
C {lab_pin.sym} 3080 -200 0 0 {name=l331 lab=samp}
C {lab_pin.sym} 3120 -200 0 0 {name=l332 lab=VSS}
T {MSN0: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 3160 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -80 0 0 {name=MSP0 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -110 0 0 {name=l333 lab=vin}
C {lab_pin.sym} 3120 -50 0 0 {name=l334 lab=bp0}
C {lab_pin.sym} 3080 -80 0 0 {name=l335 lab=sampb}
C {lab_pin.sym} 3120 -80 0 0 {name=l336 lab=VDDA}
T {MSP0: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 3160 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 60 0 0 {name=MEP0 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 0 {name=l337 lab=VDDA}
C {lab_pin.sym} 3120 90 0 0 {name=l338 lab=pu0}
C {lab_pin.sym} 3080 60 0 0 {name=l339 lab=enb}
C {lab_pin.sym} 3120 60 0 0 {name=l340 lab=VDDA}
T {MEP0: driver enable (PMOS): settles its 1..32 Cu in a few ns} 3160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 180 0 0 {name=MDP0 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 150 0 0 {name=l341 lab=pu0}
C {lab_pin.sym} 3120 210 0 0 {name=l342 lab=bp0}
C {lab_pin.sym} 3080 180 0 0 {name=l343 lab=bb0}
C {lab_pin.sym} 3120 180 0 0 {name=l344 lab=VDDA}
T {MDP0: driver data PMOS: bp to VDDA when b=1 (bb=0)} 3160 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 180 0 0 {name=MDN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 150 0 0 {name=l345 lab=bp0}
C {lab_pin.sym} 3370 210 0 0 {name=l346 lab=pd0}
C {lab_pin.sym} 3330 180 0 0 {name=l347 lab=bb0}
C {lab_pin.sym} 3370 180 0 0 {name=l348 lab=VSS}
T {MDN0: driver data NMOS: bp to VSS when b=0 (bb=1)} 3410 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 300 0 0 {name=MEN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 270 0 0 {name=l349 lab=pd0}
C {lab_pin.sym} 3370 330 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} 3330 300 0 0 {name=l351 lab=en}
C {lab_pin.sym} 3370 300 0 0 {name=l352 lab=VSS}
T {MEN0: driver enable (NMOS)} 3410 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -200 0 0 {name=MSNd l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l353 lab=bpd}
C {lab_pin.sym} 3620 -170 0 0 {name=l354 lab=vin}
C {lab_pin.sym} 3580 -200 0 0 {name=l355 lab=samp}
C {lab_pin.sym} 3620 -200 0 0 {name=l356 lab=VSS}
T {MSNd: sampling TG NMOS, scaled with the bit's cap: Ron*C << 5 kOhm x 330 fF of the source} 3660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -80 0 0 {name=MSPd l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -110 0 0 {name=l357 lab=vin}
C {lab_pin.sym} 3620 -50 0 0 {name=l358 lab=bpd}
C {lab_pin.sym} 3580 -80 0 0 {name=l359 lab=sampb}
C {lab_pin.sym} 3620 -80 0 0 {name=l360 lab=VDDA}
T {MSPd: sampling TG PMOS: conducts for vin up to 0.6 VDDA} 3660 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MDNd l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l361 lab=bpd}
C {lab_pin.sym} 3620 230 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 3580 200 0 0 {name=l363 lab=en}
C {lab_pin.sym} 3620 200 0 0 {name=l364 lab=VSS}
T {MDNd: dummy bottom plate to VSS once enabled} 3660 190 0 0 0.15 0.15 {}
