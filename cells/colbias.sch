v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -200 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nr}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MR always-on replica of the power gate at half width (2/0.4 at 10 uA = 4/0.4 at 20 uA): same drop, so the tail ratio holds at 2} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MD l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=nr}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDDA}
T {MD diode 20/1 = the follower's tail unit; ibias 10 uA sinks from its drain} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vbp}
T {R1 rppd 0.5 x 19 um ~ 10 kOhm: with C1, a 10 ns RC between the diode and the shared vbp line} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=VDDA}
T {C1 cmim 25.8 x 25.8 um = 1.0 pF vbp to VDDA: absorbs a powering-up follower's tail-gate kick and holds Vsg against VDDA ripple} 720 50 0 0 0.15 0.15 {}
