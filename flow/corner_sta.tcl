# Routed sequencer at one Liberty corner, with the flow's extracted parasitics
set corner $::env(SEQFLOW_CORNER)
set results $::env(SEQFLOW_RESULTS)

foreach library $::env(SEQFLOW_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst paths for the log
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_checks -path_delay min_max -unconstrained -group_path_count 20 -format end -digits 3

# OpenSTA gives a slack of about 1e30 where no path is timed, so a huge slack
# means a lost constraint and fails here.
proc print_slack {name slack_ns} {
  if {![string is double -strict $slack_ns] || abs($slack_ns) > 1000} {
    error "$name: no timed path (slack $slack_ns)"
  }
  puts [format "%s = %.3f" $name $slack_ns]
}

print_slack setup_slack_${corner}_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
print_slack hold_slack_${corner}_ns [expr {[sta::worst_slack_cmd min] * 1e9}]

# Clock gate enable
# OpenSTA times the lgcp's GATE pin as a clock-gating check, with the setup and
# hold arcs of the cell's Liberty.
set gates [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
if {[llength $gates] != 1} {
  error "expected one sg13g2_lgcp_1, found [llength $gates]"
}
set enable [get_pins -of_objects $gates -filter "lib_pin_name == GATE"]
report_checks -to $enable -path_delay min_max -digits 3
print_slack gate_setup_slack_${corner}_ns [get_property $enable slack_max]
print_slack gate_hold_slack_${corner}_ns [get_property $enable slack_min]
