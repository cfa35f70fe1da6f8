model_dac: the DAC's top plate against vcm for each bit alone, after sampling two inputs (weights and attenuation for the model)
* The ADC core: the DAC with the real comparator on its top plate (held in reset: clk low), vcm = VDDA/2
* through 500 ohm and 5 pF as in the column. col straight from a source through the mux, on (the input
* only sets the sampled charge, and a source holds the node when the sampling switches open): 0.4 VDDA
* for the first conversion, 0.2 VDDA for the second; vin is adc_in, the DAC's side of the mux. Controls at VDDA levels through 1 kOhm, 2 ns edges; samp = tsamp = 1 from the start.
*   conversion 1: tsamp falls at 300 ns (sampling), samp at 400 ns with b = 0; then b = 100000, 010000,
*                 ..., 000001 one every 100 ns from 500 ns; the top plate read 5 ns before each change
*                 (top_none at 495 ns, top_b5 at 595 ns, ..., top_b0 at 1095 ns).
*   conversion 2: samp = tsamp = 1 again from 1100 ns, vin 0.2 VDDA from 1100 ns, tsamp falls at 1400 ns,
*                 samp at 1500 ns with b = 0; the top plate read at 1595 ns (top_none2).
* top - vcm = att*(VDDA*w_i*b_i - vin) + the shift of the sampling switch: measure/model.py solves them.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vvin col 0 pwl(0 '0.4*vdd' 1100n '0.4*vdd' 1102n '0.2*vdd')
vvcm vcm_src 0 'vdd/2'
rvcm vcm_src vcm 500
cvcm vcm 0 5p
vsamp samps 0 pwl(0 {vdd} 400n {vdd} 402n 0 1100n 0 1102n {vdd} 1500n {vdd} 1502n 0)
rsamp samps samp 1k
vsampb sampbs 0 pwl(0 0 400n 0 402n {vdd} 1100n {vdd} 1102n 0 1500n 0 1502n {vdd})
rsampb sampbs sampb 1k
vtsamp tsamps 0 pwl(0 {vdd} 300n {vdd} 302n 0 1100n 0 1102n {vdd} 1400n {vdd} 1402n 0)
rtsamp tsamps tsamp 1k
vtsampb tsampbs 0 pwl(0 0 300n 0 302n {vdd} 1100n {vdd} 1102n 0 1400n 0 1402n {vdd})
rtsampb tsampbs tsampb 1k
* bit i on from 500 + 100*(5-i) ns for 100 ns; bb_i is its complement (the driver's input)
vb5 b5s 0 pwl(0 0 500n 0 502n {vdd} 600n {vdd} 602n 0)
vb4 b4s 0 pwl(0 0 600n 0 602n {vdd} 700n {vdd} 702n 0)
vb3 b3s 0 pwl(0 0 700n 0 702n {vdd} 800n {vdd} 802n 0)
vb2 b2s 0 pwl(0 0 800n 0 802n {vdd} 900n {vdd} 902n 0)
vb1 b1s 0 pwl(0 0 900n 0 902n {vdd} 1000n {vdd} 1002n 0)
vb0 b0s 0 pwl(0 0 1000n 0 1002n {vdd} 1100n {vdd} 1102n 0)
vbb5 bb5s 0 pwl(0 {vdd} 500n {vdd} 502n 0 600n 0 602n {vdd})
vbb4 bb4s 0 pwl(0 {vdd} 600n {vdd} 602n 0 700n 0 702n {vdd})
vbb3 bb3s 0 pwl(0 {vdd} 700n {vdd} 702n 0 800n 0 802n {vdd})
vbb2 bb2s 0 pwl(0 {vdd} 800n {vdd} 802n 0 900n 0 902n {vdd})
vbb1 bb1s 0 pwl(0 {vdd} 900n {vdd} 902n 0 1000n 0 1002n {vdd})
vbb0 bb0s 0 pwl(0 {vdd} 1000n {vdd} 1002n 0 1100n 0 1102n {vdd})
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
rbb5 bb5s bb5 1k
rbb4 bb4s bb4 1k
rbb3 bb3s bb3 1k
rbb2 bb2s bb2 1k
rbb1 bb1s bb1 1k
rbb0 bb0s bb0 1k
* the readout's wiring from each shifter to the core, as in adc_read.sp (the drawn macro's extraction beyond
* the core's own); without it the sampling edges stopped the run at fast_hot ('timestep too small' at vcm)
cw_samp   samp   0 16.4f
cw_sampb  sampb  0 11.5f
cw_tsamp  tsamp  0 13.0f
cw_tsampb tsampb 0 13.1f
cw_bb5    bb5    0 8.8f
cw_bb4    bb4    0 6.2f
cw_bb3    bb3    0 12.6f
cw_bb2    bb2    0 8.8f
cw_bb1    bb1    0 15.4f
cw_bb0    bb0    0 11.8f
* the comparator as in the column (inp = vcm, inn = top), held in reset; its output into a 2 fF load
xadc col vin top vcm vdda 0 samp sampb tsamp tsampb b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0
+ 0 cmpo vdda vddl 0 adc_core
ccmpo cmpo 0 2f
.tran 0.2n 1600n 0 1n
.meas tran top_none find par('v(top)-v(vcm)') at=495n
.meas tran top_b5 find par('v(top)-v(vcm)') at=595n
.meas tran top_b4 find par('v(top)-v(vcm)') at=695n
.meas tran top_b3 find par('v(top)-v(vcm)') at=795n
.meas tran top_b2 find par('v(top)-v(vcm)') at=895n
.meas tran top_b1 find par('v(top)-v(vcm)') at=995n
.meas tran top_b0 find par('v(top)-v(vcm)') at=1095n
.meas tran top_none2 find par('v(top)-v(vcm)') at=1595n
.meas tran vin_1 find v(vin) at=299n
.meas tran vin_2 find v(vin) at=1399n
.control
run
rusage time
quit
.endc
.end
