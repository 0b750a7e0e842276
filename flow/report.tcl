source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# timing with extracted parasitics and a 5% derate
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

foreach corner $::env(CORNERS) {
  foreach {name min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "no constrained $name path at the $corner corner"
    }
    puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
  }
}

# design rules of the routed database
set block [ord::get_db_block]
drt::check_drc -output_file $::env(REPORTS_DIR)/7_final_drc.rpt -marker_name final
puts "final_drc = [[$block findMarkerCategory final] getMarkerCount]"
puts "antenna_nets = [check_antennas -report_file $::env(REPORTS_DIR)/7_antenna.log]"
puts "max_slew = [sta::max_slew_violation_count]"
puts "max_capacitance = [sta::max_capacitance_violation_count]"

# check_placement stops the script with an error on any overlap or off-site cell, and returns nothing
check_placement -verbose
puts "placement = 0"

# a net with two or more pins and no wire is open
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] ni {SIGNAL CLOCK} } { continue }
  if { [$net getITermCount] + [$net getBTermCount] > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
