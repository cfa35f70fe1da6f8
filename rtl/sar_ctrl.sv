// SAR conversion control of the readout column: one pixel read in 8 cycles of clk, on sg13g2_stdcell.
`timescale 1ns / 10ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,     // 1: the sampled input is at or above the trial level
    output logic       rst,     // sense-node reset of the selected row (1 = held at VSS)
    output logic       cplb,    // coupling-plate drive, active low (0 = plate at VDDA)
    output logic       tsamp,   // DAC top plate to vcm
    output logic       samp,    // DAC bottom plates track adc_in
    output logic [5:0] b,       // DAC trial bits
    output logic       cclk,    // comparator clock, high from a fall of clk to the next rise
    output logic [5:0] code,    // last read's code, 63 - N, rising with Cf
    output logic       done,    // high for one cycle when code is new
    output logic       next,    // high during c6: the outside world moves row select at c7's rise
    output logic       fon      // follower power: high while idle or in reset; low from c2's rise to c7's rise
);
    logic       active;     // a read is running
    logic [2:0] cnt;        // the cycle of the read, 0..7
    logic       cen;        // comparator enable, c2 rise to c8 rise
    logic       tsamp_off;  // falling-edge flop: high from c1's fall
    logic       cpl_on;     // falling-edge flop: high from c0's fall to c2's fall
    logic       clk_n;
    logic       gclk;       // the gating cell's output

    wire last  = active && (cnt == 3'd7);
    wire begin_read = start && (!active || last);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            cnt    <= 3'd0;
            samp   <= 1'b0;
            cen    <= 1'b0;
            b      <= 6'd0;
            code   <= 6'd0;
            done   <= 1'b0;
            next   <= 1'b0;
            fon    <= 1'b1;
        end else begin
            // the follower is off from c2's rise, once the DAC's bottom plates have left the column, to
            // c7's rise, when the next row's select moves; on in c0 and c1 and whenever no read runs
            fon  <= !(active && (cnt >= 3'd1) && (cnt <= 3'd5));
            done <= last;
            next <= active && (cnt == 3'd5);
            cen  <= active && (cnt >= 3'd1) && (cnt <= 3'd6);
            if (last)
                code <= 6'd63 - {b[5:1], b[0] & cmp};
            if (begin_read) begin
                active <= 1'b1;
                cnt    <= 3'd0;
                samp   <= 1'b1;
                b      <= 6'd0;
            end else if (active) begin
                cnt <= cnt + 3'd1;
                if (last)
                    active <= 1'b0;
                if (cnt == 3'd1) begin
                    samp <= 1'b0;
                    b    <= 6'b100000;
                end else if (cnt >= 3'd2) begin
                    // keep or drop the bit on trial, then set the next one
                    for (int i = 5; i >= 0; i--) begin
                        if (i == 7 - cnt) b[i] <= b[i] & cmp;
                        if (i == 6 - cnt) b[i] <= 1'b1;
                    end
                end
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tsamp_off <= 1'b0;
            cpl_on    <= 1'b0;
        end else begin
            tsamp_off <= active && (cnt == 3'd1);
            cpl_on    <= active && (cnt <= 3'd1);
        end
    end

    assign tsamp = samp & ~tsamp_off;
    // rst falls at c0's rise and returns at c2's fall, half a cycle after cplb (c2's rise): the
    // coupling plate falls while sns floats, never through the closed reset switch
    assign rst   = ~(samp | cpl_on);
    assign cplb  = ~(samp & cpl_on);

    // comparator clock: the kit gating cell, clocked by the inverted clk (GCLK = CLK AND latched GATE).
    // rst_n gates its output: the cell's latch has no reset and holds cen while clk is low, so rst_n
    // falling while cclk is high would leave cclk high until clk's next rise; with the AND it is low at
    // once. rst_n is held low for at least one high half of clk, which clears the latch before release.
    sg13g2_inv_1  u_clkinv (.Y(clk_n), .A(clk));
    sg13g2_lgcp_1 u_cgate  (.GCLK(gclk), .CLK(clk_n), .GATE(cen));
    sg13g2_and2_1 u_cclk   (.X(cclk), .A(gclk), .B(rst_n));
endmodule
