# brthold

A SKY130 standard-cell library of NCL (NULL Convention Logic) threshold gates
with hysteresis, drawn by hand in Magic on two stacked `sky130_fd_sc_hd` rows,
and a study in Tcl of which TH23 topology is fastest after extraction. The
request this library is built for is *NCL Threshold-Gate Library and TH23
Topology Study — the specification*; where this README and that document
differ, the specification rules.

A cell counts when it is clean in DRC and LVS, works after extraction, abuts,
and routes in a real block. Cells are compared with the kit's own
`sky130_fd_sc_hd__maj3_1`.

## The two commands

On a fresh machine of this project's kind (the EDA tools and `$PDK_ROOT` with
sky130A come with it; `scripts/setup.sh`, run by both commands, installs the
Debian packages the project uses when they are missing):

    make study     # the main job: build every cell from source, print the study table
    make test      # every gate, fault case and checker test; ends "N passed, N failed"

`.ci/run` calls `make test` with an empty HOME, prints the unmet list
(`UNMET.md`) first, and stops the run at the specification's 60 minutes.

## What is here

| path | what |
|---|---|
| `cells/<cell>/` | one folder a gate: `cell.tcl` (the definition: ports in order, function, sizes; every other view takes its port order from it), the hand-placed `.mag` (the layout source), the hand-written SPICE schematic, the Verilog model, the committed LEF |
| `tech/brthold.lef` | the library's own SITE (`brthold_dbl`, 0.46 x 5.44 um, CLASS CORE) |
| `lib/` | committed Liberty files, written from ngspice runs |
| `spec/values.tcl` | the one file of corners and their RC pairs, the block's SDC values, derates, limits and gate tolerances |
| `scripts/<step>/` | one short script a tool step: Magic (GDS, extraction, LEF, DRC), Netgen (LVS), KLayout (DRC, XOR), ngspice benches, the Liberty writer, OpenROAD |
| `mk/<area>.mk` | the Makefile's rules, one file an area |
| `block/` | the block placed and routed by OpenROAD to show the cells route |
| `tests/` | `run.tcl` and the test files `t_*.tcl`; `tests/cases/` holds inputs the project writes (planted faults as patches), `tests/fixtures/` files taken from elsewhere; `tests/misses.txt` lists failing cases kept in |
| `UNMET.md` | every row, cell and fault of the specification not built yet and every figure not met |

Generated views (GDS, extracted netlists, harnesses, reports, the routed block)
land in `build/`, outside git.

## Cells

All cells are double height (two 2.72 um `sky130_fd_sc_hd` rows, the upper one
flipped): VGND on both outer rails, joined inside the cell, VPWR in the middle,
SITE `brthold_dbl` (0.46 x 5.44 um, CLASS CORE, SYMMETRY X Y, defined in
`tech/brthold.lef`). Signal pins are on li1. Sizes are read from the committed
LEF files.

| cell | gate | topology | devices | size (um) |
|---|---|---|---|---|
| `brthold__th23st_1` | TH23 | static: set and hold networks | 20 | 5.06 x 5.44 |
| `brthold__th23ss_1` | TH23 | semi-static: weak feedback keeper (L = 1 um) | 12 | 3.22 x 5.44 |
| `brthold__th23cg_1` | TH23 | complex gate plus feedback: the 2-of-4 gate of A, B, C and Z | 19 | 4.14 x 5.44 |
| `brthold__th23cglp_1` | TH23 | th23cg redrawn by the leakage method: every device at W = 0.42 um | 19 | 4.14 x 5.44 |
| `brthold__th22st_1` | TH22 | static (the C-element) | 12 | 2.76 x 5.44 |
| `brthold__th12_1` | TH12 | OR2 (a TH1n gate needs no hysteresis) | 6 | 2.30 x 5.44 |

The Liberty file `lib/brthold__tt_025C_1v80.lib` holds every cell at tt
(25 C, 1.80 V), characterised by ngspice from each cell's Magic-extracted
netlist with parasitics. Each hysteresis gate is written with its output fed
back in its `function` (for example `(A&B)|(A&C)|(B&C)|(Z&(A|B|C))`) and
`dont_use : true`: a block instances the cells by name. TH34w2 and the other
weighted gates are on the unmet list.

## Sign-off gates

Each gate is a make target that exits non-zero on a miss; `CELL=c` picks one
cell, by default every cell of `CELLS`.

| target | what it checks |
|---|---|
| `make drc` | Magic `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`, front-end, back-end and off-grid rules switched on) report zero on the cell between the kit's tap cells in both rows and on an abutment array of 3 columns x 2 double rows with mirrored and flipped neighbours; then the rail check (the two VGND rails are one net inside the cell) |
| `make lvs` | Netgen against the hand schematic with the kit's set-up, once as set up and once with parallel merging off; "Circuits match uniquely", no property errors, empty JSON lists, and the same port order on both `.subckt` lines as the definition |
| `make lefcheck` | the committed LEF equals the regenerated one (white space only normalised), and every pin rectangle lies on a shape of its own net in the GDS |
| `make xor` | KLayout XOR of diffusion, poly and met1 against every `sky130_fd_sc_hd` cell, in all 8 orientations, whole cell and each row: no kit cell is equal |
| `make sim` | ngspice on the extracted netlist with R and C at tt and ss against the Verilog model on one fixed stimulus covering every set, hold and reset change, sampled at fixed times; then every held state held 5 ms: the output must not release before all inputs are back at NULL |
| `make liberty` | a fresh characterisation of every cell; the committed Liberty within 1 % or 0.5 ps of it, entry by entry; OpenSTA reads it and reports each arc; one arc a cell re-simulated by a separate bench within 5 % or 2 ps; every entry type against the separate bench; Verilog specify delays equal to the Liberty's |
| `make block` | the 4-bit dual-rail NCL register with completion detection (`block/ncl_reg4.v`), which instances every cell of `CELLS`, placed and routed by OpenROAD with `initialize_floorplan -additional_sites brthold_dbl`; 0 route violations, every supply pin on its rail, a functional run of the routed netlist, OpenSTA at tt, Magic `drc(full)` and the KLayout deck zero on the merged GDS, Magic extraction and Netgen LVS against the routed netlist with supply pins |
| `make study` | the study table below |

The planted faults (each a patch in `tests/cases/<area>/` applied by a test to
a copy of the tree) are applied to `brthold__th23st_1`; the other cells run
every gate clean. Tool traps met on the way are listed in the closing notes of
each issue.

## The study

`make study` measures every cell and the kit's `sky130_fd_sc_hd__maj3_1` with
one bench, from each cell's extracted netlist (the kit's maj3 from the kit's
SPICE, read in place): area from the LEF; delay on the input edge that makes
the output change (worst input order named), at 0.05 ns input slew and a load
of four kit `inv_1` inputs (9.21 fF); energy a transition; leakage over every
input vector and each held state, held for 5 ms with gmin 1e-21; and the hold
of every held state. The table is written to `build/study/study.txt`.

STUDY_TABLE_PLACEHOLDER

`make nfet-sweep` sweeps `nfet_01v8` at L = 0.15 um from W = 0.42 to 3.0 um at
tt: leakage per device and per um of width rise with W from the minimum width
up, with no inverse narrow-width effect, so the width of least leakage on
SKY130 is the minimum, 0.42 um (the paper's 90 nm process had its least
leakage above its minimum width). `brthold__th23cglp_1` is th23cg with every
pfet at minimum width and every nfet at that width.
