// ------------------------------------------------------------------------------
// loop.svh -- cal_ctrl closed around the modulator model
// ------------------------------------------------------------------------------

    localparam real PERIOD     = 390.625;
    localparam real PHI1_RISE  = 2.0;
    localparam real PHI2_RISE  = 197.3125;
    localparam real PHASE_HIGH = 188.3;
    localparam int  CAL_CYCLES = 256 + 5 * 2049 + 4;

    // ---------------------------------------------------------------- clocks
    // clk rises with each master cycle, phi1 and phi2 follow as in the analog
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
    real        vin = 0.0, x1, r;

    cal_ctrl dut (.*);

    becnotch_model modulator (
        .phi1      (phi1),
        .phi2      (phi2),
        .rst       (rst),
        .cal_short (cal_short),
        .trim_half (trim_half),
        .trim      (trim),
        .vin       (vin),
        .vnoise    (0.0),
        .bit1      (bit1),
        .bit2      (bit2),
        .x1        (x1),
        .r         (r)
    );
