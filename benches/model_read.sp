model_read: one read of a pixel of {cf} (row 0) in the whole column, from a defined state, for the model's agreement
* The read and its state are read_one.inc's, as in mismatch.sp; measure/model.py sets .param cf (the
* finger on rows 0 to 7) before this deck and names the table after the finger in place of model_read.dat.
.include read_one.inc
* KLU: the same code and vsample as Sparse 1.3 at typ and slow_cold, with a faster factor and solve
.option klu
.control
* xtrtol 2 and the saved vectors as in mismatch.sp
set xtrtol=2
save v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o)
+ v(xcol.xmac.tsamp_h) v(xcol.xmac.adc_in)
run
set wr_singlescale
set wr_vecnames
wrdata model_read.dat v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o)
+ v(xcol.xmac.tsamp_h) v(xcol.xmac.adc_in)
rusage time
quit
.endc
.end
