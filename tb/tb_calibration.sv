// ------------------------------------------------------------------------------
// tb_calibration.sv -- one start-up calibration of the model by cal_ctrl
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_calibration;

    localparam real PERIOD     = 390.625;
    localparam real PHI1_RISE  = 2.0;
    localparam real PHI2_RISE  = 197.3125;
    localparam real PHASE_HIGH = 188.3;
    localparam int  CAL_CYCLES = 256 + 5 * 2049 + 4;

    // ---------------------------------------------------------------- clocks
    logic clk = 1'b0, phi1 = 1'b0, phi2 = 1'b0;
    always begin
        clk = 1'b1;
        #(PHI1_RISE) phi1 = 1'b1;
        #(PHASE_HIGH) phi1 = 1'b0;
        #(PERIOD / 2 - PHI1_RISE - PHASE_HIGH) clk = 1'b0;
        #(PHI2_RISE - PERIOD / 2) phi2 = 1'b1;
        #(PHASE_HIGH) phi2 = 1'b0;
        #(PERIOD - PHI2_RISE - PHASE_HIGH);
    end

    // ---------------------------------------------------------------- design and model
    logic       rst_n = 1'b0;
    logic       bit1, bit2, rst, cal_short, trim_half, done;
    logic [4:0] trim;
    real        x1, r;

    cal_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .bit1      (bit1),
        .bit2      (bit2),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_short (cal_short),
        .rst       (rst),
        .done      (done)
    );

    // the offset and the trim steps come in as the model's plusargs
    becnotch_model modulator (
        .phi1      (phi1),
        .phi2      (phi2),
        .rst       (rst),
        .cal_short (cal_short),
        .trim_half (trim_half),
        .trim      (trim),
        .vin       (0.0),
        .vnoise    (0.0),
        .bit1      (bit1),
        .bit2      (bit2),
        .x1        (x1),
        .r         (r)
    );

    // ---------------------------------------------------------------- run
    // The loop starts from the rails and is held there for the first 20 us,
    // the bias start-up bound, as if rst_n were released during the ramp.
    initial begin
        force modulator.integrator.x1 = 1.5;
        force modulator.resonator.r   = -1.5;
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        #20000;
        release modulator.integrator.x1;
        release modulator.resonator.r;
        repeat (CAL_CYCLES) @(posedge clk);
        $display("done = %0d", done);
        $display("code = %0d", trim);
        $display("cal_short = %0d", cal_short);
        $display("trim_half = %0d", trim_half);
        $finish;
    end

endmodule
