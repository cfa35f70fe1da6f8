tile_read: one row of the 2x2 tile coupled and read through its followers, the other row held in reset
* Row 0 (pixels 00 and 01, no finger: Cf = 0, the sense node's highest level) is read as in c0 of a read:
* rst0 falls at 200 ns, cplb0 at 325 ns (0.5T later), each from a row driver's output (2 ns edges through
* 1 kOhm); its followers are selected from the start and drive their column lines, each loaded by
* 1.0 pF (column line ~240 fF, 30 powered-down followers, mux and DAC bottom plates; estimate). Row 1 is
* held in reset by its row lines at VDDA. Each column's vbp comes from a diode-connected tail unit (the
* column bias's device) fed by 10 uA.
* Before the transient, small-signal runs at the read's operating point (rst0, cplb0, selb0 low; sense
* nodes held at 0.49 VDDA through 1 GOhm) give the sense node's whole capacitance C0 = Cs + Cp (from a
* 1 A AC current into sns00, C0 = -1/(w Im v)), and each row line's coupling into sns00 (a 1 V AC step
* on one row line: C = Re v * C0). The 1 GOhm bias is lifted to 1 POhm before the transient.
.param t_rst=200n t_cpl=325n

vdda VDDA 0 {vdd}

* row 0's lines: dc values are the read's state (small-signal runs), pwl the read (transient)
vrst0  rst0_s  0 dc 0 ac 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+2n} 0)
vcplb0 cplb0_s 0 dc 0 ac 0 pwl(0 {vdd} {t_cpl} {vdd} {t_cpl+2n} 0)
vselb0 selb0_s 0 dc 0 ac 0
rrst0  rst0_s  rst0  1k
rcplb0 cplb0_s cplb0 1k
rselb0 selb0_s selb0 1k
* row 1 in reset: rst, cplb and selb high
vrst1  rst1_s  0 dc {vdd} ac 0
vcplb1 cplb1_s 0 dc {vdd} ac 0
vselb1 selb1_s 0 dc {vdd} ac 0
rrst1  rst1_s  rst1  1k
rcplb1 cplb1_s cplb1 1k
rselb1 selb1_s selb1 1k

xtile sns00 sns01 sns10 sns11 col0 col1 col0 col1 vbp0 vbp1 rst0 rst1 cplb0 cplb1 selb0 selb1 VDDA 0 tile

* column loads and bias, one each per column
ccol0 col0 0 1p
ccol1 col1 0 1p
xmb0 vbp0 vbp0 VDDA VDDA sg13_hv_pmos w=20u l=1u ng=1 m=1
xmb1 vbp1 vbp1 VDDA VDDA sg13_hv_pmos w=20u l=1u ng=1 m=1
ib0 vbp0 0 10u
ib1 vbp1 0 10u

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
