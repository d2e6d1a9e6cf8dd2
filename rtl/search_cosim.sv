// ----------------------------------------------------------------------------
// search_cosim.sv    Search logic packed for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the instance's nodes onto port bits, most significant bit
// first, and does not keep the order of separate ports. Keep one vector each
// way, and change the node lists of the decks with any change here.
module search_cosim (
    input  logic [26:0] inputs,
    output logic [18:0] outputs
);

    logic              clk, rst_n, en, warm, cmp;
    logic signed [6:0] init_i, init_q;
    logic        [7:0] steps;
    logic        [5:0] mag_i, mag_q;
    logic              neg_i, neg_q, az, strobe, range, done, den;

    assign {clk, rst_n, en, warm, init_i, init_q, steps, cmp} = inputs;
    assign outputs = {mag_i, neg_i, mag_q, neg_q, az, strobe, range, done, den};

    search core (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .warm   (warm),
        .init_i (init_i),
        .init_q (init_q),
        .steps  (steps),
        .cmp    (cmp),
        .mag_i  (mag_i),
        .mag_q  (mag_q),
        .neg_i  (neg_i),
        .neg_q  (neg_q),
        .az     (az),
        .strobe (strobe),
        .range  (range),
        .done   (done),
        .den    (den)
    );

endmodule
