// ----------------------------------------------------------------------------
// logic_tb.sv    Search logic against the real-number front end model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------

    localparam int  CODE_MAX   = 63;
    localparam int  HIGH_STEPS = 80;
    localparam real CLOCK      = 20.0;

    // rst_n starts unknown so that its fall at time 0 is an edge
    logic              clk = 0, rst_n, en = 0, warm = 0;
    logic signed [6:0] init_i = 0, init_q = 0;
    logic        [7:0] steps = 150;
    logic              cmp;
    logic        [5:0] mag_i, mag_q;
    logic              neg_i, neg_q, az, strobe, range, done, den;

    search dut (.*);

    // Icarus 13 reports a known concatenation as unknown under $isunknown,
    // so a packed copy is tested by its reduction instead.
    logic [17:0] outputs;
    assign outputs = {mag_i, mag_q, neg_i, neg_q, az, strobe, range, done, den};

    function automatic bit unknown(input logic [17:0] value);
        return ^value === 1'bx;
    endfunction

    frontend_model #(.SEED(11)) model (.*);

    always #(CLOCK / 2) clk = ~clk;

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end else
            $display("ok   %s", what);
    endtask

    function automatic int code(input logic [5:0] magnitude, input logic negative);
        return negative ? -int'(magnitude) : int'(magnitude);
    endfunction

    function automatic int code_i();
        return code(mag_i, neg_i);
    endfunction

    function automatic int code_q();
        return code(mag_q, neg_q);
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    // Each counts events; the case that is running judges them at its end.

    int unknown_outputs = 0;
    int moved_in_window = 0;
    int overlaps        = 0;
    int negative_zero   = 0;
    int jumps           = 0;
    int reached_max_i   = -CODE_MAX - 1, reached_min_i = CODE_MAX + 1;
    int reached_max_q   = -CODE_MAX - 1, reached_min_q = CODE_MAX + 1;
    int crossed_zero_i  = 0, crossed_zero_q = 0;
    int last_i = 0, last_q = 0;
    bit last_en = 0;
    bit monitoring = 0;
    int unknown_total = 0;

    task automatic clear_monitors();
        unknown_outputs = 0;
        moved_in_window = 0;
        overlaps        = 0;
        negative_zero   = 0;
        jumps           = 0;
        reached_max_i   = -CODE_MAX - 1;
        reached_min_i   = CODE_MAX + 1;
        reached_max_q   = -CODE_MAX - 1;
        reached_min_q   = CODE_MAX + 1;
        crossed_zero_i  = 0;
        crossed_zero_q  = 0;
        last_i          = code_i();
        last_q          = code_q();
    endtask

    // Sampled on both clock edges and every output change, from the first
    // reset on, so an unknown output is seen however briefly it lasts.
    always @(clk or mag_i or mag_q or neg_i or neg_q or az or strobe or range or done or den)
        if (monitoring) begin
            #0;
            if (unknown(outputs)) begin
                if (unknown_outputs == 0)
                    $display("     unknown output at %0t: %b %b %b %b %b %b %b %b %b", $time,
                             mag_i, mag_q, neg_i, neg_q, az, strobe, range, done, den);
                unknown_outputs++;
                unknown_total++;
            end
        end

    always @(mag_i or mag_q or neg_i or neg_q)
        if (monitoring && !unknown(outputs)) begin
            if ((az || strobe) && rst_n && en && last_en) moved_in_window++;
            if ((mag_i == 0 && neg_i) || (mag_q == 0 && neg_q)) negative_zero++;
        end

    always @(posedge az or posedge strobe)
        if (monitoring && az && strobe) overlaps++;

    // Code history, judged once the codes have settled after a clock edge.
    // The load on the first edge with en high and the clear when en falls
    // may move a code by more than one LSB.
    always @(negedge clk) begin
        #1;
        if (monitoring && !unknown(outputs)) begin
            if (rst_n && en && last_en) begin
                if (code_i() - last_i > 1 || last_i - code_i() > 1 ||
                    code_q() - last_q > 1 || last_q - code_q() > 1) begin
                    $display("     code jumped from %0d %0d to %0d %0d at %0t",
                             last_i, last_q, code_i(), code_q(), $time);
                    jumps++;
                end
                if ((last_i > 0 && code_i() <= 0) || (last_i < 0 && code_i() >= 0)) crossed_zero_i++;
                if ((last_q > 0 && code_q() <= 0) || (last_q < 0 && code_q() >= 0)) crossed_zero_q++;
            end
            reached_max_i = code_i() > reached_max_i ? code_i() : reached_max_i;
            reached_min_i = code_i() < reached_min_i ? code_i() : reached_min_i;
            reached_max_q = code_q() > reached_max_q ? code_q() : reached_max_q;
            reached_min_q = code_q() < reached_min_q ? code_q() : reached_min_q;
            last_i = code_i();
            last_q = code_q();
        end
        last_en = rst_n && en === 1'b1;
    end

    // ------------------------------------------------------------------------
    // Best code of the model
    // ------------------------------------------------------------------------
    // A grid every 7 LSB, then a descent over the eight neighbours from its
    // best point. The model keeps each code pair's solution, so a leakage
    // change costs no new network solution.

    task automatic best_code(output int best_i, output int best_q, output real best_watt);
        real watt;
        int  moved, next_i, next_q;
        best_watt = 1.0e9;
        for (int i = -CODE_MAX; i <= CODE_MAX; i += 7)
            for (int q = -CODE_MAX; q <= CODE_MAX; q += 7) begin
                model.load_power_at(i, q, watt);
                if (watt < best_watt) begin
                    best_watt = watt;
                    best_i    = i;
                    best_q    = q;
                end
            end
        for (int round = 0; round < 4 * CODE_MAX; round++) begin
            moved  = 0;
            next_i = best_i;
            next_q = best_q;
            for (int di = -1; di <= 1; di++)
                for (int dq = -1; dq <= 1; dq++)
                    if ((di != 0 || dq != 0) &&
                        best_i + di >= -CODE_MAX && best_i + di <= CODE_MAX &&
                        best_q + dq >= -CODE_MAX && best_q + dq <= CODE_MAX) begin
                        model.load_power_at(best_i + di, best_q + dq, watt);
                        if (watt < best_watt) begin
                            best_watt = watt;
                            next_i    = best_i + di;
                            next_q    = best_q + dq;
                            moved     = 1;
                        end
                    end
            best_i = next_i;
            best_q = next_q;
            if (!moved) break;
        end
    endtask

    // Leakage phase, in 5 degree steps, whose best code lies deepest in the
    // quadrant of the given signs, at the given amplitude.
    task automatic phase_for_quadrant(input real amplitude_db, input int sign_i, input int sign_q,
                                      output real phase, output int depth);
        int  best_i, best_q, reach;
        real watt;
        depth = -1000;
        phase = 0.0;
        for (int degree = 0; degree < 360; degree += 5) begin
            model.set_leakage(amplitude_db, degree);
            best_code(best_i, best_q, watt);
            reach = sign_i * best_i < sign_q * best_q ? sign_i * best_i : sign_q * best_q;
            if (reach > depth) begin
                depth = reach;
                phase = degree;
            end
        end
    endtask

    // Leakage phase, in 5 degree steps, whose best code holds the given axis
    // (0 for I, 1 for Q) at 0 and leaves the most residual with that axis at
    // -1 instead, the far side of the reverser crossing.
    task automatic phase_for_crossing(input real amplitude_db, input int axis, output real phase,
                                      output int best_i, output int best_q, output real penalty_db);
        int  found_i, found_q;
        real watt, across, penalty;
        penalty_db = -1000.0;
        phase      = 0.0;
        best_i     = 0;
        best_q     = 0;
        for (int degree = 0; degree < 360; degree += 5) begin
            model.set_leakage(amplitude_db, degree);
            best_code(found_i, found_q, watt);
            if ((axis == 0 ? found_i : found_q) == 0) begin
                if (axis == 0) model.load_power_at(-1, found_q, across);
                else           model.load_power_at(found_i, -1, across);
                penalty = 10.0 * $log10(across / watt);
                if (penalty > penalty_db) begin
                    penalty_db = penalty;
                    phase      = degree;
                    best_i     = found_i;
                    best_q     = found_q;
                end
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference of the search
    // ------------------------------------------------------------------------
    // Steps alternate I then Q, each by one LSB, starting upward. A step
    // whose comparison says the residual grew reverses its axis, a step that
    // would pass +/-63 goes the other way instead, and the comparisons that
    // span the switch out of the high range or a step between 0 and -1 are
    // dropped. In the last four steps a step between 0 and -1 is judged and
    // the range does not change. After the last step an axis whose last
    // comparison said worse steps back once.

    localparam int TAIL_STEPS = 4;

    int  ref_i, ref_q, dir_i, dir_q;
    bit  worse_i, worse_q, ref_crossed;

    task automatic reference_step(inout int value, inout int direction, input bit in_tail);
        if (value + direction > CODE_MAX || value + direction < -CODE_MAX)
            direction = -direction;
        ref_crossed = !in_tail && ((value == 0 && direction < 0) || (value == -1 && direction > 0));
        value += direction;
    endtask

    // One search from the edge of en to done, in step with the logic.
    // Returns the number of mismatches.
    task automatic follow_search(input bit is_warm, input int start_i, input int start_q,
                                 input int count, input string name, output int mismatches);
        bit judged_worse, ranged;
        int axis_of_last, clocks;
        mismatches = 0;
        ranged = !is_warm && count >= HIGH_STEPS + TAIL_STEPS;

        // load on the first falling edge with en high
        @(negedge clk);
        #1;
        ref_i   = start_i;
        ref_q   = start_q;
        dir_i   = 1;
        dir_q   = 1;
        worse_i = 0;
        worse_q = 0;
        ref_crossed = 0;
        if (code_i() != ref_i || code_q() != ref_q || range !== !is_warm || done !== 0 || den !== 1 ||
            az !== 1) begin
            $display("     %s: load gave %0d %0d range %b done %b den %b az %b, expected %0d %0d range %b",
                     name, code_i(), code_q(), range, done, den, az, ref_i, ref_q, !is_warm);
            mismatches++;
        end

        for (int step = 0; step <= count; step++) begin
            // end of clock A: judge the step before
            @(negedge clk);

            // az rests closed until the first hold, on the rising edge of clock B
            if (step == 0) begin
                #1;
                if (az !== 1) mismatches++;
                @(posedge clk);
                #1;
                if (az !== 0) begin
                    $display("     %s: az still closed after the first hold", name);
                    mismatches++;
                end
            end
            if (step > 0) begin
                judged_worse = cmp;
                axis_of_last = (step - 1) % 2;
                if ((ranged && step - 1 == HIGH_STEPS - 1) || ref_crossed) judged_worse = 0;
                else if (axis_of_last == 0 && judged_worse) dir_i = -dir_i;
                else if (axis_of_last == 1 && judged_worse) dir_q = -dir_q;
                if (axis_of_last == 0) worse_i = judged_worse;
                else                   worse_q = judged_worse;
            end

            // end of clock B: step one axis, or step back and hold
            @(negedge clk);
            if (step < count) begin
                if (step % 2 == 0) reference_step(ref_i, dir_i, step + TAIL_STEPS >= count);
                else               reference_step(ref_q, dir_q, step + TAIL_STEPS >= count);
            end else begin
                if (worse_i) ref_i += dir_i;
                if (worse_q) ref_q += dir_q;
            end
            #1;
            if (code_i() != ref_i || code_q() != ref_q) begin
                if (mismatches < 5)
                    $display("     %s: step %0d gave %0d %0d, expected %0d %0d",
                             name, step, code_i(), code_q(), ref_i, ref_q);
                mismatches++;
            end
            if (step < count && range !== (!is_warm && (step < HIGH_STEPS - 1 || !ranged))) begin
                if (mismatches < 5)
                    $display("     %s: range %b after step %0d", name, range, step);
                mismatches++;
            end
            if ((done !== 0 && step < count) || (done !== 1 && step == count)) begin
                if (mismatches < 5)
                    $display("     %s: done %b after step %0d of %0d", name, done, step, count);
                mismatches++;
            end
        end

        // held after done
        for (clocks = 0; clocks < 20; clocks++) begin
            @(negedge clk);
            #1;
            if (code_i() != ref_i || code_q() != ref_q || !done || den || az || strobe)
                mismatches++;
        end
        if (mismatches > 0)
            $display("     %s: %0d mismatches against the reference", name, mismatches);
    endtask

    // ------------------------------------------------------------------------
    // One search from the rise of en
    // ------------------------------------------------------------------------
    // The final code must leave at most SETTLE_DB more residual than the
    // model's best code, or a residual under RANK_FLOOR_DBM at the antenna
    // port, below which the detector need not rank one LSB. Near a deep null
    // the comparisons follow the noise, and one LSB can cost 10 dB.

    localparam real SETTLE_DB      = 1.0;
    localparam real LEAK_DBM       = -23.0;
    localparam real RANK_FLOOR_DBM = -45.0;

    real amplitude_db = 0.0;

    task automatic leak(input real amplitude, input real phase_deg);
        amplitude_db = amplitude;
        model.set_leakage(amplitude, phase_deg);
    endtask

    int final_i, final_q;

    task automatic search_case(input string name, input bit is_warm, input int start_i, input int start_q,
                               input int count);
        int  mismatches, best_i, best_q;
        real best_watt, watt, open_watt;

        clear_monitors();
        best_code(best_i, best_q, best_watt);
        model.load_power_at(0, 0, open_watt);

        run_search(name, is_warm, start_i, start_q, count, mismatches);
        model.load_power(watt);

        $display("     %s: final %0d %0d, best %0d %0d, %.1f dB at the final code, %.1f dB at the best",
                 name, final_i, final_q, best_i, best_q,
                 10.0 * $log10(open_watt / watt), 10.0 * $log10(open_watt / best_watt));
        check(mismatches == 0, {name, ": every step as the reference"});
        check(10.0 * $log10(watt / best_watt) <= SETTLE_DB ||
              LEAK_DBM + amplitude_db - 10.0 * $log10(open_watt / watt) <= RANK_FLOOR_DBM,
              {name, ": ends within 1 dB of the best code of the model or under -45 dBm"});
        judge_monitors(name);
    endtask

    // One search from the start of en to done, checked step by step
    task automatic run_search(input string name, input bit is_warm, input int start_i, input int start_q,
                              input int count, output int mismatches);
        steps = count;
        warm  = is_warm;
        @(posedge clk);
        #3 en = 1;
        follow_search(is_warm, start_i, start_q, count, name, mismatches);
        final_i = code_i();
        final_q = code_q();
    endtask

    // A search too short to reach the best code, judged on its steps alone
    task automatic short_case(input string name, input bit is_warm, input int start_i, input int start_q,
                              input int count);
        int mismatches;

        clear_monitors();
        run_search(name, is_warm, start_i, start_q, count, mismatches);
        $display("     %s: final %0d %0d after %0d steps", name, final_i, final_q, count);
        check(mismatches == 0, {name, ": every step as the reference"});
        judge_monitors(name);
    endtask

    // Warm starts at the best code of a phase where the axis (0 for I, 1 for
    // Q) sits at 0 and -1 is worse, for first to last steps. From the best
    // code the axis turns at +1, returns to 0 and crosses to -1 on its last
    // step (at the end of the search or one step before it) or on the step
    // before its last.
    task automatic crossing_cases(input int axis, input int first, input int last);
        string label;
        real   phase, penalty;
        int    cross_i, cross_q, start_i, start_q;

        label = axis == 0 ? "I" : "Q";
        phase_for_crossing(0.0, axis, phase, cross_i, cross_q, penalty);
        check(penalty > 1.0, $sformatf("crossing at the end: %s -1 leaves %.1f dB more than %s 0 at %.0f degrees",
                                       label, penalty, label, phase));
        leak(0.0, phase);
        start_i = axis == 0 ? 0 : cross_i;
        start_q = axis == 0 ? cross_q : 0;
        for (int count = first; count <= last; count++) begin
            init_i = start_i;
            init_q = start_q;
            search_case($sformatf("crossing at the end, %s, %0d steps", label, count), 1, start_i, start_q, count);
            check((axis == 0 ? final_i : final_q) == 0,
                  $sformatf("crossing at the end, %s, %0d steps: %s held at 0, not at -1", label, count, label));
            stop_search();
        end
    endtask

    task automatic judge_monitors(input string name);
        check(unknown_outputs == 0, {name, ": no unknown output"});
        check(moved_in_window == 0 && overlaps == 0, {name, ": codes still during az and strobe, which never overlap"});
        check(jumps == 0 && negative_zero == 0, {name, ": codes move one LSB at a time, zero has no sign"});
    endtask

    task automatic stop_search();
        en = 0;
        warm = 0;
        repeat (2) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real phase, phase_pn, phase_np, phase_nn;
    int  depth;

    initial begin
        // Reset with every other input unknown: nothing unknown may come out.
        warm   = 1'bx;
        init_i = 'x;
        init_q = 'x;
        steps  = 'x;
        en     = 1'bx;
        rst_n = 0;
        #1;
        monitoring = 1;
        clear_monitors();
        repeat (4) @(negedge clk);
        check(unknown_outputs == 0, "reset: no unknown output with unknown inputs");
        check(code_i() == 0 && code_q() == 0 && az && !strobe && !range && !done && !den,
              "reset: codes 0, az closed, strobe, range, done and den low");
        en = 0; warm = 0; init_i = 0; init_q = 0; steps = 150;
        @(posedge clk);
        #3 rst_n = 1;
        repeat (3) @(negedge clk);
        check(unknown_outputs == 0, "reset: no unknown output after release");
        check(az && !strobe && !den && !done, "reset: az closed, strobe, den and done low until en rises");

        // Phases that put the best code in each sign quadrant
        phase_for_quadrant(0.0,  1,  1, phase, depth);
        check(depth > 0, $sformatf("quadrant + +: best code at least %0d LSB reach at %.0f degrees", depth, phase));
        leak(0.0, phase);
        search_case("quadrant + +", 0, 0, 0, 150);
        stop_search();

        phase_for_quadrant(0.0, -1,  1, phase_np, depth);
        check(depth > 0, $sformatf("quadrant - +: best code at least %0d LSB reach at %.0f degrees", depth, phase_np));
        leak(0.0, phase_np);
        search_case("quadrant - +", 0, 0, 0, 150);
        stop_search();

        phase_for_quadrant(0.0, -1, -1, phase_nn, depth);
        check(depth > 0, $sformatf("quadrant - -: best code at least %0d LSB reach at %.0f degrees", depth, phase_nn));
        leak(0.0, phase_nn);
        search_case("quadrant - -", 0, 0, 0, 150);
        check(crossed_zero_i > 0 && crossed_zero_q > 0, "quadrant - -: both codes pass through zero");
        stop_search();

        phase_for_quadrant(0.0,  1, -1, phase_pn, depth);
        check(depth > 0, $sformatf("quadrant + -: best code at least %0d LSB reach at %.0f degrees", depth, phase_pn));
        leak(0.0, phase_pn);
        search_case("quadrant + -", 0, 0, 0, 150);
        stop_search();

        // Warm start from the codes just found
        init_i = final_i;
        init_q = final_q;
        search_case("warm start", 1, final_i, final_q, 150);
        stop_search();

        // Through zero from the other side: warm start at +6 +6 toward - -
        leak(0.0, phase_nn);
        init_i = 6;
        init_q = 6;
        search_case("through zero", 1, 6, 6, 150);
        check(crossed_zero_i > 0 && crossed_zero_q > 0, "through zero: both codes pass through zero");
        stop_search();

        // Full scale: +6 dB toward + - from +63 and -64, which loads as -63
        phase_for_quadrant(6.0,  1, -1, phase, depth);
        leak(6.0, phase);
        init_i = 63;
        init_q = -64;
        search_case("full scale + -", 1, 63, -63, 150);
        check(reached_max_i == CODE_MAX, "full scale + -: I reaches +63");
        check(reached_min_q == -CODE_MAX, "full scale + -: Q reaches -63 from an init of -64");
        stop_search();

        phase_for_quadrant(6.0, -1,  1, phase, depth);
        leak(6.0, phase);
        init_i = -64;
        init_q = 63;
        search_case("full scale - +", 1, -63, 63, 150);
        check(reached_min_i == -CODE_MAX, "full scale - +: I reaches -63 from an init of -64");
        check(reached_max_q == CODE_MAX, "full scale - +: Q reaches +63");
        stop_search();

        // en falling mid-search clears the codes and idles the detector
        leak(0.0, phase_pn);
        clear_monitors();
        steps = 150;
        @(posedge clk);
        #3 en = 1;
        repeat (60) @(posedge clk);
        check(den && !done && (code_i() != 0 || code_q() != 0), "en falling: search under way");
        #3 en = 0;
        #1 check(!den, "en falling: den falls with en");
        @(negedge clk);
        #1;
        check(code_i() == 0 && code_q() == 0 && !range && !done, "en falling: codes 0, low range, not done");
        repeat (3) @(negedge clk);
        check(az && !strobe && !den, "en falling: az closed, strobe and den low");
        judge_monitors("en falling");
        search_case("cold start after en fell", 0, 0, 0, 150);
        stop_search();

        // Second cold start without reset, at +6 dB, with stale start codes
        leak(6.0, phase_np);
        init_i = final_i;
        init_q = final_q;
        search_case("second cold start at +6 dB", 0, 0, 0, 150);
        stop_search();

        // Reset in the middle of a search
        leak(0.0, phase_np);
        clear_monitors();
        @(posedge clk);
        #3 en = 1;
        repeat (40) @(posedge clk);
        #3 rst_n = 0;
        #1 check(code_i() == 0 && code_q() == 0 && az && !strobe && !range && !done && !den,
                 "reset mid-search: codes 0, az closed, idle");
        repeat (3) @(posedge clk);
        check(unknown_outputs == 0, "reset mid-search: no unknown output");
        en = 0;
        #3 rst_n = 1;
        repeat (2) @(posedge clk);
        search_case("cold start after reset", 0, 0, 0, 150);
        stop_search();

        // Crossing from 0 to -1 on the last steps of an axis
        crossing_cases(1, 6, 9);
        crossing_cases(0, 5, 8);

        // Range change after step 80 only with the whole tail to follow
        leak(0.0, phase_nn);
        for (int count = 80; count <= 84; count++) begin
            short_case($sformatf("cold start of %0d steps", count), 0, 0, 0, count);
            check(range === (count < HIGH_STEPS + TAIL_STEPS),
                  $sformatf("cold start of %0d steps: range %0d when done", count,
                            count < HIGH_STEPS + TAIL_STEPS));
            stop_search();
        end

        check(unknown_total == 0, "no unknown output over the whole run");
        $display("failures = %0d", failures);
        $finish;
    end

    // Bounded in simulated time: a search is 304 clocks
    initial begin
        #(CLOCK * 20000);
        $display("FAIL time-out at %0t", $time);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
