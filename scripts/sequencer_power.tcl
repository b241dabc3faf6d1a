# Sequencer power over one decision, OpenSTA in OpenROAD on the routed netlist
foreach name {TECH_LEF CELL_LEF LIBERTY NETLIST SDC SPEF VCD SCOPE EDGE_NS} {
  if {![info exists ::env($name)]} {
    puts stderr "sequencer_power.tcl: $name is not set"
    exit 1
  }
}

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer

# the flow's clock, port loads and input edges, then the routed parasitics
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# An ideal clock takes its slew from set_clock_transition and ignores the port's, so the clock is
# propagated and every input, the clock included, gets the bench's edge at its port.
set_propagated_clock [all_clocks]
set_input_transition $::env(EDGE_NS) [all_inputs]

read_vcd -scope $::env(SCOPE) $::env(VCD)

# registers and the cells on the clock port, for the checks in sequencer_power.py
proc library_pin {pin} {
  set cell [get_cells -of_objects $pin]
  return [get_lib_pins */[get_property $cell ref_name]/[get_property $pin lib_pin_name]]
}

proc wire_capacitance {net} {
  sta::redirect_string_begin
  report_net -digits 6 [get_full_name $net]
  set text [sta::redirect_string_end]
  # a range "low-high" where the two transitions differ
  if {![regexp {Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?\s*\n} $text -> low high]} {
    error "sequencer_power.tcl: no wire capacitance for [get_full_name $net]"
  }
  return [expr {$high eq "" ? $low : max($low, $high)}]
}

foreach cell [all_registers -cells] {
  puts "register [get_full_name $cell]"
}
foreach pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  puts "clock_load [get_full_name $cell] [get_property $cell ref_name] [get_property $pin lib_pin_name]"
  foreach output [get_pins -of_objects $cell -filter "direction == output"] {
    set net [get_nets -of_objects $output]
    set load [wire_capacitance $net]
    foreach sink [get_pins -of_objects $net -filter "direction == input"] {
      set load [expr {$load + [get_property [library_pin $sink] capacitance]}]
    }
    puts "clock_net_load_pf [get_full_name $cell] $load"
  }
}

puts "begin annotation"
report_activity_annotation -report_unannotated
puts "end annotation"

puts "begin power"
report_power -digits 6
puts "end power"

foreach pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  puts "begin cell_power [get_full_name $cell]"
  report_power -instances $cell -digits 6
  puts "end cell_power"
}
