follower_ac: loop gain of the selected follower with its column, mux and DAC load
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
* the input at 0.49 VDDA, the sense node's level at 0 fF (the least headroom of the PMOS pair)
vin in_src 0 {0.49*vdd}
rin in_src in_a 1k
* the selected site: reset switch off (rst low), coupling plate at VDDA (cplb low), follower on (selb low)
xsa in_a col fb vbp 0 0 0 VDDA 0 pixel_site
* fb, the follower's inverting input (tied to col in the column), opens the loop for AC only: 1 GH carries
* col's DC level to fb, 1 F puts the test signal (1 V) on it; loop gain T = -v(col)/v(fb)
lbrk col fb 1g
cbrk fb ac_src 1
vac ac_src 0 dc 0 ac 1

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
