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
# Process corners of the simulations (simulation gate, study bench, sizing
# sweep): model section of the kit's combined model library, temperature and
# supply as the kit's hd Liberty files pair them (tt_025C_1v80, ss_100C_1v60,
# ff_n40C_1v95); the kit has no hd Liberty at sf or fs, which run at the
# typical 25 C, 1.80 V.  A corner also in spec(corners) must agree with it.
#   name   process temp vdd
set spec(process_corners) {
    tt     tt      25   1.80
    ss     ss      100  1.60
    ff     ff      -40  1.95
    sf     sf      25   1.80
    fs     fs      25   1.80
}
# Corners at which the library has a Liberty file (the slow-corner Liberty
# is on the unmet list).
set spec(liberty_corners) {tt}
# Corners at which the extracted cell is simulated against the Verilog model
# (the function), and those at which every held state is also held
# spec(hold_time_ms) (the rivals' sizing issue: function at all five process
# corners, holds at tt and ss).
set spec(sim_corners) {tt ss ff sf fs}
set spec(sim_hold_corners) {tt ss}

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

# Magic DRC of the cells' harnesses (scripts/magic/drc.tcl): the style the
# gates require in every Magic report, and the rules of that style that a
# lone cell (no tap beside it) must show in the same Magic session before a
# report counts: the tap and latch-up rules, which drc(fast) skips and the
# kit's KLayout deck does not have (so nothing else checks them).
set spec(magic_drc_style)          drc(full)
set spec(magic_drc_control_rules)  {nwell.4 LU.2 LU.3}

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
# Simulation gate (area sim), held-state current check: at each hold corner
# every held state is held again with this DC current drawn out of the
# cell's state node (Z=0 held, node high) or pushed into it (Z=1 held, node
# low); Z must stay in its band. Why 100 nA: far above the leakage a node
# that only leakage holds sees, far below what the weakest hold path or
# keeper drives. Figures of scripts/sim/hold_strength.tcl on the five
# hysteresis cells' R+C extractions of the layouts at ef73bae (2026-12-18),
# every held state, tt and ss:
#   leakage at the node, pinned at its held rail (op, gmin 1e-21, abstol
#   1e-15): greatest 3.69 nA (th23ss held1_C at ss; at tt 0.52 nA, the same
#   state); node high (Z=0 held) at most 13 pA (th23st held0_A at ss)
#   least current at which Z leaves its band (log ramp 100 pA..100 uA over
#   each 5 ms window): 4.67 uA (th23ss held0_B and held0_C at ss, its keeper
#   pfet; at tt 8.73 uA); th23st 7.59, th23cg 7.72, th23cglp 7.78, th22st
#   11.7 uA at ss (14.1, 14.5, 14.6, 21.6 uA at tt)
# 100 nA is 27 times the greatest leakage and 1/47 of the least hold current.
set spec(sim_hold_current_na) 100.0 ;# nA

# Study bench (area study): conditions of the study table and the nfet sweep.
set spec(study_corners)   {tt ss}  ;# corners of the table, tt first
set spec(study_slew)      0.05     ;# ns, input transition 10-90 % (linear ramp slew/0.8 0-100 %)
set spec(study_fanout)    4        ;# load on the output = fanout x ...
set spec(study_load_cell) sky130_fd_sc_hd__inv_1 ;# ... pin A capacitance of this kit cell (kit tt Liberty)
set spec(study_step)      3.0      ;# ns from one input edge to the next in the delay run
set spec(study_gmin)      1e-21    ;# S, gmin of the leakage and hold runs
set spec(study_abstol)    1e-22    ;# A, abstol of the leakage operating point
set spec(study_kit_cell)  sky130_fd_sc_hd__maj3_1 ;# the kit's majority gate beside our cells
# stage bench: each input driven from the ideal ramp through this many kit
# cells in series (kit SPICE), so that a cell pays for its own input
# capacitance; stage delay from the ramp's 50 %, pin-to-pin from the pin's
set spec(study_drive_cell)   sky130_fd_sc_hd__inv_1
set spec(study_drive_stages) 2
# Study hold strength (issue 8): the least DC current into or out of a held
# state's storing node that flips it, by bisection over 2^steps+1 currents
# spaced evenly on a log scale from lo to hi (scripts/study/holdstrength.tcl).
set spec(study_hold_strength_lo) 1e-12 ;# A, the bottom: about one reverse-biased junction's current under the default gmin (tool-traps note), below what leakage alone holds a node against
set spec(study_hold_strength_hi) 1e-3  ;# A, the top: the range's ends are tried only when the bisection ends there; a state that still holds at 1 mA reports "> 1 mA"
set spec(study_hold_strength_steps) 8  ;# bisection trials a state (one more at an end of the range): 256 intervals over 9 decades, a step of 8.4 %, fine enough to tell a factor of 2, in 8 rounds of one deck a corner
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

