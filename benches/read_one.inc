* read_one.inc: one read of row 0 in the whole column, from a defined state; shared by mismatch.sp and
* the model bench's transistor reads (model_read.sp). The deck sets .param cf (the finger on rows 0 to 7)
* before including this file, and writes its own .control (what to save and where).
* rst_n low over the first rising (125 ns) and falling (250 ns) edge of clk, high from 300 ns; start high
* from 260 to 510 ns, over one rising edge only: one read from c0 at 375 ns, done from 2.375 to 2.625 us.
* Every latch and shifter starts from the reset state that rst_n gives.
.param tstart=260n tstop_start=510n
.include ctrl.inc

cf0 plate0 0 {cf}
cf1 plate1 0 {cf}
cf2 plate2 0 {cf}
cf3 plate3 0 {cf}
cf4 plate4 0 {cf}
cf5 plate5 0 {cf}
cf6 plate6 0 {cf}
cf7 plate7 0 {cf}

* stop 13 ns after done's fall, which the figures need; steps of at most 10 ns between edges
.tran 1n 2.64u 0 10n
