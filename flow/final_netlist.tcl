# Final netlist with every cell's supply pins, fill included, for the SPICE view of the routed sequencer
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_pg.v
