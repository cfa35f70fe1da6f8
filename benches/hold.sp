hold: a pixel coupled and held for 8T with its follower, the column, the mux and the DAC; a second pixel unselected on its own supply
* Pixel A (Cf = 0, the worst droop: the least capacitance) is read as in c0 of a read, but its rst and
* cplb are then held by the bench: rst falls at 200 ns, cplb at 325 ns (0.5T later), and both stay low
* for 8T and more. Its follower drives the column line (with the 30 other unselected followers of the
* column), the mux and the DAC in its sampling state. Pixel B and its follower sit unselected on their
* own supply VDDB; an ammeter joins B's follower output to the column line.
.param t_rst=200n t_cpl=325n

vdda VDDA 0 {vdd}
* follower A's own feed from VDDA, to read its tail current
vfa VDDA vdda_fa 0
* pixel B and its follower on their own supply
vddb VDDB 0 {vdd}

* row controls of pixel A from the bench, at VDDA levels, 2 ns edges through 1 kOhm (a row driver's output)
vrst rst_src 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+2n} 0)
rrst rst_src rst_a 1k
vcpl cpl_src 0 pwl(0 {vdd} {t_cpl} {vdd} {t_cpl+2n} 0)
rcpl cpl_src cplb_a 1k
* follower A selected from the start (selb low), as a row's select rises a cycle before c0
vsel selb_src 0 0
rsel selb_src selb_a 1k

xpa sns_a rst_a cplb_a VDDA 0 pixel
xfa sns_a col col vbp selb_a vdda_fa 0 follower

* pixel B unselected: held in reset by its own supply, follower B powered down
xpb sns_b VDDB VDDB VDDB 0 pixel
cfb sns_b 0 30f
xfb sns_b col_b col_b vbp VDDB VDDB 0 follower
vamm col col_b 0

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

* mux on (en from a shifter's output at VDDA), DAC in its sampling state (samp, tsamp high; b = 0)
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
xmux col adc_in en enb VDDA 0 colmux
vsa sa_src 0 {vdd}
rsa sa_src samp 1k
vsab sab_src 0 0
rsab sab_src sampb 1k
xdac adc_in top vcm samp sampb samp sampb 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA 0 sardac
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p

* wire-load estimates as in cells/column.spice: column line and bias line 240 fF, adc_in 15 fF
ccol col 0 240f
cvbp vbp 0 240f
cadc adc_in 0 15f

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
quit
.endc
.end
