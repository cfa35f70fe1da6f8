model_cmp: the comparator's decision against inp - inn, ramped slowly through zero (offset and decision sense for the model)
* As in the column (cells/column.spice: inp = vcm, inn = the DAC top plate): inn is a 320 fF top-plate
* stand-in held at VDDA/2 through 10 MOhm (it floats within a decision, as the top plate does); inp ramps
* from VDDA/2 - 20 mV to VDDA/2 + 20 mV from 100 ns to 1700 ns through 1 kOhm, 1 mV a decision. clk at
* VDDA levels (the shifter's swing) through 1 kOhm, 40 ns period, high for 20 ns from 100 ns: 40
* decisions. measure/model.py reads inp - inn at each clk rise and out before the next one.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vp inps 0 pwl(0 'vdd/2-0.02' 100n 'vdd/2-0.02' 1700n 'vdd/2+0.02')
rp inps inp 1k
vn inns 0 'vdd/2'
rn inns inn 10meg
ctop inn 0 320f
vc clks 0 pulse(0 {vdd} 100n 1n 1n 19n 40n)
rc clks clk 1k
x1 inp inn clk out vdda vddl 0 comparator
* the logic's input on out, a 2 fF stand-in for a kit buffer's gate
cout out 0 2f
.ic v(inn)='vdd/2'
.tran 0.5n 1720n
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_cmp.dat v(clk) v(out) v(inp) v(inn)
rusage time
quit
.endc
.end
