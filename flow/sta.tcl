# CORNER
# One corner a session, so that nothing of the other corner's delays reaches this one.
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

# CONSTRAINTS AND PARASITICS
# The SPEF is read again after the SDC, because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# REPORT
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
puts $report "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $report

check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
