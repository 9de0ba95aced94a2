# brthold

A SKY130 standard-cell library of NCL (NULL Convention Logic) threshold gates
with hysteresis, drawn by hand in Magic on two stacked `sky130_fd_sc_hd` rows,
and a study in Tcl of which TH23 topology is fastest after extraction. The
request this library is built for is *NCL Threshold-Gate Library and TH23
Topology Study — the specification*; where this README and that document
differ, the specification rules.

A cell counts when it is clean in DRC and LVS, works after extraction, abuts,
and routes in a real block. Cells are compared with the kit's own
`sky130_fd_sc_hd__maj3_1` and with what the kit's cells can build of each
gate (the study, below).

## The two commands

On a fresh machine of this project's kind (the EDA tools and `$PDK_ROOT` with
sky130A come with it; `scripts/setup.sh`, run by both commands, installs the
Debian packages the project uses when they are missing):

    make study     # the main job: build every cell from source, print the study table
    make test      # every gate, fault case and checker test; ends "N passed, N failed"

`.ci/run` calls `make test` with an empty HOME, prints the unmet list
(`UNMET.md`) first, and stops the run at the specification's 60 minutes.

### What CI costs, and on what machine it fits

`make test` builds every cell's views, then runs the test files in five
lanes at once (`tests/run.tcl`: the cells' gates; the Liberty gate and the
faults made from each cell's sources; the block, the flow drop-in, the spec
ties and pin access; the study; the sizing and local checks), and inside a
lane each pool of tool runs takes as many jobs as the machine has cores
(`JOBS`, else `nproc`). Every test prints its wall time and its CPU time
(its own and that of the commands it waited for).

Runs of fresh clones on this session's machine (8 cores, AMD EPYC, 23 GiB),
2026-12-18, each with `shared/` beside it:

| run | commit | cores | command | wall | CPU, user + system | result |
|---|---|---|---|---|---|---|
| 1 | d500f38 | 8, other sessions' work beside it | `CI=true bash .ci/run` | 36 min 7 s | 9612 s | 728 passed, 10 failed (a test file's global `spec` array and the study report not yet committed; both mended after) |
| 2 | 34a2aa4 | 6 (`taskset -c 2-7`), run 3 on the other 2 | `CI=true bash .ci/run` | 37 min 29 s | 12233 s | 744 passed, 0 failed |
| 3 | 34a2aa4 | 2 (`taskset -c 0,1`), run 2 then 4 and 5 on the other 6 | `make test`, empty HOME, no CI time limit (the tool time limits of then in force) | 1 h 40 min 28 s | 12005 s | 741 passed, 3 failed (the three pin-access tests: pin access ran past its 600 s time limit, mended in 37a6c12) |
| 4 | ae212de | 6 (`taskset -c 2-7`), run 3 beside it | `CI=true bash .ci/run` | 37 min 31 s | 12292 s | 744 passed, 0 failed |
| 5 | 37a6c12 | 6 (`taskset -c 2-7`), run 3 beside it for its first 21 minutes | `CI=true bash .ci/run` | 36 min 1 s | 11948 s | 744 passed, 0 failed |
| 6 | 20265ab | 8, nothing else running | `HOME=$(mktemp -d) bash .ci/run` | 26 min 23 s | 10755 s | 744 passed, 0 failed |
| 7 | 57b17b3 | 8, single test files of this session beside it (t_block, t_drc) | `HOME=$(mktemp -d) bash .ci/run` | 20 min 7 s | not measured | 819 passed, 0 failed |
| 8 | 942f24b | 8, nothing else running | `HOME=$(mktemp -d) /usr/bin/time bash .ci/run` | 20 min 40 s | 7941 s | 855 passed, 0 failed |

The CPU time of the same tests grows when every core is busy (9612 s in run
1, 12233 s in run 2).

CI does **not** end within the specification's 60 minutes on a machine of
2 cores, the smallest of this project's kind: the tests need 160 to 205
CPU-minutes, so two cores busy all the time take at least 80 minutes (run
3: 1 h 40 min). It fits on a machine of 6 or 8 cores, the kind of machine this
session had and its CI runs on (run 6: 26 minutes on 8 cores alone; runs 1, 2, 4, 5: 36 to 38 minutes with other work on the machine). The CPU
goes where the checks are (CPU of run 1): the DRC harnesses of every cell
beside all 408 kit logic cells in both decks (`cells/drc-reports`, 1430 s;
the pair harness came after run 1 and adds about 10 s) and the DRC fault cases on copies (797 s);
the study and its separate bench (1155 s and 848 s, the hold strength's
separate bench 306 s); the local check after extraction on three rivals and
its planted case (268 to 367 s each); the Liberty gate's fresh
characterisation and separate bench (842 s); the simulation gate on every
cell at five corners (334 s) and its fault cases (846 s); the flow
drop-in's two runs of OpenROAD-flow-scripts (526 s). On 2 cores the tool
time limits fired where nothing hung (pin access at 600 s in run 3): each
tool run's limit is now CI's whole time, spec(ci_minutes) (`TOOL_TIMEOUT`
in the Makefile), so only CI's own limit ends a slow run, and a run that
hangs still ends. What was changed to save time, and how each changes what
is checked: the local check ran the simulation gate (five corners and two 5
ms holds) on every step of every device group; now it runs it on the drawn
point and on each step better than the limit only, after the delays are
known, and reports "not run (not needed...)" for the other steps. Its
verdict is the same (a step not better than the limit was "ok" whatever the
gate said), but those steps no longer get a gate verdict of their own. The
two DRC fault cases at npc.2 each built and checked the whole kit-neighbour
harness; now both read one run with all 408 neighbours: drc/kit_gap_at_rule_passes
checks there that no neighbour but o32ai_2 has an item in either deck,
where before it checked a separate run without o32ai_2 in the harness. The
sizing tests moved to a lane of their own, beside the study instead of after
it. No test was removed; the list of tests grew with these issues (671 at
c2b3945, 744 at 20265ab, 855 at 942f24b). This is on the unmet list.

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
| `reports/sizing/` | the committed sizing reports: one CSV a rival (`make size`), and the local check after extraction of a redrawn rival (`make size-local`) |
| `reports/study/study.txt` | the study table of the last `make study` whose output was committed, its commit and date in its first lines |
| `UNMET.md` | every row, cell and fault of the specification not built yet and every figure not met |

Generated views (GDS, extracted netlists, harnesses, reports, the routed block)
land in `build/`, outside git.

## Cells

All cells are double height (two 2.72 um `sky130_fd_sc_hd` rows, the upper one
flipped): VGND on both outer rails, joined inside the cell, VPWR in the middle,
SITE `brthold_dbl` (0.46 x 5.44 um, CLASS CORE, SYMMETRY X Y, defined in
`tech/brthold.lef`). Signal pins are on li1; Z of `th23cg`, `th23cglp` and
`th23ss` and each input of `th23ss` have met1 shapes as well (the committed
LEF files list them; Z of `th12`, `th22st` and `th23st` is on li1 alone). Sizes are read from the committed LEF files.

Every cell abuts every logic cell of `sky130_fd_sc_hd`, on either side, in
either row, either way round (the DRC gate's kit-neighbour harness, below).
The edges follow the kit's convention: implant bands (nsdm, psdm) across the
whole cell, and the nitride poly cut (npc) drawn to both side edges in each
row's poly-contact band (y 0.975..1.345, mirrored 4.095..4.465 in the top
row), where every kit cell that draws npc at its edge has it too; every
other npc shape stays 0.27 um or more inside the side edges
(`draw_props` in `scripts/magic/draw_lib.tcl`). The high-Vt implant (hvtp)
follows one edge convention of its own (`scripts/magic/draw_lib.tcl`,
checked when a cell is drawn): within 0.38 um of each side edge (hvtp.2) a
cell's hvtp is *none* (it stays 0.38 um or more inside the edge), *both* (one
rectangle over both rows' pfets, y 1.25..4.19, to the edge, as in the kit's
double-height level shifters), *upper* (y 2.775..4.19 to the edge, nothing
lower) or *lower* (y 1.25..2.395, nothing higher), and never the kit's band
of one row alone: two of those from two cells, one in each row, touch at a
corner on the middle rail and break hvtp.1 and hvtp.2 of the kit's KLayout
deck, which Magic's `drc(full)` does not see. Up to commit c2b3945 four cells
drew the upper row's band and two the lower row's, and 16 of the 36 ordered
pairs broke the deck side by side (the case c-02). Any two of the four
states meet cleanly in any orientation (upper against lower at 0.38 um, the
rule); beside a kit cell, which draws hvtp across its row in every row it
stands in, taps and fillers included, all four pass. Upper and lower are
used only where an hvt pfet in one row and a standard pfet in the other
stand within 0.56 um of the same edge, so that neither none nor both fits:
the left edges of `th23cglp` (lower), `th23ss` and `th23st` (upper).
`th22st` is *both* at its left edge, every other edge is *none*. hvtp keeps
0.18 um from every standard pfet gate (the design rules' hvtp.4; neither
deck checks it against mask hints, the draw step does): no device changed
its threshold flavour (the devices-only netlists are the same before and
after the redraw). The kit's own cells do not
all agree: `o32ai_2` draws its band 0.005 um past its right edge, and
`conb_1` keeps npc 0.255 um inside its edges below and above the band, so a
cell's npc may neither stop short of the edge in the band nor reach the edge
off it.

