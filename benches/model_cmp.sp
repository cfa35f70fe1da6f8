model_cmp: the comparator's decision against inp - inn on the DAC's own top plate, ramped slowly through zero (decision sense for the model)
* The ADC core as in the column: inp is vcm (VDDA/2 through 500 ohm and 5 pF), inn the DAC's top plate.
* The DAC stays in its sampling state (samp high: every bottom plate on adc_in, through the mux from col);
* the top plate opens at 60 ns (tsamp falls) and then floats, so that it follows adc_in by the DAC's
* attenuation: col, straight from a source (through 1 kOhm the extracted mux's node stopped the run with
* 'timestep too small'), steps from 0.3 VDDA to 0.3 VDDA + 25 mV by 100 ns and ramps down to 0.3 VDDA -
* 25 mV from 100 ns to 1700 ns, about 1 mV of top plate a decision. clk at VDDA levels (the shifter's swing)
* through 1 kOhm, 40 ns period, high for 20 ns from 100 ns: 40 decisions, each kicking the floating
* top plate as in a conversion. measure/model.py reads inp - inn at each clk rise and out before the
* next one.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vcol col 0 pwl(0 '0.3*vdd' 70n '0.3*vdd' 100n '0.3*vdd+0.025' 1700n '0.3*vdd-0.025')
vvcm vcm_src 0 'vdd/2'
rvcm vcm_src inp 500
cvcm inp 0 5p
vsamp samps 0 {vdd}
rsamp samps samp 1k
vsampb sampbs 0 0
rsampb sampbs sampb 1k
vtsamp tsamps 0 pwl(0 {vdd} 60n {vdd} 62n 0)
rtsamp tsamps tsamp 1k
vtsampb tsampbs 0 pwl(0 0 60n 0 62n {vdd})
rtsampb tsampbs tsampb 1k
vc clks 0 pulse(0 {vdd} 100n 1n 1n 19n 40n)
rc clks clk 1k
* b = 0 (bb at VDDA): the drivers stay off while samp is high
xadc col adc_in inn inp vdda 0 samp sampb tsamp tsampb 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda
+ clk out vdda vddl 0 adc_core
* the logic's input on out, a 2 fF stand-in for a kit buffer's gate
cout out 0 2f
.tran 0.5n 1720n
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_cmp.dat v(clk) v(out) v(inp) v(inn)
rusage time
quit
.endc
.end
