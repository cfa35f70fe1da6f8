model_front: one read's front end, from the sense node to the voltage the DAC samples, for a finger of {cf}
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
* Row 0's pixel site read as in c0 and c1 of a read (doc/design.md, Logic); measure/model.py sets .param cf.
* The row's controls: bench sources at VDDL (1 kOhm, 1 ns edges) through the column's level shifters, the
* shared lines (estimates as in cells/column.spice) and the row driver. Each starts low and is set at
* 20 ns, so that every shifter starts from an edge: sel, fon and col_en high from then on (the row selected
* and its follower on before its read); rst falls at 200 ns (c0's rise) as samp and tsamp rise; cplb falls
* at 325 ns (c0's fall): the coupling plate goes to VDDA; tsamp falls at 575 ns (c1's fall), the sampling
* instant. The DAC's bottom plates are driven to VSS before sampling (b = 0). Stop 20 ns after sampling.
vrst  rst_s   0 pwl(0 0 20n 0 21n {vddl} 200n {vddl} 201n 0)
vcplb cplb_s  0 pwl(0 0 20n 0 21n {vddl} 325n {vddl} 326n 0)
vsel  sel_s   0 pwl(0 0 20n 0 21n {vddl})
vfon  fon_s   0 pwl(0 0 20n 0 21n {vddl})
ven   en_s    0 pwl(0 0 20n 0 21n {vddl})
vsamp samp_s  0 pwl(0 0 200n 0 201n {vddl})
vtsmp tsamp_s 0 pwl(0 0 200n 0 201n {vddl} 575n {vddl} 576n 0)
rrst  rst_s   rst_d   1k
rcplb cplb_s  cplb_d  1k
rsel  sel_s   sel_d   1k
rfon  fon_s   fon_d   1k
ren   en_s    en_d    1k
rsamp samp_s  samp_d  1k
rtsmp tsamp_s tsamp_d 1k
xls_rst   rst_d   rst_h   rstb_h   VDDL VDDA 0 lshift
xls_cplb  cplb_d  cplb_h  cplbb_h  VDDL VDDA 0 lshift
xls_sel   sel_d   sel_h   selb_h   VDDL VDDA 0 lshift
xls_fon   fon_d   fon_h   fonb_h   VDDL VDDA 0 lshift
xls_en    en_d    en_h    enb_h    VDDL VDDA 0 lshift
xls_samp  samp_d  samp_h  sampb_h  VDDL VDDA 0 lshift
xls_tsamp tsamp_d tsamp_h tsampb_h VDDL VDDA 0 lshift
* the 31 rows without a driver here: their drivers' segments of the shared lines and inputs, 31 times a
* row's figure in cells/column.spice
crst  rst_h  0 375f
ccplb cplb_h 0 295f
cfon  fon_h  0 316f
xrd rst_h cplb_h sel_h selb_h fon_h rst_k cplb_k selb_k VDDA 0 rowdrv
xs0 sns col col vbp rst_k cplb_k selb_k VDDA 0 pixel_site
cf0 sns 0 {cf}
* the other 31 rows: held in reset, followers powered down
xs1 s1 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xl0 s2 s3 s4 s5 s6 s7 col vbp VDDA 0 load_rows6
xl1 s8 s9 s10 s11 s12 s13 col vbp VDDA 0 load_rows6
xl2 s14 s15 s16 s17 s18 s19 col vbp VDDA 0 load_rows6
xl3 s20 s21 s22 s23 s24 s25 col vbp VDDA 0 load_rows6
xl4 s26 s27 s28 s29 s30 s31 col vbp VDDA 0 load_rows6
.include ../cells/load_rows.spice
* bias: a bench current sink, 10 uA with 100 MOhm, as in the column's decks
xcb vbp ibias VDDA 0 colbias
iib ibias 0 10u
rib ibias 0 100meg
* the ADC core: the mux, the DAC with b = 0 (every bb at VDDA: bottom plates to VSS outside sampling),
* the comparator on the top plate held in reset (its clock low), as in the column
xadc col adc_in top vcm en_h enb_h samp_h sampb_h tsamp_h tsampb_h 0 0 0 0 0 0
+ VDDA VDDA VDDA VDDA VDDA VDDA 0 cmpo VDDA VDDL 0 adc_core
ccmpo cmpo 0 2f
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p
.tran 1n 595n 0 5n
.control
save v(sns) v(adc_in) v(tsamp_h) v(cplb_k)
run
set wr_singlescale
set wr_vecnames
wrdata model_front.dat v(sns) v(adc_in) v(tsamp_h) v(cplb_k)
rusage time
quit
.endc
.end
