# Output port buffers sized as in the RTL view of the benches (benches/sequencer_rtl.sp)
# rst_p and gnd_n drive the gate drivers of the wide hv port switches.
foreach port [get_ports -filter "direction == output"] {
  set name [get_name $port]
  set cell [expr {$name in {rst_p gnd_n} ? "sg13g2_buf_4" : "sg13g2_buf_2"}]
  set drivers [get_pins -of_objects [get_nets $name] -filter "direction == output"]
  if {[llength $drivers] != 1} {
    error "port_buffers.tcl: output $name has [llength $drivers] drivers"
  }
  set buffer [get_cells -of_objects $drivers]
  if {![string match "sg13g2_buf_*" [get_property $buffer ref_name]]} {
    error "port_buffers.tcl: output $name is driven by [get_property $buffer ref_name], not a port buffer"
  }
  replace_cell [get_full_name $buffer] $cell
}
