# Constraints of sar_ctrl (ns, pF): clk at 4 MHz, the pins' budgets within one cycle, a 5 % derate.
current_design sar_ctrl

# (named clk_period: the platform's config.mk reads the period for synthesis from this line)
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]

# start and rst_n come from the reader's register on clk's rise, at most 50 ns after it
set_input_delay 50.0 -clock clk [get_ports {start rst_n}]
# cmp: cclk rises at clk's fall; the comparator decides within 50 ns (its budget at slow_cold),
# and 25 ns more is kept for the wire and the logic's input buffer
set_input_delay 75.0 -clock clk -clock_fall [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start rst_n cmp}]

# the outputs feed kit buffers ahead of the level shifters (flip at most 20 ns): each is due 50 ns
# before the next rise of clk
set data_out [get_ports {rst cplb tsamp samp b[*] code[*] done next fon}]
set_output_delay 50.0 -clock clk $data_out
set_load 0.01 [all_outputs]
# cclk has no output delay: it is the clock itself, gated, and its edges follow clk's falls (the logic
# bench checks them)

# 5 % on every delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
