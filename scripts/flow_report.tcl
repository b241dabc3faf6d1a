# Routed sequencer timed at the slow and fast corners with a 5% derate, OpenSTA in OpenROAD
foreach name {RESULTS SLOW_LIBERTY FAST_LIBERTY} {
  if {![info exists ::env($name)]} {
    puts stderr "flow_report.tcl: $name is not set"
    exit 1
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc

# The flow extracts with one rule set, so both corners take the same routed parasitics.
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

set_cmd_units -time ns
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics, with the drivers that have nothing to drive (CTS dummy loads)
puts "begin annotation"
report_parasitic_annotation -report_unannotated
puts "end annotation"
proc has_loads {pin} {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} {
    return 0
  }
  return [expr {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
                + [llength [get_ports -quiet -of_objects $net]] > 0}]
}
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  if {![has_loads $pin]} {
    puts "dangling [get_full_name $pin]"
  }
}

puts "begin constraints"
check_setup -verbose
puts "end constraints"

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "begin slack $corner $check"
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4
    puts "end slack"
  }
}

# worst paths, for the reader
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -digits 4
  report_checks -path_delay min -corner $corner -digits 4
}
