# Timing of the routed block at the typical corner

# Time paths through the latch's set and reset arcs, which OpenSTA leaves out by default;
# the hook runs inside a procedure, so the variable is named in the global scope
set ::sta_preset_clear_arcs_enabled 1

set reports $::env(REPORTS_DIR)
report_worst_slack -max -digits 4 > $reports/6_block_slack.rpt
report_worst_slack -min -digits 4 >> $reports/6_block_slack.rpt

# worst paths overall, and through the outputs of the latches and of the C-elements (or of
# the kit cells that stand in for them in the baseline)
set fields {slew cap input_pins}
report_checks -path_delay max -format full_clock_expanded -fields $fields -digits 4 \
  > $reports/6_block_setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields $fields -digits 4 \
  > $reports/6_block_hold.rpt
foreach {name instances} {latch {hit_latch_[0-9]+} celem {coinc_[0-9]+}} {
  set outputs [get_pins -of_objects [get_cells -regexp $instances] -filter "direction == output"]
  report_checks -path_delay max -through $outputs -format full_clock_expanded \
    -fields $fields -digits 4 > $reports/6_block_$name.rpt
}
