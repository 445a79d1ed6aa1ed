# flow corners, and the typical library (1.8 V, 25 C) for the power estimate only
define_corners slow fast typical
foreach {corner files} [list slow $::env(SLOW_LIB_FILES) fast $::env(FAST_LIB_FILES) typical $::env(LIB_FILES)] {
  foreach file $files {
    read_liberty -corner $corner $file
  }
}

# routed design, with the parasitics that the flow extracted from it
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# slack, derated by the constraints
set setup_slack 1e30
set hold_slack 1e30
foreach corner {slow fast} {
  set setup_slack [expr {min($setup_slack, [sta::worst_slack_scene $corner max])}]
  set hold_slack [expr {min($hold_slack, [sta::worst_slack_scene $corner min])}]
}
if {$setup_slack > 1 || $hold_slack > 1} {
  error "no constrained path: setup slack $setup_slack s, hold slack $hold_slack s"
}

# routing drc, as the router counted it after its last pass
set metrics [open $::env(LOG_DIR)/5_2_route.json]
set text [read $metrics]
close $metrics
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> drc]} {
  error "no drc count in $::env(LOG_DIR)/5_2_route.json"
}

# the fanout count crashes openroad unless a fanout check has run first in the session
report_check_types -max_slew -max_capacitance -max_fanout -violators
set antenna [check_antennas]
set setup [sta::endpoint_violation_count max]
set hold [sta::endpoint_violation_count min]
set slew [sta::max_slew_violation_count]
set cap [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
puts "drc $drc, antenna $antenna, setup $setup, hold $hold, slew $slew, cap $cap, fanout $fanout"

# power at 1.8 V: estimates from the flow's activity model, which propagates the activities of the
# inputs below through the logic, with the clock at 20 MHz; fire rises and falls once for each firing
# at a firing density of 0.15 in both modes
proc idd_ua {slow} {
  set_power_activity -input_ports {en} -activity 0 -duty 1
  set_power_activity -input_ports {auto_mode} -activity 0 -duty 0
  set_power_activity -input_ports {slow} -activity 0 -duty $slow
  set_power_activity -input_ports {fire} -activity 0.3 -duty 0.15
  report_power -scene typical
  set total [lindex [sta::design_power [sta::find_scene typical]] 3]
  return [expr {$total / 1.8 * 1e6}]
}
set idd_fast [idd_ua 0]
set idd_slow [idd_ua 1]

# figures: violations adds routing drc, antenna, setup and hold endpoints, slew, capacitance and
# fanout, counted over the three libraries
puts "violations = [expr {$drc + $antenna + $setup + $hold + $slew + $cap + $fanout}]"
puts [format "setup_slack_ns = %.3f" [expr {$setup_slack * 1e9}]]
puts [format "hold_slack_ns = %.3f" [expr {$hold_slack * 1e9}]]
puts [format "idd_fast_ua = %.2f" $idd_fast]
puts [format "idd_slow_ua = %.2f" $idd_slow]
