lshift bench: kit buf_1 on VDDL drives in; out and outb each carry 0.3 pF
* Loads: 0.3 pF on each output = the largest fan-out named for a shifter (the rst, cplb or fon line down
* the 32 row drivers, 0.23 to 0.31 pF in cells/column.spice, or a DAC switch gate bank plus its wiring).
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
* the driver buffer on its own copy of VDDL, so that iq counts the shifter alone
vddlb VDDLB 0 {vddl}
vsrc src 0 pulse(0 {vddl} 20n 1n 1n 100n 250n)
rsrc src ina 1k
xbuf in ina VDDLB 0 sg13g2_buf_1
x1 in out outb VDDL VDDA 0 lshift
cout out 0 0.3p
coutb outb 0 0.3p
.meas tran tr1 trig v(in) val='vddl/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran tr2 trig v(in) val='vddl/2' rise=1 targ v(outb) val='vdd/2' fall=1
.meas tran tf1 trig v(in) val='vddl/2' fall=1 targ v(out) val='vdd/2' fall=1
.meas tran tf2 trig v(in) val='vddl/2' fall=1 targ v(outb) val='vdd/2' rise=1
.meas tran tflip_rise_ns param='max(tr1,tr2)*1e9'
.meas tran tflip_fall_ns param='max(tf1,tf2)*1e9'
* 10-90 % edges of out (either direction), for the lead
.meas tran ter trig v(out) val='0.1*vdd' rise=1 targ v(out) val='0.9*vdd' rise=1
.meas tran tef trig v(out) val='0.9*vdd' fall=1 targ v(out) val='0.1*vdd' fall=1
.meas tran edge_out_ns param='max(ter,tef)*1e9'
* quiescent current from VDDA and the shifter's VDDL, in both states, well after each flip
.meas tran ia_hi avg i(vdda) from=80n to=118n
.meas tran il_hi avg i(vddl) from=80n to=118n
.meas tran ia_lo avg i(vdda) from=200n to=238n
.meas tran il_lo avg i(vddl) from=200n to=238n
.meas tran iq_na param='max(abs(ia_hi+il_hi),abs(ia_lo+il_lo))*1e9'
.control
tran 0.05n 240n
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
