v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: hv StrongARM + NAND SR latch + VDDL output inverter} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -510 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=VSS}
T {hv StrongARM on VDDA: resets (all four internal nodes to VDDA) while clk is low, evaluates while clk is high; o1 falls when inp > inn.} -600 -380 0 0 0.2 0.2 {}
T {NAND SR latch holds the decision through reset; output inverter of hv devices on VDDL gives out = 1 for inp > inn at VDDL levels. No path conducts once settled.} -600 -350 0 0 0.2 0.2 {}
T {Input isolation: inp, inn reach the pair through TGs onto 20 fF hold caps; the TGs open (swon = NOR(clk, cke)) before the pair's tail turns on (cke, 4 stages after clk) and close only after reset, so the pair's gate charge never reaches the floating DAC top plate while it decides.} -600 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -900 0 0 {name=MI1N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -930 0 0 {name=l1 lab=c1}
C {lab_pin.sym} -580 -870 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -620 -900 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -580 -900 0 0 {name=l4 lab=VSS}
T {MI1N: delay stage, L 1u: ~0.5 ns each, the margin between the switches opening and evaluation} -540 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -1020 0 0 {name=MI1P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -1050 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -580 -990 0 0 {name=l6 lab=c1}
C {lab_pin.sym} -620 -1020 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -580 -1020 0 0 {name=l8 lab=VDDA}
T {MI1P: delay stage} -540 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -900 0 0 {name=MI2N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -930 0 0 {name=l9 lab=c2}
C {lab_pin.sym} -280 -870 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -320 -900 0 0 {name=l11 lab=c1}
C {lab_pin.sym} -280 -900 0 0 {name=l12 lab=VSS}
T {MI2N: delay stage, L 1u: ~0.5 ns each, the margin between the switches opening and evaluation} -240 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1020 0 0 {name=MI2P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -1050 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} -280 -990 0 0 {name=l14 lab=c2}
C {lab_pin.sym} -320 -1020 0 0 {name=l15 lab=c1}
C {lab_pin.sym} -280 -1020 0 0 {name=l16 lab=VDDA}
T {MI2P: delay stage} -240 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MI3N l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l17 lab=c3}
C {lab_pin.sym} 20 -870 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 -900 0 0 {name=l19 lab=c2}
C {lab_pin.sym} 20 -900 0 0 {name=l20 lab=VSS}
T {MI3N: delay stage, L 1u: ~0.5 ns each, the margin between the switches opening and evaluation} 60 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1020 0 0 {name=MI3P l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1050 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 20 -990 0 0 {name=l22 lab=c3}
C {lab_pin.sym} -20 -1020 0 0 {name=l23 lab=c2}
C {lab_pin.sym} 20 -1020 0 0 {name=l24 lab=VDDA}
T {MI3P: delay stage} 60 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -900 0 0 {name=MI4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l25 lab=cke}
C {lab_pin.sym} 320 -870 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 280 -900 0 0 {name=l27 lab=c3}
C {lab_pin.sym} 320 -900 0 0 {name=l28 lab=VSS}
T {MI4N: cke driver: tail and four reset gates, ~8 fF} 360 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1020 0 0 {name=MI4P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1050 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 320 -990 0 0 {name=l30 lab=cke}
C {lab_pin.sym} 280 -1020 0 0 {name=l31 lab=c3}
C {lab_pin.sym} 320 -1020 0 0 {name=l32 lab=VDDA}
T {MI4P: cke driver pull-up} 360 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1140 0 0 {name=MRP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1170 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 720 -1110 0 0 {name=l34 lab=r1}
C {lab_pin.sym} 680 -1140 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 720 -1140 0 0 {name=l36 lab=VDDA}
T {MRP1: NOR(clk, cke) series pull-up} 760 -1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1020 0 0 {name=MRP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1050 0 0 {name=l37 lab=r1}
C {lab_pin.sym} 720 -990 0 0 {name=l38 lab=swon}
C {lab_pin.sym} 680 -1020 0 0 {name=l39 lab=cke}
C {lab_pin.sym} 720 -1020 0 0 {name=l40 lab=VDDA}
T {MRP2: NOR series pull-up} 760 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -900 0 0 {name=MRN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=l41 lab=swon}
C {lab_pin.sym} 720 -870 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 680 -900 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 720 -900 0 0 {name=l44 lab=VSS}
T {MRN1: NOR pull-down on clk: the switches open at once on the clk rise} 760 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -900 0 0 {name=MRN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 0 {name=l45 lab=swon}
C {lab_pin.sym} 1020 -870 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 -900 0 0 {name=l47 lab=cke}
C {lab_pin.sym} 1020 -900 0 0 {name=l48 lab=VSS}
T {MRN2: NOR pull-down on cke: the switches stay open until reset has begun} 1060 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -900 0 0 {name=MI5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l49 lab=swonb}
C {lab_pin.sym} 1320 -870 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 -900 0 0 {name=l51 lab=swon}
C {lab_pin.sym} 1320 -900 0 0 {name=l52 lab=VSS}
T {MI5N: swonb inverter for the TG PMOS} 1360 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1020 0 0 {name=MI5P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1050 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1320 -990 0 0 {name=l54 lab=swonb}
C {lab_pin.sym} 1280 -1020 0 0 {name=l55 lab=swon}
C {lab_pin.sym} 1320 -1020 0 0 {name=l56 lab=VDDA}
T {MI5P: swonb inverter} 1360 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -900 0 0 {name=MSNP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 1720 -870 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 1680 -900 0 0 {name=l59 lab=swon}
C {lab_pin.sym} 1720 -900 0 0 {name=l60 lab=VSS}
T {MSNP: isolation TG NMOS, small: its injection on the 320 fF top plate is ~1 mV} 1760 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -1020 0 0 {name=MSPP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -1050 0 0 {name=l61 lab=inp}
C {lab_pin.sym} 1720 -990 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 1680 -1020 0 0 {name=l63 lab=swonb}
C {lab_pin.sym} 1720 -1020 0 0 {name=l64 lab=VDDA}
T {MSPP: isolation TG PMOS, channel charge ~ the NMOS's so the injections cancel} 1760 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -900 0 0 {name=MSNN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 0 {name=l65 lab=gn}
C {lab_pin.sym} 2120 -870 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 2080 -900 0 0 {name=l67 lab=swon}
C {lab_pin.sym} 2120 -900 0 0 {name=l68 lab=VSS}
T {MSNN: as MSNP, inn side} 2160 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1020 0 0 {name=MSPN l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -1050 0 0 {name=l69 lab=inn}
C {lab_pin.sym} 2120 -990 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 2080 -1020 0 0 {name=l71 lab=swonb}
C {lab_pin.sym} 2120 -1020 0 0 {name=l72 lab=VDDA}
T {MSPN: as MSPP, inn side} 2160 -1030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -700 0 0 {name=CHP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 1700 -670 0 0 {name=l74 lab=VSS}
T {CHP: hold cap 20 fF, 2x the pair's gate: keeps the pair conducting while its gate floats} 1730 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=CHN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 2100 -670 0 0 {name=l76 lab=VSS}
T {CHN: matched to CHP} 2130 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l77 lab=cs}
C {lab_pin.sym} 20 330 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l79 lab=cke}
C {lab_pin.sym} 20 300 0 0 {name=l80 lab=VSS}
T {M0: tail switch; W 1u: decides in ~2 ns at tt, far inside 50 ns at ss} 60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l81 lab=x1}
C {lab_pin.sym} -280 230 0 0 {name=l82 lab=cs}
C {lab_pin.sym} -320 200 0 0 {name=l83 lab=gp}
C {lab_pin.sym} -280 200 0 0 {name=l84 lab=VSS}
T {M1: input pair W*L = 2 um2: sigma(dVt) = 7 mV*sqrt2/sqrt(2) = 7 mV of the 15 mV budget} -240 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l85 lab=x2}
C {lab_pin.sym} 320 230 0 0 {name=l86 lab=cs}
C {lab_pin.sym} 280 200 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 320 200 0 0 {name=l88 lab=VSS}
T {M2: matched to M1 (own instance, own mismatch draw)} 360 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 80 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 50 0 0 {name=l89 lab=o1}
C {lab_pin.sym} -280 110 0 0 {name=l90 lab=x1}
C {lab_pin.sym} -320 80 0 0 {name=l91 lab=o2}
C {lab_pin.sym} -280 80 0 0 {name=l92 lab=VSS}
T {M3: latch NMOS: minimum L, 1u; its offset divided by the pair's gain} -240 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 0 {name=l93 lab=o2}
C {lab_pin.sym} 320 110 0 0 {name=l94 lab=x2}
C {lab_pin.sym} 280 80 0 0 {name=l95 lab=o1}
C {lab_pin.sym} 320 80 0 0 {name=l96 lab=VSS}
T {M4: matched to M3} 360 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -40 0 0 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} -280 -10 0 0 {name=l98 lab=o1}
C {lab_pin.sym} -320 -40 0 0 {name=l99 lab=o2}
C {lab_pin.sym} -280 -40 0 0 {name=l100 lab=VDDA}
T {M5: latch PMOS: minimum L, 1u for regeneration speed} -240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -40 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 320 -10 0 0 {name=l102 lab=o2}
C {lab_pin.sym} 280 -40 0 0 {name=l103 lab=o1}
C {lab_pin.sym} 320 -40 0 0 {name=l104 lab=VDDA}
T {M6: matched to M5} 360 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -40 0 0 {name=M7 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} -580 -10 0 0 {name=l106 lab=o1}
C {lab_pin.sym} -620 -40 0 0 {name=l107 lab=cke}
C {lab_pin.sym} -580 -40 0 0 {name=l108 lab=VDDA}
T {M7: reset of o1: small, it only recharges a few fF in the 125 ns low phase} -540 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -40 0 0 {name=M8 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l109 lab=VDDA}
C {lab_pin.sym} 620 -10 0 0 {name=l110 lab=o2}
C {lab_pin.sym} 580 -40 0 0 {name=l111 lab=cke}
C {lab_pin.sym} 620 -40 0 0 {name=l112 lab=VDDA}
T {M8: reset of o2, as M7} 660 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 120 0 0 {name=M9 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 90 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} -580 150 0 0 {name=l114 lab=x1}
C {lab_pin.sym} -620 120 0 0 {name=l115 lab=cke}
C {lab_pin.sym} -580 120 0 0 {name=l116 lab=VDDA}
T {M9: reset of x1: clears the pair's drain so no memory is left from the last decision} -540 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=M10 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 620 150 0 0 {name=l118 lab=x2}
C {lab_pin.sym} 580 120 0 0 {name=l119 lab=cke}
C {lab_pin.sym} 620 120 0 0 {name=l120 lab=VDDA}
T {M10: reset of x2, as M9} 660 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -40 0 0 {name=MP1a l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 1120 -10 0 0 {name=l122 lab=q}
C {lab_pin.sym} 1080 -40 0 0 {name=l123 lab=o1}
C {lab_pin.sym} 1120 -40 0 0 {name=l124 lab=VDDA}
T {MP1a: SR NAND pull-up, small: light load on the StrongARM output} 1160 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -40 0 0 {name=MP1b l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l125 lab=VDDA}
C {lab_pin.sym} 1320 -10 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1280 -40 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 1320 -40 0 0 {name=l128 lab=VDDA}
T {MP1b: SR NAND pull-up (feedback)} 1360 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=MN1b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 0 {name=l129 lab=q}
C {lab_pin.sym} 1120 110 0 0 {name=l130 lab=n1}
C {lab_pin.sym} 1080 80 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 1120 80 0 0 {name=l132 lab=VSS}
T {MN1b: SR NAND pull-down (feedback), 2x for the series stack} 1160 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MN1a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l133 lab=n1}
C {lab_pin.sym} 1120 230 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l135 lab=o1}
C {lab_pin.sym} 1120 200 0 0 {name=l136 lab=VSS}
T {MN1a: SR input at the bottom of the stack: its gate load on o1/o2 does not depend on the stored state} 1160 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -40 0 0 {name=MP2a l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 1520 -10 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 1480 -40 0 0 {name=l139 lab=o2}
C {lab_pin.sym} 1520 -40 0 0 {name=l140 lab=VDDA}
T {MP2a: SR NAND pull-up, small: light load on the StrongARM output} 1560 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -40 0 0 {name=MP2b l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 1720 -10 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 1680 -40 0 0 {name=l143 lab=q}
C {lab_pin.sym} 1720 -40 0 0 {name=l144 lab=VDDA}
T {MP2b: SR NAND pull-up (feedback)} 1760 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 80 0 0 {name=MN2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 50 0 0 {name=l145 lab=qb}
C {lab_pin.sym} 1520 110 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 1480 80 0 0 {name=l147 lab=q}
C {lab_pin.sym} 1520 80 0 0 {name=l148 lab=VSS}
T {MN2b: SR NAND pull-down (feedback), 2x for the series stack} 1560 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l149 lab=n2}
C {lab_pin.sym} 1520 230 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l151 lab=o2}
C {lab_pin.sym} 1520 200 0 0 {name=l152 lab=VSS}
T {MN2a: SR input at the bottom of the stack: its gate load on o1/o2 does not depend on the stored state} 1560 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -40 0 0 {name=MPO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l153 lab=VDDL}
C {lab_pin.sym} 2020 -10 0 0 {name=l154 lab=out}
C {lab_pin.sym} 1980 -40 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 2020 -40 0 0 {name=l156 lab=VDDL}
T {MPO: output pull-up on VDDL: hv PMOS sees only 1.08 V of drive at ss, so 2u; gate at VDDA keeps it off} 2060 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 80 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 50 0 0 {name=l157 lab=out}
C {lab_pin.sym} 2020 110 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1980 80 0 0 {name=l159 lab=qb}
C {lab_pin.sym} 2020 80 0 0 {name=l160 lab=VSS}
T {MNO: output pull-down, full VDDA gate drive} 2060 70 0 0 0.15 0.15 {}
