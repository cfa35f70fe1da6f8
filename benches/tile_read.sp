tile_read: one row of the 2x2 tile coupled and read through its followers, the other row held in reset
* Row 0 (pixels 00 and 01, no finger: Cf = 0, the sense node's highest level) is read as in c0 of a read
* (tile_row.inc: rst0 falls at 200 ns, cplb0 at 325 ns, 0.5T later); row 1 is held in reset.
* Before the transient, small-signal runs at the read's operating point (rst0, cplb0, selb0 low; sense
* nodes held at 0.49 VDDA through 1 GOhm) give the sense node's whole capacitance C0 = Cs + Cp (from a
* 1 A AC current into sns00, C0 = -1/(w Im v)), and each row line's coupling into sns00 (a 1 V AC step
* on one row line: C = Re v * C0). The 1 GOhm bias is lifted to 1 POhm before the transient.
.param t_rst=200n t_cpl=325n

.include tile_row.inc

* small-signal probes on sns00: a current source (0 A in the transient) and the operating-point bias
iprobe 0 sns00 dc 0 ac 0
vsb sb_s 0 {0.49*vdd}
rbias sb_s sns00 1g
rbias1 sb_s sns01 1g

.control
* the whole capacitance of sns00
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let c0_ff = -1e15/(2*pi*1e6*imag(v(sns00)))
print c0_ff
set c0v = "$&c0_ff"
alter @iprobe[acmag] = 0
* each row line's coupling into sns00, in aF
alter @vrst0[acmag] = 1
ac lin 1 1meg 1meg
let c_rst0_af = real(v(sns00))*$c0v*1e3
print c_rst0_af
alter @vrst0[acmag] = 0
alter @vcplb0[acmag] = 1
ac lin 1 1meg 1meg
let c_cplb0_af = real(v(sns00))*$c0v*1e3
print c_cplb0_af
alter @vcplb0[acmag] = 0
alter @vselb0[acmag] = 1
ac lin 1 1meg 1meg
let c_selb0_af = real(v(sns00))*$c0v*1e3
print c_selb0_af
alter @vselb0[acmag] = 0
alter @vrst1[acmag] = 1
ac lin 1 1meg 1meg
let c_rst1_af = real(v(sns00))*$c0v*1e3
print c_rst1_af
alter @vrst1[acmag] = 0
alter @vcplb1[acmag] = 1
ac lin 1 1meg 1meg
let c_cplb1_af = real(v(sns00))*$c0v*1e3
print c_cplb1_af
alter @vcplb1[acmag] = 0
alter @vselb1[acmag] = 1
ac lin 1 1meg 1meg
let c_selb1_af = real(v(sns00))*$c0v*1e3
print c_selb1_af
alter @vselb1[acmag] = 0
* lift the bias for the transient
alter rbias = 1e15
alter rbias1 = 1e15
tran 0.2n 600n
* sense-node levels 5 ns before cplb's fall (t_cpl = 325 ns) and 0.5T after it, as shares of VDDA
meas tran v00_pre find v(sns00) at=320n
meas tran v00 find v(sns00) at=450n
meas tran v01 find v(sns01) at=450n
meas tran v_cpl find v(vdda) at=450n
let sense_frac_0ff = max(v00, v01)/v_cpl
print sense_frac_0ff
* Cs as the read sees it: the sense node's step at the coupling edge, times C0, over VDDA; Cp the rest
let cs_ff = (v00-v00_pre)/v_cpl*$c0v
let cp_ff = $c0v - cs_ff
let k_cs = cs_ff / $c0v
print cs_ff cp_ff k_cs
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
