model_front: one read's front end, from the sense node to the voltage the DAC samples, for a finger of {cf}
* Row 0's pixel site read as in c0 and c1 of a read (doc/design.md, Logic), with the column's 31 other
* sites on the line (held in reset, followers powered down), the column bias, the mux and the DAC in its
* sampling state. measure/model.py sets .param cf (the finger) before this deck.
* The row's controls leave bench sources at VDDL (1 kOhm, 1 ns edges) through the column's level
* shifters, the shared rst and cplb lines (312 fF each, as in cells/column.spice) and the row driver.
* Every shifter input starts low and is set to its level at 20 ns, so each shifter starts from an edge.
*   sel, col_en: high from 20 ns (the row is selected before its read)
*   rst: high from 20 ns, falls at 200 ns (c0 rise); samp and tsamp rise there too
*   cplb: high from 20 ns, falls at 325 ns (c0 fall): the coupling plate goes to VDDA
*   tsamp: falls at 575 ns (c1 fall): the DAC's top plate opens, the sampling instant
* The DAC's bottom plates are driven to VSS before sampling (b = 0). Stop 20 ns after the sampling.
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
vrst  rst_s   0 pwl(0 0 20n 0 21n {vddl} 200n {vddl} 201n 0)
vcplb cplb_s  0 pwl(0 0 20n 0 21n {vddl} 325n {vddl} 326n 0)
vsel  sel_s   0 pwl(0 0 20n 0 21n {vddl})
ven   en_s    0 pwl(0 0 20n 0 21n {vddl})
vsamp samp_s  0 pwl(0 0 200n 0 201n {vddl})
vtsmp tsamp_s 0 pwl(0 0 200n 0 201n {vddl} 575n {vddl} 576n 0)
rrst  rst_s   rst_d   1k
rcplb cplb_s  cplb_d  1k
rsel  sel_s   sel_d   1k
ren   en_s    en_d    1k
rsamp samp_s  samp_d  1k
rtsmp tsamp_s tsamp_d 1k
xls_rst   rst_d   rst_h   rstb_h   VDDL VDDA 0 lshift
xls_cplb  cplb_d  cplb_h  cplbb_h  VDDL VDDA 0 lshift
xls_sel   sel_d   sel_h   selb_h   VDDL VDDA 0 lshift
xls_en    en_d    en_h    enb_h    VDDL VDDA 0 lshift
xls_samp  samp_d  samp_h  sampb_h  VDDL VDDA 0 lshift
xls_tsamp tsamp_d tsamp_h tsampb_h VDDL VDDA 0 lshift
crst  rst_h  0 312f
ccplb cplb_h 0 312f
xrd rst_h cplb_h sel_h selb_h rst_k cplb_k VDDA 0 rowdrv
xs0 sns col col vbp rst_k cplb_k selb_h VDDA 0 pixel_site
cf0 sns 0 {cf}
* the other 31 rows: held in reset, followers powered down
xs1 s1 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs2 s2 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs3 s3 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs4 s4 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs5 s5 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs6 s6 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs7 s7 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs8 s8 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs9 s9 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs10 s10 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs11 s11 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs12 s12 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs13 s13 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs14 s14 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs15 s15 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs16 s16 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs17 s17 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs18 s18 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs19 s19 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs20 s20 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs21 s21 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs22 s22 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs23 s23 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs24 s24 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs25 s25 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs26 s26 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs27 s27 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs28 s28 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs29 s29 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs30 s30 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs31 s31 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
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
