# Every cell of $(CELLS) through every per-cell sign-off gate, from source:
# DRC (Magic drc(full) and the kit's KLayout deck, between taps, in an
# abutment array and beside every kit logic cell, and the rail check), LVS
# against the hand schematic, the
# committed LEF against the regenerated one, the XOR against the kit's cells,
# and the extracted netlist against the Verilog model at each simulation
# corner. The planted faults of each gate run on brthold__th23st_1 in the
# area test files (t_drc, t_lvs, t_lef, t_xor, t_sim).
set ::cells [split [exec make -s -C $::T(root) --no-print-directory print-cells] " "]
# the DRC harnesses of every cell (the kit-neighbour one takes about two
# minutes a cell), built and checked by both decks at once; each cell's DRC
# gate below then judges its reports
test cells/drc-reports [list sh make -s -C $::T(root) --no-print-directory -j[exec nproc] drc-reports]
foreach c $::cells {
    foreach gate {drc lvs lefcheck xor sim} {
        test cells/$c/$gate [list sh make -s -C $::T(root) --no-print-directory $gate CELL=$c]
    }
}
