comparator_offset: input-referred offset, inp ramped slowly past inn while the comparator is clocked
* inn = the DAC top plate stand-in (320 fF held at vcm through 10 MOhm), inp ramps from vcm - 60 mV to
* vcm + 60 mV in 2.4 us (1.2 mV a decision) through 1 kOhm; clk 40 ns period (20 ns evaluation) through
* 1 kOhm, 1 ns edges. The offset is inp - inn at the first decision out = 1 (read at the flip, ~2 ns after the clk rise: 0.06 mV of ramp).
* Run with --samples N for its sigma.

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
vp inps 0 pwl(0 'vdd/2-0.06' 100n 'vdd/2-0.06' 2500n 'vdd/2+0.06')
rp inps inp 1k
vn inns 0 'vdd/2'
rn inns inn 10meg
ctop inn 0 320f
vc clks 0 pulse(0 {vdd} 100n 1n 1n 19n 40n)
rc clks clk 1k
x1 inp inn clk out vdda vddl 0 comparator
xb y out vbuf 0 sg13g2_buf_1
cy y 0 2f
.ic v(inn)='vdd/2' v(x1.q)=0 v(x1.qb)={vdd} v(out)=0
.tran 0.2n 2550n
.meas tran tflip when v(out)='vddl/2' rise=1
.meas tran vos_mv find par('(v(inp)-v(inn))*1e3') when v(out)='vddl/2' rise=1
.end
