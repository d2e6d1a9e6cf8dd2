// ----------------------------------------------------------------------------
// search.sv    Sign-sign search of the canceller codes
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic              warm,
    input  logic signed [6:0] init_i,
    input  logic signed [6:0] init_q,
    input  logic        [7:0] steps,
    input  logic              cmp,
    output logic        [5:0] mag_i,
    output logic        [5:0] mag_q,
    output logic              neg_i,
    output logic              neg_q,
    output logic              az,
    output logic              strobe,
    output logic              range,
    output logic              done,
    output logic              den
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic signed [7:0] CODE_MAX   = 8'sd63;
    localparam logic signed [7:0] CODE_MIN   = -8'sd63;
    localparam logic        [7:0] HIGH_STEPS = 8'd80;

    // Steps at the end in which a crossing is judged, two for each axis
    localparam logic        [8:0] TAIL_STEPS = 9'd4;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    // Search state moves on the falling clock edge, so that the codes step at
    // the end of clock B and cmp is taken at the end of clock A.
    logic               en_seen;
    logic               running;
    logic               in_b;
    logic         [7:0] step;
    logic signed  [7:0] code_i, code_q;
    logic               down_i, down_q;
    logic               worse_i, worse_q;
    logic               discard;
    logic               crossed;
    logic               strobe_window;
    logic               in_tail;

    // Opened on the rising edge, so az only closes in the low half of clock A.
    logic               az_window;

    // Holds az closed from reset, and from the fall of en, to the first hold
    // of a search, so the comparator follows the detector through the swing
    // that den causes and does not start the search saturated.
    logic               az_rest;

    // ------------------------------------------------------------------------
    // Start codes
    // ------------------------------------------------------------------------

    function automatic logic signed [7:0] saturate(input logic signed [6:0] code);
        saturate = (code == -7'sd64) ? CODE_MIN : 8'(code);
    endfunction

    // ------------------------------------------------------------------------
    // One code step with reflection at the bounds
    // ------------------------------------------------------------------------

    function automatic logic signed [7:0] stepped(input logic signed [7:0] code, input logic down);
        logic signed [7:0] next;
        next = down ? code - 8'sd1 : code + 8'sd1;
        if (next > CODE_MAX || next < CODE_MIN)
            next = down ? code + 8'sd1 : code - 8'sd1;
        stepped = next;
    endfunction

    function automatic logic turned(input logic signed [7:0] code, input logic down);
        turned = down ? (code == CODE_MIN) : (code == CODE_MAX);
    endfunction

    // Between 0 and -1 the reverser changes state, and the two states do not
    // meet there, so a step across is left unjudged while the search travels.
    // In the tail it is judged like any other, so that the held codes rest on
    // a comparison. A stall at code 0 cannot form in so few steps.
    function automatic logic crosses(input logic signed [7:0] code, input logic down);
        crosses = down ? (code == 8'sd0) : (code == -8'sd1);
    endfunction

    // ------------------------------------------------------------------------
    // End of the search
    // ------------------------------------------------------------------------

    // Every comparison in the tail is judged, so the step back and the held
    // codes rest on comparisons. A cold start of fewer than 84 steps stays in
    // the high range to the end for the same reason.
    assign in_tail = 9'(step) + TAIL_STEPS >= 9'(steps);

    // ------------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_seen       <= 1'b0;
            running       <= 1'b0;
            in_b          <= 1'b0;
            step          <= 8'd0;
            code_i        <= 8'sd0;
            code_q        <= 8'sd0;
            down_i        <= 1'b0;
            down_q        <= 1'b0;
            worse_i       <= 1'b0;
            worse_q       <= 1'b0;
            discard       <= 1'b0;
            crossed       <= 1'b0;
            strobe_window <= 1'b0;
            range         <= 1'b0;
            done          <= 1'b0;
        end else begin
            en_seen <= en;

            if (!en) begin
                running       <= 1'b0;
                in_b          <= 1'b0;
                step          <= 8'd0;
                code_i        <= 8'sd0;
                code_q        <= 8'sd0;
                strobe_window <= 1'b0;
                range         <= 1'b0;
                done          <= 1'b0;

            // load on the first falling edge that sees en
            end else if (!en_seen) begin
                running <= 1'b1;
                in_b    <= 1'b0;
                step    <= 8'd0;
                code_i  <= warm ? saturate(init_i) : 8'sd0;
                code_q  <= warm ? saturate(init_q) : 8'sd0;
                down_i  <= 1'b0;
                down_q  <= 1'b0;
                worse_i <= 1'b0;
                worse_q <= 1'b0;
                discard <= 1'b0;
                crossed <= 1'b0;
                range   <= !warm;
                done    <= 1'b0;

            // end of clock A: judge the previous step
            end else if (running && !in_b) begin
                strobe_window <= 1'b0;
                in_b          <= 1'b1;
                if (step != 8'd0) begin
                    // an odd count means the step under judgement moved I
                    // the axis keeps its direction through an unjudged step
                    if (discard || crossed) begin
                        discard <= 1'b0;
                        if (step[0]) worse_i <= 1'b0;
                        else         worse_q <= 1'b0;
                    end else if (step[0]) begin
                        worse_i <= cmp;
                        down_i  <= down_i ^ cmp;
                    end else begin
                        worse_q <= cmp;
                        down_q  <= down_q ^ cmp;
                    end
                end

            // end of clock B: step one axis, or step back and hold
            end else if (running && in_b) begin
                in_b <= 1'b0;
                if (step < steps) begin
                    if (step[0]) begin
                        code_q  <= stepped(code_q, down_q);
                        down_q  <= down_q ^ turned(code_q, down_q);
                        crossed <= crosses(code_q, down_q) && !in_tail;
                    end else begin
                        code_i  <= stepped(code_i, down_i);
                        down_i  <= down_i ^ turned(code_i, down_i);
                        crossed <= crosses(code_i, down_i) && !in_tail;
                    end
                    if (range && step == HIGH_STEPS - 8'd1 && !in_tail) begin
                        range   <= 1'b0;
                        discard <= 1'b1;
                    end
                    step          <= step + 8'd1;
                    strobe_window <= 1'b1;
                end else begin
                    // After a judged step down_* already points back.
                    if (worse_i) code_i <= down_i ? code_i - 8'sd1 : code_i + 8'sd1;
                    if (worse_q) code_q <= down_q ? code_q - 8'sd1 : code_q + 8'sd1;
                    running <= 1'b0;
                    done    <= 1'b1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az_window <= 1'b0;
            az_rest   <= 1'b1;
        end else begin
            az_window <= running && !in_b && step < steps;
            az_rest   <= (!running && !done) || (az_rest && !in_b);
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Both windows change only while their clock phase holds the gate shut,
    // so the gated phases carry no glitch. az_rest falls on the rising edge
    // of the first clock B, just after the low half of clock A has ended,
    // so that first opening is clean too. Reset holds az, so the
    // comparator's operating point is found with its autozero loop closed.
    assign strobe = clk & strobe_window;
    assign az     = ~rst_n | az_rest | (~clk & az_window);

    // den follows en without a register, so the detector bias starts to
    // settle at the edge of en rather than at the load half a clock later.
    assign den = rst_n & en & ~done;

    assign neg_i = code_i[7];
    assign neg_q = code_q[7];
    assign mag_i = neg_i ? 6'(-code_i) : code_i[5:0];
    assign mag_q = neg_q ? 6'(-code_q) : code_q[5:0];

endmodule
