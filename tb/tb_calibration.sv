// ------------------------------------------------------------------------------
// tb_calibration.sv -- one start-up calibration of the model by cal_ctrl
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_calibration;

    // the offset and the trim steps come in as the model's plusargs
    `include "loop.svh"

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
