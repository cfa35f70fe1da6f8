mismatch: one read of a 30 fF pixel (row 0) in the whole column, from a defined state
* rst_n low over the first rising (125 ns) and falling (250 ns) edge of clk, high from 300 ns; start high
* from 260 to 510 ns, over one rising edge only: one read from c0 at 375 ns, done from 2.375 to 2.625 us.
* Every latch and shifter starts from the reset state that rst_n gives.
.param tstart=260n tstop_start=510n
.include ctrl.inc

cf0 plate0 0 30f
cf1 plate1 0 30f
cf2 plate2 0 30f
cf3 plate3 0 30f
cf4 plate4 0 30f
cf5 plate5 0 30f
cf6 plate6 0 30f
cf7 plate7 0 30f

* KLU: the same code and vsample as Sparse 1.3 at typ and slow_cold, with a faster factor and solve
.option klu
* stop 13 ns after done's fall, which the figures need; steps of at most 10 ns between edges
.tran 1n 2.64u 0 10n
.control
* with d_cosim's 'A' devices ngspice lowers trtol from 7 to 1 for the whole circuit; 2 keeps code and
* vsample within 0.7 mV of trtol 1 at typ and slow_cold (doc/runs.md), 7 does not (doc/failures.md)
set xtrtol=2
save v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o) v(xcol.tsamp_h) v(xcol.adc_in)
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o) v(xcol.tsamp_h) v(xcol.adc_in)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
