# Worst setup and hold slack of the routed sequencer with one Liberty loaded

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# Read after the SDC, because a load set later is timed wrongly until the SPEF is read again
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Recovery and removal of the asynchronous reset count as setup and hold
set sta_recovery_removal_checks_enabled 1

set report [open $::env(FLOW_SLACK) w]
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
close $report

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -violators
