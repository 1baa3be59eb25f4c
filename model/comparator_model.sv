// ------------------------------------------------------------------------------
// comparator_model.sv -- 1-bit or 3-level comparator with offset and hysteresis
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module comparator_model #(
    parameter bit LOCAL_CLOCK = 1'b1
) (
    input  logic phi1,
    input  logic phi2,
    input  real  r,
    output logic bit1 = 1'b0,
    output logic bit2  = 1'b0,
    output logic zero1 = 1'b0,
    output logic zero2 = 1'b0,
    output logic q     = 1'b0,
    output logic zero  = 1'b0
);

    // ---------------------------------------------------------------- parameters
    real cmp_offset, cmp_hyst, cmp_threshold;
    int  cmp_levels;

    function automatic real real_arg(input string name, input real fallback);
        string text, tail;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, tail) != 1 || !(value - value == 0.0))
            $fatal(1, "comparator_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic int int_arg(input string name, input int fallback);
        string text, tail;
        int    value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%d%s", value, tail) != 1)
            $fatal(1, "comparator_model: +%s=%s is not an integer", name, text);
        return value;
    endfunction

    initial begin
        cmp_offset    = real_arg("cmp_offset",    0.0);
        cmp_hyst      = real_arg("cmp_hyst",      0.0);
        cmp_threshold = real_arg("cmp_threshold", 0.06);
        cmp_levels    = int_arg("cmp_levels",    2);
        if (cmp_levels != 2 && cmp_levels != 3)
            $fatal(1, "comparator_model: +cmp_levels=%0d is neither 2 nor 3", cmp_levels);
        if (cmp_threshold < 0.0)
            $fatal(1, "comparator_model: cmp_threshold must not be negative");
    end

    // ---------------------------------------------------------------- end of phase k
    // With three levels a second comparator sits at -cmp_threshold and the
    // first at +cmp_threshold, each with its own hysteresis. bit says the
    // upper one tripped, zero that only the lower one did. A decision with
    // the upper one tripped and the lower one not takes the upper level.
    logic lower = 1'b0;

    function automatic logic trips(input real r_now, input real centre, input logic last);
        return r_now > centre + cmp_offset + (last ? -cmp_hyst / 2.0 : cmp_hyst / 2.0);
    endfunction

    task automatic step(input int k, input real r_now);
        logic decision, middle;

        if (cmp_levels == 2) begin
            decision = trips(r_now, 0.0, q);
            middle   = 1'b0;
        end else begin
            decision = trips(r_now, cmp_threshold, q);
            lower    = trips(r_now, -cmp_threshold, lower);
            middle   = lower && !decision;
        end
        if (k == 1) begin
            bit1  = decision;
            zero1 = middle;
        end else begin
            bit2  = decision;
            zero2 = middle;
        end
        q    = decision;
        zero = middle;
    endtask

    // ---------------------------------------------------------------- standalone clocking
    generate
        if (LOCAL_CLOCK) begin : clocked
            always @(negedge phi1) step(1, r);
            always @(negedge phi2) step(2, r);
        end
    endgenerate

endmodule
