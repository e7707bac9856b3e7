# Timing repair once the clock tree is built
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Once edge_in is a clock, the resizer leaves its paths into the clk domain
# unrepaired (edge_prev missed hold by 0.05 ns at the fast corner), so they get
# their hold repair here, while edge_in is still an input of that domain.
repair_timing_helper -hold

# Ripple clocks
set ::clock_tree_built 1
read_sdc $::env(QT_SDC_FILE)
set_propagated_clock [all_clocks]

# With both corners loaded, a ripple clock takes the slow corner's latency at
# the fast one too, so this repair may add hold buffers to toggle loops that
# one corner at a time does not need.
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after the post-CTS repair: $message"
}
check_placement -verbose