| cell | gate | topology | devices | size (um) |
|---|---|---|---|---|
| `brthold__th23st_1` | TH23 | static: set and hold networks; drawn at its sweep's point, reset stack and output pfet as two fingers of 0.54 um (below) | 24 | 5.52 x 5.44 |
| `brthold__th23ss_1` | TH23 | semi-static: weak feedback keeper (nfet W 0.42 L 0.5 um, pfet W 0.42 L 1 um hvt); drawn at its sweep's point with the reset stack as three fingers of 0.79 um, then two steps of the local check (below) | 20 | 5.06 x 5.44 |
| `brthold__th23cg_1` | TH23 | complex gate plus feedback: the 2-of-4 gate of A, B, C and Z; drawn at its sweep's point, reset stack as two stacks of 0.54 um | 22 | 5.52 x 5.44 |
| `brthold__th23cglp_1` | TH23 | the complex gate by the leakage method: every device at W = 0.42 um (pfets at the least width; nfets at the width of least leakage of `make nfet-sweep`, also 0.42 um), on th23cg's first-draft floor plan (9 sites) | 19 | 4.14 x 5.44 |
| `brthold__th22st_1` | TH22 | static (the C-element) | 12 | 2.76 x 5.44 |
| `brthold__th12_1` | TH12 | OR2 (a TH1n gate needs no hysteresis) | 6 | 2.30 x 5.44 |

The Liberty file `lib/brthold__tt_025C_1v80.lib` holds every cell at tt
(25 C, 1.80 V), characterised by ngspice from each cell's Magic-extracted
netlist with parasitics (below).

### The extracted netlist with parasitics

`make extract` writes, for each cell, the devices-only netlist for LVS
(`build/cells/<c>/<name>.lvs.spice`) and the netlist with R and C
(`<name>.rc.spice`) that the simulation gate, the Liberty file, the study and
the sizing read. Magic's own R+C output (`extresist` on every signal net,
then `ext2spice extresist on`) counts wire capacitance twice: `extresist`
adds every coupling capacitance of a net to its capacitance to substrate and
spreads it over the net's resistor nodes, while `ext2spice` keeps the
original coupling capacitors and the port node's lumped capacitance too
(Magic issue 550, open at the Magic 8.3.629 of this machine). Up to commit
c2b3945 the library was characterised from that output: every port net
carried 1.47 to 1.78 times its wiring capacitance, and the Liberty input
capacitances were 6 to 31 % high (the case c-01, `tests/fixtures/c-01/`).

Now the extraction keeps only Magic's resistor network from that output
(`build/cells/<c>/extract/<name>.rcraw.spice`, kept for reference) and puts
on it the capacitors of the C-only extraction of the same `.ext`
(`ext2spice cthresh 0` without extresist, `extract/<name>.c.spice`),
`scripts/lib/rccap.tcl`: a capacitor to a net without resistor nodes (the
substrate, the wells, the supplies) is spread over the net's resistor nodes
in proportion to the share extresist gave each node; a capacitor between two
resistive nets joins their main nodes (the port node where there is one,
else the node of greatest share). Every net then carries exactly the C-only
extraction's total, split between substrate and each other net as that
extraction splits it. The extraction step fails when a net's total differs
from the C-only extraction's by more than spec(rc_cap_rel) or
spec(rc_cap_abs) (3 % or 0.01 fF), and `tests/t_extract.tcl` checks every
net of every cell again with a reader of its own, the port nets against the
case c-01's figures (made apart from this project), each Liberty input
capacitance within 10 % of the case's, the comparison just past and just
inside each side and term of its limit, and a planted bug (Magic's own R+C
output written as it is) that must fail. The same procedure makes the kit
cells' extractions of the study (`make kit-extract`) and the netlists that
keep supply resistance (`make extract-supply`).

The Liberty file was characterised again from these netlists (`make
liberty-commit`, 2026-12-18 08:12 to 08:23 UTC, and th23cg again 08:23 to
08:28 after a test had overwritten its netlist during the first run; the
extraction of the working tree committed as 51124f6; the file committed at
d500f38). Its input capacitances now lie within -0.8
to +4.2 % of the case c-01's figures (they were +6 to +31 % above them), and
against the figures the issue's separate re-simulation gave on netlists with
the right totals: `brthold__th23cglp_1` cell_rise A->Z at 0.01 ns and 0.5
fF is 0.2458 ns in the file against 0.2445 ns (+0.6 %; it was 0.2671, +9
%), rise_transition 0.1431 ns against 0.1436 ns (-0.3 %; it was +23 %). Each hysteresis gate is written with its output fed
back in its `function` (for example `(A&B)|(A&C)|(B&C)|(Z&(A|B|C))`) and
`dont_use : true`: a block instances the cells by name. TH34w2 and the other
weighted gates are on the unmet list.

## Sign-off gates

Each gate is a make target that exits non-zero on a miss; `CELL=c` picks one
cell, by default every cell of `CELLS`.

