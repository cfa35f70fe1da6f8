v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=sns}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=cplb}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sns}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN1 reset switch 0.3/0.45: minimum, for least channel charge at rst's fall; off leak at ff 85 C ~10 pA << 0.15 nA} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=cplb}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=cpl}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDDA}
T {MP1 1/0.4: pulls cpl to VDDA in < 1 ns (16 fF load); only the rail matters} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=cpl}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=cplb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {MN2 0.5/0.45: holds cpl at VSS while cplb is high} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1 model=cap_cmim w=3.32e-6 l=3.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=sns}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=cpl}
T {Cs 3.32 x 3.32 um cmim = 16.5 fF: sized on the extracted pixel_site for k = Cs/(Cs+Cp) = 0.49 at typ (tile_read at typ: effective Cs 17.5 fF, Cp 17.9 fF, k 0.494); top plate on sns} 720 50 0 0 0.15 0.15 {}
T {No wire loads here: the sense plate (TopMetal2 40 x 40 um over the substrate), the coupling plate and their wiring are in the extraction of the drawn pixel_site (layout/tile.py)} -60 260 0 0 0.15 0.15 {}
