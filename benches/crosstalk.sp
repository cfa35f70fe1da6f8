crosstalk: a 0 fF pixel read with its same-row neighbour at 0 fF and then at 60 fF
* The tile's row 0 is read as in tile_read (tile_row.inc: rst0 falls at 200 ns, cplb0 at 325 ns; row 1
* held in reset). Pixel 00 has no finger; pixel 01's finger is cfn, 0 fF in the
* first transient and 60 fF in the second. The two plates face each other over 40 um, 10 um apart, beyond
* the extractor's 8 um sidewall reach, so their coupling is not in the extracted tile: ccx adds it as an
* estimate from the geometry, the upper end of 0.44 to 0.76 fF for two facing 40 um TopMetal2 edges 3 um
* thick, 10 um apart (sidewall ~0.41 fF, the rest fringe from the plates' top and bottom faces).
* Figures: the move of pixel 00's sense node and of its column line at the sampling instant (1T after
* cplb's fall), in LSB = VDDA/64, when the neighbour goes from 0 to 60 fF.
.param t_rst=200n t_cpl=325n cfn=0

.include tile_row.inc

* the neighbour's finger, and the plate-to-plate estimate
cfn01 sns01 0 {cfn}
ccx sns00 sns01 0.76f

.control
tran 0.2n 600n
meas tran s_nb0 find v(sns00) at=575n
meas tran c_nb0 find v(col0) at=575n
set s0 = "$&s_nb0"
set c0 = "$&c_nb0"
alterparam cfn = 60f
reset
tran 0.2n 600n
meas tran s_nb60 find v(sns00) at=575n
meas tran c_nb60 find v(col0) at=575n
meas tran v_cpl find v(vdda) at=575n
let xt_sns_lsb = (s_nb60 - $s0)/(v_cpl/64)
let xt_col_lsb = (c_nb60 - $c0)/(v_cpl/64)
print xt_sns_lsb xt_col_lsb
rusage time
quit
.endc
.end
