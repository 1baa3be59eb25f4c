# ------------------------------------------------------------------------------
# report.tcl -- slack and rule counts of the routed block
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- design
read_liberty $env(LIBERTY)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(BECNOTCH_ROOT)/flow/cal_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- slack
# An empty path group gives an infinite slack, which must not pass as a result.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} { error "no $side path is timed" }
    puts [format "%s = %.4f" $name $slack]
}

# ---------------------------------------------------------------- rule counts
# Liberty and the SDC set no fanout limit, and OpenROAD crashes counting
# fanout against none, so only slew and capacitance are counted.
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
puts "electrical_violations = $electrical"
puts "antenna_violations = [check_antennas]"
