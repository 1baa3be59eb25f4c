// ------------------------------------------------------------------------------
// becnotch_model.sv -- real-number modulator, loop and trim DAC
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module becnotch_model (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       rst,
    input  logic       cal_short,
    input  logic       trim_half,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vnoise,
    output logic       bit1,
    output logic       bit2,
    output logic       zero1,
    output logic       zero2,
    output real        x1,
    output real        r
);

    // ---------------------------------------------------------------- parameters
    real offset_in, trim_lsb, trim_zero, trim_half_w;
    real trim_w [0:4];

    function automatic real real_arg(input string name, input real fallback);
        string text, tail;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, tail) != 1 || !(value - value == 0.0))
            $fatal(1, "becnotch_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        offset_in   = real_arg("offset_in",   0.0);
        trim_lsb    = real_arg("trim_lsb",    1e-3);
        trim_w[0]   = real_arg("trim_w0",     1.0);
        trim_w[1]   = real_arg("trim_w1",     2.0);
        trim_w[2]   = real_arg("trim_w2",     4.0);
        trim_w[3]   = real_arg("trim_w3",     8.0);
        trim_w[4]   = real_arg("trim_w4",     16.0);
        trim_zero   = real_arg("trim_zero",   16.0);
        trim_half_w = real_arg("trim_half_w", -0.5);
    end

    // ---------------------------------------------------------------- blocks
    real  u_held = 0.0;
    logic q, zero;

    integrator1_model #(.LOCAL_CLOCK(1'b0)) integrator (
        .phi1   (phi1),
        .phi2   (phi2),
        .rst    (rst),
        .d      (q),
        .zero   (zero),
        .u_held (u_held),
        .x1     (x1)
    );

    resonator_model #(.LOCAL_CLOCK(1'b0)) resonator (
        .phi1 (phi1),
        .phi2 (phi2),
        .rst  (rst),
        .x1   (x1),
        .r    (r)
    );

    comparator_model #(.LOCAL_CLOCK(1'b0)) comparator (
        .phi1  (phi1),
        .phi2  (phi2),
        .r     (r),
        .bit1  (bit1),
        .bit2  (bit2),
        .zero1 (zero1),
        .zero2 (zero2),
        .q     (q),
        .zero  (zero)
    );

    // ---------------------------------------------------------------- trim DAC
    function automatic real trim_voltage();
        real code;
        code = -trim_zero + (trim_half ? trim_half_w : 0.0);
        for (int i = 0; i < 5; i++)
            if (trim[i])
                code += trim_w[i];
        return trim_lsb * code;
    endfunction

    // ---------------------------------------------------------------- end of phase k
    // One process per edge runs integrator, resonator and comparator in
    // that order. Same-edge values go in as task arguments taken from the
    // block's own variables, because a port would show them one delta late.
    // u_held, q and zero are read before they change, so they carry the
    // previous phase's sample and decision as the delaying integrator requires.
    task automatic end_of_phase(input int k);
        integrator.step(k);
        resonator.step(k, integrator.x1);
        comparator.step(k, resonator.r);
        u_held = (cal_short ? 0.0 : vin) + offset_in + vnoise + trim_voltage();
    endtask

    always @(negedge phi1) end_of_phase(1);
    always @(negedge phi2) end_of_phase(2);

endmodule
