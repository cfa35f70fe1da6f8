comparator_tb: 0.25 LSB decisions both ways, decision time, static current, kickback onto a floating 320 fF top plate
* inp = vcm + dv from a source through 1 kOhm; inn = the DAC top plate: 320 fF (the sardac's 64 Cu plus
* parasitics) held at vcm through 10 MOhm (tau 3.2 us >> one cycle, so it floats like the real top plate).
* clk: VDDA-level pulse through 1 kOhm, 2 ns edges, high for 125 ns from each clock fall to the next rise.
* Cycles (clk high): A 125-250 ns dv = -0.25 LSB, B 375-500 ns dv = +0.25 LSB, C 625-750 ns dv = -0.25 LSB.
* out starts high (SR latch preset by .ic), so every cycle flips it.

.param lsb4 = 'vdd/256'
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}

* inp: changes while clk is low (reset)
vp inps 0 pwl(0 'vdd/2-lsb4' 300n 'vdd/2-lsb4' 302n 'vdd/2+lsb4' 550n 'vdd/2+lsb4' 552n 'vdd/2-lsb4')
rp inps inp 1k
* inn: top-plate stand-in
vn inns 0 'vdd/2'
rn inns inn 10meg
ctop inn 0 320f
vc clks 0 pulse(0 {vdd} 125n 2n 2n 123n 250n 3)
rc clks clk 1k

x1 inp inn clk out vdda vddl 0 comparator
* load: the logic's input, a kit buffer on its own VDDL source (its leakage is not the comparator's)
xb y out vbuf 0 sg13g2_buf_1
cy y 0 2f

.ic v(inn)='vdd/2' v(x1.q)={vdd} v(x1.qb)=0 v(out)={vddl}
.tran 0.1n 1000n

* decision times: clk (50 %) to out crossing VDDL/2, cycle B (rising) and C (falling)
.meas tran tclkb when v(clk)='vdd/2' rise=2
.meas tran toutb when v(out)='vddl/2' rise=1
.meas tran tclkc when v(clk)='vdd/2' rise=3
.meas tran toutc when v(out)='vddl/2' fall=2
.meas tran tdec_ns param='max(toutb-tclkb, toutc-tclkc)*1e9'
* decisions: out low after A, high after B, low after C
.meas tran va find v(out) at=240n
.meas tran vb find v(out) at=490n
.meas tran vcc find v(out) at=740n
.meas tran ok param='(va < vddl/2)*(vb > vddl/2)*(vcc < vddl/2)'
* static current: VDDA and VDDL, both quiet phases (late in evaluation, late in reset)
.meas tran iah avg i(vdda) from=700n to=745n
.meas tran ial avg i(vdda) from=900n to=995n
.meas tran ilh avg i(vddl) from=700n to=745n
.meas tran ill avg i(vddl) from=900n to=995n
.meas tran iq_na param='max(max(abs(iah),abs(ial)),max(abs(ilh),abs(ill)))*1e9'
* kickback on the floating top plate in cycle B: peak excursion from its value before the clk rise,
* the excursion at the decision (out crossing) and the net shift left one full cycle later
.meas tran vn0 find v(inn) at=370n
.meas tran vnmax max v(inn) from=370n to=620n
.meas tran vnmin min v(inn) from=370n to=620n
.meas tran vndec find v(inn) when v(out)='vddl/2' rise=1
.meas tran vn1 find v(inn) at=620n
.meas tran kick_mv param='max(vnmax-vn0, vn0-vnmin)*1e3'
.meas tran kick_dec_mv param='(vndec-vn0)*1e3'
.meas tran kick_res_mv param='(vn1-vn0)*1e3'
* the part that costs accuracy, in LSB (VDDA/64): the excursion at the decision
.meas tran kick_dec_lsb param='abs(vndec-vn0)/(vdd/64)'
.end
