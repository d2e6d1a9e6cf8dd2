// ----------------------------------------------------------------------------
// search_tb.sv    Self-checking test of the search logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_tb;

    logic              clk = 0, rst_n = 0, en = 0, warm = 0, cmp = 0;
    logic signed [6:0] init_i = 0, init_q = 0;
    logic        [7:0] steps = 150;
    logic        [5:0] mag_i, mag_q;
    logic              neg_i, neg_q, az, strobe, range, done, den;
    int                failures = 0;
    real               target_i = 20.3, target_q = -11.6;
    real               held;
    int                start;

    search dut (.*);

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Residual and a behavioural comparator
    // ------------------------------------------------------------------------

    function automatic int code(input logic [5:0] magnitude, input logic negative);
        return negative ? -int'(magnitude) : int'(magnitude);
    endfunction

    function automatic real residual();
        real error_i, error_q;
        error_i = code(mag_i, neg_i) - target_i;
        error_q = code(mag_q, neg_q) - target_q;
        return error_i * error_i + error_q * error_q;
    endfunction

    // holds on az falling, decides on strobe rising
    always @(negedge az) held = residual();
    always @(posedge strobe) cmp <= residual() > held;

    // ------------------------------------------------------------------------
    // Invariants
    // ------------------------------------------------------------------------

    // The load on the first falling edge after en rises may move the codes
    // while az rests closed.
    logic en_at_rise = 0;
    always @(posedge clk) en_at_rise <= en;

    always @(mag_i or mag_q or neg_i or neg_q)
        if ((az || strobe) && rst_n && en && en_at_rise) begin
            $display("FAIL code moved during az or strobe at %t", $time);
            failures++;
        end

    always @(posedge az)
        if (strobe) begin
            $display("FAIL az overlaps strobe at %t", $time);
            failures++;
        end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %t", what, $time);
        end else
            $display("ok   %s", what);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #26 rst_n = 1;
        #5;
        check(!$isunknown({mag_i, mag_q, neg_i, neg_q, az, strobe, range, done, den}), "no X or Z after reset");
        check(den == 0, "detector idle while en is low");

        // cold start ignores init
        @(posedge clk);
        #3 en = 1; init_i = 5; init_q = 5; warm = 0;
        start = $time;
        #1 check(den == 1, "detector enabled with en");
        repeat (2) @(posedge clk);
        check(range == 1, "cold start in the high range");
        check(code(mag_i, neg_i) == 0 && code(mag_q, neg_q) == 0, "cold start from code 0");
        wait (done);
        #1;
        $display("done after %0d clocks at %0d %0d", ($time - start) / 20, code(mag_i, neg_i), code(mag_q, neg_q));
        check(range == 0, "low range at the end");
        check(code(mag_i, neg_i) == 20 && code(mag_q, neg_q) == -12, "ends on the nearest code");
        repeat (10) @(posedge clk);
        check(az == 0 && strobe == 0, "az and strobe idle when done");
        check(den == 0, "detector idle when done");

        // warm start saturates -64
        en = 0;
        repeat (3) @(posedge clk);
        check(code(mag_i, neg_i) == 0 && code(mag_q, neg_q) == 0 && !done, "en low clears the codes");
        target_i = -70;
        target_q = 70;
        warm = 1; init_i = -64; init_q = 63; en = 1;
        #15 warm = 0; init_i = 0;
        repeat (2) @(posedge clk);
        check(code(mag_i, neg_i) == -63 && code(mag_q, neg_q) == 63, "warm start saturated to 63");
        check(range == 0, "warm start in the low range");
        wait (done);
        #1;
        check(code(mag_i, neg_i) == -63 && code(mag_q, neg_q) == 63, "ends at the bound without wrapping");

        // second cold start without reset, then en falling mid-search
        en = 0;
        repeat (2) @(posedge clk);
        target_i = -3.2;
        target_q = 2.1;
        en = 1; warm = 0;
        repeat (3) @(posedge clk);
        check(range == 1, "second cold start in the high range");
        repeat (40) @(posedge clk);
        check(den == 1 && !done, "detector enabled during the search");
        en = 0;
        @(negedge clk);
        #1 check(code(mag_i, neg_i) == 0 && code(mag_q, neg_q) == 0, "en falling mid-search clears the codes");
        check(den == 0, "detector idle once en falls");
        repeat (3) @(posedge clk);
        en = 1;
        steps = 20;
        wait (done);
        #1;
        check(code(mag_i, neg_i) == -3 && code(mag_q, neg_q) == 2, "short search converges");
        check(range == 1, "short cold search stays in the high range");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000 $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
