macro_read: two reads of the column macro alone, a 0 fF pixel on row 0 and a 60 fF pixel on row 31
* c0 at 375 ns (row 0, sel0 after rst_n) and 2.375 us (row 31, driven by sel1, which the outside world's
* register selects at read 1's c7; benches/column_ctrl.sv); done from 2.375 and 4.375 us
.param tstart=260n tstop_start=2.51u
.include ctrl_logic.inc

* --- logic to VDDA: a kit buffer (the logic's output drive at the block edge), then a level shifter
xbf_rst   rst_d   rst_l    VDDL 0 sg13g2_buf_1
xbf_cplb  cplb_d  cplb_l   VDDL 0 sg13g2_buf_1
xbf_fon   fon_d   fon_l    VDDL 0 sg13g2_buf_1
xbf_sel0  sel0_d  sel0_l   VDDL 0 sg13g2_buf_1
xbf_sel1  sel1_d  sel1_l   VDDL 0 sg13g2_buf_1
xbf_tsamp tsamp_d tsamp_l  VDDL 0 sg13g2_buf_1
xbf_samp  samp_d  samp_l   VDDL 0 sg13g2_buf_1
xbf_b5    b5_d    b5_l     VDDL 0 sg13g2_buf_1
xbf_b4    b4_d    b4_l     VDDL 0 sg13g2_buf_1
xbf_b3    b3_d    b3_l     VDDL 0 sg13g2_buf_1
xbf_b2    b2_d    b2_l     VDDL 0 sg13g2_buf_1
xbf_b1    b1_d    b1_l     VDDL 0 sg13g2_buf_1
xbf_b0    b0_d    b0_l     VDDL 0 sg13g2_buf_1
xbf_cclk  cclk_d  cclk_l   VDDL 0 sg13g2_buf_1
xbf_en    en_d    col_en_l VDDL 0 sg13g2_buf_1
* the row-side shifters (in out outb VDDL VDDA VSS); the column's own ten are in the macro's readout
xls_rst  rst_d  rst_h  rstb_h  VDDL VDDA 0 lshift
xls_cplb cplb_d cplb_h cplbb_h VDDL VDDA 0 lshift
xls_fon  fon_d  fon_h  fonb_h  VDDL VDDA 0 lshift
xls_sel0 sel0_d sel0_h sel0b_h VDDL VDDA 0 lshift
xls_sel1 sel1_d sel1_h sel1b_h VDDL VDDA 0 lshift

* --- the two rows read: row drivers (rst cplb sel selb fon rst_k cplb_k selb_k), as in cells/column.spice
xrd0  rst_h cplb_h sel0_h sel0b_h fon_h rst_k0  cplb_k0  selb_k0  VDDA 0 rowdrv
xrd31 rst_h cplb_h sel1_h sel1b_h fon_h rst_k31 cplb_k31 selb_k31 VDDA 0 rowdrv
* The shared rst, cplb and fon lines of the other 30 rows' drivers (segments and inputs), from one extracted
* row driver, unselected, at typ (rst 12.1, cplb 9.5 and fon 10.2 fF a row, as in cells/column.spice): 30
* times that
crst  rst_h  0 363f
ccplb cplb_h 0 285f
cfon  fon_h  0 306f

* --- the other 30 rows' lines held at their idle levels (rst, cplb and selb high: sense node and coupling
* plate at VSS, follower off) through a row driver's output resistance: its output pmos (1 um / 0.4 um, gate
* at VSS) pulled 1 uA off VDDA at the driver's idle state on its extraction gives 4.28 kOhm at typ (5.36
* kOhm slow_cold, 3.61 kOhm fast_hot; selb's 2.79 kOhm at typ while fon is low, its second pmos on); the
* typ value at every corner
rrst1   VDDA rst_i1  4.3k
rcplb1  VDDA cplb_i1 4.3k
rselb1  VDDA selb_i1 4.3k
rrst2   VDDA rst_i2  4.3k
rcplb2  VDDA cplb_i2 4.3k
rselb2  VDDA selb_i2 4.3k
rrst3   VDDA rst_i3  4.3k
rcplb3  VDDA cplb_i3 4.3k
rselb3  VDDA selb_i3 4.3k
rrst4   VDDA rst_i4  4.3k
rcplb4  VDDA cplb_i4 4.3k
rselb4  VDDA selb_i4 4.3k
rrst5   VDDA rst_i5  4.3k
rcplb5  VDDA cplb_i5 4.3k
rselb5  VDDA selb_i5 4.3k
rrst6   VDDA rst_i6  4.3k
rcplb6  VDDA cplb_i6 4.3k
rselb6  VDDA selb_i6 4.3k
rrst7   VDDA rst_i7  4.3k
rcplb7  VDDA cplb_i7 4.3k
rselb7  VDDA selb_i7 4.3k
rrst8   VDDA rst_i8  4.3k
rcplb8  VDDA cplb_i8 4.3k
rselb8  VDDA selb_i8 4.3k
rrst9   VDDA rst_i9  4.3k
rcplb9  VDDA cplb_i9 4.3k
rselb9  VDDA selb_i9 4.3k
rrst10  VDDA rst_i10  4.3k
rcplb10 VDDA cplb_i10 4.3k
rselb10 VDDA selb_i10 4.3k
rrst11  VDDA rst_i11  4.3k
rcplb11 VDDA cplb_i11 4.3k
rselb11 VDDA selb_i11 4.3k
rrst12  VDDA rst_i12  4.3k
rcplb12 VDDA cplb_i12 4.3k
rselb12 VDDA selb_i12 4.3k
rrst13  VDDA rst_i13  4.3k
rcplb13 VDDA cplb_i13 4.3k
rselb13 VDDA selb_i13 4.3k
rrst14  VDDA rst_i14  4.3k
rcplb14 VDDA cplb_i14 4.3k
rselb14 VDDA selb_i14 4.3k
rrst15  VDDA rst_i15  4.3k
rcplb15 VDDA cplb_i15 4.3k
rselb15 VDDA selb_i15 4.3k
rrst16  VDDA rst_i16  4.3k
rcplb16 VDDA cplb_i16 4.3k
rselb16 VDDA selb_i16 4.3k
rrst17  VDDA rst_i17  4.3k
rcplb17 VDDA cplb_i17 4.3k
rselb17 VDDA selb_i17 4.3k
rrst18  VDDA rst_i18  4.3k
rcplb18 VDDA cplb_i18 4.3k
rselb18 VDDA selb_i18 4.3k
rrst19  VDDA rst_i19  4.3k
rcplb19 VDDA cplb_i19 4.3k
rselb19 VDDA selb_i19 4.3k
rrst20  VDDA rst_i20  4.3k
rcplb20 VDDA cplb_i20 4.3k
rselb20 VDDA selb_i20 4.3k
rrst21  VDDA rst_i21  4.3k
rcplb21 VDDA cplb_i21 4.3k
rselb21 VDDA selb_i21 4.3k
rrst22  VDDA rst_i22  4.3k
rcplb22 VDDA cplb_i22 4.3k
rselb22 VDDA selb_i22 4.3k
rrst23  VDDA rst_i23  4.3k
rcplb23 VDDA cplb_i23 4.3k
rselb23 VDDA selb_i23 4.3k
rrst24  VDDA rst_i24  4.3k
rcplb24 VDDA cplb_i24 4.3k
rselb24 VDDA selb_i24 4.3k
rrst25  VDDA rst_i25  4.3k
rcplb25 VDDA cplb_i25 4.3k
rselb25 VDDA selb_i25 4.3k
rrst26  VDDA rst_i26  4.3k
rcplb26 VDDA cplb_i26 4.3k
rselb26 VDDA selb_i26 4.3k
rrst27  VDDA rst_i27  4.3k
rcplb27 VDDA cplb_i27 4.3k
rselb27 VDDA selb_i27 4.3k
rrst28  VDDA rst_i28  4.3k
rcplb28 VDDA cplb_i28 4.3k
rselb28 VDDA selb_i28 4.3k
rrst29  VDDA rst_i29  4.3k
rcplb29 VDDA cplb_i29 4.3k
rselb29 VDDA selb_i29 4.3k
rrst30  VDDA rst_i30  4.3k
rcplb30 VDDA cplb_i30 4.3k
rselb30 VDDA selb_i30 4.3k

