# Counter constraints

create_clock -name clk -period 2.0 [get_ports CLK]
set_propagated_clock [all_clocks]

# Keep every slew and load inside the written tables
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 0.5 -clock clk [get_ports {EN SE SI}]
set_output_delay 0.5 -clock clk [all_outputs]
