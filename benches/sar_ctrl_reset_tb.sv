// sar_ctrl_reset_tb: reset test of rtl/sar_ctrl.sv. Prints `unknown_outputs = N`, the count of output
// ports that are x or z at any sampling point once reset has been applied.
//
// rst_n is low from time 0 (no falling edge) with clk running from 0; reset counts as applied once clk
// has risen and fallen with rst_n low (before that the flops wait for their first edge, and the gating
// latch for clk's first high half). Sampling points: 60 ns after every edge of clk, and 1 ns after every
// edge of rst_n. cmp is unknown until the comparator's first decision, as a latch that nothing resets
// would be; after that it follows a fixed-seed pseudo-random sequence 40 ns after each rise of cclk.
// Cases: reset from time 0 for three cycles; release; a single read; reads back to back; start
// pulsed mid-read; rst_n dropped mid-read (cclk high) and released; reads after it; rst_n dropped at
// a rise of clk; a last read.
`timescale 1ns / 10ps

module sar_ctrl_reset_tb;
    localparam real T = 250.0;

    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'bx;
    logic       rst, cplb, tsamp, samp, cclk, done, next, fon;
    logic [5:0] b, code;

    sar_ctrl dut (.*);

    always #(T / 2) clk = ~clk;

    int seed = 7;
    always @(posedge cclk) cmp <= #40 $random(seed);

    // reset is applied once clk has risen and fallen with rst_n low
    bit rose = 0, applied = 0;
    always @(posedge clk) if (!rst_n) rose = 1;
    always @(negedge clk) if (!rst_n && rose) applied = 1;

    localparam int N = 10;
    string names[N] = '{"rst", "cplb", "tsamp", "samp", "b", "cclk", "code", "done", "next", "fon"};
    bit    unknown[N];
    int    samples = 0;

    task automatic sample();
        logic [5:0] v[N];
        if (!applied) return;
        samples++;
        v = '{{5'b0, rst}, {5'b0, cplb}, {5'b0, tsamp}, {5'b0, samp}, b, {5'b0, cclk}, code,
              {5'b0, done}, {5'b0, next}, {5'b0, fon}};
        for (int i = 0; i < N; i++)
            if ($isunknown(v[i]) && !unknown[i]) begin
                unknown[i] = 1;
                $display("unknown: %s = %b at %.1f ns", names[i], v[i], $realtime);
            end
    endtask

    always @(clk) begin #60; sample(); end
    always @(rst_n) begin #1; sample(); end

    task automatic pulse_start();
        @(posedge clk) #50 start = 1'b1;
        @(posedge clk) #50 start = 1'b0;
    endtask

    int count;
    initial begin
        repeat (3) @(posedge clk);
        #50 rst_n = 1'b1;                       // release
        repeat (2) @(posedge clk);
        pulse_start();                          // a single read
        repeat (10) @(posedge clk);
        @(posedge clk) #50 start = 1'b1;        // reads back to back
        repeat (20) @(posedge clk);
        #50 start = 1'b0;
        repeat (10) @(posedge clk);
        pulse_start();                          // start pulsed mid-read
        repeat (2) @(posedge clk);
        pulse_start();
        repeat (2) @(negedge clk);              // rst_n dropped mid-read, cclk high
        #30 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #50 rst_n = 1'b1;
        pulse_start();                          // a read after it
        repeat (4) @(posedge clk);
        rst_n = 1'b0;                           // rst_n dropped at a rise of clk
        repeat (2) @(posedge clk);
        #50 rst_n = 1'b1;
        pulse_start();                          // a last read
        repeat (12) @(posedge clk);

        count = 0;
        foreach (unknown[i]) count += unknown[i];
        if (samples < 100) begin
            $display("reset test: only %0d sampling points", samples);
            $fatal(1, "reset test: too few sampling points");
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end
endmodule
