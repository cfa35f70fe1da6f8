* readout: the column's readout slice under the pixel sites, as drawn by layout/readout.py: the column
* bias, the ADC core and one level shifter a control of the core (in out outb VDDL VDDA VSS). col is the
* sites' column line with their fb bus joined to it (unity gain); vbp is colbias's output up the sites' bus.
* tsamp, samp, b5..b0, cclk and col_en are the shifters' VDDL-level inputs and cmp the comparator's output,
* on the bottom edge; adc_in and top are probes. cclk's complement is not used.
* cells/column_macro.spice repeats these instances at its own top level, so that col, adc_in and top keep
* their names there (tsamp_h too, labelled for the benches); cells/array_seams.spice instantiates this subcircuit.
* Leaves: build/cells/colbias.spice, cells/adc_core.spice, build/cells/lshift.spice.
.subckt readout col vbp adc_in top tsamp samp b5 b4 b3 b2 b1 b0 cclk col_en cmp vcm ibias VDDA VDDL VSS
xcb vbp ibias VDDA VSS colbias
xadc col adc_in top vcm en enb samp_h sampb_h tsamp_h tsampb_h b5_h b4_h b3_h b2_h b1_h b0_h
+ bb5_h bb4_h bb3_h bb2_h bb1_h bb0_h cclk_h cmp VDDA VDDL VSS adc_core
xls_tsamp tsamp tsamp_h tsampb_h VDDL VDDA VSS lshift
xls_samp samp samp_h sampb_h VDDL VDDA VSS lshift
xls_b5 b5 b5_h bb5_h VDDL VDDA VSS lshift
xls_b4 b4 b4_h bb4_h VDDL VDDA VSS lshift
xls_b3 b3 b3_h bb3_h VDDL VDDA VSS lshift
xls_b2 b2 b2_h bb2_h VDDL VDDA VSS lshift
xls_b1 b1 b1_h bb1_h VDDL VDDA VSS lshift
xls_b0 b0 b0_h bb0_h VDDL VDDA VSS lshift
xls_cclk cclk cclk_h cclkb_h VDDL VDDA VSS lshift
xls_col_en col_en en enb VDDL VDDA VSS lshift
.ends readout
