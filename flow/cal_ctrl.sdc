# ------------------------------------------------------------------------------
# cal_ctrl.sdc -- clock and port timing of cal_ctrl
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- master clock
set period 390.625

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- comparator bits
# bit1 moves from 5 ns before to 10 ns after the falling edge and bit2 around
# the rising edge alike. Each is captured on the opposite edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports bit1]
set_input_delay -clock clk -clock_fall -min -5.0 [get_ports bit1]
set_input_delay -clock clk             -max 10.0 [get_ports bit2]
set_input_delay -clock clk             -min -5.0 [get_ports bit2]

# ---------------------------------------------------------------- reset
# rst_n comes from the power-on reset with no relation to clk. Its release
# is bounded in delay only, and the hold (removal) check is dropped.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- outputs
# trim, the reset and the shorting switch settle within half a master cycle
set outputs [get_ports {trim[*] trim_half cal_short rst done}]
set_output_delay -clock clk -max [expr {$period / 2}] $outputs
set_output_delay -clock clk -min 0.0                  $outputs

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
