hold: a pixel coupled and held for 8T with its follower, the column, the mux and the DAC; a second pixel unselected on its own supply
.param t_rst=200n t_cpl=325n

vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
* site A's own feed from VDDA, to read its follower's tail current (the pixel draws only leakage)
vfa VDDA vdda_fa 0
* pixel B and its follower on their own supply
vddb VDDB 0 {vdd}

* Pixel A (Cf = 0, the worst droop: the least capacitance) is read as in c0 of a read, then its rst and
* cplb are held low for 8T and more; its follower drives the column line, the mux and the DAC. Its row
* controls come from the bench at VDDA levels, 2 ns edges through 1 kOhm (a row driver's output).
vrst rst_src 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+2n} 0)
rrst rst_src rst_a 1k
vcpl cpl_src 0 pwl(0 {vdd} {t_cpl} {vdd} {t_cpl+2n} 0)
rcpl cpl_src cplb_a 1k
* follower A selected from the start (selb low), as a row's select rises a cycle before c0
vsel selb_src 0 0
rsel selb_src selb_a 1k

xsa sns_a col col vbp rst_a cplb_a selb_a vdda_fa 0 pixel_site

* pixel B unselected: held in reset by its own supply, follower B powered down; an ammeter joins its
* follower's output to the column line
xsb sns_b col_b col_b vbp VDDB VDDB VDDB VDDB 0 pixel_site
cfb sns_b 0 30f
vamm col col_b 0

* the other 30 rows of the column: pixel sites held in reset, followers powered down
xl0 s2 s3 s4 s5 s6 s7 col vbp VDDA 0 load_rows6
xl1 s8 s9 s10 s11 s12 s13 col vbp VDDA 0 load_rows6
xl2 s14 s15 s16 s17 s18 s19 col vbp VDDA 0 load_rows6
xl3 s20 s21 s22 s23 s24 s25 col vbp VDDA 0 load_rows6
xl4 s26 s27 s28 s29 s30 s31 col vbp VDDA 0 load_rows6
.include ../cells/load_rows.spice

* bias: bench current sink, 10 uA with 100 MOhm
xcb vbp ibias VDDA 0 colbias
iib ibias 0 10u
rib ibias 0 100meg

* the ADC core: mux on (en from a shifter's output at VDDA), DAC in its sampling state (samp, tsamp
* high; b = 0), the comparator held in reset (cclk low) with a kit buffer's input (2 fF) on its output
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
vsa sa_src 0 {vdd}
rsa sa_src samp 1k
vsab sab_src 0 0
rsab sab_src sampb 1k
xadc col adc_in top vcm en enb samp sampb samp sampb 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 cmpo VDDA VDDL 0 adc_core
ccmpo cmpo 0 2f
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p

.tran 0.5n 2.8u
* the unselected pixel B: current from its own supply and from the column line, in a window with no edges
.meas tran ib_sup avg i(vddb) from=1.4u to=2.4u
.meas tran ib_col avg i(vamm) from=1.4u to=2.4u
.meas tran pixel_leak_na param='abs(ib_col-ib_sup)*1e9'
* follower A's supply current while selected and settled: its tail
.meas tran i_tail avg i(vfa) from=1.4u to=2.4u
.meas tran tail_ua param='i_tail*1e6'
.control
run
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(cplb_a) v(adc_in) v(sns_a)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
