// sar_ctrl_tb: self-checking bench of rtl/sar_ctrl.sv around the column's real-number model
// (model/column_model.sv, parameters from +params=FILE). Prints `failures = N`, the count of failed checks.
//
// Around the DUT stands the analog part as the model gives it: the DAC samples adc_in(Cf) (or a voltage
// driven directly) at tsamp's fall; at each rise of cclk the comparator sets cmp = decide(vin, b) 40 ns
// later (its budget is 50 ns, inside the 125 ns half cycle) and holds it, as its latch does.
// Beside it runs a reference of the edge table in doc/design.md (section Logic), written from the
// table, not from the RTL: at 60 ns after every edge of clk each output is compared with it. Further
// checks: each output changes only at an edge of clk or of rst_n; cclk rises only at falls of clk, six
// times a read; rst rises half a cycle after cplb; a read takes 8 rises of clk from c0 to done; done is
// high for one cycle; the code at done is the model's; rst_n low sets every output idle at once.
`timescale 1ns / 10ps

module sar_ctrl_tb;
    import column_model_pkg::*;

    localparam real T = 250.0;          // clk period, ns (4 MHz)
    localparam real T_CMP = 40.0;       // comparator decision after cclk's rise, ns
    localparam real T_CHECK = 60.0;     // outputs compared this long after each edge of clk, ns
    localparam real T_IN = 50.0;        // start and rst_n move this long after a rise of clk, ns

    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'b0;
    logic       rst, cplb, tsamp, samp, cclk, done, next, fon;
    logic [5:0] b, code;

    sar_ctrl dut (.*);

    // each edge's time is set before the edge, so that every check sees it
    realtime t_clk_edge = -1, t_rstn_edge = -1, t_fall = -1;
    always #(T / 2) begin
        t_clk_edge = $realtime;
        if (clk) t_fall = $realtime;
        clk = ~clk;
    end
    task automatic set_rst_n(input logic v);
        t_rstn_edge = $realtime;
        rst_n = v;
    endtask

    int failures = 0;
    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL at %.1f ns: %s", $realtime, what);
    endtask

    // --- the stimulus of each read: a finger Cf (fF) or a voltage driven straight into the DAC --------
    bit  q_direct[$];                   // queued reads: 1 = value is vin (V), 0 = value is Cf (fF)
    real q_value[$];
    bit  s_direct = 0;                  // the read that runs now (the reference pops it at c0)
    real s_value = 30.0;

    function automatic real vin_of(input bit direct, input real value);
        return direct ? value : adc_in(value);
    endfunction
    function automatic int code_of(input bit direct, input real value);
        return direct ? 63 - n_search(value) : column_model_pkg::code(value);
    endfunction

    // --- the analog part: sampling at tsamp's fall, the comparator at cclk's rise ---------------------
    real vin_s = 0.0;
    always @(negedge tsamp) vin_s = vin_of(s_direct, s_value);
    always @(posedge cclk) cmp <= #(T_CMP) decide(vin_s, b);

    // --- the reference of the edge table ----------------------------------------------------------------
    bit         in_read = 0;            // a read runs
    int         phase = 0;              // its cycle, c0..c7
    bit         high = 0;               // clk's high half of the cycle
    int         n_cur = 0;              // the SAR's result for the running read (from the model)
    int         n_hold = 0;             // b after a read ends (the last result) until the next c0 or reset
    int         code_exp = 0;
    bit         done_exp = 0;
    int         reads_begun = 0, reads_done = 0, reads_aborted = 0;
    bit         d_direct = 0;           // the stimulus of the read whose done is up
    real        d_value = 0.0;

    bit ending;
    always @(posedge clk) begin
        high = 1;
        if (rst_n) begin
            ending = in_read && phase == 7;
            done_exp = ending;
            if (ending) begin
                code_exp = code_of(s_direct, s_value);
                n_hold = n_cur;
                d_direct = s_direct;
                d_value = s_value;
                reads_done++;
            end
            if (start && (!in_read || ending)) begin
                in_read = 1;
                phase = 0;
                if (q_value.size()) begin
                    s_direct = q_direct.pop_front();
                    s_value = q_value.pop_front();
                end else begin
                    fail("a read began with no stimulus queued");
                    s_direct = 0;
                    s_value = 30.0;
                end
                reads_begun++;
            end else if (in_read) begin
                if (ending) in_read = 0;
                else phase++;
            end
        end
    end

    always @(negedge clk) begin
        high = 0;
        if (rst_n && in_read && phase == 1) n_cur = n_search(vin_of(s_direct, s_value));
    end

    // the reference's expected outputs in the present half cycle
    function automatic logic [5:0] b_exp();
        int t;
        if (!in_read) return n_hold;
        if (phase <= 1) return 0;
        t = 7 - phase;                  // the bit on trial: b5 in c2 .. b0 in c7
        return (n_cur & ~((1 << (t + 1)) - 1)) | (1 << t);
    endfunction

    task automatic expect1(input string name, input logic got, input logic want);
        if (got !== want)
            fail($sformatf("%s = %b, want %b (%s, c%0d, clk %b)", name, got, want,
                           in_read ? "read" : "idle", phase, high));
    endtask

    always @(clk) begin
        #(T_CHECK);
        if (rst_n === 1'b1) begin
            expect1("samp",  samp,  in_read && phase <= 1);
            expect1("tsamp", tsamp, in_read && (phase == 0 || (phase == 1 && high)));
            expect1("rst",   rst,   !(in_read && (phase <= 1 || (phase == 2 && high))));
            expect1("cplb",  cplb,  !(in_read && ((phase == 0 && !high) || phase == 1)));
            expect1("cclk",  cclk,  in_read && phase >= 2 && !high);
            expect1("next",  next,  in_read && phase == 6);
            expect1("fon",   fon,   !(in_read && phase >= 2 && phase <= 6));
            expect1("done",  done,  done_exp);
            if (b !== b_exp())
                fail($sformatf("b = %b, want %b (c%0d, clk %b)", b, b_exp(), phase, high));
            if (code !== code_exp[5:0])
                fail($sformatf("code = %0d, want %0d", code, code_exp));
        end
    end

    // rst_n low: every output idle at once, and the reference back to idle
    task automatic check_idle();
        expect1("samp", samp, 0);   expect1("tsamp", tsamp, 0);   expect1("rst", rst, 1);
        expect1("cplb", cplb, 1);   expect1("cclk", cclk, 0);     expect1("next", next, 0);
        expect1("done", done, 0);   expect1("fon", fon, 1);
        if (b !== 6'd0)    fail($sformatf("b = %b after rst_n low, want 000000", b));
        if (code !== 6'd0) fail($sformatf("code = %0d after rst_n low, want 0", code));
    endtask

    always @(rst_n) begin
        if (rst_n === 1'b0) begin
            if (in_read) reads_aborted++;
            in_read = 0; phase = 0; n_cur = 0; n_hold = 0; code_exp = 0; done_exp = 0;
            if ($realtime > 0) begin
                #1;
                check_idle();
            end
        end
    end

    // --- checks on the edges themselves ------------------------------------------------------------------
    // every output moves only at an edge of clk or of rst_n (the RTL has no delays)
    always @(rst or cplb or tsamp or samp or b or cclk or code or done or next or fon)
        if ($realtime > 0 && $realtime != t_clk_edge && $realtime != t_rstn_edge)
            fail("an output moved away from every edge of clk and rst_n");

    // cclk rises only at falls of clk, and six times a read
    int cclk_rises = 0;
    always @(posedge cclk) begin
        cclk_rises++;
        if (!(clk === 1'b0 && $realtime == t_fall)) fail("cclk rose other than at a fall of clk");
    end

    // rst returns half a cycle after cplb
    realtime t_cplb_rise = -1;
    always @(posedge cplb) t_cplb_rise = $realtime;
    always @(posedge rst)
        if (rst_n === 1'b1 && $realtime - t_cplb_rise != T / 2)
            fail($sformatf("rst rose %.1f ns after cplb, want %.1f", $realtime - t_cplb_rise, T / 2));

    // cycles from c0 (samp's rise) to done's rise; done one cycle wide; the code at done
    int rises = -1, dones = 0, cclk_at_c0 = 0;
    bit samp_was = 0, done_was = 0;
    realtime t_done_rise = -1;
    always @(posedge clk) begin
        #1;
        if (rises >= 0) rises++;
        if (done && !done_was) begin
            dones++;
            t_done_rise = $realtime;
            if (rises != 8) fail($sformatf("read took %0d cycles from c0 to done, want 8", rises));
            if (cclk_rises - cclk_at_c0 != 6)
                fail($sformatf("%0d rises of cclk in the read, want 6", cclk_rises - cclk_at_c0));
            if (code !== code_exp[5:0])
                fail($sformatf("code %0d at done, want %0d", code, code_exp));
            if (d_direct) $display("read %0d: vin %.4f V: code %0d (model %0d)", dones, d_value, code, code_exp);
            else          $display("read %0d: Cf %.1f fF: code %0d (model %0d)", dones, d_value, code, code_exp);
        end
        if (!done && done_was && $realtime - t_done_rise != T)
            fail($sformatf("done high for %.1f ns, want %.1f", $realtime - t_done_rise, T));
        if (samp && !samp_was) begin
            rises = 0;
            cclk_at_c0 = cclk_rises;
        end
        samp_was = samp;
        done_was = done;
    end
    always @(negedge rst_n) begin rises = -1; samp_was = 0; done_was = 0; end

    // --- cases ---------------------------------------------------------------------------------------------
    task automatic push_cf(input real cf);  q_direct.push_back(0); q_value.push_back(cf); endtask
    task automatic push_vin(input real v);  q_direct.push_back(1); q_value.push_back(v);  endtask

    // start high from T_IN after a rise until the rise at which the k-th read from now begins
    task automatic reads(input int k);
        int target = reads_begun + k;
        @(posedge clk) #(T_IN) start = 1'b1;
        wait (reads_begun == target);
        #(T_IN) start = 1'b0;
    endtask

    task automatic wait_idle();
        wait (!in_read);
        repeat (3) @(posedge clk);
    endtask

    string params;
    int    n_params, reads_expected;
    real   cf_single[3] = '{0.0, 30.0, 60.0};
    real   cf_b2b[8] = '{0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 30.0};
    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "sar_ctrl_tb: no +params=FILE");
        n_params = load(params);
        $display("model parameters: %0d read from %s", n_params, params);

        repeat (2) @(posedge clk);
        #(T_IN) set_rst_n(1'b1);
        repeat (2) @(posedge clk);

        // start pulsed for one cycle: single reads at 0, 30 and 60 fF
        foreach (cf_single[i]) begin
            push_cf(cf_single[i]);
            reads(1);
            wait_idle();
        end

        // start held high: eight reads back to back, 0 to 60 fF and 30 fF again
        foreach (cf_b2b[i]) push_cf(cf_b2b[i]);
        reads(8);
        wait_idle();

        // the code's ends, with the DAC's input driven directly: N = 0 (code 63) and N = 63 (code 0),
        // and one LSB inside each end; the model must put 0 V and VDDA at the ends
        if (n_search(0.0) != 0 || n_search(vdda_v) != 63)
            fail($sformatf("the model gives N = %0d at 0 V and %0d at VDDA, not the ends 0 and 63",
                           n_search(0.0), n_search(vdda_v)));
        push_vin(0.0);                     reads(1); wait_idle();
        push_vin(vdda_v);                  reads(1); wait_idle();
        push_vin(1.5 * vdda_v / 64);       reads(1); wait_idle();
        push_vin(62.5 * vdda_v / 64);      reads(1); wait_idle();

        // start pulsed during a running read is not a read
        push_cf(20.0);
        reads(1);
        repeat (2) @(posedge clk);
        #(T_IN) start = 1'b1;
        @(posedge clk) #(T_IN) start = 1'b0;
        wait_idle();

        // rst_n dropped mid-read, in c4's low half while cclk is high; then the next read must be right
        push_cf(50.0);
        reads(1);
        repeat (4) @(posedge clk);
        @(negedge clk) #30 set_rst_n(1'b0);
        repeat (2) @(posedge clk);
        #(T_IN) set_rst_n(1'b1);
        push_cf(40.0);
        reads(1);
        wait_idle();

        // rst_n dropped in c1's high half (sns coupled, before sampling), then reads back to back
        push_cf(10.0);
        reads(1);
        @(posedge clk) #30 set_rst_n(1'b0);
        @(posedge clk) #(T_IN) set_rst_n(1'b1);
        push_cf(0.0); push_cf(60.0);
        reads(2);
        wait_idle();

        reads_expected = 3 + 8 + 4 + 1 + 1 + 2;
        if (reads_done != reads_expected || dones != reads_expected)
            fail($sformatf("%0d reads done (%0d done pulses), want %0d", reads_done, dones, reads_expected));
        if (reads_aborted != 2) fail($sformatf("%0d reads cut by rst_n, want 2", reads_aborted));
        $display("reads = %0d", dones);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(400 * T);
        fail("time-out: the cases did not end");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
