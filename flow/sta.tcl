read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# derate of 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

if {![check_setup -verbose]} {
  error "the constraints leave paths unchecked"
}

proc connections {net} {
  set count 0
  set pins [$net connected_pin_iterator]
  while {[$pins has_next]} {
    $pins next
    incr count
  }
  $pins finish
  return $count
}

# every loaded net annotated
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation \n] {
  if {![string match " *" $line]} {
    continue
  }
  set name [string trim $line]
  if {[llength [get_pins -quiet $name]]} {
    # a pin with no net gives NULL
    set net [get_nets -quiet -of_objects [get_pins $name]]
  } else {
    set net [get_nets -quiet $name]
  }
  if {![llength $net]} {
    error "no net found for the driver $name"
  }
  if {$net ne "NULL" && [connections $net] > 1} {
    error "the net of $name has no parasitics"
  }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3

set out [open $::env(FLOW_SLACK) w]
puts $out "setup [sta::worst_slack -max]"
puts $out "hold [sta::worst_slack -min]"
close $out
