// ----------------------------------------------------------------------------
// model_check.sv    Parts and comparison order of the front-end model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_check;

    logic [5:0] mag_i = 0, mag_q = 0;
    logic       neg_i = 0, neg_q = 0, az = 1, strobe = 0, range = 0, den = 1;
    wire        cmp;
    string      parameters;
    int         failures = 0;

    frontend_model model (.*);

    localparam int CHECKS = 8;
    int check_i [CHECKS] = '{0, 63, 25, -63, 7, -1, 1, 40};
    int check_q [CHECKS] = '{0, 63, -40, 13, 0, -1, 63, -63};

    task automatic set_code(input int code_i, input int code_q);
        neg_i = code_i < 0;  mag_i = neg_i ? -code_i : code_i;
        neg_q = code_q < 0;  mag_q = neg_q ? -code_q : code_q;
    endtask

    // hold at the first code, compare at the second, as the search does
    task automatic compare(input int first_i, input int first_q, input int second_i, input int second_q,
                           input logic expected, input string what);
        set_code(first_i, first_q);
        az = 1;  #5;
        az = 0;  #5;
        set_code(second_i, second_q);
        #5 strobe = 1;
        #1;
        if (cmp !== expected) begin
            failures++;
            $display("FAIL %s: cmp %b", what, cmp);
        end
        #4 strobe = 0;
        #5;
    endtask

    initial begin
        real t_re, t_im, l_re, l_im, near, far;
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters");
        model.load(parameters);

        if ($test$plusargs("check"))
            for (int index = 0; index < CHECKS; index++) begin
                model.parts(check_i[index], check_q[index], t_re, t_im, l_re, l_im);
                $display("parts %0d %0d %0.12e %0.12e %0.12e %0.12e", check_i[index], check_q[index],
                         t_re, t_im, l_re, l_im);
            end

        if ($test$plusargs("compare")) begin
            model.set_leakage(0.0, 140.0);
            model.load_power_at(20, 20, near);
            model.load_power_at(0, 0, far);
            if (!(near < far)) $fatal(1, "pick another test phase");
            compare(0, 0, 20, 20, 1'b0, "residual fell");
            compare(20, 20, 0, 0, 1'b1, "residual grew");
            range = 1;
            compare(0, 0, 20, 20, 1'b0, "residual fell, high range");
            compare(20, 20, 0, 0, 1'b1, "residual grew, high range");
            range = 0;
            model.cmp_offset = 1.0;
            compare(0, 0, 20, 20, 1'b1, "offset favouring 1");
            model.cmp_offset = -1.0;
            compare(20, 20, 0, 0, 1'b0, "offset favouring 0");
            model.cmp_offset = 0.0;
            den = 0;
            compare(20, 20, 0, 0, 1'b0, "held while disabled");
            $display("compare failures %0d", failures);
        end
        $finish;
    end

endmodule
