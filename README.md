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
| `orfs/` | the library in OpenROAD-flow-scripts: the config fragment a design includes, the power-grid hooks, and a demo design (see "Using brthold in OpenROAD-flow-scripts") |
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

Every cell abuts every logic cell of `sky130_fd_sc_hd`, on either side, in
either row, either way round (the DRC gate's kit-neighbour harness, below).
The edges follow the kit's convention: implant and hvtp bands across the
whole cell, and the nitride poly cut (npc) drawn to both side edges in each
row's poly-contact band (y 0.975..1.345, mirrored 4.095..4.465 in the top
row), where every kit cell that draws npc at its edge has it too; every
other npc shape stays 0.27 um or more inside the side edges
(`draw_props` in `scripts/magic/draw_lib.tcl`). The kit's own cells do not
all agree: `o32ai_2` draws its band 0.005 um past its right edge, and
`conb_1` keeps npc 0.255 um inside its edges below and above the band, so a
cell's npc may neither stop short of the edge in the band nor reach the edge
off it.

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
| `make drc` | Magic `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`, front-end, back-end and off-grid rules switched on) report zero on three harnesses: the cell between the kit's tap cells in both rows; an abutment array of 3 columns x 2 double rows with mirrored and flipped neighbours; and the kit-neighbour harness (below). Then the rail check (the two VGND rails are one net inside the cell) |
| `make lvs` | Netgen against the hand schematic with the kit's set-up, once as set up and once with parallel merging off; "Circuits match uniquely", no property errors, empty JSON lists, and the same port order on both `.subckt` lines as the definition |
| `make lefcheck` | the committed LEF equals the regenerated one (white space only normalised), and every pin rectangle lies on a shape of its own net in the GDS |
| `make xor` | KLayout XOR of diffusion, poly and met1 against every `sky130_fd_sc_hd` cell, in all 8 orientations, whole cell and each row: no kit cell is equal |
| `make sim` | ngspice on the extracted netlist with R and C at tt and ss against the Verilog model on one fixed stimulus covering every set, hold and reset change, sampled at fixed times; then every held state held 5 ms: the output must not release before all inputs are back at NULL |
| `make liberty` | a fresh characterisation of every cell; the committed Liberty within 1 % or 0.5 ps of it, entry by entry; OpenSTA reads it and reports each arc; one arc a cell re-simulated by a separate bench within 5 % or 2 ps; every entry type against the separate bench; Verilog specify delays equal to the Liberty's |
| `make block` | the 4-bit dual-rail NCL register with completion detection (`block/ncl_reg4.v`), which instances every cell of `CELLS`, placed and routed by OpenROAD with `initialize_floorplan -additional_sites brthold_dbl`; 0 route violations, every supply pin on its rail, a functional run of the routed netlist, OpenSTA at tt, Magic `drc(full)` and the KLayout deck zero on the merged GDS, Magic extraction and Netgen LVS against the routed netlist with supply pins |
| `make study` | the study table below |

The kit-neighbour harness (`scripts/magic/harness_kit.tcl`, written to
`build/cells/<c>/drc/harness_kit.gds`) places the cell beside every logic
cell of `sky130_fd_sc_hd` (408 of the kit's 437 cells): each kit cell stands
between two copies of the cell in both rows of a double row, once as drawn
(R0 below, MX above) and once mirrored (MY below, R180 above), so it meets
the cell's right edge with its left side and the cell's left edge with its
right side; kit rows lie above and below every double row. Kit tap cells
stand between copies of the cell at most 25.76 um apart, so the harness is
tap-legal and both decks check the same layout; Magic writes its GDS with its
subcell-interaction shapes off. The 29 cells left out, each with its reason,
are listed in `scripts/lib/kitcells.tcl` and at the head of
`harness_kit.map`: fillers, taps, decoupling capacitors, the antenna diode,
the level shifters (two rows, a second supply and an isolated well) and the
two probe cells (a met5 pad each; two of them in neighbouring rows break
met5.2 and via4.1 between themselves). The gate names, for each error, the
kit neighbour and its side that it lies beside (`kit.neighbours.txt`). The
harnesses run from 211 x 419 um (`th12`) to 213 x 669 um (`th23st`). On this
machine (8 cores) a first harness of `th12` (410 neighbours, the probe cells
still in) took 17 s to write, Magic `drc(full)` 63 s and the KLayout deck
47 s, the two decks running side by side and nothing else;
`make -j12 drc` over the six cells took 3 to 4 minutes, and in the test run
at commit 3a72c51 (the other three lanes running beside it) building and
checking every harness of every cell (`cells/drc-reports`) took 265 s.

The planted faults (each a patch in `tests/cases/<area>/` applied by a test to
a copy of the tree) are applied to `brthold__th23st_1`; the other cells run
every gate clean. Among the DRC cases: the npc band pulled in from the right
edge 0.265 um (fails beside every kit neighbour on that side) and 0.270 um
(passes beside every kit neighbour but the mirrored `o32ai_2`, the one that
fails, on that one side). Tool traps met on the way are listed in the closing
notes of each issue.

## The study

`make study` measures every cell and the kit's `sky130_fd_sc_hd__maj3_1` with
one bench, from each cell's extracted netlist (the kit's maj3 from the kit's
SPICE, read in place): area from the LEF; delay on the input edge that makes
the output change (worst input order named), at 0.05 ns input slew and a load
of four kit `inv_1` inputs (9.21 fF); energy a transition; leakage over every
input vector and each held state, held for 5 ms with gmin 1e-21; and the hold
of every held state. The table is written to `build/study/study.txt`.

