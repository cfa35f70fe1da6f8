// model_sweep_tb.sv: loads a parameter file (+params=PATH) into column_model_pkg and prints the model's
// code for a finger of 0 to 60 fF in steps of 1 fF, one line a step: `sweep CF_FF CODE ADC_IN_V`.
// measure/model.py compiles and runs it into its run folder.
`timescale 1ns/1ps
module model_sweep_tb;
    import column_model_pkg::*;
    string path;
    int n, cf;
    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model_sweep_tb: no +params=PATH");
        n = load(path);
        $display("params_read %0d", n);
        for (cf = 0; cf <= 60; cf++)
            $display("sweep %0d %0d %.6f", cf, code(real'(cf)), adc_in(real'(cf)));
        $display("sweep_end");
        $finish;
    end
endmodule
