v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=rst}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=cplb}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=selb}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=fon}
C {opin.sym} -400 0 0 0 {name=p5 lab=rst_k}
C {opin.sym} -400 40 0 0 {name=p6 lab=cplb_k}
C {opin.sym} -400 80 0 0 {name=p10 lab=selb_k}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 160 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MA1 0.5u/0.45u: NOR2 on the shared line: near-minimum, ~2 fF of gate per row on rst/cplb (32 rows)} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=rn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=selb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {MA2 0.5u/0.45u: NOR2 pull-down from selb: near-minimum} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MA3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=selb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=ra}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDA}
T {MA3 1u/0.4u: NOR2 series PMOS (selb, static in a read): 2x NMOS for hv PMOS mobility} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MA4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ra}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=rn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDA}
T {MA4 1u/0.4u: NOR2 series PMOS on rst, at the output: only drives MA5/MA6 gates (~3 fF)} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MA5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=rst_k}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=rn}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {MA5 0.5u/0.45u: output inverter: ~200 uA at slow_cold into ~22 fF: edges < 1 ns} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MA6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=rst_k}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VDDA}
T {MA6 1u/0.4u: output inverter pull-up: ~190 uA at slow_cold} 340 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=cn}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=cplb}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VSS}
T {MB1 0.5u/0.45u: NOR2 on the shared line: near-minimum, ~2 fF of gate per row on cplb (32 rows)} 740 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=cn}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VSS}
T {MB2 0.5u/0.45u: NOR2 pull-down from selb: near-minimum} 1140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MB3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=ca}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VDDA}
T {MB3 1u/0.4u: NOR2 series PMOS (selb)} -60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MB4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=ca}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=cplb}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=cn}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=VDDA}
T {MB4 1u/0.4u: NOR2 series PMOS on cplb, at the output} 340 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MB5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=cplb_k}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=cn}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=VSS}
T {MB5 0.5u/0.45u: output inverter into the pixel's plate inverter gate (~4 fF) + 20 fF row wire} 740 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MB6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=cn}
C {lab_pin.sym} 1220 630 0 0 {name=l47 lab=cplb_k}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=VDDA}
T {MB6 1u/0.4u: output inverter pull-up} 1140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=selb_k}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=nx}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VSS}
T {MC1 1u/0.45u: NAND2 pull-down on sel, at the output; in series with MC2, so 2x the inverters' NMOS. selb_k drives the site's MPG 4/0.4, MN3 0.3/0.45 and 50 um of row line} -60 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MC2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=nx}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=fon}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=VSS}
T {MC2 0.5u/0.45u: NAND2 pull-down on fon (one line for 32 rows): the inverters' least width; its gate and MC4's are ~2.5 of the ~11 fF a row puts on fon, the bus the rest} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MC3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=sel}
C {lab_pin.sym} 820 930 0 0 {name=l59 lab=selb_k}
C {lab_pin.sym} 820 900 0 0 {name=l60 lab=VDDA}
T {MC3 1u/0.4u: NAND2 pull-up on sel: turns the site's power gate off when the row is left; as the inverters' PMOS} 740 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MC4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=fon}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=selb_k}
C {lab_pin.sym} 1220 900 0 0 {name=l64 lab=VDDA}
T {MC4 0.5u/0.4u: NAND2 pull-up on fon, kept small for the shared line: selb_k rises from fon in < 1 ns at slow_cold (extracted), well inside 10 ns} 1140 960 0 0 0.15 0.15 {}
