# one library a session: with several loaded, openroad's slack and power for all but the first
# shift (by about 60 ps of slack here), so the slow and fast corners are timed apart and the typical
# library (1.8 V, 25 C) serves the layout counts and the power estimate
set corner $::env(FIGURES_CORNER)
set libraries [dict create slow SLOW_LIB_FILES fast FAST_LIB_FILES typical LIB_FILES]
if {![dict exists $libraries $corner]} {
  error "unknown corner '$corner'"
}
define_corners $corner
foreach file $::env([dict get $libraries $corner]) {
  read_liberty -corner $corner $file
}

# routed design, with the parasitics that the flow extracted from it
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

proc timing {corner} {
  # slack, derated by the constraints
  set setup_slack [sta::worst_slack_scene $corner max]
  set hold_slack [sta::worst_slack_scene $corner min]
  if {$setup_slack > 1 || $hold_slack > 1} {
    error "no constrained path: setup slack $setup_slack s, hold slack $hold_slack s"
  }

  # the fanout count crashes openroad unless a fanout check has run first in the session
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  set counts [list [sta::endpoint_violation_count max] [sta::endpoint_violation_count min] \
    [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]]
  puts "setup, hold, slew, capacitance and fanout violations: $counts"

  puts [format "setup_slack_ns = %.4f" [expr {$setup_slack * 1e9}]]
  puts [format "hold_slack_ns = %.4f" [expr {$hold_slack * 1e9}]]
  puts "timing_violations = [tcl::mathop::+ {*}$counts]"
}

proc layout {} {
  # routing drc, as the router counted it after its last pass
  set metrics [open $::env(LOG_DIR)/5_2_route.json]
  set text [read $metrics]
  close $metrics
  if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> drc]} {
    error "no drc count in $::env(LOG_DIR)/5_2_route.json"
  }
  puts "drc_violations = $drc"
  puts "antenna_violations = [check_antennas]"
}

# power at 1.8 V: estimates from the flow's activity model, which propagates the activities of the
# inputs below through the logic, with the clock at 20 MHz; fire rises and falls once for each firing
# at a firing density of 0.15 in both modes
proc power {} {
  foreach {mode slow} {fast 0 slow 1} {
    set_power_activity -input_ports {en} -activity 0 -duty 1
    set_power_activity -input_ports {auto_mode} -activity 0 -duty 0
    set_power_activity -input_ports {slow} -activity 0 -duty $slow
    set_power_activity -input_ports {fire} -activity 0.3 -duty 0.15
    report_power
    set total [lindex [sta::design_power [sta::find_scene typical]] 3]
    puts [format "idd_${mode}_ua = %.3f" [expr {$total / 1.8 * 1e6}]]
  }
}

if {$corner eq "typical"} {
  layout
  power
} else {
  timing $corner
}
