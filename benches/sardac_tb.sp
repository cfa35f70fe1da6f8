sardac_tb: sample vin through 5 kOhm, then step the DAC through codes and print the top-plate transfer
* vin = 0.15 VDDA (9.6 LSB) from a source through 5 kOhm (the follower plus the column mux, worst);
* vcm = VDDA/2 through 1 kOhm. samp = tsamp = 1 from t = 0; tsamp falls at 375 ns (1.5T, the sampling
* instant), samp falls at 500 ns (2T) with b = 100000; then one code every 100 ns:
* 0 (750 ns), 6, 7, 8, 9, 10, 11, 12 (1450 ns), 31 (1550 ns); V(top) read 5 ns before each change.
* Code 63 is not used: with vin = 0.15 VDDA it would put the top plate above VDDA (junction clamp);
* the LSB is measured from codes 0 and 32 (MSB alone), both inside the rails.
* Controls: VDDA-level sources through 1 kOhm with 2 ns edges. Top plate loaded by the real comparator
* (held in reset, its input switch and hold cap on top); its output by the logic's kit buffer.

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vvin vins 0 '0.15*vdd'
rvin vins vin 5k
vvcm vcms 0 'vdd/2'
rvcm vcms vcm 1k
vsamp samps 0 pwl(0 {vdd} 500n {vdd} 502n 0)
rsamp samps samp 1k
vsampb sampbs 0 pwl(0 0 500n 0 502n {vdd})
rsampb sampbs sampb 1k
vtsamp tsamps 0 pwl(0 {vdd} 375n {vdd} 377n 0)
rtsamp tsamps tsamp 1k
vtsampb tsampbs 0 pwl(0 0 375n 0 377n {vdd})
rtsampb tsampbs tsampb 1k
vb5 b5s 0 pwl(0 0 500n 0 502n {vdd} 750n {vdd} 752n 0)
rb5 b5s b5 1k
vbb5 bb5s 0 pwl(0 {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd})
rbb5 bb5s bb5 1k
vb4 b4s 0 pwl(0 0 1550n 0 1552n {vdd})
rb4 b4s b4 1k
vbb4 bb4s 0 pwl(0 {vdd} 1550n {vdd} 1552n 0)
rbb4 bb4s bb4 1k
vb3 b3s 0 pwl(0 0 1050n 0 1052n {vdd})
rb3 b3s b3 1k
vbb3 bb3s 0 pwl(0 {vdd} 1050n {vdd} 1052n 0)
rbb3 bb3s bb3 1k
vb2 b2s 0 pwl(0 0 850n 0 852n {vdd} 1050n {vdd} 1052n 0 1450n 0 1452n {vdd})
rb2 b2s b2 1k
vbb2 bb2s 0 pwl(0 {vdd} 850n {vdd} 852n 0 1050n 0 1052n {vdd} 1450n {vdd} 1452n 0)
rbb2 bb2s bb2 1k
vb1 b1s 0 pwl(0 0 850n 0 852n {vdd} 1050n {vdd} 1052n 0 1250n 0 1252n {vdd} 1450n {vdd} 1452n 0 1550n 0 1552n {vdd})
rb1 b1s b1 1k
vbb1 bb1s 0 pwl(0 {vdd} 850n {vdd} 852n 0 1050n 0 1052n {vdd} 1250n {vdd} 1252n 0 1450n 0 1452n {vdd} 1550n {vdd} 1552n 0)
rbb1 bb1s bb1 1k
vb0 b0s 0 pwl(0 0 950n 0 952n {vdd} 1050n {vdd} 1052n 0 1150n 0 1152n {vdd} 1250n {vdd} 1252n 0 1350n 0 1352n {vdd} 1450n {vdd} 1452n 0 1550n 0 1552n {vdd})
rb0 b0s b0 1k
vbb0 bb0s 0 pwl(0 {vdd} 950n {vdd} 952n 0 1050n 0 1052n {vdd} 1150n {vdd} 1152n 0 1250n 0 1252n {vdd} 1350n {vdd} 1352n 0 1450n 0 1452n {vdd} 1550n {vdd} 1552n 0)
rbb0 bb0s bb0 1k

xdut vin top vcm samp sampb tsamp tsampb b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vdda 0 sardac
* next stage: the comparator (inp = vcm, inn = top), clock held low (reset) through 1 kOhm
vclk clks 0 0
rclk clks clk 1k
xcmp vcm top clk out vdda vddl 0 comparator
xbuf y out vddl 0 sg13g2_buf_1
cy y 0 2f
.ic v(xcmp.q)={vdd} v(xcmp.qb)=0
.tran 0.2n 1650n

.meas tran vin_s find v(vin) at=370n
* break-before-make: samp down to 10 % VDDA (the sampling TGs off) until the drivers' enable crosses VDDA/2
.meas tran tsf when v(samp)='0.1*vdd' fall=1
.meas tran ten when v(xdut.en)='vdd/2' rise=1
.meas tran bbm_ns param='(ten-tsf)*1e9'
.meas tran vcm_s find v(vcm) at=1640n
.meas tran v0 find v(top) at=845n
.meas tran v6 find v(top) at=945n
.meas tran v7 find v(top) at=1045n
.meas tran v8 find v(top) at=1145n
.meas tran v9 find v(top) at=1245n
.meas tran v10 find v(top) at=1345n
.meas tran v11 find v(top) at=1445n
.meas tran v12 find v(top) at=1545n
.meas tran v31 find v(top) at=1645n
.meas tran v32 find v(top) at=745n
* measured LSB at the top plate (codes 0 and 32), gain error against VDDA/64 (the top plate's
* parasitic attenuation: it scales vin and the DAC alike, so it does not move the code)
.meas tran lsb_mv param='(v32-v0)/32*1e3'
.meas tran gain_err_pct param='((v32-v0)/32/(vdd/64)-1)*100'
* DNL of the steps 6-7 ... 11-12 against the measured LSB
.meas tran d6 param='(v7-v6)/((v32-v0)/32)-1'
.meas tran d7 param='(v8-v7)/((v32-v0)/32)-1'
.meas tran d8 param='(v9-v8)/((v32-v0)/32)-1'
.meas tran d9 param='(v10-v9)/((v32-v0)/32)-1'
.meas tran d10 param='(v11-v10)/((v32-v0)/32)-1'
.meas tran d11 param='(v12-v11)/((v32-v0)/32)-1'
.meas tran d31_lsb param='(v32-v31)/((v32-v0)/32)-1'
.meas tran dnl_max_lsb param='max(max(max(abs(d6),abs(d7)),max(abs(d8),abs(d9))),max(abs(d10),abs(d11)))'
* residual at the code nearest vin (10): V(top) - vcm, and its error against the ideal (10 - vin/LSB) LSB
.meas tran resid_mv param='(v10-vcm_s)*1e3'
.meas tran resid_err_lsb param='(v10-vcm_s)/((v32-v0)/32)-10+vin_s*64/vdd'
.end
