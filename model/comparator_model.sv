// ------------------------------------------------------------------------------
// comparator_model.sv -- 1-bit comparator with offset and hysteresis
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module comparator_model #(
    parameter bit LOCAL_CLOCK = 1'b1
) (
    input  logic phi1,
    input  logic phi2,
    input  real  r,
    output logic bit1 = 1'b0,
    output logic bit2 = 1'b0,
    output logic q    = 1'b0
);

    // ---------------------------------------------------------------- parameters
    real cmp_offset, cmp_hyst;

    function automatic real real_arg(input string name, input real fallback);
        string text, tail;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, tail) != 1 || !(value - value == 0.0))
            $fatal(1, "comparator_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        cmp_offset = real_arg("cmp_offset", 0.0);
        cmp_hyst   = real_arg("cmp_hyst",   0.0);
    end

    // ---------------------------------------------------------------- end of phase k
    task automatic step(input int k, input real r_now);
        real  threshold;
        logic decision;

        threshold = cmp_offset + (q ? -cmp_hyst / 2.0 : cmp_hyst / 2.0);
        decision  = r_now > threshold;
        if (k == 1)
            bit1 = decision;
        else
            bit2 = decision;
        q = decision;
    endtask

    // ---------------------------------------------------------------- standalone clocking
    generate
        if (LOCAL_CLOCK) begin : clocked
            always @(negedge phi1) step(1, r);
            always @(negedge phi2) step(2, r);
        end
    endgenerate

endmodule
