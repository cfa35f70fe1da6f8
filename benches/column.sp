column: 8 back-to-back reads of rows 0..7, Cf = 0, 10, 20, 30, 40, 50, 60, 30 fF
* rst_n low for two cycles; start high from 0.45 us on, so the first read's c0 is the rise at 625 ns and
* reads run back to back; row select moves on `next` (ctrl.inc).
.param tstart=450n tstop_start=17.5u
.include ctrl.inc

* the finger on the eight rows read (Cf = 0 on row 0: no capacitor)
cf1 plate1 0 10f
cf2 plate2 0 20f
cf3 plate3 0 30f
cf4 plate4 0 40f
cf5 plate5 0 50f
cf6 plate6 0 60f
cf7 plate7 0 30f

.option klu
* steps of at most 10 ns between edges (as the mismatch read; doc/runs.md)
.tran 1n 16.9u 0 10n
.control
* with d_cosim's 'A' devices ngspice lowers trtol to 1 for the whole circuit; 2 as in the mismatch read
set xtrtol=2
save v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o) v(xcol.xmac.tsamp_h)
+ v(xcol.xmac.adc_in) i(vdda) i(vddl) v(plate0) v(plate1) v(plate2) v(plate3) v(plate4) v(plate5) v(plate6)
+ v(plate7) v(xcol.xmac.col) v(xcol.xmac.top)
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o)
+ v(xcol.xmac.tsamp_h) v(xcol.xmac.adc_in) i(vdda) i(vddl) v(plate0) v(plate1) v(plate2) v(plate3) v(plate4)
+ v(plate5) v(plate6) v(plate7) v(xcol.xmac.col) v(xcol.xmac.top)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