* --- the macro
xmac tsamp_d samp_d b5_d b4_d b3_d b2_d b1_d b0_d cclk_d en_d cmp vcm ibias VDDA VDDL 0 rst_k0
+ rst_i1 rst_i2 rst_i3 rst_i4 rst_i5 rst_i6 rst_i7 rst_i8 rst_i9 rst_i10 rst_i11 rst_i12 rst_i13
+ rst_i14 rst_i15 rst_i16 rst_i17 rst_i18 rst_i19 rst_i20 rst_i21 rst_i22 rst_i23 rst_i24 rst_i25
+ rst_i26 rst_i27 rst_i28 rst_i29 rst_i30 rst_k31 cplb_k0 cplb_i1 cplb_i2 cplb_i3 cplb_i4 cplb_i5
+ cplb_i6 cplb_i7 cplb_i8 cplb_i9 cplb_i10 cplb_i11 cplb_i12 cplb_i13 cplb_i14 cplb_i15 cplb_i16
+ cplb_i17 cplb_i18 cplb_i19 cplb_i20 cplb_i21 cplb_i22 cplb_i23 cplb_i24 cplb_i25 cplb_i26 cplb_i27
+ cplb_i28 cplb_i29 cplb_i30 cplb_k31 selb_k0 selb_i1 selb_i2 selb_i3 selb_i4 selb_i5 selb_i6
+ selb_i7 selb_i8 selb_i9 selb_i10 selb_i11 selb_i12 selb_i13 selb_i14 selb_i15 selb_i16 selb_i17
+ selb_i18 selb_i19 selb_i20 selb_i21 selb_i22 selb_i23 selb_i24 selb_i25 selb_i26 selb_i27 selb_i28
+ selb_i29 selb_i30 selb_k31 sns0 sns1 sns2 sns3 sns4 sns5 sns6 sns7 sns8 sns9 sns10 sns11 sns12
+ sns13 sns14 sns15 sns16 sns17 sns18 sns19 sns20 sns21 sns22 sns23 sns24 sns25 sns26 sns27 sns28
+ sns29 sns30 sns31 column_macro
.include ../cells/column_macro.spice

