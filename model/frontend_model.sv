// ----------------------------------------------------------------------------
// frontend_model.sv    Real-number model of the Becanto analog path
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module frontend_model #(
    parameter int SEED = 1
) (
    input  logic [5:0] mag_i,
    input  logic [5:0] mag_q,
    input  logic       neg_i,
    input  logic       neg_q,
    input  logic       az,
    input  logic       strobe,
    input  logic       range,
    input  logic       den,
    output logic       cmp
);

    // ------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------

    localparam real PI        = 3.14159265358979;
    localparam real F_TX      = 1.95e9;
    localparam real OMEGA     = 2.0 * PI * F_TX;
    localparam real R_COUPLER = 50.0;       // coupler port, ohm
    localparam real E_TX      = 0.447214;   // coupler EMF at -3 dBm available, V peak
    localparam real R_LOAD    = 100.0;      // mixer load, ohm differential
    localparam int  CODES     = 127;        // signed codes -63 to +63

    // ------------------------------------------------------------------------
    // Fitted parameters, typical corner
    // ------------------------------------------------------------------------
    // The fit of the model bench at tt on the extracted core (cap_dac,
    // reverser and lna_core drawn). load() replaces every value from a file
    // of "name value" lines.

    // quadrature split
    real r_split_i = 66.3184;            // RC arm resistor, ohm
    real c_split_q = 1.88712e-12;        // CR arm capacitor, F
    real r_split_q = 54.6077;            // CR arm resistor, ohm
    real c_txin    = 7.43626e-17;        // txin to ground, F

    // one divider (both are the same cell), bit k holding 2^k units
    real c_unit   [6] = '{2.46242e-14, 2.20638e-14, 2.25506e-14, 2.28642e-14, 2.30535e-14, 2.32643e-14}; // F a unit
    real r_unit   [6] = '{278.307, 205.694, 271.606, 358.232, 509.502, 569.981}; // ohm a unit switch
    real c_dummy  [6] = '{8.93621e-14, 9.97222e-14, 4.79447e-14, 3.02291e-14, 1.55903e-14, 1.19537e-14}; // F a unit of dummy
    real c_bottom [6] = '{7.54765e-14, 1.56669e-13, 1.35525e-13, 1.31416e-13, 5.08554e-14, 3.22238e-16}; // F a bit
    real c_chain  [5] = '{2.03081e-14, 4.1066e-14, 4.48461e-14, 2.9682e-14, 6.30741e-15}; // F from bit k's bottom plate to bit k + 1's
    real c_in      = 8.5973e-14;         // input to ground, F
    real c_top     = 3.24799e-14;        // top plate to ground, F
    real c_ref     = 1.49679e-12;        // reference array and its wiring to ground, F
    real c_top_ref = 1.12204e-13;        // top to reference plate, F
    real c_in_top  = 1.23938e-17;        // input to top plate, F
    real c_off     = 8.48805e-16;        // open input switch a unit, F

    // reversers
    real r_rev     = 6.5041;             // closed switch, ohm
    real c_rev_off = 1.2921e-15;         // open switch, F
    real c_loop    = 7.76506e-13;        // each of cp and cn to ground, F

    // L2 side seen from the L3 terminals, per nominal leakage at 0 degrees
    real z_loop_re = 25.4097, z_loop_im = 63.9271; // ohm
    real e_loop_re = 0.0150307, e_loop_im = -0.00784101; // open-circuit EMF, V
    real h_open_re = -0.106067, h_open_im = -0.160455; // load voltage with L3 open, V
    real g_port_re = -2.97312, g_port_im = -145.997; // load voltage per L3 current, V/A

    // receive path from the load to the drains
    real drain_per_load = 3.74276;       // |V(dp, dn)| over |V(outp, outn)| at 1.95 GHz

    // detector law of each range (0 low, 1 high), det in V against drain amplitude in V
    real det_idle  [2] = '{1.17204, 1.56672}; // det with no tone
    real det_slope [2] = '{8.65229, 0.107932}; // fall per square volt at small signal
    real det_span  [2] = '{1.02623, 0.233223}; // largest fall of the square law
    real det_knee  [2] = '{3.50823, 21.8701}; // sharpness of the compression
    real det_tail  [2] = '{0.0445597, 8.15542e-09}; // linear fall once compressed, V per V

    // comparator, referred to det
    real cmp_offset    = -1.34378e-05;   // V, positive favours cmp = 1
    real cmp_sigma [2] = '{0.000557826, 0.00037067}; // decision noise of each range, V rms

    // ------------------------------------------------------------------------
    // Leakage
    // ------------------------------------------------------------------------

    real leak_re = 1.0, leak_im = 0.0;   // relative to -23 dBm at 0 degrees

    task automatic set_leakage(input real amplitude_db, input real phase_deg);
        real size;
        size    = 10.0 ** (amplitude_db / 20.0);
        leak_re = size * $cos(phase_deg * PI / 180.0);
        leak_im = size * $sin(phase_deg * PI / 180.0);
    endtask

    // ------------------------------------------------------------------------
    // Canceller network
    // ------------------------------------------------------------------------
    // Nodal admittance matrices Y V = J, held as real and imaginary arrays
    // with the right-hand sides as extra columns. Inner nodes are removed by
    // Kron reduction, Y(i, j) -= Y(i, p) Y(p, j) / Y(p, p), in three stages:
    // the split once, each divider once for each signed code, and the loop
    // for each code pair.

    localparam int SIZE = 11;
    real y_re [SIZE * SIZE];
    real y_im [SIZE * SIZE];

    function automatic int at(input int row, input int column);
        return row * SIZE + column;
    endfunction

    task automatic clear_matrix();
        for (int index = 0; index < SIZE * SIZE; index++) begin
            y_re[index] = 0.0;
            y_im[index] = 0.0;
        end
    endtask

    // admittance from node a to ground (b < 0) or to node b
    task automatic stamp(input int a, input int b, input real g_re, input real g_im);
        y_re[at(a, a)] += g_re;  y_im[at(a, a)] += g_im;
        if (b >= 0) begin
            y_re[at(b, b)] += g_re;  y_im[at(b, b)] += g_im;
            y_re[at(a, b)] -= g_re;  y_im[at(a, b)] -= g_im;
            y_re[at(b, a)] -= g_re;  y_im[at(b, a)] -= g_im;
        end
    endtask

    task automatic capacitor(input int a, input int b, input real farad);
        stamp(a, b, 0.0, OMEGA * farad);
    endtask

    task automatic resistor(input int a, input int b, input real ohm);
        stamp(a, b, 1.0 / ohm, 0.0);
    endtask

    // removes nodes keep to nodes - 1; columns nodes to width - 1 carry
    // the right-hand sides
    task automatic kron(input int nodes, input int keep, input int width);
        real p_re, p_im, f_re, f_im, d;
        for (int p = nodes - 1; p >= keep; p--) begin
            d = y_re[at(p, p)] ** 2 + y_im[at(p, p)] ** 2;
            if (d == 0.0) $fatal(1, "frontend_model: canceller node %0d floats", p);
            for (int i = 0; i < p; i++) begin
                // f = Y(i, p) / Y(p, p)
                f_re = (y_re[at(i, p)] * y_re[at(p, p)] + y_im[at(i, p)] * y_im[at(p, p)]) / d;
                f_im = (y_im[at(i, p)] * y_re[at(p, p)] - y_re[at(i, p)] * y_im[at(p, p)]) / d;
                for (int j = 0; j < width; j++)
                    if (j < p || j >= nodes) begin
                        p_re = y_re[at(p, j)];
                        p_im = y_im[at(p, j)];
                        y_re[at(i, j)] -= f_re * p_re - f_im * p_im;
                        y_im[at(i, j)] -= f_re * p_im + f_im * p_re;
                    end
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Quadrature split
    // ------------------------------------------------------------------------
    // Coupler EMF behind R_COUPLER into txin, R to iq_i, C to iq_q, R from
    // iq_q to ground. Left as a Norton pair on (iq_i, iq_q).

    real split_re [6], split_im [6];   // Y 2 x 2 row by row, then J

    task automatic reduce_split();
        clear_matrix();
        resistor(2, -1, R_COUPLER);
        capacitor(2, -1, c_txin);
        resistor(2, 0, r_split_i);
        capacitor(2, 1, c_split_q);
        resistor(1, -1, r_split_q);
        y_re[at(2, 3)] = E_TX / R_COUPLER;
        kron(3, 2, 4);
        for (int row = 0; row < 2; row++)
            for (int column = 0; column < 3; column++) begin
                split_re[row * 3 + column] = y_re[at(row, column < 2 ? column : 3)];
                split_im[row * 3 + column] = y_im[at(row, column < 2 ? column : 3)];
            end
    endtask

    // ------------------------------------------------------------------------
    // Divider with its reverser
    // ------------------------------------------------------------------------
    // Nodes in 0, cp 1, cn 2, top 3, ref 4, and the bottom plate of bit k at
    // 5 + k. An on bit's switches join its bottom plate to in; an off bit's
    // ground it, the open input switch couples it to in, and its dummy loads
    // in instead. Wiring couples each bottom plate to the next bit's, so the
    // plates stay nodes until the end. The reverser joins top to cp and ref
    // to cn, or crossed. Left as a 3 x 3 matrix on (in, cp, cn).

    real divider_re [CODES * 9], divider_im [CODES * 9];

    task automatic reduce_divider(input int code);
        int  magnitude, bottom;
        real g, b_dummy, d;
        magnitude = code < 0 ? -code : code;
        clear_matrix();
        capacitor(0, -1, c_in);
        capacitor(3, -1, c_top);
        capacitor(4, -1, c_ref);
        capacitor(3, 4, c_top_ref);
        capacitor(0, 3, c_in_top);

        for (int k = 0; k < 6; k++) begin
            bottom = 5 + k;
            g      = (2.0 ** k) / r_unit[k];
            capacitor(3, bottom, (2.0 ** k) * c_unit[k]);
            capacitor(bottom, -1, c_bottom[k]);
            if (k < 5) capacitor(bottom, bottom + 1, c_chain[k]);
            if ((magnitude >> k) & 1) begin
                stamp(0, bottom, g, 0.0);
            end else begin
                stamp(bottom, -1, g, 0.0);
                capacitor(0, bottom, (2.0 ** k) * c_off);

                // dummy: its switch in series with j b_dummy
                b_dummy = OMEGA * (2.0 ** k) * c_dummy[k];
                d = g * g + b_dummy * b_dummy;
                stamp(0, -1, g * b_dummy * b_dummy / d, g * g * b_dummy / d);
            end
        end

        // reverser, closed switches and open ones
        if (code < 0) begin
            resistor(3, 2, r_rev);
            resistor(4, 1, r_rev);
            capacitor(3, 1, c_rev_off);
            capacitor(4, 2, c_rev_off);
        end else begin
            resistor(3, 1, r_rev);
            resistor(4, 2, r_rev);
            capacitor(3, 2, c_rev_off);
            capacitor(4, 1, c_rev_off);
        end
        kron(11, 3, 11);
        for (int index = 0; index < 9; index++) begin
            divider_re[(code + 63) * 9 + index] = y_re[at(index / 3, index % 3)];
            divider_im[(code + 63) * 9 + index] = y_im[at(index / 3, index % 3)];
        end
    endtask

    // ------------------------------------------------------------------------
    // Loop at one code pair
    // ------------------------------------------------------------------------
    // Nodes cp 0, cn 1, iq_i 2, iq_q 3; column 4 drives the coupler alone,
    // column 5 the nominal leakage alone. The L2 side is z_loop behind
    // e_loop, in Norton form across cp and cn.

    task automatic reduce_loop(input int code_i, input int code_q, output real v_tx_re, output real v_tx_im,
                               output real v_leak_re, output real v_leak_im);
        int  node [3];
        int  base;
        real yl_re, yl_im, j_re, j_im, d, det_re, det_im;
        clear_matrix();

        for (int row = 0; row < 2; row++) begin
            for (int column = 0; column < 2; column++) begin
                y_re[at(2 + row, 2 + column)] += split_re[row * 3 + column];
                y_im[at(2 + row, 2 + column)] += split_im[row * 3 + column];
            end
            y_re[at(2 + row, 4)] = split_re[row * 3 + 2];
            y_im[at(2 + row, 4)] = split_im[row * 3 + 2];
        end

        foreach (node[k]) node[k] = k == 0 ? 2 : k - 1;
        base = (code_i + 63) * 9;
        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++) begin
                y_re[at(node[row], node[column])] += divider_re[base + row * 3 + column];
                y_im[at(node[row], node[column])] += divider_im[base + row * 3 + column];
            end
        node[0] = 3;
        base = (code_q + 63) * 9;
        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++) begin
                y_re[at(node[row], node[column])] += divider_re[base + row * 3 + column];
                y_im[at(node[row], node[column])] += divider_im[base + row * 3 + column];
            end

        capacitor(0, -1, c_loop);
        capacitor(1, -1, c_loop);
        d     = z_loop_re * z_loop_re + z_loop_im * z_loop_im;
        yl_re =  z_loop_re / d;
        yl_im = -z_loop_im / d;
        stamp(0, 1, yl_re, yl_im);
        j_re = e_loop_re * yl_re - e_loop_im * yl_im;
        j_im = e_loop_re * yl_im + e_loop_im * yl_re;
        y_re[at(0, 5)] =  j_re;  y_im[at(0, 5)] =  j_im;
        y_re[at(1, 5)] = -j_re;  y_im[at(1, 5)] = -j_im;

        kron(4, 2, 6);

        // V(cp) - V(cn) of the remaining 2 x 2 system, by Cramer's rule:
        // (J0 (Y11 + Y10) - J1 (Y00 + Y01)) / det Y
        det_re = y_re[at(0, 0)] * y_re[at(1, 1)] - y_im[at(0, 0)] * y_im[at(1, 1)]
               - y_re[at(0, 1)] * y_re[at(1, 0)] + y_im[at(0, 1)] * y_im[at(1, 0)];
        det_im = y_re[at(0, 0)] * y_im[at(1, 1)] + y_im[at(0, 0)] * y_re[at(1, 1)]
               - y_re[at(0, 1)] * y_im[at(1, 0)] - y_im[at(0, 1)] * y_re[at(1, 0)];
        difference(4, det_re, det_im, v_tx_re, v_tx_im);
        difference(5, det_re, det_im, v_leak_re, v_leak_im);
    endtask

    task automatic difference(input int column, input real det_re, input real det_im,
                              output real v_re, output real v_im);
        real a_re, a_im, b_re, b_im, n_re, n_im, d;
        a_re = y_re[at(1, 1)] + y_re[at(1, 0)];  a_im = y_im[at(1, 1)] + y_im[at(1, 0)];
        b_re = y_re[at(0, 0)] + y_re[at(0, 1)];  b_im = y_im[at(0, 0)] + y_im[at(0, 1)];
        n_re = y_re[at(0, column)] * a_re - y_im[at(0, column)] * a_im
             - y_re[at(1, column)] * b_re + y_im[at(1, column)] * b_im;
        n_im = y_re[at(0, column)] * a_im + y_im[at(0, column)] * a_re
             - y_re[at(1, column)] * b_im - y_im[at(1, column)] * b_re;
        d    = det_re * det_re + det_im * det_im;
        v_re = (n_re * det_re + n_im * det_im) / d;
        v_im = (n_im * det_re - n_re * det_im) / d;
    endtask

    // ------------------------------------------------------------------------
    // Load voltage of each code pair
    // ------------------------------------------------------------------------
    // V(load) = h_open L + g_port I3, with I3 the current from cp through the
    // L2 side to cn: I3 = (V(cp) - V(cn) - e_loop L) / z_loop. The transmit
    // part and the leakage part are kept apart, so that one solution per
    // code pair serves every leakage; solutions are kept as they are made.

    real tx_re [CODES * CODES], tx_im [CODES * CODES];
    real lk_re [CODES * CODES], lk_im [CODES * CODES];
    bit  solved [CODES * CODES];

    // after any change of parameters
    task automatic clear_solutions();
        reduce_split();
        for (int code = -63; code <= 63; code++) reduce_divider(code);
        for (int index = 0; index < CODES * CODES; index++) solved[index] = 0;
    endtask

    task automatic solve_codes(input int code_i, input int code_q);
        int  index;
        real v_re, v_im, e_re, e_im, d, i_re, i_im;
        index = (code_i + 63) * CODES + (code_q + 63);
        reduce_loop(code_i, code_q, v_re, v_im, e_re, e_im);
        d = z_loop_re * z_loop_re + z_loop_im * z_loop_im;

        // transmit alone: I3 = V(cp, cn) / z_loop
        i_re = (v_re * z_loop_re + v_im * z_loop_im) / d;
        i_im = (v_im * z_loop_re - v_re * z_loop_im) / d;
        tx_re[index] = g_port_re * i_re - g_port_im * i_im;
        tx_im[index] = g_port_re * i_im + g_port_im * i_re;

        // nominal leakage alone: I3 = (V(cp, cn) - e_loop) / z_loop
        e_re -= e_loop_re;
        e_im -= e_loop_im;
        i_re = (e_re * z_loop_re + e_im * z_loop_im) / d;
        i_im = (e_im * z_loop_re - e_re * z_loop_im) / d;
        lk_re[index] = h_open_re + g_port_re * i_re - g_port_im * i_im;
        lk_im[index] = h_open_im + g_port_re * i_im + g_port_im * i_re;
        solved[index] = 1;
    endtask

    // transmit and nominal-leakage parts of the load voltage, V peak
    task automatic parts(input int code_i, input int code_q,
                         output real t_re, output real t_im, output real l_re, output real l_im);
        int index;
        if (code_i < -63 || code_i > 63 || code_q < -63 || code_q > 63)
            $fatal(1, "frontend_model: code %0d, %0d out of range", code_i, code_q);
        index = (code_i + 63) * CODES + (code_q + 63);
        if (!solved[index]) solve_codes(code_i, code_q);
        t_re = tx_re[index];  t_im = tx_im[index];
        l_re = lk_re[index];  l_im = lk_im[index];
    endtask

    function automatic int signed_code(input logic [5:0] magnitude, input logic negative);
        return negative ? -int'(magnitude) : int'(magnitude);
    endfunction

    // load voltage at a code pair under the present leakage
    task automatic load_voltage(input int code_i, input int code_q, output real v_re, output real v_im);
        real t_re, t_im, l_re, l_im;
        parts(code_i, code_q, t_re, t_im, l_re, l_im);
        v_re = t_re + leak_re * l_re - leak_im * l_im;
        v_im = t_im + leak_re * l_im + leak_im * l_re;
    endtask

    // tone power in the mixer load, W
    task automatic load_power_at(input int code_i, input int code_q, output real watt);
        real v_re, v_im;
        load_voltage(code_i, code_q, v_re, v_im);
        watt = (v_re * v_re + v_im * v_im) / (2.0 * R_LOAD);
    endtask

    task automatic load_power(output real watt);
        load_power_at(signed_code(mag_i, neg_i), signed_code(mag_q, neg_q), watt);
    endtask

    // ------------------------------------------------------------------------
    // Detector
    // ------------------------------------------------------------------------
    // Square law at small signal, compressing to a largest fall of det_span,
    // and a linear tail that the pair keeps once compressed:
    //   u   = det_slope A^2
    //   det = det_idle - u / (1 + (u / det_span)^det_knee)^(1 / det_knee) - det_tail A
    // with A the differential drain amplitude, drain_per_load |V(load)|.

    function automatic real detector_law(input real drain, input int level);
        real u;
        u = det_slope[level] * drain * drain;
        return det_idle[level] - u / (1.0 + (u / det_span[level]) ** det_knee[level]) ** (1.0 / det_knee[level])
               - det_tail[level] * drain;
    endfunction

    task automatic det_now(output real volt);
        real v_re, v_im;
        load_voltage(signed_code(mag_i, neg_i), signed_code(mag_q, neg_q), v_re, v_im);
        volt = detector_law(drain_per_load * $sqrt(v_re * v_re + v_im * v_im), range);
    endtask

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // det is held when az opens and compared at the next strobe. det falls as
    // the residual grows, so cmp = 1 when the strobed det lies below the held
    // one by more than the offset and the noise of that decision allow:
    //   cmp = (held - det + cmp_offset + noise > 0)

    int  noise_state = SEED;
    real held = 0.0, level;

    // Box-Muller on the simulator's seeded uniform generator
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(noise_state)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(noise_state)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    task automatic seed(input int value);
        noise_state = value;
    endtask

    initial cmp = 1'b0;

    always @(negedge az)
        if (den) det_now(held);

    always @(posedge strobe)
        if (den) begin
            det_now(level);
            cmp <= (held - level + cmp_offset + cmp_sigma[range] * gaussian()) > 0.0;
        end

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // One "name value" pair a line, every parameter present exactly once;
    // list entries are written name_0, name_1 and so on.

    localparam int PARAMETERS = 64;

    task automatic assign_parameter(input reg [8*32:1] name, input real value, inout bit [63:0] seen);
        int slot;
        case (name)
            "r_split_i":      begin slot =  0; r_split_i      = value; end
            "c_split_q":      begin slot =  1; c_split_q      = value; end
            "r_split_q":      begin slot =  2; r_split_q      = value; end
            "c_txin":         begin slot =  3; c_txin         = value; end
            "c_unit_0":       begin slot =  4; c_unit[0]      = value; end
            "c_unit_1":       begin slot =  5; c_unit[1]      = value; end
            "c_unit_2":       begin slot =  6; c_unit[2]      = value; end
            "c_unit_3":       begin slot =  7; c_unit[3]      = value; end
            "c_unit_4":       begin slot =  8; c_unit[4]      = value; end
            "c_unit_5":       begin slot =  9; c_unit[5]      = value; end
            "r_unit_0":       begin slot = 10; r_unit[0]      = value; end
            "r_unit_1":       begin slot = 11; r_unit[1]      = value; end
            "r_unit_2":       begin slot = 12; r_unit[2]      = value; end
            "r_unit_3":       begin slot = 13; r_unit[3]      = value; end
            "r_unit_4":       begin slot = 14; r_unit[4]      = value; end
            "r_unit_5":       begin slot = 15; r_unit[5]      = value; end
            "c_dummy_0":      begin slot = 16; c_dummy[0]     = value; end
            "c_dummy_1":      begin slot = 17; c_dummy[1]     = value; end
            "c_dummy_2":      begin slot = 18; c_dummy[2]     = value; end
            "c_dummy_3":      begin slot = 19; c_dummy[3]     = value; end
            "c_dummy_4":      begin slot = 20; c_dummy[4]     = value; end
            "c_dummy_5":      begin slot = 21; c_dummy[5]     = value; end
            "c_bottom_0":     begin slot = 22; c_bottom[0]    = value; end
            "c_bottom_1":     begin slot = 23; c_bottom[1]    = value; end
            "c_bottom_2":     begin slot = 24; c_bottom[2]    = value; end
            "c_bottom_3":     begin slot = 25; c_bottom[3]    = value; end
            "c_bottom_4":     begin slot = 26; c_bottom[4]    = value; end
            "c_bottom_5":     begin slot = 27; c_bottom[5]    = value; end
            "c_chain_0":      begin slot = 28; c_chain[0]     = value; end
            "c_chain_1":      begin slot = 29; c_chain[1]     = value; end
            "c_chain_2":      begin slot = 30; c_chain[2]     = value; end
            "c_chain_3":      begin slot = 31; c_chain[3]     = value; end
            "c_chain_4":      begin slot = 32; c_chain[4]     = value; end
            "c_in":           begin slot = 33; c_in           = value; end
            "c_top":          begin slot = 34; c_top          = value; end
            "c_ref":          begin slot = 35; c_ref          = value; end
            "c_top_ref":      begin slot = 36; c_top_ref      = value; end
            "c_in_top":       begin slot = 37; c_in_top       = value; end
            "c_off":          begin slot = 38; c_off          = value; end
            "r_rev":          begin slot = 39; r_rev          = value; end
            "c_rev_off":      begin slot = 40; c_rev_off      = value; end
            "c_loop":         begin slot = 41; c_loop         = value; end
            "z_loop_re":      begin slot = 42; z_loop_re      = value; end
            "z_loop_im":      begin slot = 43; z_loop_im      = value; end
            "e_loop_re":      begin slot = 44; e_loop_re      = value; end
            "e_loop_im":      begin slot = 45; e_loop_im      = value; end
            "h_open_re":      begin slot = 46; h_open_re      = value; end
            "h_open_im":      begin slot = 47; h_open_im      = value; end
            "g_port_re":      begin slot = 48; g_port_re      = value; end
            "g_port_im":      begin slot = 49; g_port_im      = value; end
            "drain_per_load": begin slot = 50; drain_per_load = value; end
            "det_idle_0":     begin slot = 51; det_idle[0]    = value; end
            "det_idle_1":     begin slot = 52; det_idle[1]    = value; end
            "det_slope_0":    begin slot = 53; det_slope[0]   = value; end
            "det_slope_1":    begin slot = 54; det_slope[1]   = value; end
            "det_span_0":     begin slot = 55; det_span[0]    = value; end
            "det_span_1":     begin slot = 56; det_span[1]    = value; end
            "det_knee_0":     begin slot = 57; det_knee[0]    = value; end
            "det_knee_1":     begin slot = 58; det_knee[1]    = value; end
            "det_tail_0":     begin slot = 59; det_tail[0]    = value; end
            "det_tail_1":     begin slot = 60; det_tail[1]    = value; end
            "cmp_offset":     begin slot = 61; cmp_offset     = value; end
            "cmp_sigma_0":    begin slot = 62; cmp_sigma[0]   = value; end
            "cmp_sigma_1":    begin slot = 63; cmp_sigma[1]   = value; end
            default: $fatal(1, "frontend_model: unknown parameter %0s", name);
        endcase
        if (seen[slot]) $fatal(1, "frontend_model: parameter %0s given twice", name);
        seen[slot] = 1'b1;
    endtask

    task automatic load(input string path);
        int          file, count;
        bit   [63:0] seen;
        reg [8*32:1] name;
        real         value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "frontend_model: cannot open %0s", path);
        seen = '0;
        while (!$feof(file)) begin
            count = $fscanf(file, " %s %f ", name, value);
            if (count == 2)
                assign_parameter(name, value, seen);
            else if (count > 0 || !$feof(file))
                $fatal(1, "frontend_model: unreadable line in %0s after %0d parameters", path, $countones(seen));
        end
        $fclose(file);
        if ($countones(seen) != PARAMETERS)
            $fatal(1, "frontend_model: %0s gave %0d of %0d values", path, $countones(seen), PARAMETERS);
        clear_solutions();
    endtask

    initial clear_solutions();

endmodule
