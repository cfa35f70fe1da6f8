* adc_core: the column's mux, 6-bit DAC and comparator, as drawn by layout/adc.py.
* col enters through the mux's transmission gate onto adc_in, the DAC's input; the comparator decides the
* DAC's top plate (inn) against the common mode (inp). adc_in and top are ports only so that benches can
* probe them; nothing outside drives them. The ring of dummy units around the DAC's array has both plates
* on VSS: shorted devices, which LVS drops, so they stand in no subcircuit.
* The three subcircuits are the xschem netlists build/cells/colmux.spice, sardac.spice and
* comparator.spice (`make netlists`).
.subckt adc_core col adc_in top vcm en enb samp sampb tsamp tsampb b5 b4 b3 b2 b1 b0
+ bb5 bb4 bb3 bb2 bb1 bb0 cclk cmp VDDA VDDL VSS
xmux col adc_in en enb VDDA VSS colmux
xdac adc_in top vcm samp sampb tsamp tsampb b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 VDDA VSS sardac
* inp is the common mode, inn the top plate: cmp = 1 when the input is at or above the trial level
xcmp vcm top cclk cmp VDDA VDDL VSS comparator
.ends adc_core
