# brthold -- the project's one file of specification values: corners and
# their RC pairs, the block's SDC and derates, design limits, and the
# tolerances of each gate. Every script and test reads these from here
# (source spec/values.tcl; values are in the array `spec`).
# Units: ns, pF, V, degrees C, um, unless a name says otherwise.

# Corners. Each simulation corner pairs a model corner, temperature and
# supply with the RC rule deck used for the block at that corner and the kit
# Liberty file the block's kit cells are timed with.
#   name   process temp vdd   rc   kit liberty corner
set spec(corners) {
    tt     tt      25   1.80  nom  tt_025C_1v80
    ss     ss      100  1.60  max  ss_100C_1v60
}
# Corners at which the library has a Liberty file (the slow-corner Liberty
# is on the unmet list).
set spec(liberty_corners) {tt}
# Corners at which the extracted cell is simulated against the Verilog model.
set spec(sim_corners) {tt ss}

# Block SDC and derates
set spec(block_clock_name)    clk
set spec(block_clock_port)    clk
set spec(block_clock_period)  10.0
set spec(block_input_delay)   2.0
set spec(block_output_delay)  2.0
set spec(block_input_transition) 0.10
set spec(block_load)          0.005
set spec(block_derate_early)  0.95
set spec(block_derate_late)   1.05
set spec(block_max_transition) 1.5
set spec(block_max_capacitance) 0.2
set spec(block_max_fanout)    10

# Liberty characterisation grid (input transition in ns, load in pF)
set spec(lib_slews) {0.01 0.05 0.15 0.5 1.5}
set spec(lib_loads) {0.0005 0.002 0.006 0.02 0.06}
set spec(lib_max_transition) 1.5

# Gate tolerances
set spec(lib_regen_rel)   0.01    ;# committed Liberty vs a fresh regeneration
set spec(lib_regen_abs)   0.0005  ;# ns (0.5 ps), whichever is larger
set spec(lib_resim_rel)   0.05    ;# one arc re-simulated vs its table
set spec(lib_resim_abs)   0.002   ;# ns (2 ps), whichever is larger
set spec(ci_minutes)      60      ;# CI ends within this
# Sample times of the simulation gate lie this far after each stimulus step
# ends, and the output must be within this fraction of VDD of its rail.
set spec(sim_settle)      5.0     ;# ns after each input step
set spec(sim_logic_frac)  0.1     ;# a 0 is below 10% of VDD, a 1 above 90%
# A held state is judged after this long with all inputs at the hold level.
set spec(hold_time_ms)    5.0

# Simulation gate (area sim): the stimulus's step period and input edge
# (ns), the load on Z (pF), and the time step of the long hold run (ns).
set spec(sim_step)        10.0    ;# ns from one input step to the next
set spec(sim_edge)        0.1     ;# ns, 0-100% ramp of each input edge
set spec(sim_load)        0.005   ;# pF on Z
set spec(sim_hold_step)   10000.0 ;# ns, .tran step of the hold run

# Study bench (area study): conditions of the study table and the nfet sweep.
set spec(study_corners)   {tt ss}  ;# corners of the table, tt first
set spec(study_slew)      0.05     ;# ns, input transition 10-90 % (linear ramp slew/0.8 0-100 %)
set spec(study_fanout)    4        ;# load on the output = fanout x ...
set spec(study_load_cell) sky130_fd_sc_hd__inv_1 ;# ... pin A capacitance of this kit cell (kit tt Liberty)
set spec(study_step)      3.0      ;# ns from one input edge to the next in the delay run
set spec(study_gmin)      1e-21    ;# S, gmin of the leakage and hold runs
set spec(study_abstol)    1e-22    ;# A, abstol of the leakage operating point
set spec(study_kit_cell)  sky130_fd_sc_hd__maj3_1 ;# the kit's majority gate beside our cells
set spec(sweep_l)         0.15     ;# um, channel length of the nfet width sweep
set spec(sweep_w)         {0.42 3.0 0.02} ;# um, nfet width sweep: first last step

# Liberty area: tolerances of the regeneration check for entries that are not
# times (the relative term is lib_regen_rel), and of the comparison of each
# Liberty entry type with the separate bench (times use lib_resim_rel/abs).
set spec(lib_regen_abs_cap)    1e-6   ;# pF
set spec(lib_regen_abs_leak)   1e-5   ;# nW
set spec(lib_regen_abs_energy) 1e-5   ;# pJ
set spec(lib_indep_energy_rel) 0.10   ;# internal energy of an event
set spec(lib_indep_energy_abs) 0.0005 ;# pJ
set spec(lib_indep_cap_rel)    0.10   ;# input capacitance (small-signal mean vs charge)
set spec(lib_indep_leak_rel)   0.05   ;# leakage of a held state after hold_time_ms
