# =============================================================================
# check.tcl: timing and electrical checks of the routed controller
# =============================================================================

set corner  $::env(CHECK_CORNER)
set results $::env(CHECK_RESULTS)
set report  $::env(CHECK_REPORT)
set sdc     $::env(CHECK_SDC)

# Corner views
# Wire R and C follow the kit's wire-load corners (1.1 at the slow end,
# 0.9 at the fast end) around the flow's extraction rules.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libs     [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set rc_scale [dict create slow 1.1 fast 0.9]

if {$corner ni {slow fast route}} {
  error "unknown corner $corner"
}

# Design
if {$corner eq "route"} {
  read_db $results/6_final.odb
  set count [check_antennas -report_file $report.detail]
  set out [open $report w]
  puts $out "antenna violation count $count"
  close $out
  exit
}

read_liberty [dict get $libs $corner]
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set scale [dict get $rc_scale $corner]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $report.spef
read_spef $report.spef

# Report
# report_check_types sets up the limit checks, which the counts below
# need, so it runs first.
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $report.paths
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report.paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report.paths

set out [open $report w]
puts $out "corner $corner"
puts $out "worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $out "max slew violation count [sta::max_slew_violation_count]"
puts $out "max fanout violation count [sta::max_fanout_violation_count]"
puts $out "max cap violation count [sta::max_capacitance_violation_count]"
close $out
