# Sign-off figures of the routed dahwell_ctrl, one session with both corners
set results $::env(RESULTS_DIR)
set summary $::env(FLOW_SUMMARY)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set out [open $summary w]
foreach corner {slow fast} {
  puts $out "setup_slack_ns $corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $out "hold_slack_ns $corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
puts $out "max_slew_violations = [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $out "antenna_violations = [check_antennas]"
puts $out "end"
close $out

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 -corner slow
report_checks -path_delay min -group_path_count 3 -digits 3 -corner fast
