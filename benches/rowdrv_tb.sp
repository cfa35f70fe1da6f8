rowdrv bench: rst, cplb, sel/selb through 1 kOhm, Gray-code walk through every combination; one pixel row as load
vdda VDDA 0 {vdd}
* states every 40 ns, one input changing at a time, (sel rst cplb):
* 000 001 011 010 110 111 101 100 000 100 110 010
vsel  s_sel  0 pwl(0 0 160n 0 162n {vdd} 320n {vdd} 322n 0 360n 0 362n {vdd} 440n {vdd} 442n 0)
vselb s_selb 0 pwl(0 {vdd} 160n {vdd} 162n 0 320n 0 322n {vdd} 360n {vdd} 362n 0 440n 0 442n {vdd})
vrst  s_rst  0 pwl(0 0 80n 0 82n {vdd} 240n {vdd} 242n 0 400n 0 402n {vdd})
vcplb s_cplb 0 pwl(0 0 40n 0 42n {vdd} 120n {vdd} 122n 0 200n 0 202n {vdd} 280n {vdd} 282n 0)
rsel  s_sel  sel  1k
rselb s_selb selb 1k
rrst  s_rst  rst  1k
rcplb s_cplb cplb 1k
x1 rst cplb sel selb rst_k cplb_k VDDA 0 rowdrv
* load of one row: the pixel's reset switch MN1 (hv NMOS 0.4/0.5 um) on rst_k, its coupling-plate
* inverter (hv PMOS 1.5/0.4, NMOS 0.75/0.45) on cplb_k, and ~20 fF of row wire each
* (50 um pitch x 8 rows of Metal2 at ~0.1 fF/um plus vias, estimate)
xmn1 sns rst_k 0 0 sg13_hv_nmos w=0.4u l=0.5u ng=1 m=1
csns sns 0 30f
xmp1 cpl cplb_k VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
xmn2 cpl cplb_k 0 0 sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
ccpl cpl 0 15f
cwr rst_k 0 20f
cwc cplb_k 0 20f
.tran 0.05n 480n
* delays 50 %-50 % from the input that changes
.meas tran d1 trig v(rst) val='vdd/2' fall=1 td=230n targ v(rst_k) val='vdd/2' fall=1 td=230n
.meas tran d2 trig v(selb) val='vdd/2' rise=1 td=300n targ v(rst_k) val='vdd/2' rise=1 td=300n
.meas tran d3 trig v(selb) val='vdd/2' fall=1 td=350n targ v(rst_k) val='vdd/2' fall=1 td=350n
.meas tran d4 trig v(rst) val='vdd/2' rise=1 td=390n targ v(rst_k) val='vdd/2' rise=1 td=390n
.meas tran e1 trig v(selb) val='vdd/2' fall=1 td=150n targ v(cplb_k) val='vdd/2' fall=1 td=150n
.meas tran e2 trig v(cplb) val='vdd/2' rise=1 td=190n targ v(cplb_k) val='vdd/2' rise=1 td=190n
.meas tran e3 trig v(cplb) val='vdd/2' fall=1 td=270n targ v(cplb_k) val='vdd/2' fall=1 td=270n
.meas tran e4 trig v(selb) val='vdd/2' rise=1 td=310n targ v(cplb_k) val='vdd/2' rise=1 td=310n
.meas tran e5 trig v(selb) val='vdd/2' fall=1 td=350n targ v(cplb_k) val='vdd/2' fall=1 td=350n
.meas tran e6 trig v(selb) val='vdd/2' rise=1 td=430n targ v(cplb_k) val='vdd/2' rise=1 td=430n
.meas tran t_rst_ns param='max(max(d1,d2),max(d3,d4))*1e9'
.meas tran t_cplb_ns param='max(max(max(e1,e2),max(e3,e4)),max(e5,e6))*1e9'
* 10-90 % edges at both outputs
.meas tran rr trig v(rst_k) val='0.1*vdd' rise=1 td=300n targ v(rst_k) val='0.9*vdd' rise=1 td=300n
.meas tran rf trig v(rst_k) val='0.9*vdd' fall=1 td=230n targ v(rst_k) val='0.1*vdd' fall=1 td=230n
.meas tran cr trig v(cplb_k) val='0.1*vdd' rise=1 td=190n targ v(cplb_k) val='0.9*vdd' rise=1 td=190n
.meas tran cf trig v(cplb_k) val='0.9*vdd' fall=1 td=150n targ v(cplb_k) val='0.1*vdd' fall=1 td=150n
.meas tran edge_ns param='max(max(rr,rf),max(cr,cf))*1e9'
* logic check in the middle of every state: rst_k = rst OR !sel, cplb_k = cplb OR !sel
* expected (rst_k cplb_k): 11 11 11 11 10 11 01 00 11 00 10 11
.meas tran r0  find v(rst_k) at=30n
.meas tran r1  find v(rst_k) at=70n
.meas tran r2  find v(rst_k) at=110n
.meas tran r3  find v(rst_k) at=150n
.meas tran r4  find v(rst_k) at=190n
.meas tran r5  find v(rst_k) at=230n
.meas tran r6  find v(rst_k) at=270n
.meas tran r7  find v(rst_k) at=310n
.meas tran r8  find v(rst_k) at=350n
.meas tran r9  find v(rst_k) at=390n
.meas tran r10 find v(rst_k) at=430n
.meas tran r11 find v(rst_k) at=470n
.meas tran c0  find v(cplb_k) at=30n
.meas tran c1  find v(cplb_k) at=70n
.meas tran c2  find v(cplb_k) at=110n
.meas tran c3  find v(cplb_k) at=150n
.meas tran c4  find v(cplb_k) at=190n
.meas tran c5  find v(cplb_k) at=230n
.meas tran c6  find v(cplb_k) at=270n
.meas tran c7  find v(cplb_k) at=310n
.meas tran c8  find v(cplb_k) at=350n
.meas tran c9  find v(cplb_k) at=390n
.meas tran c10 find v(cplb_k) at=430n
.meas tran c11 find v(cplb_k) at=470n
* lowest of the expected highs, highest of the expected lows
.meas tran vhmin param='min(min(min(min(r0,r1),min(r2,r3)),min(min(r4,r5),min(r8,r10))),min(min(min(r11,c0),min(c1,c2)),min(min(min(c3,c5),c6),min(c8,c11))))'
.meas tran vlmax param='max(max(max(r6,r7),max(r9,c4)),max(c7,max(c9,c10)))'
.meas tran ok param='(1+sgn(vhmin-0.9*vdd))*(1+sgn(0.1*vdd-vlmax))/4'
.end