# Physical figures that no simulation gives, each checked against a reader of
# another source than its writer's (the LEF gate, scripts/lef/verdict.tcl; the
# Liberty gate's area check, scripts/liberty/gate.tcl). The case c-06's known
# answers (tests/fixtures/c-06/) are given to 0.0001 um2.
set spec(lef_antenna_abs)     0.0001 ;# um2, a LEF ANTENNAGATEAREA / ANTENNADIFFAREA against the devices-only netlist's sum
set spec(lib_area_abs)        0.0001 ;# um2, a Liberty area against the cell's boundary in the GDS

# Extraction (area cell): each net of an R+C netlist must carry the total
# capacitance of the same net in the C-only extraction of the same layout
# (every capacitor between the net and another net), within this fraction or
# this many fF, whichever is larger (the tolerance of the issue that found
# the R+C netlist counting wire capacitance twice; scripts/lib/rccap.tcl).
set spec(rc_cap_rel)          0.03
set spec(rc_cap_abs)          0.01   ;# fF

# Sizing sweep (make size CELL=<rival>, scripts/study/size.tcl).
set spec(size_w_min)         0.42   ;# um, least width (the kit's least hd width in use)
set spec(size_finger_max_n)  0.65   ;# um, widest nfet finger a row of our cells holds (diffusion between the rail's li1 and the poly-contact band)
set spec(size_finger_max_p)  1.00   ;# um, widest pfet finger a row holds
set spec(size_w_ratio)       1.1    ;# each finger width of the grid at least this times the one below
set spec(size_max_fingers)   3      ;# fingers of a folded device
set spec(size_keeper_l)      {0.15 0.3 0.5 0.75 1 1.5 2 3 4} ;# um, channel lengths of a keeper group
set spec(size_seed)          1      ;# seed of the third starting point
set spec(size_min_gain)      0.005  ;# a step is taken when it lowers the worst stage delay by more than this fraction
set spec(size_max_points)    60     ;# new points a start simulates at most
set spec(size_column_pitch)  0.28   ;# um, contacted diffusion beside a gate column (area estimate)
set spec(size_site_pitch)    0.46   ;# um, the hd site's width (area estimate)
# Local check after extraction: one grid step of a device group up or down in
# the extracted netlist must not lower the worst stage delay by more than this.
set spec(size_local_gain)    0.02

# pin access (area pins: scripts/openroad/pin_access.tcl, `make pins`).
# Least number of access points the detailed router's pin access must find
# for each signal pin of a library cell: points of every cost (pin_access
# -min_access_points pins_gen_target), least over four orientations. Why 4:
# it is the least that any signal pin of the kit's single-drive logic cells
# gets in the same count (and3_1 B, and3b_1 B, fa_1 CIN: 4; counted with
# OpenROAD 26Q2 on 86 combinational sky130_fd_sc_hd *_1 cells, no flops,
# latches, clock or delay cells, plus dfxtp_1 and buf_1); every other kit pin
# counted gets 6 or more. Below it: B and C of th23cg and th23cglp (3).
set spec(pins_min_access)  4
set spec(pins_gen_target)  50     ;# -min_access_points of that count
set spec(pins_max_runs)    400    ;# bound on the single-pin runs of one check
