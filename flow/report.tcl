# Sequencer sign-off figures

# load the routed block at both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB) { read_liberty -corner fast $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS)/6_final.spef
}
if { [llength [all_clocks]] != 1 } {
  error "expected one clock, found [llength [all_clocks]]"
}

# check the routing again on the final database
set drc_file $::env(REPORTS)/final_drc.rpt
file delete $drc_file
drt::check_drc -output_file $drc_file
if { ![file exists $drc_file] } {
  error "the DRC check wrote no $drc_file"
}
set drc [open $drc_file]
set route_violations [regexp -all -line {^violation type:} [read $drc]]
close $drc

# check antennas
set antenna_violations [check_antennas -report_file $::env(REPORTS)/final_antennas.log]
if { ![string is integer -strict $antenna_violations] } {
  error "check_antennas returned '$antenna_violations'"
}

# take the worst slack of the two corners
set setup_slacks {}
set hold_slacks {}
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  # An unconstrained design reports a slack of 1e30 rather than an error.
  if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
    error "no constrained path at the $corner corner"
  }
  puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
  lappend setup_slacks $setup
  lappend hold_slacks $hold
}
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  > $::env(REPORTS)/final_paths.rpt

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slacks]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slacks]]
