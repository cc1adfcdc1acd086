read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# FALLING-EDGE SAMPLER
# Both CMP samplers must still be falling-edge registers, or cmp_h is no longer timed at half a period
set falling [all_registers -fall_clock clk]
if {[llength $falling] != 2} {
  error "expected the two falling-edge CMP registers, found [llength $falling]"
}
report_checks -path_delay max -from $falling -format full_clock_expanded -digits 3
report_checks -path_delay min -from $falling -format full_clock_expanded -digits 3

# WORST PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup

foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {![string is double -strict $slack] || abs($slack) > 1e-6} {
    error "no $name path was timed"
  }
  puts [format "%s_slack_ns = %.4f" $name [expr {$slack * 1e9}]]
}
