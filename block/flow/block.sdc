# One 5 ns clock; the DETFFs launch and capture on both of its edges
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [list [get_ports din] [get_ports recirculate] [get_ports load] [get_ports oe]]
set_input_delay 1.0 -clock clk $inputs
set_input_delay 1.0 -clock clk -clock_fall -add_delay $inputs
set_input_transition 0.15 $inputs

set outputs [all_outputs]
set_output_delay 1.0 -clock clk $outputs
set_output_delay 1.0 -clock clk -clock_fall -add_delay $outputs
set_load 0.01 $outputs
