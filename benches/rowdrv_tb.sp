rowdrv bench: rst, cplb, sel/selb and fon through 1 kOhm, a walk through the input states; one drawn pixel site as the row's load
vdda VDDA 0 {vdd}
* states every 40 ns, one input changing at a time (sel/selb together, as a shifter's out and outb),
* (sel rst cplb fon): 0001 0011 0111 0101 1101 1111 1011 1001 0001 1001 1101 0101 0100 1100 1101 1100
* selb_k switches from sel at 160, 320, 360 and 440 ns and from fon at 560 and 600 ns; fon falling at 480 ns
* and sel rising at 520 ns with fon low leave it high
vsel  s_sel  0 pwl(0 0 160n 0 162n {vdd} 320n {vdd} 322n 0 360n 0 362n {vdd} 440n {vdd} 442n 0 520n 0 522n {vdd})
vselb s_selb 0 pwl(0 {vdd} 160n {vdd} 162n 0 320n 0 322n {vdd} 360n {vdd} 362n 0 440n 0 442n {vdd} 520n {vdd} 522n 0)
vrst  s_rst  0 pwl(0 0 80n 0 82n {vdd} 240n {vdd} 242n 0 400n 0 402n {vdd})
vcplb s_cplb 0 pwl(0 0 40n 0 42n {vdd} 120n {vdd} 122n 0 200n 0 202n {vdd} 280n {vdd} 282n 0)
vfon  s_fon  0 pwl(0 {vdd} 480n {vdd} 482n 0 560n 0 562n {vdd} 600n {vdd} 602n 0)
rsel  s_sel  sel  1k
rselb s_selb selb 1k
rrst  s_rst  rst  1k
rcplb s_cplb cplb 1k
rfon  s_fon  fon  1k
x1 rst cplb sel selb fon rst_k cplb_k selb_k VDDA 0 rowdrv
* the row's load: one drawn pixel site (its reset switch on rst_k, its plate driver on cplb_k, its power gate
* MPG 4/0.4 and the follower's MN3 on selb_k, with their 50 um row lines), Cf = 0 on sns; fb tied to col,
* col loaded with the column's 1.0 pF estimate; vbp from a source near the tail's gate level (VDDA - 1 V)
* through 10 kOhm, as colbias would hold it
xs sns col col vbp rst_k cplb_k selb_k VDDA 0 pixel_site
cl col 0 1p
vb s_vbp 0 {vdd-1}
rb s_vbp vbp 10k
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
.meas tran f1 trig v(sel) val='vdd/2' rise=1 td=150n targ v(selb_k) val='vdd/2' fall=1 td=150n
.meas tran f2 trig v(sel) val='vdd/2' fall=1 td=310n targ v(selb_k) val='vdd/2' rise=1 td=310n
.meas tran f3 trig v(sel) val='vdd/2' rise=1 td=350n targ v(selb_k) val='vdd/2' fall=1 td=350n
.meas tran f4 trig v(sel) val='vdd/2' fall=1 td=430n targ v(selb_k) val='vdd/2' rise=1 td=430n
.meas tran f5 trig v(fon) val='vdd/2' rise=1 td=550n targ v(selb_k) val='vdd/2' fall=1 td=550n
.meas tran f6 trig v(fon) val='vdd/2' fall=1 td=590n targ v(selb_k) val='vdd/2' rise=1 td=590n
.meas tran t_rst_ns param='max(max(d1,d2),max(d3,d4))*1e9'
.meas tran t_cplb_ns param='max(max(max(e1,e2),max(e3,e4)),max(e5,e6))*1e9'
.meas tran t_selb_ns param='max(max(max(f1,f2),max(f3,f4)),max(f5,f6))*1e9'
* 10-90 % edges: rst_k from rst and from sel, cplb_k from cplb and from sel, selb_k from sel and from fon
.meas tran rr1 trig v(rst_k) val='0.1*vdd' rise=1 td=300n targ v(rst_k) val='0.9*vdd' rise=1 td=300n
.meas tran rr2 trig v(rst_k) val='0.1*vdd' rise=1 td=390n targ v(rst_k) val='0.9*vdd' rise=1 td=390n
.meas tran rf1 trig v(rst_k) val='0.9*vdd' fall=1 td=230n targ v(rst_k) val='0.1*vdd' fall=1 td=230n
.meas tran rf2 trig v(rst_k) val='0.9*vdd' fall=1 td=350n targ v(rst_k) val='0.1*vdd' fall=1 td=350n
.meas tran cr1 trig v(cplb_k) val='0.1*vdd' rise=1 td=190n targ v(cplb_k) val='0.9*vdd' rise=1 td=190n
.meas tran cr2 trig v(cplb_k) val='0.1*vdd' rise=1 td=310n targ v(cplb_k) val='0.9*vdd' rise=1 td=310n
.meas tran cf1 trig v(cplb_k) val='0.9*vdd' fall=1 td=150n targ v(cplb_k) val='0.1*vdd' fall=1 td=150n
.meas tran cf2 trig v(cplb_k) val='0.9*vdd' fall=1 td=270n targ v(cplb_k) val='0.1*vdd' fall=1 td=270n
.meas tran sr1 trig v(selb_k) val='0.1*vdd' rise=1 td=310n targ v(selb_k) val='0.9*vdd' rise=1 td=310n
.meas tran sr2 trig v(selb_k) val='0.1*vdd' rise=1 td=590n targ v(selb_k) val='0.9*vdd' rise=1 td=590n
.meas tran sf1 trig v(selb_k) val='0.9*vdd' fall=1 td=150n targ v(selb_k) val='0.1*vdd' fall=1 td=150n
.meas tran sf2 trig v(selb_k) val='0.9*vdd' fall=1 td=550n targ v(selb_k) val='0.1*vdd' fall=1 td=550n
.meas tran edge_rst_ns param='max(max(rr1,rr2),max(rf1,rf2))*1e9'
.meas tran edge_cplb_ns param='max(max(cr1,cr2),max(cf1,cf2))*1e9'
.meas tran edge_selb_ns param='max(max(sr1,sr2),max(sf1,sf2))*1e9'
.meas tran edge_ns param='max(max(edge_rst_ns,edge_cplb_ns),edge_selb_ns)'
* logic check near the end of every state: rst_k = rst OR !sel, cplb_k = cplb OR !sel, selb_k = NAND(sel, fon)
* expected (rst_k cplb_k selb_k): 111 111 111 111 100 110 010 000 111 000 100 111 111 101 100 101
.meas tran r0 find v(rst_k) at=30n
.meas tran r1 find v(rst_k) at=70n
.meas tran r2 find v(rst_k) at=110n
.meas tran r3 find v(rst_k) at=150n
.meas tran r4 find v(rst_k) at=190n
.meas tran r5 find v(rst_k) at=230n
.meas tran r6 find v(rst_k) at=270n
.meas tran r7 find v(rst_k) at=310n
.meas tran r8 find v(rst_k) at=350n
.meas tran r9 find v(rst_k) at=390n
.meas tran r10 find v(rst_k) at=430n
.meas tran r11 find v(rst_k) at=470n
.meas tran r12 find v(rst_k) at=510n
.meas tran r13 find v(rst_k) at=550n
.meas tran r14 find v(rst_k) at=590n
.meas tran r15 find v(rst_k) at=630n
.meas tran c0 find v(cplb_k) at=30n
.meas tran c1 find v(cplb_k) at=70n
.meas tran c2 find v(cplb_k) at=110n
.meas tran c3 find v(cplb_k) at=150n
.meas tran c4 find v(cplb_k) at=190n
.meas tran c5 find v(cplb_k) at=230n
.meas tran c6 find v(cplb_k) at=270n
.meas tran c7 find v(cplb_k) at=310n
.meas tran c8 find v(cplb_k) at=350n
.meas tran c9 find v(cplb_k) at=390n
.meas tran c10 find v(cplb_k) at=430n
.meas tran c11 find v(cplb_k) at=470n
.meas tran c12 find v(cplb_k) at=510n
.meas tran c13 find v(cplb_k) at=550n
.meas tran c14 find v(cplb_k) at=590n
.meas tran c15 find v(cplb_k) at=630n
.meas tran s0 find v(selb_k) at=30n
.meas tran s1 find v(selb_k) at=70n
.meas tran s2 find v(selb_k) at=110n
.meas tran s3 find v(selb_k) at=150n
.meas tran s4 find v(selb_k) at=190n
.meas tran s5 find v(selb_k) at=230n
.meas tran s6 find v(selb_k) at=270n
.meas tran s7 find v(selb_k) at=310n
.meas tran s8 find v(selb_k) at=350n
.meas tran s9 find v(selb_k) at=390n
.meas tran s10 find v(selb_k) at=430n
.meas tran s11 find v(selb_k) at=470n
.meas tran s12 find v(selb_k) at=510n
.meas tran s13 find v(selb_k) at=550n
.meas tran s14 find v(selb_k) at=590n
.meas tran s15 find v(selb_k) at=630n
.meas tran vh0 param='min(min(min(r0,c0),min(s0,r1)),min(min(c1,s1),min(r2,c2)))'
.meas tran vh1 param='min(min(min(s2,r3),min(c3,s3)),min(min(r4,r5),min(c5,c6)))'
.meas tran vh2 param='min(min(min(r8,c8),min(s8,r10)),min(min(r11,c11),min(s11,r12)))'
.meas tran vh3 param='min(min(min(c12,s12),min(r13,s13)),min(min(r14,r15),s15))'
.meas tran vhmin param='min(min(vh0,vh1),min(vh2,vh3))'
.meas tran vl0 param='max(max(max(c4,s4),max(s5,r6)),max(max(s6,r7),max(c7,s7)))'
.meas tran vl1 param='max(max(max(r9,c9),max(s9,c10)),max(max(s10,c13),max(c14,s14)))'
.meas tran vl2 param='c15'
.meas tran vlmax param='max(max(vl0,vl1),vl2)'
* 1 when every expected high is above 0.9 VDDA and every expected low below 0.1 VDDA
.meas tran ok param='(1+sgn(vhmin-0.9*vdd))*(1+sgn(0.1*vdd-vlmax))/4'
.control
tran 0.05n 640n
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
