follower_ac: loop gain of the selected follower with its column, mux and DAC load
* The follower's inverting input fb is its own port (tied to out in the column); here the loop is opened
* there for AC only: a bench inductor of 1 GH carries out's DC level to fb, a bench capacitor of 1 F puts
* the AC test signal (1 V) on fb. Loop gain T = -v(col)/v(fb). The input sits at 0.49 VDDA, the sense
* node's level at 0 fF (the least headroom of the PMOS pair). Load: the column line, the 30 other rows'
* powered-down followers, the mux and the DAC's bottom plates in the sampling state.
* Figures: measure/follower_ac.py (pm_deg, gbw_mhz, dc_gain_db).

vdda VDDA 0 {vdd}
vin in_src 0 {0.49*vdd}
rin in_src in_a 1k
xfa in_a fb col vbp 0 VDDA 0 follower
lbrk col fb 1g
cbrk fb ac_src 1
vac ac_src 0 dc 0 ac 1

* the other 30 rows of the column: pixels held in reset, followers powered down
xp2  s2  VDDA VDDA VDDA 0 pixel
xp3  s3  VDDA VDDA VDDA 0 pixel
xp4  s4  VDDA VDDA VDDA 0 pixel
xp5  s5  VDDA VDDA VDDA 0 pixel
xp6  s6  VDDA VDDA VDDA 0 pixel
xp7  s7  VDDA VDDA VDDA 0 pixel
xp8  s8  VDDA VDDA VDDA 0 pixel
xp9  s9  VDDA VDDA VDDA 0 pixel
xp10 s10 VDDA VDDA VDDA 0 pixel
xp11 s11 VDDA VDDA VDDA 0 pixel
xp12 s12 VDDA VDDA VDDA 0 pixel
xp13 s13 VDDA VDDA VDDA 0 pixel
xp14 s14 VDDA VDDA VDDA 0 pixel
xp15 s15 VDDA VDDA VDDA 0 pixel
xp16 s16 VDDA VDDA VDDA 0 pixel
xp17 s17 VDDA VDDA VDDA 0 pixel
xp18 s18 VDDA VDDA VDDA 0 pixel
xp19 s19 VDDA VDDA VDDA 0 pixel
xp20 s20 VDDA VDDA VDDA 0 pixel
xp21 s21 VDDA VDDA VDDA 0 pixel
xp22 s22 VDDA VDDA VDDA 0 pixel
xp23 s23 VDDA VDDA VDDA 0 pixel
xp24 s24 VDDA VDDA VDDA 0 pixel
xp25 s25 VDDA VDDA VDDA 0 pixel
xp26 s26 VDDA VDDA VDDA 0 pixel
xp27 s27 VDDA VDDA VDDA 0 pixel
xp28 s28 VDDA VDDA VDDA 0 pixel
xp29 s29 VDDA VDDA VDDA 0 pixel
xp30 s30 VDDA VDDA VDDA 0 pixel
xp31 s31 VDDA VDDA VDDA 0 pixel
xf2  s2  col col vbp VDDA VDDA 0 follower
xf3  s3  col col vbp VDDA VDDA 0 follower
xf4  s4  col col vbp VDDA VDDA 0 follower
xf5  s5  col col vbp VDDA VDDA 0 follower
xf6  s6  col col vbp VDDA VDDA 0 follower
xf7  s7  col col vbp VDDA VDDA 0 follower
xf8  s8  col col vbp VDDA VDDA 0 follower
xf9  s9  col col vbp VDDA VDDA 0 follower
xf10 s10 col col vbp VDDA VDDA 0 follower
xf11 s11 col col vbp VDDA VDDA 0 follower
xf12 s12 col col vbp VDDA VDDA 0 follower
xf13 s13 col col vbp VDDA VDDA 0 follower
xf14 s14 col col vbp VDDA VDDA 0 follower
xf15 s15 col col vbp VDDA VDDA 0 follower
xf16 s16 col col vbp VDDA VDDA 0 follower
xf17 s17 col col vbp VDDA VDDA 0 follower
xf18 s18 col col vbp VDDA VDDA 0 follower
xf19 s19 col col vbp VDDA VDDA 0 follower
xf20 s20 col col vbp VDDA VDDA 0 follower
xf21 s21 col col vbp VDDA VDDA 0 follower
xf22 s22 col col vbp VDDA VDDA 0 follower
xf23 s23 col col vbp VDDA VDDA 0 follower
xf24 s24 col col vbp VDDA VDDA 0 follower
xf25 s25 col col vbp VDDA VDDA 0 follower
xf26 s26 col col vbp VDDA VDDA 0 follower
xf27 s27 col col vbp VDDA VDDA 0 follower
xf28 s28 col col vbp VDDA VDDA 0 follower
xf29 s29 col col vbp VDDA VDDA 0 follower
xf30 s30 col col vbp VDDA VDDA 0 follower
xf31 s31 col col vbp VDDA VDDA 0 follower

* bias: bench current sink, 10 uA with 100 MOhm
xcb vbp ibias VDDA 0 colbias
iib ibias 0 10u
rib ibias 0 100meg

* mux on, DAC in its sampling state (samp, tsamp high; b = 0), as between c0 and the sampling instant
xmux col adc_in VDDA 0 VDDA 0 colmux
xdac adc_in top vcm VDDA 0 VDDA 0 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA 0 sardac
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p

* wire-load estimates as in cells/column.spice
ccol col 0 240f
cvbp vbp 0 240f
cadc adc_in 0 15f

.ac dec 40 1k 10g
.control
run
set wr_singlescale
set wr_vecnames
wrdata follower_ac.dat real(v(col)) imag(v(col)) real(v(fb)) imag(v(fb))
quit
.endc
.end