| target | what it checks |
|---|---|
| `make drc` | Magic `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`, front-end, back-end and off-grid rules switched on) report zero on three harnesses of each cell: the cell between the kit's tap cells in both rows; an abutment array of 3 columns x 2 double rows with mirrored and flipped neighbours; and the kit-neighbour harness (below); then the rail check (the two VGND rails are one net inside the cell). A Magic report counts only when Magic ran in `drc(full)` (`spec(magic_drc_style)`, read back from Magic after the check and written in the report's first line) and, in the same session and by the same procedure, the cell checked alone (no tap beside it) showed each of the tap and latch-up rules nwell.4, LU.2 and LU.3 (`spec(magic_drc_control_rules)`; `CONTROL` lines of the report): `drc(fast)` skips those rules and the KLayout deck has none, so a session that does not run them would pass any harness's taps. The report's "euclidean on" is the script's setting as written, not read back: Magic prints the distance measure to its log and returns nothing to the script. And on one harness of the library, the pair harness (below): every cell beside every cell. `make drc` passes only when every cell's verdict (`build/cells/<c>/drc/verdict.txt`) and the pair verdict (`build/pairs/drc/verdict.txt`) pass; `make drc CELL=c` judges c's own harnesses and the pair harness of the whole library; `make drc-pairs` the pair harness alone |
| `make lvs` | Netgen against the hand schematic with the kit's set-up, once as set up and once with parallel merging off; "Circuits match uniquely", no property errors, empty JSON lists, and the same port order on both `.subckt` lines as the definition |
| `make lefcheck` | the committed LEF equals the one `make lef` regenerates (white space only normalised); then each figure of both LEFs against a source the LEF writer did not make (`scripts/lef/verdict.tcl`): `VERSION`, `BUSBITCHARS` and `DIVIDERCHAR` each once with the kit's tech LEF's values, one MACRO, `END LIBRARY` once and last; SITE, CLASS, SYMMETRY, FOREIGN, height, pins, their order, DIRECTION and USE against the cell's definition (`cell.tcl`; the supplies' DIRECTION INOUT, as every supply pin of the kit's hd LEF, which `lef/macro/supply-direction-is-the-kits` reads), width against the kit's site; SIZE and ORIGIN against the cell's boundary in its GDS (prBoundary 235/4, read with KLayout); every pin rectangle on a shape of its own net in the GDS, and each pwell and nwell label of the GDS in a rectangle of its pin on that well; on each routing layer and on nwell the pins' and OBS rectangles together exactly the GDS's shapes; each signal pin of the definition a port and a net of the devices-only extracted netlist's `.subckt`, each input with gate area and each output with diffusion area there, and its ANTENNAGATEAREA and ANTENNADIFFAREA within 0.0001 um2 (`spec(lef_antenna_abs)`) of the sum of W x L of the gates, and of AD and AS of the drains and sources, on its net (none where that sum is 0, none on the supplies); and no statement that none of these reads (a SHAPE, a PROPERTY, a statement given twice fails). Each line of the committed LEF dropped, and each statement line written twice, fails a term (`lef/th23st/every-statement-dropped-or-twice`; of the RECT lines, the first after each LAYER). The committed LEFs carry the case c-06's known antenna areas and sizes (`tests/fixtures/c-06/`, `lef/c-06/*` in `tests/t_lef.tcl`) |
| `make xor` | KLayout XOR of diffusion, poly and met1 against every `sky130_fd_sc_hd` cell, in all 8 orientations, whole cell and each row: no kit cell is equal |
| `make sim` | ngspice on the extracted netlist with R and C at the five process corners tt (25 C, 1.80 V), ss (100 C, 1.60 V), ff (-40 C, 1.95 V), sf and fs (25 C, 1.80 V) against the Verilog model on one fixed stimulus covering every set, hold and reset change, sampled at fixed times; then, at tt and ss, every held state held 5 ms: the output must not release before all inputs are back at NULL; and, at tt and ss, every held state held again with 100 nA (spec(sim_hold_current_na)) drawn out of the state node (ZB, `state_node` of `cell.tcl`) while it is high or pushed into it while it is low: Z must stay in its band, so a state held only by leakage fails (th12 has no held state: the check does not apply) |
| `make liberty` | a fresh characterisation of every cell; the committed Liberty within 1 % or 0.5 ps of it, entry by entry, and its header's words before the cells' notes equal to the fresh file's (this compares the file with the same writer's output only; the writer makes every figure in those words, and the threshold attributes, from the settings `scripts/liberty/char.tcl` records in its raw files: thresholds, the leakage runs' gmin and abstol, the rule of the power window, the probe run's points, the model file, the capacitance bench's input transition); OpenSTA reads it and reports each arc; one arc a cell re-simulated by a separate bench within 5 % or 2 ps, whichever is larger; every entry type against the separate bench (delays and transitions within 5 % or 2 ps; internal energy within 10 % or 0.5 fJ; capacitance 10 %; leakage 5 %; the bench reads the tables at its own operating points, not at every point); Verilog specify delays equal to the Liberty's, and the comment above them the one the writer (`scripts/liberty/specify.tcl`) writes for that Liberty file and middle point. The entries no simulation gives, in the committed file and in the fresh one, each against a source the writer did not make (`scripts/liberty/checks.tcl`): `area` within 0.0001 um2 (`spec(lib_area_abs)`) of the cell's boundary in its GDS (the writer takes it from the LEF's SIZE); `cell_footprint`, `dont_use`, the leakage states, the pg_pins, pins, directions, related supplies, `function` (its truth table), the timing and power groups' related pins, `timing_sense` (from the function) and `timing_type` against the cell's definition; `max_capacitance`, `max_transition` and every table's grid against `spec/values.tcl`; the library's entries, a fixed set each exactly once (`lg::lib_simple`, `lg::lib_complex` in `scripts/liberty/checks.tcl`: units, `delay_model`, the thresholds, `slew_derate_from_library`, the defaults, `nom_process`/`nom_temperature`/`nom_voltage`, `technology`, a `voltage_map` for each supply, `operating_conditions` of the corner holding exactly voltage, process, temperature and `tree_type`, one template of each kind), against the kit's `sky130_fd_sc_hd` Liberty file of the corner and the corner of `spec/values.tcl`; an entry these checks do not know, one missing and one written twice fail (each statement of the library's entries and of one cell group dropped or written twice: `liberty/attrs/*-every-entry-dropped-or-twice`). The committed file carries the case c-06's known areas (`liberty/c-06/*` in `tests/t_liberty.tcl`) |
| `make block` | the 4-bit dual-rail NCL register with completion detection (`block/ncl_reg4.v`), which instances every cell of `CELLS`, placed and routed by OpenROAD with `initialize_floorplan -additional_sites brthold_dbl`; 0 route violations, every supply pin on its rail, a functional run of the routed netlist (a fixed handshake table, then the completion of each bit alone and of every larger proper set of bits: DATA with the set missing and NULL with the set still DATA, each refused and then completed, under every data word, with the outputs the NCL register's rule gives), OpenSTA at tt, Magic `drc(full)` and the KLayout deck zero on the merged GDS (Magic's report counts only with the lone-cell control of the cells' DRC gate: every library cell the block holds, flattened alone in the same session, shows nwell.4, LU.2 and LU.3), Magic extraction and Netgen LVS against the routed netlist with supply pins |
| `make pins` | OpenROAD's detailed-router pin access on every cell, in four orientations, beside a few kit cells: each signal pin must get at least spec(pins_min_access) = 4 access points, the least any signal pin of the kit's single-drive logic cells gets in the same count (`scripts/openroad/pin_access.tcl`); on the cells committed at 4e81210 (`make pins`, 2026-12-17 00:05 UTC) every pin passes, the least being B of `th22st` with 4, and B and C of `th23cg` have 15 and 20, of `th23cglp` 9 and 10 (3 each before the redraw) |
| `make study` | the study table below |
| `make size CELL=c` | the sizing sweep of a rival (below) |
| `make size-local CELL=c` | each device group one width-grid step up and down in the cell's R+C netlist that keeps supply resistance: no step may lower the worst stage delay by more than 2 % where the cell works; a step better than that where the simulation gate could not run (ngspice's own failure) leaves the check undecided, which fails |
| `make extract-supply CELL=c`, `make supply-r CELL=c` | an R+C extraction that keeps the supplies' resistance, each rail line a port (`<name>.rcs.spice`), and the resistance from each device's supply terminal to its rail |

The limits in `spec/values.tcl` are tied to the specification. For each
value the specification gives a figure for, `tests/lib/spec_ties.tcl` holds
that figure next to a quote of the specification's own words, and
`tests/t_spec.tcl` (`spec/tie/*`) checks that the quote is in the
specification, the figure is in the quote, and the value meets the figure.
The tied values: the regeneration check's 1 % and 0.5 ps; the re-simulation
limit's 5 % and 2 ps; CI's 60 minutes; a typical and a slow corner among the
simulation gate's corners; the kit's hd majority gate beside the study's
cells; and the relative terms of the comparison with the separate bench,
which must stay below 50 % (at 50 % or more a halved entry would pass, and
the specification wants a factor of 2 caught). The specification is read
from `$BRTHOLD_REFS`, or else from `../shared/references` beside the
repository, as CI lays it out: the document `INDEX.md` there titles "… — the
specification". If it is missing, or a quote is not found in it, the tie
fails, so `make test` needs the reference documents beside the tree. Every
other value of `spec/values.tcl` is the project's own choice, listed in
`tests/t_spec.tcl`; `spec/tie/every-value-classified` fails on a value that
is neither tied nor listed. The case c-04 (`tests/fixtures/c-04/`: 5 % -> 10
% and 2 ps -> 4 ps, each a deliberate test bug) is applied to copies of the
tree by `spec/c-04/*`, which run the ties there: the loosened value's tie
fails, and it alone.

