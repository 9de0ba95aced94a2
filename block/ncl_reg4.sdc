# ncl_reg4.sdc -- constraints of the routed block (gate 7). Hand-written;
# every value equals the one in spec/values.tcl (tests/t_spec.tcl parses this
# file and compares each item with the specification's value).
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {x_t[*] x_f[*] ki}]
set_output_delay 2.0 -clock clk [get_ports {q_t[*] q_f[*] ko mj}]
set_input_transition 0.10 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 10 [current_design]