* the finger through the sense plates (snsk, TopMetal2): none on row 0, 60 fF on row 31, 30 fF on the
* 30 rows not read (as the column bench's load rows)
cf31 sns31 0 60f
cf1  sns1 0 30f
cf2  sns2 0 30f
cf3  sns3 0 30f
cf4  sns4 0 30f
cf5  sns5 0 30f
cf6  sns6 0 30f
cf7  sns7 0 30f
cf8  sns8 0 30f
cf9  sns9 0 30f
cf10 sns10 0 30f
cf11 sns11 0 30f
cf12 sns12 0 30f
cf13 sns13 0 30f
cf14 sns14 0 30f
cf15 sns15 0 30f
cf16 sns16 0 30f
cf17 sns17 0 30f
cf18 sns18 0 30f
cf19 sns19 0 30f
cf20 sns20 0 30f
cf21 sns21 0 30f
cf22 sns22 0 30f
cf23 sns23 0 30f
cf24 sns24 0 30f
cf25 sns25 0 30f
cf26 sns26 0 30f
cf27 sns27 0 30f
cf28 sns28 0 30f
cf29 sns29 0 30f
cf30 sns30 0 30f

.option klu
* stop 13 ns after read 2's done falls; steps of at most 10 ns between edges, as the column's decks
.tran 1n 4.64u 0 10n
.control
* with d_cosim's 'A' devices ngspice lowers trtol to 1 for the whole circuit; 2 as in the column's decks
set xtrtol=2
save v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o) v(xmac.tsamp_h)
+ v(xmac.adc_in)
run
set wr_singlescale
set wr_vecnames
wrdata macro_read.dat v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o)
+ v(xmac.tsamp_h) v(xmac.adc_in)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
