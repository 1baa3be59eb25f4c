// ------------------------------------------------------------------------------
// resonator_model.sv -- double-sampled resonator with x1 feed-forward
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module resonator_model #(
    parameter bit LOCAL_CLOCK = 1'b1
) (
    input  logic phi1,
    input  logic phi2,
    input  logic rst,
    input  real  x1,
    output real  r = 0.0
);

    // ---------------------------------------------------------------- parameters
    real res_hold   [1:2];
    real res_cross  [1:2];
    real res_x0     [1:2];
    real res_x1     [1:2];
    real res_x2     [1:2];
    real res_x3     [1:2];
    real res_offset [1:2];
    real r_limit;

    function automatic real real_arg(input string name, input real fallback);
        string text, tail;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, tail) != 1 || !(value - value == 0.0))
            $fatal(1, "resonator_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        res_hold[1]   = real_arg("res_hold1",   1.0);
        res_hold[2]   = real_arg("res_hold2",   1.0);
        res_cross[1]  = real_arg("res_cross1",  0.0);
        res_cross[2]  = real_arg("res_cross2",  0.0);
        res_x0[1]     = real_arg("res_x0_1",    0.80);
        res_x0[2]     = real_arg("res_x0_2",    0.80);
        res_x1[1]     = real_arg("res_x1_1",    0.52);
        res_x1[2]     = real_arg("res_x1_2",    0.52);
        res_x2[1]     = real_arg("res_x2_1",   -0.80);
        res_x2[2]     = real_arg("res_x2_2",   -0.80);
        res_x3[1]     = real_arg("res_x3_1",    0.0);
        res_x3[2]     = real_arg("res_x3_2",    0.0);
        res_offset[1] = real_arg("res_offset1", 0.0);
        res_offset[2] = real_arg("res_offset2", 0.0);
        r_limit       = real_arg("r_limit",     1.5);
        if (r_limit <= 0.0)
            $fatal(1, "resonator_model: r_limit must be positive");
    end

    // ---------------------------------------------------------------- state
    // r_past[i] is r[n-i], x1_past[i] is x1[n-i]
    real r_past  [1:2];
    real x1_past [1:3];

    task automatic clear();
        r = 0.0;
        foreach (r_past[i])
            r_past[i] = 0.0;
        foreach (x1_past[i])
            x1_past[i] = 0.0;
    endtask

    // ---------------------------------------------------------------- end of phase k
    task automatic step(input int k, input real x1_now);
        real value;

        if (rst) begin
            clear();
            return;
        end

        value = res_hold[k] * r_past[2] + res_cross[k] * r_past[1]
                + res_x0[k] * x1_now     + res_x1[k] * x1_past[1]
                + res_x2[k] * x1_past[2] + res_x3[k] * x1_past[3]
                + res_offset[k];
        if (value > r_limit)
            value = r_limit;
        else if (value < -r_limit)
            value = -r_limit;

        r          = value;
        r_past[2]  = r_past[1];
        r_past[1]  = value;
        x1_past[3] = x1_past[2];
        x1_past[2] = x1_past[1];
        x1_past[1] = x1_now;
    endtask

    // ---------------------------------------------------------------- standalone clocking
    // Standalone only: with an integrator model on the same phases the two
    // negedge processes race, so becnotch_model calls step() in order instead.
    generate
        if (LOCAL_CLOCK) begin : clocked
            always @(negedge phi1) step(1, x1);
            always @(negedge phi2) step(2, x1);
        end
    endgenerate

endmodule
