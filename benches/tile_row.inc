* tile_row.inc: the read of the tile's row 0 around the extracted tile, shared by tile_read and crosstalk.
* rst0 falls at t_rst, cplb0 at t_cpl (each deck sets both), each from a row driver's output (2 ns edges
* through 1 kOhm); row 0's followers are selected from the start and drive their column lines, each
* loaded by 1.0 pF (the rest of the column: its other 30 followers, mux and DAC bottom plates; estimate).
* Row 1 is held in reset by its row lines at VDDA. Each column's vbp comes from a diode-connected tail
* unit (the column bias's device) fed by 10 uA. The sources' dc values are the read's state (for
* small-signal runs); their pwl is the read (transient).

vdda VDDA 0 {vdd}

* row 0's lines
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

