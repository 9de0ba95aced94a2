# brt_orfs_demo.sdc -- constraints of the OpenROAD-flow-scripts demo design.
# The numbers are the block's SDC values of spec/values.tcl (clock, I/O
# delays, input transition, load, derates, limits), read from there through
# BRTHOLD_ROOT, which orfs/brthold.mk exports. The flow writes its own SDC
# after synthesis, so this file is read once.
if {![info exists ::env(BRTHOLD_ROOT)]} { error "brt_orfs_demo.sdc: BRTHOLD_ROOT is not set (include orfs/brthold.mk)" }
source [file join $::env(BRTHOLD_ROOT) spec values.tcl]
create_clock -name $spec(block_clock_name) -period $spec(block_clock_period) [get_ports $spec(block_clock_port)]
set_input_delay $spec(block_input_delay) -clock $spec(block_clock_name) [get_ports {a[*] en}]
set_output_delay $spec(block_output_delay) -clock $spec(block_clock_name) [get_ports {y[*] p}]
set_input_transition $spec(block_input_transition) [all_inputs]
set_load $spec(block_load) [all_outputs]
set_timing_derate -early $spec(block_derate_early)
set_timing_derate -late $spec(block_derate_late)
set_max_transition $spec(block_max_transition) [current_design]
set_max_capacitance $spec(block_max_capacitance) [current_design]
set_max_fanout $spec(block_max_fanout) [current_design]
