# Routed self-test block at one corner, as run.sh sets it

read_liberty $env(FLOW_LIB)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_RC_RULES)

# Recovery and removal of the reset count with setup and hold
set sta_recovery_removal_checks_enabled 1

# Every endpoint and port constrained
with_output_to_variable problems { check_setup -verbose }
if { $problems ne "" } {
  puts $problems
  exit 1
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

set report [open $env(FLOW_REPORT) w]
puts $report "corner $env(FLOW_CORNER)"
puts $report "setup_slack [format %.4f [sta::worst_slack -max]]"
puts $report "hold_slack [format %.4f [sta::worst_slack -min]]"
close $report
