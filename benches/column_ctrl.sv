// column_ctrl: what runs in ngspice's d_cosim (Icarus) in the column benches: the SAR control and,
// outside the IP, the register of the outside world that moves row select on `next`.
// Bench code, not product: sel is a register of whoever reads the array; it starts at row 0 after
// rst_n and moves one row at the rising edge that sees next high (c7's rise, R2).
`timescale 1ns / 10ps

module column_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       rst,
    output logic       cplb,
    output logic       tsamp,
    output logic       samp,
    output logic [5:0] b,
    output logic       cclk,
    output logic [5:0] code,
    output logic       done,
    output logic       next,
    output logic       fon,
    output logic [7:0] sel
);
    sar_ctrl u_sar (.*);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    sel <= 8'b0000_0001;
        else if (next) sel <= {sel[6:0], 1'b0};
endmodule
