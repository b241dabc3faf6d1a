# Sequencer power grid on the switched supply
add_global_connection -net vdd_logic -pin_pattern {^VDD$} -power
add_global_connection -net vss -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power vdd_logic -ground vss

# Metal1 rails under the rows, TopMetal1 straps that also carry the block's supply pins
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 30.0 -offset 6.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
