// ------------------------------------------------------------------------------
// tb_cal_ctrl.sv -- cal_ctrl around the modulator model, self-checking
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_cal_ctrl;

    localparam real LSB        = 1e-3;
    localparam real COUNT_STEP = 0.3e-3;

    `include "loop.svh"

    // ---------------------------------------------------------------- checks
    int failures = 0;
    int cases    = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    function automatic real held_trim();
        real code = -16.0;
        for (int i = 0; i < 5; i++)
            if (trim[i]) code += 2.0 ** i;
        return LSB * code;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic restart();
        rst_n = 1'b0;
        cycles(4);
        @(negedge clk) rst_n = 1'b1;
    endtask

    // one calibration from rst_n, the residual judged against half an LSB
    // plus the count step wherever the trim range can null the offset
    task automatic calibrate(input real offset);
        real residual;
        modulator.offset_in = offset;
        restart();
        cycles(CAL_CYCLES);
        cases++;
        if (done !== 1'b1 || cal_short !== 1'b0 || trim_half !== 1'b0) begin
            fail($sformatf("offset %.2f mV: not done after %0d cycles", offset * 1e3, CAL_CYCLES));
            return;
        end
        residual = offset + held_trim();
        if (offset >= -15.0 * LSB && offset <= 16.0 * LSB) begin
            if (residual > LSB / 2 + COUNT_STEP || residual < -LSB / 2 - COUNT_STEP)
                fail($sformatf("offset %.2f mV: code %0d leaves %.3f mV", offset * 1e3, trim, residual * 1e3));
        end else if (trim != (offset > 0 ? 5'd0 : 5'd31)) begin
            fail($sformatf("offset %.2f mV beyond the range: code %0d", offset * 1e3, trim));
        end
    endtask

    // rst during the first cycles, then not again while the search runs
    task automatic check_sequence();
        int rst_cycles = 0, first = -1, last = -1;
        modulator.offset_in = 2.3e-3;
        rst_n = 1'b0;
        cycles(8);
        if (rst !== 1'b0)
            fail("rst is not low while rst_n is low");
        @(negedge clk) rst_n = 1'b1;
        for (int cycle = 0; cycle < CAL_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            if (rst === 1'b1) begin
                rst_cycles++;
                if (first < 0) first = cycle;
                last = cycle;
            end
            if (cycle < 1000 && (cal_short !== 1'b1 || trim_half !== 1'b1))
                fail("cal_short or trim_half low during the search");
        end
        cases++;
        // two cycles of release synchroniser come first
        if (first > 2 || last - first < 222 || last - first > 224 || rst_cycles != last - first + 1)
            fail($sformatf("rst held from cycle %0d to %0d (%0d cycles)", first, last, rst_cycles));
    endtask

    // rst_n released while the analog is still coming up: the model's states
    // are held at the rails for the first 20 us
    task automatic release_during_ramp();
        real residual;
        modulator.offset_in = -4.6e-3;
        rst_n = 1'b0;
        cycles(4);
        @(negedge clk) rst_n = 1'b1;
        force modulator.integrator.x1 = 1.5;
        force modulator.resonator.r = -1.5;
        #20000;
        release modulator.integrator.x1;
        release modulator.resonator.r;
        cycles(CAL_CYCLES);
        cases++;
        residual = modulator.offset_in + held_trim();
        if (done !== 1'b1 || residual > LSB / 2 + COUNT_STEP || residual < -LSB / 2 - COUNT_STEP)
            fail($sformatf("release during the ramp: code %0d leaves %.3f mV", trim, residual * 1e3));
    endtask

    // 1.5 times full scale for 200 samples must raise rst, and the loop must
    // then convert again; a -2 dBFS sine must never raise it
    task automatic overload();
        int rst_seen = 0, ones = 0;
        real peak = 0.0;
        vin = 0.9;
        for (int cycle = 0; cycle < 100; cycle++) begin
            @(posedge clk);
            if (rst === 1'b1) rst_seen++;
        end
        vin = 0.0;
        cycles(200);
        for (int cycle = 0; cycle < 2000; cycle++) begin
            @(posedge clk);
            ones += bit1 + bit2;
            if (x1 > peak) peak = x1;
            if (-x1 > peak) peak = -x1;
        end
        cases++;
        if (rst_seen == 0)
            fail("overload did not raise rst");
        if (peak > 0.6 || ones < 1900 || ones > 2100)
            fail($sformatf("no recovery after overload: x1 peak %.3f V, %0d ones in 4000", peak, ones));
    endtask

    task automatic no_false_overload();
        int rst_seen = 0;
        for (int cycle = 0; cycle < 20000; cycle++) begin
            vin = 0.6 * 0.794 * $sin(2.0 * 3.141592653589793 * 2109.375 * $realtime * 1e-9);
            @(posedge clk);
            if (rst === 1'b1) rst_seen++;
        end
        vin = 0.0;
        cases++;
        if (rst_seen != 0)
            fail($sformatf("rst raised %0d cycles at -2 dBFS", rst_seen));
    endtask

    // ---------------------------------------------------------------- run
    initial begin
        check_sequence();
        for (int step = -68; step <= 68; step++)
            calibrate(step * 0.25 * LSB);
        release_during_ramp();
        calibrate(0.0);
        no_false_overload();
        overload();
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
