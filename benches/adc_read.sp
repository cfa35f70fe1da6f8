adc_read: eight conversions of the ADC core alone (mux, DAC, comparator), its controls from the SAR control
* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* 4 MHz clock from a bench generator, 1 ns edges, 100 ohm, into the clock receiver (a kit buffer)
vclk clk_src 0 pulse(0 {vddl} 125n 1n 1n 124n 250n)
rclk clk_src clk_pin 100
xclkrx clk clk_pin VDDL 0 sg13g2_buf_2
* rst_n low for two cycles, high from 490 ns (between clock edges); start high from 450 ns on
vrstn rstn_src 0 pwl(0 0 490n 0 492n {vddl})
rrstn rstn_src rst_n 1k
vstart start_src 0 pwl(0 0 450n 0 452n {vddl})
rstart start_src start 1k

* logic: the SAR control (rtl/sar_ctrl.sv) in d_cosim on Icarus, the column benches' build (`make rtl`);
* its row-select and follower-power outputs go nowhere here. start is held high: eight reads back to back
* from c0 at 625 ns, as in benches/column.sp. Code = 63 - N (measure/adc_read.py). Inputs read at VDDL/2
* with 0.1 ns.
abr_in [clk rst_n start cmp] [d_clk d_rstn d_start d_cmp] bridge_in
.model bridge_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n
actl [d_clk d_rstn d_start d_cmp]
+ [d_rst d_cplb d_tsamp d_samp d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cclk
+  d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_next d_fon d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"]
* the code, done and samp at VDDL levels for the reader (measure/reads.py)
abr_rd [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_samp] [code5 code4 code3 code2 code1 code0 done samp_o] bridge_rd
.model bridge_rd dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n

* No level shifters are simulated. Each control reaches its pin of adc_core as a shifter's output would:
* the logic's event, delayed by a flop's clock-to-output (0.3 ns) and the shifter's flip, then a ramp with
* the shifter's own 10-90 % edge, then the shifter's output resistance. The numbers are from a run of the
* shifter's schematic (build/cells/lshift.spice with ng=2 devices, driven by a kit buf_1 as in
* benches/lshift_tb.sp, 20 fF on each output, about the gate loads in adc_core) at typ: out rises 0.29 ns
* and falls 1.87 ns after its input, outb falls 1.45 ns and rises 0.61 ns after it; 10-90 % edges 0.14 ns
* rising and 0.44 ns falling (0.12 to 0.19 ns and 0.39 to 0.49 ns over the three corners); output
* resistance 0.2 V off the rail 1.15 kOhm high and 0.78 kOhm low at typ (0.97 to 1.44 kOhm and 0.69 to
* 0.83 kOhm over the corners). The bench takes the typ values at every corner and 1.2 kOhm for both levels.
* The true outputs (out) and the complements (outb: sampb, tsampb, bb5..bb0, the inverse with outb's own
* delays); d_buffer and d_inverter take one input each.
ab_samp d_samp e_samp ls_out
ab_tsamp d_tsamp e_tsamp ls_out
ab_b5 d_b5 e_b5 ls_out
ab_b4 d_b4 e_b4 ls_out
ab_b3 d_b3 e_b3 ls_out
ab_b2 d_b2 e_b2 ls_out
ab_b1 d_b1 e_b1 ls_out
ab_b0 d_b0 e_b0 ls_out
ab_cclk d_cclk e_cclk ls_out
.model ls_out d_buffer rise_delay=0.59n fall_delay=2.17n
ai_sampb d_samp e_sampb ls_outb
ai_tsampb d_tsamp e_tsampb ls_outb
ai_bb5 d_b5 e_bb5 ls_outb
ai_bb4 d_b4 e_bb4 ls_outb
ai_bb3 d_b3 e_bb3 ls_outb
ai_bb2 d_b2 e_bb2 ls_outb
ai_bb1 d_b1 e_bb1 ls_outb
ai_bb0 d_b0 e_bb0 ls_outb
* outb falls 1.45 ns after its input rises and rises 0.61 ns after it falls
.model ls_outb d_inverter rise_delay=0.91n fall_delay=1.75n
abr_hv [e_samp e_sampb e_tsamp e_tsampb e_b5 e_b4 e_b3 e_b2 e_b1 e_b0 e_bb5 e_bb4 e_bb3 e_bb2 e_bb1 e_bb0 e_cclk]
+ [samp_s sampb_s tsamp_s tsampb_s b5_s b4_s b3_s b2_s b1_s b0_s bb5_s bb4_s bb3_s bb2_s bb1_s bb0_s cclk_s] ls_edge
.model ls_edge dac_bridge out_low=0 out_high={vdd} t_rise=0.14n t_fall=0.44n
* the shifters' output resistance
rsamp   samp_s   samp   1.2k
rsampb  sampb_s  sampb  1.2k
rtsamp  tsamp_s  tsamp  1.2k
rtsampb tsampb_s tsampb 1.2k
rb5  b5_s  b5  1.2k
rb4  b4_s  b4  1.2k
rb3  b3_s  b3  1.2k
rb2  b2_s  b2  1.2k
rb1  b1_s  b1  1.2k
rb0  b0_s  b0  1.2k
rbb5 bb5_s bb5 1.2k
rbb4 bb4_s bb4 1.2k
rbb3 bb3_s bb3 1.2k
rbb2 bb2_s bb2 1.2k
rbb1 bb1_s bb1 1.2k
rbb0 bb0_s bb0 1.2k
rcclk cclk_s cclk 1.2k
* the readout's wiring from each shifter to the core: what the drawn column macro's extraction holds on each
* control beyond the core's own wiring, at typ (signoff/column_macro.toml's pex); without it cclk's edge
* reached the comparator through nothing but the core's 8 fF, and the model's conversions near a code
* edge stopped with 'timestep too small' at cclk (typ, slow_cold)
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
cw_cclk   cclk   0 17.0f
* the mux on: col_en's shifter held high (out at VDDA, outb at VSS)
ven en_s 0 {vdd}
ren en_s en 1.2k
venb enb_s 0 0
renb enb_s enb 1.2k

