colmux bench: on-resistance over 0.15..0.6 VDDA (.dc sweep of the a-side bias; injection in colmux_tran_tb)
vdda VDDA 0 {vdd}
* enables at VDDA levels through 1 kOhm (in the column they come from the col_en shifter)
ven  s_en  0 {vdd}
venb s_enb 0 0
ren  s_en  en  1k
renb s_enb enb 1k
* a-side bias swept, 1 uA test current drawn through the TG from b
va s_a 0 1
ra s_a a 1k
x1 a b en enb VDDA 0 colmux
ib b 0 1u
* the DAC bottom plates and wiring (~320 fF), estimate; no effect on .dc
cb b 0 320f
.dc va '0.15*vdd' '0.6*vdd' '0.01*vdd'
.meas dc ronmax max par('(v(a)-v(b))/1e-6')
.meas dc ron_max_kohm param='ronmax/1e3'
.end
