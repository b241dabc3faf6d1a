# Sequencer constraints: the bench's 32.768 kHz clock, ports at a plain share of the period
current_design sequencer

set clk_period 30517.6
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# kit buffer edges at the inputs
set_input_transition 0.2 [all_inputs]

# next stages: an hv inverter and its wire on each output, the wide port switch driver on rst_p
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports rst_p]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
