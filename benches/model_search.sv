// ----------------------------------------------------------------------------
// model_search.sv    Search from reset against the front-end model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_search;

    // ------------------------------------------------------------------------
    // Grid and windows
    // ------------------------------------------------------------------------

    localparam int  PHASES     = 360;      // 1 degree steps
    localparam real AMP_LOW    = -6.0;     // dB against -23 dBm
    localparam int  AMPLITUDES = 13;       // 1 dB steps
    localparam int  CLOCKS     = 320;
    localparam int  FIRST_MEAN = 313;

    logic              clk = 0, rst_n = 0, en = 0, cmp;
    logic        [5:0] mag_i, mag_q;
    logic              neg_i, neg_q, az, strobe, range, done, den;
    string             parameters;
    int                phase_step = 1;
    real               power, power_off, mean;

    search logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .warm   (1'b0),
        .init_i (7'sd0),
        .init_q (7'sd0),
        .steps  (8'd150),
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

    frontend_model model (
        .mag_i  (mag_i),
        .mag_q  (mag_q),
        .neg_i  (neg_i),
        .neg_q  (neg_q),
        .az     (az),
        .strobe (strobe),
        .range  (range),
        .den    (den),
        .cmp    (cmp)
    );

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // One search from reset
    // ------------------------------------------------------------------------

    task automatic search_once(input real amplitude_db, input int phase_deg, input int seed);
        model.set_leakage(amplitude_db, phase_deg);
        model.seed(seed);
        model.load_power_at(0, 0, power_off);

        @(posedge clk);
        #3 rst_n = 0; en = 0;
        @(posedge clk);
        #3 rst_n = 1;
        @(posedge clk);
        #3 en = 1;

        // clock k runs from the k-th falling edge, the first one loading the codes
        mean = 0.0;
        for (int clock = 1; clock <= CLOCKS; clock++) begin
            @(negedge clk);
            #1;
            if (clock >= FIRST_MEAN) begin
                model.load_power(power);
                mean += power / (CLOCKS - FIRST_MEAN + 1);
            end
        end
        $display("search %0.1f %0d %0.4f %0d %0d %0d %0.6e",
                 amplitude_db, phase_deg, 10.0 * $log10(power_off / mean),
                 neg_i ? -int'(mag_i) : int'(mag_i), neg_q ? -int'(mag_q) : int'(mag_q), done, mean);
        en = 0;
    endtask

    // ------------------------------------------------------------------------
    // Grid
    // ------------------------------------------------------------------------

    // load parts at a few codes, to compare with the fit's own network
    localparam int CHECKS = 8;
    int check_i [CHECKS] = '{0, 63, -63, 25, 7, -1, 1, 40};
    int check_q [CHECKS] = '{0, 63, 13, -40, 0, -1, 63, -63};

    task automatic print_parts();
        real t_re, t_im, l_re, l_im;
        for (int index = 0; index < CHECKS; index++) begin
            model.parts(check_i[index], check_q[index], t_re, t_im, l_re, l_im);
            $display("parts %0d %0d %0.9e %0.9e %0.9e %0.9e", check_i[index], check_q[index], t_re, t_im, l_re, l_im);
        end
    endtask

    initial begin
        if ($value$plusargs("parameters=%s", parameters)) model.load(parameters);
        if ($test$plusargs("check")) print_parts();
        void'($value$plusargs("phase_step=%d", phase_step));
        for (int amplitude = 0; amplitude < AMPLITUDES; amplitude++)
            for (int phase = 0; phase < PHASES; phase += phase_step)
                search_once(AMP_LOW + amplitude, phase, 1 + amplitude * PHASES + phase);
        $display("searches done");
        $finish;
    end

endmodule
