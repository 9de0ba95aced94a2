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

| cell | gate | topology | status |
|---|---|---|---|
| `brthold__th23st_1` | TH23 | static (set and hold networks) | see below |

The other rivals, TH22, TH12 and the weighted gates are on the unmet list.

