# ------------------------------------------------------------------------
# slack.tcl   worst slack of the routed block at one corner
# ------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db  $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------
puts "corner $corner"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
