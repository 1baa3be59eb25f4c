// ------------------------------------------------------------------------------
// cal_ctrl.sv -- start-up trim search and overload reset
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit1,
    input  logic       bit2,
    output logic [4:0] trim,
    output logic       trim_half,
    output logic       cal_short,
    output logic       rst,
    output logic       done
);

    localparam int RESET_END    = 224;
    localparam int FIRST_WINDOW = 256;
    localparam int WINDOW       = 2048;
    localparam int HALF_COUNT   = 2048;
    localparam int RUN_LIMIT    = 32;
    localparam int HOLD_CYCLES  = 16;

    // ---------------------------------------------------------------- reset release
    // rst_n comes from outside, asynchronous to clk. It clears everything at
    // once and is released through two flops, so that no flop, the falling-edge
    // one included, leaves reset at its own clock edge.
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // ---------------------------------------------------------------- decision capture
    // bit1 changes just after the falling edge of clk and bit2 just after the
    // rising edge, each then held one master cycle. bit1 is taken on the rising
    // edge and bit2 on the falling edge, each in the middle of its life.
    logic bit2_mid;
    logic bit1_now, bit2_now;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) bit2_mid <= 1'b0;
        else        bit2_mid <= bit2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bit1_now <= 1'b0;
            bit2_now <= 1'b0;
        end else begin
            bit1_now <= bit1;
            bit2_now <= bit2_mid;
        end

    // ---------------------------------------------------------------- sequence
    typedef enum logic [1:0] {WAIT, SEARCH, HOLD} state_t;
    state_t      state;
    logic [8:0]  cycle;
    logic [10:0] window_cycle;
    logic [12:0] ones;
    logic [2:0]  step;
    logic        counting;

    logic [12:0] ones_next;
    assign ones_next = ones + bit1_now + bit2_now;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state        <= WAIT;
            cycle        <= '0;
            window_cycle <= '0;
            ones         <= '0;
            step         <= 3'd4;
            counting     <= 1'b0;
            trim         <= 5'b10000;
            trim_half    <= 1'b1;
            cal_short    <= 1'b1;
            done         <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    cycle <= cycle + 1'b1;
                    // the captured bits lag the trim code by one cycle
                    if (cycle == FIRST_WINDOW - 1) begin
                        state        <= SEARCH;
                        window_cycle <= '0;
                        ones         <= '0;
                        counting     <= 1'b0;
                    end
                end

                SEARCH: begin
                    // the first cycle of a window still captures the decisions
                    // of the previous code, so it is skipped and the window
                    // closes one cycle later
                    counting <= 1'b1;
                    if (counting)
                        ones <= ones_next;
                    if (counting && window_cycle == WINDOW - 1) begin
                        // a higher code raises the density, so the bit stays
                        // while the density is at most one half
                        trim[step] <= (ones_next <= HALF_COUNT);
                        ones       <= '0;
                        counting   <= 1'b0;
                        window_cycle <= '0;
                        if (step == 3'd0) begin
                            state     <= HOLD;
                            trim_half <= 1'b0;
                            cal_short <= 1'b0;
                            done      <= 1'b1;
                        end else begin
                            step             <= step - 1'b1;
                            trim[step - 1'b1] <= 1'b1;
                        end
                    end else if (counting) begin
                        window_cycle <= window_cycle + 1'b1;
                    end
                end

                default: ;
            endcase
        end

    // ---------------------------------------------------------------- loop reset
    // rst from the first master cycle to cycle 224, then for HOLD_CYCLES after
    // RUN_LIMIT equal decisions in a row once calibrated. The run count starts
    // again after each overload reset, whose own decisions are not counted.
    logic [5:0] run;
    logic       last;
    logic [4:0] hold;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rst  <= 1'b0;
            run  <= '0;
            last <= 1'b0;
            hold <= '0;
        end else if (state == WAIT) begin
            rst <= (cycle < RESET_END);
        end else if (state == HOLD) begin
            if (hold != 0) begin
                hold <= hold - 1'b1;
                rst  <= (hold != 1);
                run  <= '0;
            end else begin
                // two decisions a cycle: bit2 of the last cycle, then bit1
                run  <= next_run(run, last, bit2_now, bit1_now);
                last <= bit1_now;
                if (next_run(run, last, bit2_now, bit1_now) >= RUN_LIMIT) begin
                    hold <= HOLD_CYCLES;
                    rst  <= 1'b1;
                end
            end
        end

    function automatic logic [5:0] next_run(input logic [5:0] length, input logic previous,
                                            input logic first, input logic second);
        logic [5:0] count;
        count = (first == previous) ? length + 1'b1 : 6'd1;
        count = (second == first) ? count + 1'b1 : 6'd1;
        return (count > RUN_LIMIT) ? RUN_LIMIT : count;
    endfunction

endmodule