* the comparator's output into the logic's input (a kit buffer's gate), read at VDDL/2 above
xrxc cmp_rx cmp VDDL 0 sg13g2_buf_1

* top-plate common mode: a bench reference at VDDA/2, 500 ohm, decoupled by 5 pF (as benches/ctrl.inc)
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p

* The input: the selected follower as a source behind its output impedance (~5 kOhm), 5 ns edges. Read k
* (c0 at 625 ns + k*2 us) samples at c0 + 1.5T; its level is set at c0 - 1 us (c4 of the read before,
* when the DAC's bottom plates have left adc_in), so col is steady from well before c0 to past the
* sampling instant. Levels in LSB = VDDA/64 over the column's range (0.15 to 0.5 VDDA): reads 0, 2, 4, 6
* mid-code (10.5, 16.5, 23.5, 29.5 LSB), reads 1, 3, 5, 7 3 mV below a code edge (13, 20, 26, 32 LSB).
.param lsb={vdd/64} dv=3m
.param l0={10.5*lsb} l1={13*lsb-dv} l2={16.5*lsb} l3={20*lsb-dv}
.param l4={23.5*lsb} l5={26*lsb-dv} l6={29.5*lsb} l7={32*lsb-dv}
vin in_src 0 pwl(0 {l0} 1.625u {l0} 1.630u {l1} 3.625u {l1} 3.630u {l2} 5.625u {l2} 5.630u {l3}
+ 7.625u {l3} 7.630u {l4} 9.625u {l4} 9.630u {l5} 11.625u {l5} 11.630u {l6} 13.625u {l6} 13.630u {l7})
rfol in_src col 5k

xdut col adc_in top vcm en enb samp sampb tsamp tsampb b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0
+ cclk cmp VDDA VDDL 0 adc_core

.option klu
* reltol 1e-3 and rshunt 1 TOhm in every configuration (the crossings' are 1e-4 and none): at 1e-4 the
* run stopped with 'timestep too small' at cclk (typ) and found no operating point (fast_hot); the top
* plate and the comparator's hold capacitors have no DC path without the shunts (at most 3.6 pA a node)
.option reltol=1e-3 rshunt=1e12
* steps of at most 10 ns between edges, as the column's decks
.tran 1n 16.9u 0 10n
.control
* with d_cosim's 'A' devices ngspice lowers trtol to 1 for the whole circuit; 2 as in the column's decks
set xtrtol=2
save v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o) v(tsamp) v(adc_in)
+ v(top) v(vcm) v(cclk) v(cmp) v(bb5) v(bb4) v(bb3) v(bb2) v(bb1) v(bb0)
run
set wr_singlescale
set wr_vecnames
wrdata adc_read.dat v(clk) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(samp_o) v(tsamp)
+ v(adc_in) v(top) v(vcm) v(cclk) v(cmp) v(bb5) v(bb4) v(bb3) v(bb2) v(bb1) v(bb0)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
