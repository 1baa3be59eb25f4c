// ------------------------------------------------------------------------------
// tb_reset.sv -- cal_ctrl outputs known from reset on
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 390.625;

    logic       clk = 1'b0, rst_n = 1'bx, bit1 = 1'bx, bit2 = 1'bx;
    logic [4:0] trim;
    logic       trim_half, cal_short, rst, done;

    always #(PERIOD / 2) clk = ~clk;

    cal_ctrl dut (.*);

    int unknown = 0;
    int checks  = 0;
    int seed    = 20261223;

    // every output bit is checked once a cycle, away from the clock edges
    task automatic check(input string when);
        logic [9:0] outputs;
        outputs = {trim, trim_half, cal_short, rst, done};
        checks++;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN output bit %0d %s at %0t", i, when, $time);
            end
    endtask

    initial begin
        // rst_n and the bits start unknown, as at power-up, and reset falls 1 ns in
        #1 rst_n = 1'b0;
        #(PERIOD / 4);
        repeat (4) begin
            check("in reset");
            #(PERIOD);
        end

        // after release the comparator decides, once at random and once stuck
        @(negedge clk) rst_n = 1'b1;
        for (int cycle = 0; cycle < 12000; cycle++) begin
            bit1 = $urandom(seed) & 1;
            bit2 = (cycle < 6000) ? $urandom(seed) & 1 : 1'b1;
            #(PERIOD / 4);
            check("after reset");
            #(PERIOD * 3 / 4);
        end

        // a second reset in mid-search
        rst_n = 1'b0;
        #(PERIOD);
        check("in a second reset");
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