The case c-06 (`tests/fixtures/c-06/`, copied from the issue's case) holds
two deliberate test bugs against 5d729b9 that passed CI then, because nothing
in CI compared the LEF's antenna areas or the Liberty's areas with anything
but a regeneration by the same code: the LEF step dropping every antenna
statement (the committed LEFs regenerated with it), and the Liberty writer
halving each area (the committed areas halved alike); and known answers made
apart from the project's code (`antenna_areas.csv`, `cell_areas.csv`).
`lef/c-06/antenna-dropped-fails` (`tests/t_lef.tcl`) applies the first to a
tree copy, regenerates each cell's LEF with the copy's step and runs the
copy's gate: committed = regenerated passes, the antenna term fails on both
LEFs of every cell. `liberty/c-06/area-halved-fails` (`tests/t_liberty.tcl`)
applies the second, writes the fresh file with the copy's writer from the
run's raw measures and runs the copy's gate: regen passes, area fails on both
files of every cell. A patch that no longer applies fails its test, and
`lef/c-06/*` and `liberty/c-06/*` check the committed files against the
known answers (0.0001 um2; each check has its one-figure cases just past and
just inside that limit on both sides).
What these sources share with the writers: the devices-only netlist the
antenna areas are summed from is Magic's extraction, the tool that writes the
LEF (no second extractor is run); the GDS boundary that SIZE and `area` are
compared with is written by Magic from the same `FIXED_BBOX` the LEF's SIZE
comes from (KLayout only reads it); `dont_use`, `timing_type combinational`,
`CLASS CORE` and `SYMMETRY X Y` are the project's choices, checked against
fixed values; the Liberty `function` is tied to simulation through the
cell's definition, which the simulation gate checks the extracted cell and
the Verilog model against; table points away from the separate bench's
operating points are compared only with the same writer's regeneration; the
LEF's `VERSION`, `BUSBITCHARS` and `DIVIDERCHAR` are compared with the kit's
tech LEF and the supplies' DIRECTION with the kit's cell LEF (INOUT); the
pwell rectangles are judged against Magic's own pwell labels (the GDS draws
no pwell); the Liberty header's figures are compared only with the same
writer's regeneration, which makes them from the settings the
characterisation records.

The comparison with the separate bench has limit cases on the real gate
(`liberty/limit/*` in `tests/t_liberty.tcl`), made from the test run's own
figures: for one entry of each type of `brthold__th23st_1` (a delay, a
transition, an internal energy, an input capacitance, a leakage), a copy of
the committed file gets that entry set to the separate bench's value plus or
minus 1.01 times its limit (just past) or 0.99 times (just inside), and
`gate.tcl -checks {resim indep}` judges the copy: just past fails (1 row of
75 off; for the delay the re-simulation check fails too), just inside
passes. For delays and transitions the cases are set at the specification's
5 % and 2 ps, not at `spec/values.tcl`'s, so a loosened value fails them too.
The absolute terms (2 ps, and 0.5 fJ for energy) have no such case: a term is
the larger only below 40 ps (5 fJ), and no delay, transition or energy of the
library comes that low (the three `liberty/limit/*-abs-term` cases are listed
misses, and the unmet list says so); those terms are tested on the check's
procedure (`lg::row`) and by the tie of 2 ps to the specification.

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
harnesses run from 211 x 419 um (`th12`) to 213.44 x 723.52 um (`th23st` as
redrawn, `make drc CELL=th23st` on 2026-12-17). On this
machine (8 cores) a first harness of `th12` (410 neighbours, the probe cells
still in) took 17 s to write, Magic `drc(full)` 63 s and the KLayout deck
47 s, the two decks running side by side and nothing else;
`make -j12 drc` over the six cells took 3 to 4 minutes, and in the test run
at commit 3a72c51 (the other three lanes running beside it) building and
checking every harness of every cell (`cells/drc-reports`) took 265 s.