Figures of the run of `make study` inside the test run (`tclsh tests/run.tcl`,
case study/make-study-runs) at commit 3a72c51 on 2026-12-17 15:58 UTC, the
cells as committed now; tt is 25 C 1.80 V and ss 100 C 1.60 V. Each figure of the table is checked against a
separately written ngspice bench by `tests/t_study.tcl`.

| cell | corner | area um2 | rise ps (worst arc) | fall ps (worst arc) | energy/transition fJ | leakage min / mean / max pW (worst state) | hold |
|---|---|---|---|---|---|---|---|
| `brthold__th23st_1` | tt | 27.526 | 264.8 (B rise) | 342.7 (A fall) | 42.53 | 2.76 / 90.55 / 512.99 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th23ss_1` | tt | 17.517 | 250.3 (B rise) | 1016.9 (A fall) | 76.37 | 2.91 / 86.79 / 505.79 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th23cg_1` | tt | 22.522 | 261.1 (C rise) | 307.9 (A fall) | 44.10 | 2.77 / 91.70 / 508.81 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th23cglp_1` | tt | 22.522 | 437.7 (C rise) | 476.6 (A fall) | 38.19 | 4.08 / 13.71 / 27.00 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th22st_1` | tt | 15.014 | 197.7 (B rise) | 201.8 (A fall) | 34.04 | 2.73 / 125.05 / 508.90 (AB=01 Z=1) | 6/6 states held 5 ms |
| `brthold__th12_1` | tt | 12.512 | 139.5 (A rise) | 162.8 (A fall) | 27.83 | 3.12 / 182.03 / 504.60 (AB=01 Z=1) | 4/4 states held 5 ms |
| `sky130_fd_sc_hd__maj3_1` | tt | 10.010 | 157.8 (B rise) | 301.6 (C fall) | 23.82 | 2.84 / 6.22 / 12.43 (ABC=011 X=1) | none (no hysteresis): follows the majority, releases on partial returns |
| `brthold__th23st_1` | ss | 27.526 | 408.4 (B rise) | 492.6 (A fall) | 33.96 | 12.65 / 626.07 / 2722.84 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th23ss_1` | ss | 17.517 | 374.5 (B rise) | 835.8 (A fall) | 45.77 | 15.72 / 621.67 / 2712.99 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th23cg_1` | ss | 22.522 | 390.0 (C rise) | 444.4 (A fall) | 35.20 | 13.90 / 625.83 / 2718.80 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th23cglp_1` | ss | 22.522 | 721.1 (C rise) | 759.0 (A fall) | 30.22 | 6.26 / 75.61 / 202.48 (ABC=001 Z=1) | 11/11 states held 5 ms |
| `brthold__th22st_1` | ss | 15.014 | 297.4 (B rise) | 285.8 (A fall) | 27.23 | 8.72 / 775.81 / 2716.54 (AB=01 Z=1) | 6/6 states held 5 ms |
| `brthold__th12_1` | ss | 12.512 | 198.3 (A rise) | 230.9 (A fall) | 22.40 | 16.99 / 1155.18 / 2711.66 (AB=01 Z=1) | 4/4 states held 5 ms |
| `sky130_fd_sc_hd__maj3_1` | ss | 10.010 | 243.8 (B rise) | 499.2 (C fall) | 18.81 | 1.29 / 4.22 / 7.68 (ABC=011 X=1) | none (no hysteresis): follows the majority, releases on partial returns |

What the table says, at tt and ss alike:
- Fastest TH23 after extraction: the complex gate plus feedback (`th23cg`),
  worst edge 307.9 ps at tt, then the static rival (342.7 ps). The semi-static
  rival rises fastest (250.3 ps) but falls slowest (1016.9 ps): its reset stack
  of three pfets fights the keeper. A keeper sweep (on the unmet list with its
  figures) puts its fall near 470 ps with a keeper nfet of L = 2 um; that
  layout is not in the library yet.
- Every threshold gate's worst leakage state is a held 1 with one input high,
  where one pfet_01v8 of the reset stack (W = 1 um, standard threshold) is
  off; the kit's maj3, all high-threshold pfets, leaks far less on average
  (its SPICE gives no junction areas, so its junction leakage is not counted,
  while the extracted netlists of this library carry theirs).
- The leakage-sized `th23cglp` cuts mean leakage from 91.7 to 13.7 pW at tt
  (85 %) for 55-68 % more delay. At tt the kit's `pfet_01v8_hvt` leaks more at
  W = 0.42 um than at 0.65 or 1.0 um (2.25 against 1.44 and 1.50 pA in a
  one-device check made while drawing th23cglp), so "pfet at minimum width"
  is not least-leakage for the high-threshold pfets of this kit at tt; its
  Z=0 states leak slightly more than th23cg's (4.1 against 2.8 pW).

`make nfet-sweep` sweeps `nfet_01v8` at L = 0.15 um from W = 0.42 to 3.0 um at
tt: leakage per device and per um of width rise with W from the minimum width
up, with no inverse narrow-width effect, so the width of least leakage on
SKY130 is the minimum, 0.42 um (the paper's 90 nm process had its least
leakage above its minimum width). `brthold__th23cglp_1` is th23cg with every
pfet at minimum width and every nfet at that width.

## The block

`block/ncl_reg4.v` is the 4-bit dual-rail NCL register with completion
detection: each rail of each bit through a TH22 with the acknowledge input,
a TH12 a bit and a TH22 tree for completion, and a kit inverter for `ko`;
bits 0 and 1 have a dual-rail MAJ3 stage in front built from the TH23 rivals
(static and semi-static on bit 0, complex gate and its leakage-sized redraw on
bit 1), with kit flip-flops at the edges so that OpenSTA has a clock. Figures
of `make block` in the test run at commit 3a72c51 (2026-12-17, 15:58 UTC,
`build/block/summary.txt`): die 64.41 x 64.41 um, cell area 943.4 um2
(utilisation 34.2 %), 9 double-height and 19 unit rows, 0 route violations,
1864 supply pin shapes on their rails and 0 wrong, 18 handshake steps of the
routed netlist in Icarus with 0 mismatches, setup slack 7.263 ns and hold
slack 0.487 ns at tt, longest NCL path 1.789 ns (to `ko`), Magic `drc(full)`
0 errors, KLayout deck 0 items, LVS "Circuits match uniquely" with each
library cell compared as its own subcircuit. The ss timing is reported, not
gated: the library has no ss Liberty yet (on the unmet list).

## Using brthold in OpenROAD-flow-scripts

The cells run in OpenROAD-flow-scripts (`$FLOW_HOME`, platform `sky130hd`).
First build the views in this tree:

    make orfs-views    # each cell's GDS and LEF (build/cells/<c>/<name>.gds, .lef,
                       # the same as `make gds lef`) and the CDL netlist
                       # build/orfs/brthold.cdl (`make orfs-cdl`)

Then add one line to the design's `config.mk`, after `DESIGN_NAME` and
`PLATFORM`:

    include <brthold tree>/orfs/brthold.mk

`orfs/brthold.mk` takes the cell list from this Makefile's `CELLS` (`make
print-cells`; `BRTHOLD_CELLS` overrides it) and each cell's name and site
from `cells/<c>/cell.tcl`, stops with "missing views" when a view is not
built, and sets, in this order:

| variable | value | what for |
|---|---|---|
| `ADDITIONAL_LEFS` | `tech/brthold.lef`, then each cell's LEF from `make lef` (`build/cells/<c>/<name>.lef`; the committed `cells/<c>/<name>.lef` are equal to them, which `make lefcheck` checks) | the site file defines `SITE brthold_dbl`, which the cells' MACROs name; without it the floorplan stops with IFP-0018 |
| `ADDITIONAL_LIBS` | `lib/brthold__tt_025C_1v80.lib` | timing at tt; the cells are `dont_use`, so synthesis never picks them: instance them by name in the Verilog |
| `ADDITIONAL_GDS` | each cell's GDS from `make gds` (`build/cells/<c>/<name>.gds`) | the cells' layout in the merged final GDS (without it the merge fails) |
| `ADDITIONAL_SITES` | `brthold_dbl` | the floorplan calls `initialize_floorplan -additional_sites brthold_dbl`, which adds the double-height rows (R0 and MX) over the unit rows |
| `PDN_TCL` | `orfs/pdn.tcl` | the platform's own `pdn.tcl`, sourced unchanged, with every row of a site other than `unithd` hidden while `pdngen` runs |
| `POST_PDN_TCL` | `orfs/pdn_post.tcl` | creates the hidden rows again after `pdngen` and stops the flow if they differ from those before |

Why the power-grid hook: the platform's `pdn.tcl` draws its met1 rails with
`-followpins`, which follow every row. With the double-height rows present,
the stock grid puts VDD on every second VSS rail; the router still reports 0
violations. In a run of `orfs/design` with the stock grid (a test case), 139
supply-pin shapes lay on the wrong rail, the top VGND rail of the brthold
cells among them; that run stopped at the flow's own power-grid analysis in
the final report (PSM-0069, "Check connectivity failed on VSS"), after the
final DEF was written. The platform's tap-cell script and the flow's filler
placement need no hook: run with the double-height rows present, `tapcell`
placed the same 28 taps as with them hidden, and the fillers closed every
gap of the unit rows, with no overlap.

The power-grid scripts source `scripts/orfs/rows.tcl`, so keep `orfs/` and
`scripts/orfs/` together in the tree.

### The demo design and its checks

`orfs/design/` is a small design (Verilog, SDC from `spec/values.tcl`,
`config.mk`) that instances each cell of `CELLS` by name beside kit
flip-flops and logic.

    make orfs-flow     # synthesis to 6_final.gds, WORK_HOME = build/orfs/run
    make orfs-check    # the four checks below, each one's verdict in build/orfs/check/summary.txt

| target | what it checks |
|---|---|
| `orfs-check-route` | the router's count is 0 in the flow's route metrics (`5_2_route.json`), its violation report (`5_route_drc.rpt`) and the last count of its log, and the three agree |
| `orfs-check-rails` | every supply pin of every instance on a met1 rail of its own net: VGND on both outer rails of our cells, VPWR in the middle (the block's `scripts/openroad/check_rails.tcl` on the final DEF, whose VDD/VSS nets `scripts/orfs/rail_def.tcl` renames to the kit pin names VPWR/VGND the check expects) |
| `orfs-check-klayout` | the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid) on `6_final.gds`: zero items |
| `orfs-check-lvs` | Magic extraction of `6_final.gds` and Netgen against the final netlist with supply pins, each brthold cell compared as its own subcircuit |

In the test run at commit 3a72c51 (`tests/t_orfs.tcl`, lane 3): the flow took
83 s; 312 instances on a 49 x 49 um die, 8 double-height and 17 unit rows;
0 route violations; 1327 supply pin shapes on their rails and 0 wrong; the
KLayout deck 0 items; LVS "Circuits match uniquely" with the six cells as
subcircuits. The planted case (the platform's `pdn.tcl` used as is) put 139
supply pin shapes on the wrong rail, while the router reported 0. The whole
test file took 197 s.

### Netlists for LVS

- A netlist with supply pins: `write_verilog -include_pwr_gnd` from
  `6_final.odb` (`scripts/orfs/pwr_netlist.tcl`; `make orfs-check-lvs`
  writes `build/orfs/check/lvs/<top>_pwr.v`).
- CDL: `build/orfs/brthold.cdl` from the hand schematics, one `.SUBCKT` a
  cell, device lines in the form the kit's CDL uses
  (`MMN1 ZB A sn1 VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1`).

The flow's own `make lvs` fails as installed on this machine: its KLayout
LVS deck stops while reading the platform's CDL (`sky130hd.cdl`, at
`sky130_fd_sc_hd__macro_sparecell`: "Pin count mismatch between circuit
definition and circuit call"), with or without our cells. (To give it our
cells, concatenate the platform's CDL and `build/orfs/brthold.cdl` and pass
`CDL_FILE=` on the make command line; the platform's `config.mk` sets
`CDL_FILE` after the design's.) Do LVS as the block does:

1. Magic (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`):
   `gds read 6_final.gds`, `load <top>`, `extract all`, `ext2spice lvs`.
2. Netgen (`netgen -batch`): `readnet spice` the extracted netlist as one
   circuit; `readnet spice` the kit's `sky130_fd_sc_hd.spice` and each
   `cells/<c>/<name>.spice`, then `readnet verilog` the netlist with supply
   pins, as the other; `lvs` on `<top>` with the kit's
   `$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`, with `-json`.

`make orfs-check-lvs` runs exactly these steps (`scripts/block/extract.tcl`,
`scripts/block/lvs_netgen.tcl`) and judges the report with
`scripts/block/verdict.tcl`: "Circuits match uniquely.", no property errors,
empty JSON lists (netgen exits 0 on a mismatch, so its exit code says
nothing).

## Notes

- Tool traps met on this machine are in the closing notes of each issue;
  those seen before are in the shared notes on SKY130 tool traps.
- Where a package named in the specification is not served here, the nearest
  one that is would be named in this section; every tool the specification
  names (Magic, Netgen, KLayout, ngspice, OpenROAD, OpenSTA) is on this kind
  of machine, so none was replaced.
