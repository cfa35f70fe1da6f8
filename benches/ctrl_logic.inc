* ctrl_logic.inc: the logic and the outside world of the column's decks, shared by the column and mismatch
* decks (through ctrl.inc) and the macro's read (benches/macro_read.sp). sar_ctrl (and the outside world's
* row-select register) run in d_cosim on Icarus; build/rtl/column_ctrl.vvp is compiled from rtl/sar_ctrl.sv
* and benches/column_ctrl.sv by `make rtl`. The deck sets .param tstart (start's rise) and tstop_start
* (start's fall) before including this file; rst_n rises at tstart + 40 ns. The logic's outputs reach the
* deck as rst_l, cplb_l, tsamp_l, samp_l, b5_l..b0_l, cclk_l, fon_l and sel0_l..sel7_l, col_en's pin as
* col_en_l; it reads the comparator's VDDL-level output cmp.

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* 4 MHz clock from a bench generator, 1 ns edges, 100 ohm, into the clock receiver (a kit buffer)
vclk clk_src 0 pulse(0 {vddl} 125n 1n 1n 124n 250n)
rclk clk_src clk_pin 100
xclkrx clk clk_pin VDDL 0 sg13g2_buf_2
* rst_n low from the start, rising 40 ns after start's rise (between clock edges), so that every flop has
* seen rst_n low at a rising and a falling edge of clk; start from the deck's times
vrstn rstn_src 0 pwl(0 0 {tstart+40n} 0 {tstart+42n} {vddl})
rrstn rstn_src rst_n 1k
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vddl} {tstop_start} {vddl} {tstop_start+2n} 0)
rstart start_src start 1k
* col_en pin, held high: the column is read
ven en_src 0 pwl(0 0 100n 0 102n {vddl})
ren en_src col_en_l 1k
* loads of the bench-side receivers of rst_n, start (a kit buffer each, as the logic's inputs)
xrxr rst_n_rx rst_n VDDL 0 sg13g2_buf_1
xrxs start_rx start VDDL 0 sg13g2_buf_1

* logic: inputs read at VDDL/2 with 0.1 ns, outputs driven with 0.3 ns edges (a flop's clock-to-output)
abr_in [clk rst_n start cmp] [d_clk d_rstn d_start d_cmp] bridge_in
.model bridge_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n
actl [d_clk d_rstn d_start d_cmp]
+ [d_rst d_cplb d_tsamp d_samp d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cclk
+  d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_next d_fon d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"]
abr_out [d_rst d_cplb d_tsamp d_samp d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cclk
+ d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_next d_fon d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [rst_o cplb_o tsamp_o samp_o b5_o b4_o b3_o b2_o b1_o b0_o cclk_o
+  code5 code4 code3 code2 code1 code0 done next fon_o sel7_o sel6_o sel5_o sel4_o sel3_o sel2_o sel1_o sel0_o] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
* each logic output reaches the column through the output resistance of a small flop (~1 kOhm)
rl_rst   rst_o   rst_l   1k
rl_cplb  cplb_o  cplb_l  1k
rl_tsamp tsamp_o tsamp_l 1k
rl_samp  samp_o  samp_l  1k
rl_b5    b5_o    b5_l    1k
rl_b4    b4_o    b4_l    1k
rl_b3    b3_o    b3_l    1k
rl_b2    b2_o    b2_l    1k
rl_b1    b1_o    b1_l    1k
rl_b0    b0_o    b0_l    1k
rl_cclk  cclk_o  cclk_l  1k
rl_fon   fon_o   fon_l   1k
rl_sel0  sel0_o  sel0_l  1k
rl_sel1  sel1_o  sel1_l  1k
rl_sel2  sel2_o  sel2_l  1k
rl_sel3  sel3_o  sel3_l  1k
rl_sel4  sel4_o  sel4_l  1k
rl_sel5  sel5_o  sel5_l  1k
rl_sel6  sel6_o  sel6_l  1k
rl_sel7  sel7_o  sel7_l  1k

* bias current (a bench current sink with 100 MOhm of output resistance) and top-plate common mode
* (a bench reference at VDDA/2, 500 ohm, decoupled by 5 pF)
iib ibias 0 10u
rib ibias 0 100meg
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p
