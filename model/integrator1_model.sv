// ------------------------------------------------------------------------------
// integrator1_model.sv -- first integrator, settling and clipping
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module integrator1_model #(
    parameter bit LOCAL_CLOCK = 1'b1
) (
    input  logic phi1,
    input  logic phi2,
    input  logic rst,
    input  logic d,
    input  logic zero,
    input  real  u_held,
    output real  x1 = 0.0
);

    // ---------------------------------------------------------------- parameters
    real in_gain   [1:2];
    real dac_gain  [1:2];
    real x1_offset [1:2];
    real x1_pole, vref, gbw_hz, beta, slew, t_settle, x1_limit;
    real x1_a2, x1_a3, in_a2, in_a3;

    function automatic real real_arg(input string name, input real fallback);
        string text, tail;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, tail) != 1 || !(value - value == 0.0))
            $fatal(1, "integrator1_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        in_gain[1]   = real_arg("in_gain1",   1.0 / 3.0);
        in_gain[2]   = real_arg("in_gain2",   1.0 / 3.0);
        dac_gain[1]  = real_arg("dac_gain1",  1.0 / 3.0);
        dac_gain[2]  = real_arg("dac_gain2",  1.0 / 3.0);
        x1_offset[1] = real_arg("x1_offset1", 0.0);
        x1_offset[2] = real_arg("x1_offset2", 0.0);
        x1_pole      = real_arg("x1_pole",    1.0);
        vref         = real_arg("vref",       0.6);
        gbw_hz       = real_arg("gbw_hz",     80e6);
        beta         = real_arg("beta",       0.7);
        slew         = real_arg("slew",       100e6);
        t_settle     = real_arg("t_settle",   185e-9);
        x1_limit     = real_arg("x1_limit",   1.5);
        x1_a2        = real_arg("x1_a2",      0.0);
        x1_a3        = real_arg("x1_a3",      0.0);
        in_a2        = real_arg("in_a2",      0.0);
        in_a3        = real_arg("in_a3",      0.0);
        if (gbw_hz <= 0.0 || beta <= 0.0 || slew <= 0.0 || t_settle < 0.0 || x1_limit <= 0.0)
            $fatal(1, "integrator1_model: gbw_hz, beta, slew and x1_limit must be positive");
    end

    // ---------------------------------------------------------------- end of phase k
    task automatic step(input int k);
        real level, target, delta, tau, size, sense, t_lin;

        if (rst) begin
            x1 = 0.0;
            return;
        end

        // The middle DAC level shorts the reference side of C1a or C1b and
        // moves no reference charge, so neither capacitor's gain enters with it.
        level  = zero ? 0.0 : (d ? 1.0 : -1.0);

        // distortion fitted on the extracted integrator over its output range
        target = x1_pole * x1 + in_gain[k] * u_held - dac_gain[k] * vref * level
                 + x1_offset[k]
                 + x1_a2 * x1 * x1 + x1_a3 * x1 * x1 * x1
                 + in_a2 * u_held * u_held + in_a3 * u_held * u_held * u_held;
        delta  = target - x1;
        tau    = 1.0 / (2.0 * 3.141592653589793 * gbw_hz * beta);
        size   = delta < 0.0 ? -delta : delta;
        sense  = delta < 0.0 ? -1.0 : 1.0;

        // slew until the remaining step is linear, then settle exponentially
        if (size <= slew * tau) begin
            x1 = target - delta * $exp(-t_settle / tau);
        end else begin
            t_lin = (size - slew * tau) / slew;
            if (t_lin >= t_settle)
                x1 = x1 + sense * slew * t_settle;
            else
                x1 = target - sense * slew * tau * $exp(-(t_settle - t_lin) / tau);
        end

        if (x1 > x1_limit)
            x1 = x1_limit;
        else if (x1 < -x1_limit)
            x1 = -x1_limit;
    endtask

    // ---------------------------------------------------------------- standalone clocking
    // Inside becnotch_model the parent calls step() itself, so that the
    // resonator and the comparator see this edge's x1 in a fixed order.
    generate
        if (LOCAL_CLOCK) begin : clocked
            always @(negedge phi1) step(1);
            always @(negedge phi2) step(2);
        end
    endgenerate

endmodule
