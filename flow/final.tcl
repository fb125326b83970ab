# CORNERS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# ROUTED BLOCK
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/7_final.rpt w]

# SLACK AT EACH CORNER
check_setup -verbose
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded
  report_checks -scenes $corner -path_delay min -format full_clock_expanded
  puts $report "setup_slack $corner [sta::worst_slack -corner $corner -max]"
  puts $report "hold_slack $corner [sta::worst_slack -corner $corner -min]"
}

# ANTENNAS AND OPEN NETS
puts $report "antenna_nets [check_antennas -verbose]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
close $report
