mismatch: one read of a 30 fF pixel (row 0) in the whole column, from a defined state
* The read and its state are read_one.inc's; the finger is 30 fF on rows 0 to 7.
.param cf=30f
.include read_one.inc
* ngspice's default solver (Sparse), not KLU: with KLU the operating point of one mismatch sample (typ,
* sample 11) failed on the column with the macro and its 50 um core (gmin stepping, source stepping and
* the transient op all ended in NaN); Sparse finds it, at about 16 % more CPU a run
.control
* with d_cosim's 'A' devices ngspice lowers trtol from 7 to 1 for the whole circuit; 2 keeps code and
* vsample within 0.7 mV of trtol 1 at typ and slow_cold (doc/runs.md), 7 does not (doc/failures.md)
set xtrtol=2
save v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o)
+ v(xcol.xmac.tsamp_h) v(xcol.xmac.adc_in)
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o)
+ v(xcol.xmac.tsamp_h) v(xcol.xmac.adc_in)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