The pair harness (`scripts/magic/harness_pairs.tcl`, written to
`build/pairs/drc/harness_pairs.gds`, judged by `scripts/magic/drc_pairs.tcl`)
places every ordered pair of the cells of `CELLS` side by side, the left
cell's right edge on the right cell's left edge, in eight orientations: both
R0, MX, MY or R180, and one mirrored beside the other upright in the same
row (R0|MY, MY|R0, MX|R180, R180|MX: OpenROAD's `optimize_mirroring`, which
the flow's detailed placement runs, makes those, and there left edge meets
left edge, or right meets right). Each placement stands between kit tap
cells in both rows, so the harness is tap-legal and both decks check the
same layout: 288 placements for the six cells, 449.42 x 62.56 um. The gate
fails unless the placement map holds every ordered pair of the cells in
every orientation, once, and nothing else, and both decks report zero; for
each error it names the placement (orientation, left and right cell), the
side (the joint, a cell's outer edge beside the tap, or inside a cell) and
at the joint the two cell edges that meet there
(`build/pairs/drc/pairs.places.txt` lists every placement with both decks'
counts). A new cell joins by its name in `CELLS`, with no new code. On the
cells of c2b3945 the harness gave 448 KLayout items (all hvtp.1 and hvtp.2)
in 112 of the 288 placements (in the 144 same-orientation ones exactly the
224 items in 56 placements of the case c-02, placement for placement), and
zero in Magic; after the redraw, zero in both (`make drc-pairs` on branch
i14 at its commits 0738eb1 and eb1280a, 2026-12-18). `make -j2 drc-pairs`
from nothing took 10.5 s (2026-12-18 08:56 UTC, commit 22d77af).

The kit-neighbour harness cannot find this fault: every cell of
`sky130_fd_sc_hd`, taps and fillers included, draws hvtp across its whole
width in its row, and the harness stands the same kit cell in both rows of
the double row, so at the meeting edge the kit side shows hvtp over both
rows' pfets, into which a one-row band of ours merges. Only two cells of
this library, each with hvtp at the edge in one row, meet at a corner. The
case c-02 (`tests/fixtures/c-02/pairs.csv`, copied from the issue's case):
`drc/pairs_case_c02` checks that the pair harness holds each of its 144
placements and that each gives its `items_expected` (0) in both decks.
Planted cases in `tests/cases/drc/`: `pairs_th12_right_edge.patch` (hvtp at
th12's right edge from y 2.77, 0.375 um from th23cglp's lower band) must
fail the pair gate's KLayout item at th12.right|th23cglp.left only while
the other 284 placements give zero; `pairs_th23ss_left_edge.patch` (hvtp at
th23ss's left edge from y 2.77) at th23ss.left|th23cglp.left only (MY|R0
and R180|MX). Both planted cells pass their own tap, array and kit-neighbour
items with all 408 kit neighbours. The gate's inputs removed or garbled (map
missing, a map line garbled, a placement left out or doubled, the harness
made for other cells, either report missing, cut or for another harness)
must fail it. The clean library holds the just-inside case of both: th23cglp's
lower band and the upper bands of th23ss and th23st meet at exactly 0.38 um
in the mixed orientations and pass.

The faults made from each cell's own sources (`scripts/faults/`, `make
faults CELL=c` writes them to `build/faults/<c>/`, `make faults-run` applies
each to a copy of the tree and runs its gate; tests/t_faults.tcl) run on
every cell of `CELLS`: one device's W and one device's L just past the Netgen
set-up's tolerance (read from the set-up file) with twins just inside that
pass, two ports swapped on the schematic's subcircuit line, two input labels
swapped in the layout (Netgen matches the networks with the inputs
exchanged and fails only on pin matching, "Top level cell failed pin
matching."), a LEF pin moved off its shape, and one Liberty delay halved,
one rise/fall pair swapped and one arc's sense flipped; the run prints one
line per cell and fault. The other planted faults (each a patch in
`tests/cases/<area>/` applied by a test to a copy of the tree) are applied
to `brthold__th23st_1`; the DRC, contact, node-cut and hold-cut faults are
not generated for the other cells yet (unmet list). Among the DRC cases: the npc band pulled in from the right
edge 0.265 um (fails beside every kit neighbour on that side) and 0.270 um
(passes beside every kit neighbour but the mirrored `o32ai_2`, the one that
fails, on that one side). Tool traps met on the way are listed in the closing
notes of each issue.

## The study

`make study` measures every cell of `CELLS` and what the kit can build of
each gate with one bench, from extracted netlists: area from the LEF; delay
on the stage bench (below); energy a transition; leakage over every input
vector and each held state, held for 5 ms with gmin 1e-21; the hold of
every held state; and each cell's hold strength: the least DC current drawn
out of the state node (when high) or pushed into it (when low) that flips a
held state, least over the states the hysteresis alone holds, found by a
bisection of 8 steps over 257 currents spaced evenly on a log scale from 1
pA to 1 mA (spec(study_hold_strength_*); each trial reaches the state by a
transient from NULL, then holds the current 5 ms; `scripts/study/holdstrength.tcl`).
The kit's TH23 and TH22 equivalents hold their state on Z, their output, so
theirs is the current on Z, not comparable one for one with our cells' inner
node; th12, TH12 and the maj3_1 rows hold no state (n/a). It prints the table, writes it to `build/study/study.txt`
and to `reports/study/study.txt` (`STUDY_REPORT=`; the committed copy is
the one the README cites).

The kit's rows:
- `sky130_fd_sc_hd__maj3_1` twice: from the kit's SPICE (no junction areas,
  no wires; the row the earlier tables had), and from a Magic extraction of
  the kit's own layout, read in place under `$PDK_ROOT`
  (`scripts/magic/extract_kit.tcl`, `make kit-extract`, every work file in
  `build/kit/`) with the same settings as our cells: R and C on every
  signal net, cthresh 0. Both sides then carry junctions and wires.
- The kit equivalents, built from the extracted kit layouts by
  `scripts/study/kitcomp.tcl`: TH23 = `maj3_1(Z, or3_1(A,B,C),
  maj3_1(A,B,C))` (sets at two inputs, resets at none, holds otherwise),
  TH22 = `maj3_1(A, B, Z)` (the C-element from a majority gate), TH12 =
  `or2_1`. The wires between kit cells are ideal (not counted) and the area
  is the sum of the kit cells' LEF areas, with no routing area. Each
  equivalent runs the simulation gate of our cell of the same gate (its
  Verilog model, five corners, 5 ms holds at tt and ss) before its figures
  count; a row whose check fails prints no figures and says why (the
  planted case `tests/cases/study/kit_th22_feedback_cut.patch`,
  `maj3_1(A, B, 0)`, fails at all five corners and gets none).

The stage bench drives each input the way a datapath does: an ideal 0.05 ns
(10-90 %) ramp through two kit `sky130_fd_sc_hd__inv_1` in series (the kit's
SPICE, on their own supply), so a cell pays for its own input capacitance.
The output drives 4 kit sky130_fd_sc_hd__inv_1 inputs (pin A, the kit's SPICE, outputs open, own supply; 9.21 fF by the kit tt Liberty's pin A capacitance):
the deck holds the four instances, not a capacitor. (Up to commit c2b3945 the
deck loaded Z with a 9.208 fF capacitor while this README said four `inv_1`
inputs; the case c-05, `tests/fixtures/c-05/`, showed the answer turning
over between the two. The test study/load-deck-head-readme-agree now reads
the deck, the table's head, the committed report and this README, and fails
when they do not say the same load.) The stage delay runs from the ramp's 50
% to the output's 50 %; the pin-to-pin delay from the cell's input pin to its
output. Both are taken on every decisive transition: each ordered choice of
threshold-many inputs with the others at 0, and, where a gate has more
inputs than its threshold, each order of all of them raised and returned
first-up first-down (the partial returns); the worst is named, and the mean
is the plain mean over those arcs. The drivers and the load are not counted
in the cell's energy or leakage.

Figures of `make study` at commit 14ebf42 on 2026-12-18 09:51 UTC (356 s, 6 jobs; `reports/study/study.txt` is that run's report; an earlier run at 08:36 UTC on the working tree of 51124f6, before the hvtp redraw of issue 14, gave the same table), the
cells' netlists with the C-only extraction's capacitance (the extracted
netlist with parasitics, above) and the load of four `inv_1` inputs. Every
figure before commit 51124f6 came from netlists that counted wire
capacitance twice and a capacitor load, and is not comparable with these.
tt is 25 C 1.80 V and ss 100 C 1.60 V. Every figure type of every row is
compared with a separately written ngspice bench by `tests/t_study.tcl`
(study/table-vs-independent-bench and study/hold-strength-vs-independent-bench).

| row | corner | area um2 | stage rise worst (arc) / mean ps | stage fall worst (arc) / mean ps | pin-to-pin rise worst / mean ps | pin-to-pin fall worst / mean ps | energy fJ | leakage min / mean / max pW (worst state) | hold | hold strength (state) |
|---|---|---|---|---|---|---|---|---|---|---|
| `brthold__th23st_1` | tt | 30.029 | 383.3 (B rise (cycle A,B)) / 348.9 | 388.4 (A fall (cycle A,C)) / 373.3 | 306.4 / 274.7 | 320.4 / 301.5 | 41.46 | 5.38 / 49.62 / 206.60 (ABC=001 Z=1) | 11/11 states held | 14.9 uA (ABC=001 Z=0) |
| `brthold__th23ss_1` | tt | 27.526 | 350.0 (B rise (cycle A,B)) / 302.3 | 361.6 (A fall (return C,B,A)) / 341.4 | 274.1 / 226.7 | 290.5 / 269.6 | 56.58 | 15.12 / 295.09 / 1012.11 (ABC=001 Z=1) | 11/11 states held | 9.14 uA (ABC=001 Z=0) |
| `brthold__th23cg_1` | tt | 30.029 | 347.4 (C rise (return A,C,B)) / 321.1 | 354.2 (A fall (return B,C,A)) / 344.7 | 265.7 / 249.6 | 289.0 / 273.7 | 41.69 | 2.77 / 49.88 / 202.42 (ABC=001 Z=1) | 11/11 states held | 14.9 uA (ABC=010 Z=0) |
| `brthold__th23cglp_1` | tt | 22.522 | 500.0 (C rise (return A,C,B)) / 474.2 | 511.7 (A fall (return B,C,A)) / 496.1 | 431.8 / 413.8 | 450.5 / 430.6 | 35.06 | 4.08 / 13.70 / 27.00 (ABC=001 Z=1) | 11/11 states held | 14.9 uA (ABC=010 Z=0) |
| `brthold__th22st_1` | tt | 15.014 | 263.3 (B rise (cycle A,B)) / 259.1 | 259.2 (A fall (cycle A,B)) / 248.3 | 200.3 / 195.3 | 192.2 / 181.1 | 32.68 | 2.73 / 125.05 / 508.90 (AB=01 Z=1) | 6/6 states held | 22.3 uA (AB=10 Z=0) |
| `brthold__th12_1` | tt | 12.512 | 189.1 (A rise (cycle A)) / 186.4 | 212.7 (A fall (return B,A)) / 207.0 | 133.2 / 130.9 | 149.8 / 144.1 | 26.68 | 3.12 / 182.03 / 504.60 (AB=01 Z=1) | 4/4 states held | n/a (no held state (TH12: the inputs decide every state)) |
| `maj3_1`, kit SPICE (no junctions, no wires) | tt | 10.010 | 203.0 (B rise (return C,B,A)) / 200.7 | 347.3 (C fall (return A,C,B)) / 313.4 | 152.2 / 148.6 | 285.9 / 252.0 | 22.57 | 2.84 / 6.22 / 12.43 (ABC=011 X=1) | none (no hysteresis); follows majority in 11/11, released 3/3 partial returns | n/a (no held state (no hysteresis)) |
| `maj3_1`, kit layout (Magic extraction) | tt | 10.010 | 265.7 (C rise (return A,C,B)) / 258.1 | 472.3 (C fall (cycle B,C)) / 425.6 | 204.5 / 199.2 | 406.5 / 360.6 | 27.79 | 2.72 / 6.11 / 12.36 (ABC=011 X=1) | none (no hysteresis); follows majority in 11/11, released 3/3 partial returns | n/a (no held state (no hysteresis)) |
| kit TH23 = `maj3_1(Z, or3_1(A, B, C), maj3_1(A, B, C))` | tt | 26.275 | 466.9 (C rise (return A,C,B)) / 460.4 | 827.8 (A fall (cycle A,B)) / 797.5 | 397.7 / 391.4 | 757.0 / 727.9 | 66.80 | 5.95 / 15.37 / 28.97 (ABC=011 Z=1) | 11/11 states held; function and hold check (simulation gate, brthold__th23st_1's model): PASS | 112 uA (ABC=001 Z=1) |
| kit TH22 = `maj3_1(A, B, Z)` | tt | 10.010 | 288.2 (A rise (cycle B,A)) / 286.3 | 452.3 (B fall (cycle B,A)) / 452.2 | 229.1 / 228.6 | 388.4 / 387.7 | 33.56 | 2.72 / 6.27 / 12.36 (AB=01 Z=1) | 6/6 states held; function and hold check (simulation gate, brthold__th22st_1's model): PASS | 112 uA (AB=01 Z=1) |
| kit TH12 = `or2_1(A, B)` | tt | 6.256 | 182.7 (A rise (cycle A)) / 180.6 | 321.7 (A fall (return B,A)) / 313.5 | 133.5 / 131.5 | 262.4 / 254.1 | 23.82 | 0.35 / 2.92 / 4.26 (AB=01 Z=1) | 4/4 states held; function and hold check (simulation gate, brthold__th12_1's model): PASS | n/a (no held state (TH12: the inputs decide every state)) |
| `brthold__th23st_1` | ss | 30.029 | 591.0 (B rise (cycle A,B)) / 533.8 | 568.8 (A fall (return B,C,A)) / 548.2 | 483.8 / 430.3 | 475.3 / 448.9 | 32.76 | 12.60 / 474.32 / 1667.93 (ABC=001 Z=1) | 11/11 states held | 7.77 uA (ABC=001 Z=0) |
| `brthold__th23ss_1` | ss | 27.526 | 524.6 (B rise (cycle A,B)) / 445.8 | 483.3 (A fall (return C,B,A)) / 455.1 | 418.9 / 340.6 | 385.3 / 356.1 | 42.02 | 335.07 / 2347.28 / 6154.42 (ABC=001 Z=1) | 11/11 states held | 4.78 uA (ABC=001 Z=0) |
| `brthold__th23cg_1` | ss | 30.029 | 513.0 (C rise (return A,C,B)) / 474.4 | 519.4 (A fall (return B,C,A)) / 506.7 | 399.6 / 374.8 | 430.1 / 408.9 | 32.95 | 13.90 / 474.39 / 1663.32 (ABC=001 Z=1) | 11/11 states held | 7.77 uA (ABC=010 Z=0) |
| `brthold__th23cglp_1` | ss | 22.522 | 781.4 (C rise (return A,C,B)) / 739.6 | 802.2 (A fall (return B,C,A)) / 779.5 | 686.3 / 655.3 | 718.9 / 689.9 | 27.43 | 6.26 / 75.61 / 202.48 (ABC=001 Z=1) | 11/11 states held | 7.77 uA (ABC=010 Z=0) |
| `brthold__th22st_1` | ss | 15.014 | 389.1 (B rise (cycle A,B)) / 381.5 | 367.9 (A fall (cycle A,B)) / 353.1 | 301.0 / 292.3 | 275.9 / 260.8 | 25.81 | 8.72 / 775.81 / 2716.54 (AB=01 Z=1) | 6/6 states held | 12.6 uA (AB=01 Z=0) |
| `brthold__th12_1` | ss | 12.512 | 267.8 (A rise (cycle A)) / 263.4 | 302.4 (A fall (return B,A)) / 294.3 | 189.6 / 185.7 | 216.5 / 208.5 | 21.12 | 16.99 / 1155.18 / 2711.66 (AB=01 Z=1) | 4/4 states held | n/a (no held state (TH12: the inputs decide every state)) |
| `maj3_1`, kit SPICE (no junctions, no wires) | ss | 10.010 | 306.5 (B rise (return C,B,A)) / 302.0 | 560.5 (C fall (return A,C,B)) / 505.3 | 235.5 / 229.3 | 477.2 / 421.8 | 17.43 | 1.29 / 4.22 / 7.68 (ABC=011 X=1) | none (no hysteresis); follows majority in 11/11, released 3/3 partial returns | n/a (no held state (no hysteresis)) |
| `maj3_1`, kit layout (Magic extraction) | ss | 10.010 | 410.8 (C rise (return B,C,A)) / 399.9 | 784.8 (C fall (return A,C,B)) / 709.0 | 325.8 / 317.6 | 694.4 / 620.0 | 21.76 | 7.19 / 10.29 / 12.89 (ABC=011 X=1) | none (no hysteresis); follows majority in 11/11, released 3/3 partial returns | n/a (no held state (no hysteresis)) |
| kit TH23 = `maj3_1(Z, or3_1(A, B, C), maj3_1(A, B, C))` | ss | 26.275 | 740.3 (C rise (return A,C,B)) / 732.4 | 1422.8 (A fall (cycle A,B)) / 1372.4 | 643.8 / 636.7 | 1325.7 / 1276.7 | 52.74 | 21.36 / 30.18 / 35.11 (ABC=011 Z=1) | 11/11 states held; function and hold check (simulation gate, brthold__th23st_1's model): PASS | 69.2 uA (ABC=001 Z=1) |
| kit TH22 = `maj3_1(A, B, Z)` | ss | 10.010 | 443.2 (A rise (cycle B,A)) / 439.4 | 752.1 (A fall (cycle A,B)) / 751.1 | 361.0 / 358.8 | 663.1 / 663.0 | 26.24 | 7.19 / 10.26 / 12.89 (AB=01 Z=1) | 6/6 states held; function and hold check (simulation gate, brthold__th22st_1's model): PASS | 69.2 uA (AB=01 Z=1) |
| kit TH12 = `or2_1(A, B)` | ss | 6.256 | 262.9 (A rise (cycle A)) / 259.6 | 529.1 (A fall (return B,A)) / 515.7 | 194.2 / 190.9 | 448.6 / 435.2 | 18.70 | 5.52 / 8.28 / 9.28 (AB=01 Z=1) | 4/4 states held; function and hold check (simulation gate, brthold__th12_1's model): PASS | n/a (no held state (TH12: the inputs decide every state)) |

### The answer

- **Fastest TH23 after extraction: the complex gate plus feedback
  (`th23cg`), with the semi-static rival (`th23ss`) within 2.1 % at tt and
  1.0 % at ss; that lead is no larger than what the study's choice of load
  model and netlist moves, so the study does not tell these two apart. The
  static rival (`th23st`) is the slowest in every case tried.**
  Worst stage delay at tt: th23cg 354.2 ps, th23ss 361.6 ps (2.1 % slower),
  th23st 388.4 ps (9.7 % slower than th23cg). At ss: th23cg 519.4 ps,
  th23ss 524.6 ps (1.0 % slower), th23st 591.0 ps (13.8 % slower).
  How far the order between th23cg and th23ss can be trusted (each from the
  study's stage bench, worst stage delay th23cg / th23ss):

  | netlist | load on Z | tt ps | ss ps | leader |
  |---|---|---|---|---|
  | as above (C-only capacitance) | four `inv_1` inputs (the study) | 354.2 / 361.6 | 519.4 / 524.6 | th23cg at both (2.1 %, 1.0 %) |
  | as above | 9.21 fF capacitor | 369.5 / 377.7 | 543.5 / 537.9 | th23cg at tt (2.2 %), th23ss at ss (1.0 %) |
  | Magic's own R+C output (commit c2b3945's `.rc.spice`) | four `inv_1` inputs | 368.0 / 362.2 | 540.7 / 534.8 | th23ss at both (1.6 %, 1.1 %) |
  | Magic's own R+C output | 9.21 fF capacitor (the case c-05) | 374.6 / 377.4 | 558.5 / 548.0 | th23cg at tt (0.7 %), th23ss at ss (1.9 %) |

  (First row: the run above. Second: the study's decks of that run with the
  four `Xload` instances replaced by one 9.21 fF capacitor, run once by
  hand-edited copies on 2026-12-18 at 08:40 UTC; not in CI. Third: the
  test study/c-05-stage-delays, the study's bench on
  `extract/<name>.rcraw.spice`, in a run on 2026-12-18 at 08:21 UTC. Fourth:
  the case c-05's figures, made apart from this project.) So at ss the
  order turns with the load model alone, and at tt with the netlist: both
  leads are smaller than what a change of load model or capacitance
  extraction moves, and smaller than the 2 % by which the local check lets
  a single width step go unheeded. th23st is the slowest in every row
  (9.0 to 14.2 % behind the faster of the two; the case c-05 has no figure
  of it at ss with the capacitor).
  th23ss pays in leakage: a mean of 295.1 pW at tt against 49.9 pW for
  th23cg and 49.6 pW for th23st (its reset stack is three standard-vt
  stacks of 0.79 um against a keeper), and in energy (56.58 fJ a transition
  at tt against 41.69 and 41.46 fJ). It is the smallest of the three
  (27.526 um2 against 30.029 um2).
- **Our TH23 against the kit's TH23 built from kit cells** (827.8 ps at tt,
  1422.8 ps at ss, 26.275 um2): worst stage delay ratio 0.428 (th23cg),
  0.437 (th23ss), 0.469 (th23st) at tt and 0.365, 0.369, 0.415 at ss; area
  ratio 1.143, 1.048, 1.143; energy a transition 0.62, 0.85, 0.62 of the
  kit's. Ours loses on leakage: mean 3.2 times the kit equivalent's
  (th23cg, th23st) and 19.2 times (th23ss). The leakage-sized th23cglp
  (511.7 ps, 22.522 um2) is 0.618 of the kit equivalent's delay with 0.86
  of its area and 0.89 of its mean leakage.
- **TH22** (`th22st`) against `maj3_1(A, B, Z)`: delay ratio 0.582 at tt
  (263.3 against 452.3 ps) and 0.517 at ss; area ratio 1.50 (15.014 against
  10.010 um2); mean leakage 19.9 times the kit's (125.1 against 6.3 pW);
  energy about equal (32.68 against 33.56 fJ).
- **TH12** (`th12`) against `or2_1`: delay ratio 0.661 at tt (212.7 against
  321.7 ps) and 0.572 at ss; area ratio 2.00 (12.512 against 6.256 um2, our
  double height); mean leakage 62 times (182.0 against 2.9 pW); energy 1.12
  times (26.68 against 23.82 fJ). Ours loses on area, leakage and energy
  here and wins on delay.
- Hold strength: the weakest held state of every TH23 and TH22 cell is
  Z = 0 with one input high, its state node high and held by the hold-0
  path (or th23ss's keeper pfet): 14.9 uA at tt and 7.77 uA at ss for
  th23st, th23cg and th23cglp, 9.14 and 4.78 uA for th23ss, 22.3 and 12.6
  uA for th22st. The simulation gate's 100 nA held-state check sits 47
  times below the least of these (th23ss at ss, 4.67 uA in the gate
  area's own ramp measurement).
- Where ours loses, the reason is the same: our reset stacks and output
  pfets are standard threshold (chosen by the sweeps for delay), and in the
  worst states (Z = 1 with one input high) one of them is off at full VDS;
  the kit's cells use high-threshold pfets. The kit's `maj3_1`, which holds
  no state, is 472.3 ps at tt from its own layout's extraction (347.3 ps
  from its SPICE without junctions or wires): th23cg is 0.750 of that.
- The sizing sweeps below and their reports were run on the netlists that
  counted wire capacitance twice and with the capacitor load; they are the
  records of how the drawn sizes were chosen. On the netlists and load of
  today the local check after extraction (below) passes on each rival.

### Sizing

`make size CELL=<rival>` sweeps a rival's device groups (`cells/<c>/cell.tcl`):
the width of each group on the kit's hd width grid (its distinct widths from
0.42 um to the widest finger a row holds, nfet 0.65 and pfet 1.0 um, thinned
to steps of about a tenth), folded into up to three equal fingers above that
(W counts the sum of the fingers), the threshold flavour of each pfet group,
and the keeper's length. Each point's netlist is the rival's extracted
netlist with every device resized (`scripts/study/sized.tcl`): the wires' R
and C as extracted, each terminal's junction area and perimeter scaled by the
drawn diffusion's rule. A point counts only where the simulation gate passes
on its netlist (the function at tt, ss, ff, sf and fs, every held state held
5 ms at tt and ss) and the stage bench follows the model; the semi-static
rival's keeper fight is judged at every corner, ff (-40 C, 1.95 V) among
them. The search is by count: coordinate descent from three fixed starts
(the drawn sizes, every width at its least, one drawn by the fixed seed
spec(size_seed)), at most 60 points tried a start. The reports are
`reports/sizing/<rival>.csv`: each point's sizes, stage delay, pin-to-pin
delay, leakage mean, area estimate and verdict, and the chosen point at tt
and ss.

Results of the sweeps (each report's own run: th23st 2026-12-17 19:13 UTC,
74 points; th23cg 19:31 UTC, 110 points; th23ss 21:26 UTC, 142 points, 4 of
them unmeasured because the simulation gate did not run at ss; stage delays
at tt, worst of rise and fall, on the extracted netlist of the layout swept
then, resized to the point). Each report names the md5 of the layout it
swept; all three rivals have been redrawn since, so the reports are the
records of the sweeps that chose the drawn sizes:

| rival | drawn point swept | chosen point (sizes in um; W of each device, folded above 0.65 / 1.0) | tt rise / fall / worst ps | ss worst ps | leakage mean tt pW |
|---|---|---|---|---|---|
| `th23st` | 415.2 | p13: set 0.54, hold-1 0.42, reset 1.08 (2 x 0.54), hold-0 0.42 hvt, out n 0.65, out p 1.08 (2 x 0.54) hvt | 399.6 / 402.3 / 402.3 | 621.2 | 49.61 |
| `th23ss` | 490.0 | p140: set 0.48, reset 2.37 (3 x 0.79), keeper n 0.42 L 0.5, keeper p 0.42 L 1 hvt, out n 2 x 0.42, out p 1.08 (2 x 0.54, standard vt) | 379.3 / 375.6 / 379.3 | 589.2 | 254.40 |
| `th23cg` | 371.0 | p4: pull-down 0.65, Z pull-down 0.42, reset 1.08 (2 x 0.54), pull-up 0.42 hvt, out n 0.65, out p 1.0 hvt | 364.2 / 364.0 / 364.2 | 542.9 | 49.88 |

### The rivals drawn at their points, and the local check after extraction

Each rival was redrawn at its chosen point, a folded device drawn as
parallel fingers, each finger a line of the schematic and of `cell.tcl`
(the group's W is the finger's). `cell.tcl` names the report it realises
(`sized_from`: the report, each folded group's fingers, and any step of the
local check then taken); the test size/drawn-at-chosen-point checks that
every group's W times its fingers, L and flavour equal the report's chosen
row. Then `make size-local` moved each device group one grid step up and
down on the R+C netlist that keeps supply resistance (`.rcs.spice`): no step
may lower the worst stage delay by more than 2 % where the cell works. The
local checks of the cells as drawn (`reports/sizing/<rival>.local.txt`):

| rival | drawn (W in um) | local check: drawn worst ps, tt | best step | verdict |
|---|---|---|---|---|
| `th23st` | set 0.54, reset 2 stacks x 0.54 sharing their inner nodes, out p 2 x 0.54 hvt; 12 sites (5.52 um) | 422.7 (23:18 UTC) | out p 0.54 -> 0.60, +0.79 % | PASS |
| `th23ss` | p140 with set 0.54 and out p 2 x 0.60 standard vt (below); reset 3 stacks x 0.79; 11 sites (5.06 um) | 383.9 (23:24 UTC) | out n 0.42 -> 0.48, -0.61 % | PASS |
| `th23cg` | reset 2 stacks x 0.54 with their own inner nodes; 12 sites (5.52 um) | 386.8 (23:26 UTC) | out p 1.0 -> 1.08, -0.11 % | PASS |

Those figures came from netlists that counted wire capacitance twice, with a
capacitor load (2026-12-17). The same local checks on the netlists and load
of today (the R+C netlist with supply resistance now carries the C-only
extraction's capacitance; Z drives four kit `inv_1` inputs), in the test
run of a fresh clone at commit d500f38 (2026-12-18, 09:27 to 09:32 UTC,
size/local-check-passes/<rival>): th23st drawn 401.3 ps, its best step out
p 0.54 -> 0.60 at +0.93 % (every step slower); th23ss 366.9 ps, out n
0.42 -> 0.48 at +0.20 %; th23cg 364.0 ps, reset p 0.54 -> 0.60 at -0.35 %:
PASS on all three. The committed `reports/sizing/<rival>.local.txt` are the
records of 2026-12-17; the test run writes its own (not committed).

- `th23st`: the fold needed one more poly column in the bottom pfet row and
  one more site; each 0.54 um finger holds one contact a terminal where the
  1.0 um device had three, so its output pfet fingers sit 665 and 676 ohm
  from VPWR (`make supply-r`; 274 ohm before). A first drawing with one
  contact at every pfet terminal passed at 424.8 ps
  (`th23st.local.redraw1.txt`); the cell as drawn has two at the reset
  stacks' VPWR contact and their right ZB contact.
- `th23ss`: drawn exactly at p140 first, its local check
  (`th23ss.local.redraw3.txt`, 401.8 ps) found two steps better by more than
  2 %: set 0.48 -> 0.54 (-3.30 %) and output pfet fingers 0.54 -> 0.60
  (-2.23 %). Both were taken (`sized_from` names them and the test checks
  that the record has each as a miss). Two of the three reset stacks share
  their inner nodes: `sized::match` pairs a schematic device with an
  extracted one only when one candidate fits, and three identical stacks
  with separate inner nodes give each device three.
- `th23cg`: the second reset stack takes three new sites on the left; MP4
  (the Z pull-up) hangs on the first stack's inner node, which also tells
  the two stacks apart for `sized::match`. The fold is slower than the first
  draft: 386.8 ps against 381.7 ps on the local check's netlist (the first
  draft's, checked in a build folder of its own), 374.6 against
  371.0 ps in the study table of then (both on the netlists that counted
  wire capacitance twice, with the capacitor load; not measured again
  since). The sweep resized the first draft's extraction with its wires as
  drawn, so it did not see the fold's longer wires; this is on the unmet
  list.

How `th23ss` came to its drawn sizes:
1. The sweep on its first draft (`reports/sizing/th23ss.draft1.csv`,
   2026-12-17 18:16 UTC, 111 points) chose p50: set 0.54, reset 1.0, keeper
   nfet L 2 um, keeper pfet L 1 um, output nfet 2 x 0.65, output pfet 0.6
   (474.4 ps at tt on the first draft's wires). The cell was redrawn there,
   each supply source with its own contacts and a straight li1 column to
   its rail: the top reset pfet's source went from 874 to 259 ohm from its
   rail (`make supply-r`).
2. The local check after extraction of that redraw
   (`reports/sizing/th23ss.local.redraw1.txt`) found two steps better by
   more than 2 %: set 0.54 -> 0.65 (2.05 %) and output pfet 0.6 -> 0.7
   (2.67 %). Both were taken and the cell redrawn.
3. The local check of that second redraw (`th23ss.local.redraw2.txt`, 505.7
   ps) found the reset stack 1.0 -> 1.08 um 5.4 % faster, and the sweep on it
   (`reports/sizing/th23ss.csv`) reached p140 from its seeded start, 22.6 %
   faster: a reset stack of three fingers of 0.79 um against a keeper nfet
   of L 0.5 um, with three times the mean leakage.
4. The cell was redrawn at p140 with the reset stack folded, then moved by
   its local check (above).

## The block

`block/ncl_reg4.v` is the 4-bit dual-rail NCL register with completion
detection: each rail of each bit through a TH22 with the acknowledge input,
a TH12 a bit and a TH22 tree for completion, and a kit inverter for `ko`;
bits 0 and 1 have a dual-rail MAJ3 stage in front built from the TH23 rivals
(static and semi-static on bit 0, complex gate and its leakage-sized redraw on
bit 1), with kit flip-flops at the edges so that OpenSTA has a clock. Figures
of `make block` in the test run of a fresh clone at commit d500f38
(2026-12-18, about 09:01 UTC, block/make-block, `build/block/summary.txt`), the
Liberty characterised from the netlists with the C-only extraction's
capacitance: 353 instances, 0 route violations, 1769 supply pin shapes on
their rails and 0 wrong, 1810 handshake steps of the routed netlist in
Icarus with 0 mismatches, setup slack 7.262 ns and hold slack 0.488 ns at
tt, Magic `drc(full)` 0 errors,
KLayout deck 0 items, LVS "Circuits match uniquely" with each library cell
compared as its own subcircuit. That run's cells were those of c2b3945 with
their hvtp edges as they were then (the redraw of the hvtp edges, issue 14,
came after; the pair harness, not the block, checks every pair of cells). The
ss timing is reported, not
gated: the library has no ss Liberty yet (on the unmet list).

The NCL path figures (`make block-sta`, `scripts/block/sta.tcl`): the delay
of an NCL path is its data arrival less the arrival at its launching point
(the launching flop's Q), and an NCL path is a max path through a brthold
cell. The step lists every max path (OpenSTA `report_checks -path_delay max
-group_path_count 100000 -endpoint_path_count 10000`, the counts
`BLOCK_STA_GROUP_CAP` and `BLOCK_STA_ENDPOINT_CAP`), reads each point's
arrival from the text report and checks each path's endpoint, launching pin
and times against OpenSTA's path objects; it fails when the paths listed
reach either count, since nothing then shows that every path was listed,
and on a path launched from anything but an edge-triggered flip-flop or an
input port (a latch, say), whose launching point it does not read.
The summary gives, for each endpoint, the longest NCL path to it
(`ncl_path`), and for each brthold cell the greatest input-to-output delay
of any of its instances on any NCL path and the longest NCL path through
one of them (`ncl_through`; the two need not be on one path); the verdict
line prints the longest of all. The least slack is OpenSTA's own (`worst
setup`), a separate figure. `make block` in the test block/make-block
(`tclsh tests/run.tcl t_block`, branch i22 at commit 729eab0, 2026-12-18,
14:44 UTC, `build/block/summary.txt`; the routed block the same as at
5d729b9: the same md5 of its Verilog and of its SPEF files less their
`*DATE` lines), 156 max paths at each corner, 48 of them to `rko/D`:
longest NCL path 1.2420 ns at tt and 1.2755 ns at ss (the step's report to
5 decimals: 1.24203 and 1.27554 ns; the case's table, from a report to 4,
gives 1.2756), both from
`rxf3/Q` (falling) through `um1f`, `ur1f`, `uc1`, `uc01` and `ucall` to
`rko/D`. At ss the path of least slack to `rko/D`, from `rki/Q` (rising),
is 0.848 ns (0.43 ns shorter): in OpenSTA's report of those paths at ss,
`rki/Q` rises 1.081 ns after its clock pin and `rxf3/Q` falls 0.661 ns
after its own, so the later launch leaves less slack on a shorter path. Up to commit
5d729b9 the step took the least-slack path to each endpoint and printed its
delay as the longest (issue 22): at tt the two were the same path (1.242 ns),
at ss it printed 0.848 ns. The test `block/sta/c08-longest-ncl-path` runs the
case c-08's own script (`tests/fixtures/c-08/sta_paths.tcl`, every max path at
4 digits) at both corners, reads it with a reader of the test's own, and
requires the same longest NCL path (figure, launching pin and endpoint) and
the same longest NCL path to each endpoint within 0.0005 ns; the test
`block/sta/c08-case-table` compares the case's table (1.2420 ns at tt,
1.2756 ns at ss) and fails when the routed block is not that of 5d729b9
(md5 of its Verilog and SPEF files less their `*DATE` lines), for the table
holds for that block only. A planted patch that takes the least-slack path again
(`tests/cases/block/sta_ncl_least_slack.patch`) fails it at ss.

The functional check (`make block-func`, `block/ncl_reg4_tb.v`) runs the
routed netlist in Icarus through 1810 handshake steps: the fixed table of 18
steps, then, made from the bit count, eight steps for every non-empty proper
set of the 4 bits (each bit alone and the 10 sets of 2 or 3 bits) under each
of the 16 data words (14 x 16 x 8 = 1792). For each set: a DATA wavefront
with the set's bits missing (`ko` must stay 1), `ki` falling with them still
missing, their DATA refused while `ki` asks for NULL, then complete (`ko`
falls); a NULL wavefront with the set's bits still DATA (`ko` must stay 0),
`ki` rising, their NULL refused while `ki` asks for DATA, then complete (`ko`
rises). The outputs these steps want come from the register's rule (each
rail takes DATA only while `ki` is 1 and NULL only while `ki` is 0; `ko`
changes only when every bit has changed), not from a simulation of the
design. The verdict fails when a bit or a set lacks one of those steps (and
on a log of more than 8 bits, which it does not enumerate), and the
testbench stops when the block's `q_t` is not as wide as the bit count it
was made for. Up to commit c2b3945 the table tried one partial wavefront
only, and a register whose completion ignored bit 0, 1 or 2 passed it.

The four patches of the case c-03 (`tests/fixtures/c-03/`: the completion
TH12 of bit I reads bit I+1's rails) each fail that check, on the 96 steps
where `ko` must wait for bit I alone (bit 3's also on step 11 of the table);
the unchanged tree passes. These runs use the block's structural Verilog as
`BLOCK_NETLIST` (no place and route). Nine more planted faults in
`tests/cases/block/` fail the same way: `ko` stuck at 1, stuck at 0, not
inverted, one rail of a bit dropped from its TH12, one rail taken from
another bit, a TH12 in place of a TH22 of the tree, a TH12 reading the
register's inputs, a register rail that ignores `ki`, and a completion of
bits 0 and 1 made with kit gates in which each bit reports complete while
the other is NULL (it fails on the 48 steps of the set {0, 1} and passes
every step of each bit alone). What the check does not see is on the unmet
list: it samples settled outputs at clock edges with unit-delay models, so a
completion fault that shows only between edges (a glitch, an early `ko`) is
seen only as those models order events, and no step moves `ki` and a bit's
inputs in opposite directions at once (the testbench refuses such a step).
The steps grow as 8 x (2^NB - 2) x 2^NB (1792 at 4 bits).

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
