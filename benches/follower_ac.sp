follower_ac: loop gain of the selected follower with its column, mux and DAC load
* The follower's inverting input fb is a port of the pixel site (tied to col in the column); here the loop is opened
* there for AC only: a bench inductor of 1 GH carries out's DC level to fb, a bench capacitor of 1 F puts
* the AC test signal (1 V) on fb. Loop gain T = -v(col)/v(fb). The input sits at 0.49 VDDA, the sense
* node's level at 0 fF (the least headroom of the PMOS pair). Load: the column line, the 30 other rows'
* powered-down followers, the mux and the DAC's bottom plates in the sampling state.

vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
vin in_src 0 {0.49*vdd}
rin in_src in_a 1k
* the selected site: reset switch off (rst low), coupling plate at VDDA (cplb low), follower on (selb low)
xsa in_a col fb vbp 0 0 0 VDDA 0 pixel_site
lbrk col fb 1g
cbrk fb ac_src 1
vac ac_src 0 dc 0 ac 1

* the other 30 rows of the column: pixel sites held in reset, followers powered down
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

* bias: bench current sink, 10 uA with 100 MOhm
xcb vbp ibias VDDA 0 colbias
iib ibias 0 10u
rib ibias 0 100meg

* the ADC core: mux on, DAC in its sampling state (samp, tsamp high; b = 0), as between c0 and the
* sampling instant; the comparator held in reset (cclk low) with a kit buffer's input (2 fF) on its output
xadc col adc_in top vcm VDDA 0 VDDA 0 VDDA 0 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 cmpo VDDA VDDL 0 adc_core
ccmpo cmpo 0 2f
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p

.ac dec 40 1k 10g
.control
run
set wr_singlescale
set wr_vecnames
wrdata follower_ac.dat real(v(col)) imag(v(col)) real(v(fb)) imag(v(fb))
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
