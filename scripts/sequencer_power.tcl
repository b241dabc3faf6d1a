# Sequencer power over one decision, OpenSTA in OpenROAD on the synthesised netlist
foreach name {TECH_LEF CELL_LEF LIBERTY NETLIST VCD SCOPE EDGE_NS OUTPUT_BUFFERS DEFAULT_BUFFER} {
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

# 32.768 kHz bench clock
create_clock -name clk -period [expr {1.0e9 / 32768.0}] [get_ports clk]

# An ideal clock takes its slew from set_clock_transition and ignores the port's, so the clock is
# propagated and every input, the clock included, gets the bench's edge at its port.
set_propagated_clock [all_clocks]
set_input_transition $::env(EDGE_NS) [all_inputs]

# next stages: the kit output buffers that netlist_to_spice.py puts on every output
array set output_buffers $::env(OUTPUT_BUFFERS)
foreach port [get_ports -filter "direction == output"] {
  set name [get_name $port]
  set buffer [expr {[info exists output_buffers($name)] ? $output_buffers($name) : $::env(DEFAULT_BUFFER)}]
  set_load [get_property [get_lib_pins */$buffer/A] capacitance] $port
}

read_vcd -scope $::env(SCOPE) $::env(VCD)

# registers and the cells on the clock port, for the checks in sequencer_power.py
proc library_pin {pin} {
  set cell [get_cells -of_objects $pin]
  return [get_lib_pins */[get_property $cell ref_name]/[get_property $pin lib_pin_name]]
}

foreach cell [all_registers -cells] {
  puts "register [get_full_name $cell]"
}
foreach pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  puts "clock_load [get_full_name $cell] [get_property $cell ref_name] [get_property $pin lib_pin_name]"
  foreach output [get_pins -of_objects $cell -filter "direction == output"] {
    set load 0.0
    foreach sink [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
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
