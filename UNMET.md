# The unmet list

Every row, cell and fault of the specification not built yet, and every figure
not met, each with its reason. CI prints this file on every run. It is empty only
when all are built and met; no release is cut while it holds a row.

## Cells not built
- TH34w2 and the other weighted gates: the specification puts them in the next release.

## Release rows not built
- Liberty at the other corners (ss, and ff, sf, fs): only the tt Liberty is written. The simulation gate runs the function at all five process corners (tt ss ff sf fs) and the 5 ms holds at tt and ss; the block is timed at tt and ss only.
- The block's timing at ss: reported only, not gated, because the library's cells have no ss Liberty and their tt Liberty stands in for it there.
- Sequential views of the hysteresis cells: the Liberty file writes each threshold gate as a cell whose function has Z fed back, with delay arcs from the inputs; no statetable (OpenSTA reads one but uses none of its contents, and Yosys's read_liberty fails on internal_node). No cell has latch or flip-flop arcs.
- Planted faults on every cell, part of the fixed list: the faults made from each cell's own sources (`scripts/faults/`, `make faults`, tests/t_faults.tcl) run on every cell for the LVS gate (one device's W and L just past the Netgen set-up's tolerance, with twins just inside; two ports swapped on the schematic's subcircuit line; two input labels swapped in the layout), the LEF gate (a pin moved off its shape) and the Liberty gate (a delay halved, a rise/fall pair swapped, an arc's sense flipped). Not generated yet, still hand patches on brthold__th23st_1 only: the DRC spacing cut below the rule with its twin at the rule, the only contact of a node removed, an inner node cut, and the hold-network node cuts of each cell (the next part of the faults issue).

## Faults of the specification not built
- Swap the inputs of a weighted TH34w2, LVS must fail: TH34w2 does not exist yet.

## Figures not met
- CI within the specification's 60 minutes on a machine of 2 cores, the smallest of this project's kind: the tests need 160 to 205 CPU-minutes (9612 s in a run of 8 cores at d500f38, 12005 s in one of 2 cores at 34a2aa4), and the run on 2 cores took 1 h 40 min; CI fits on a machine of 6 or 8 cores (36 to 38 minutes; README, "What CI costs"). Cutting it further without dropping a check needs cheaper DRC harnesses (Magic's drc(full) of the flattened kit-neighbour harness above all) and fewer ngspice runs in the study and the Liberty gate (issue 19).

## Finds not fixed yet
- Two different cells of this library one above the other (sharing a VGND rail, in neighbouring double rows) are checked by no DRC harness: the array harness stacks copies of one cell, the kit-neighbour harness puts kit rows above and below, and the pair harness places cells side by side only (found while mending issue 14).
- The *upper* and *lower* hvtp edges (left edges of th23cglp, th23ss, th23st) assume a neighbour in both rows, as a filled row has: a kit cell in the other row alone, with an empty site beside the edge in this row, would stand 0.055 or 0.325 um from them (hvtp.2). Every kit cell, tap and filler draws hvtp across its row, so a block checked after filler insertion does not show it; a block checked before filling could. Moving one of the two pfets at each of those edges about 0.15 um inward would let the edge take *both* or *none*, at the cost of changing the devices' places and the extracted netlists (issue 14).
- The specification's absolute terms have no just-past case on the real Liberty gate: 2 ps for delays and transitions, and the separate bench's 0.5 fJ for internal energy. Every delay, transition and energy the separate bench measures lies above the value where that term would be the larger (40 ps; 5 fJ for energy): the three cases `liberty/limit/*-abs-term` stay in as listed misses. These terms are tested only on the check's procedure (`lg::row`) and by the tie of `spec(lib_resim_abs)` to the specification's 2 ps (issue 18).
- The block's functional check samples settled outputs at clock edges with unit-delay models: faults of completion that show only between edges (a glitch or an early `ko`) are seen only as those models order events, and a step that moves `ki` and a bit's inputs in opposite directions at once is not tried (the testbench refuses it; the register's behaviour under that race is not checked). Found while mending issue 17.
- The complex-gate rival drawn at its sweep's point is not faster than its first draft: `brthold__th23cg_1` with its reset stack folded into two stacks of 0.54 um (the sweep's p4, 364.2 ps predicted at tt) measures 374.6 ps worst stage delay at tt on its R+C netlist (`make study` in the test run at 4e81210) against 371.0 ps for the first draft (reset stack 1.0 um unfolded; `make study` in the test run at b64ecb6), and 386.8 against 381.7 ps on the netlist that keeps supply resistance (`make size-local` on each, 2026-12-17, the first draft's in a build folder of its own). The sweep resizes the first draft's extraction with its wires as drawn, so it does not see the fold's longer input and ZB wires (C +0.73 fF, B +0.51 fF, ZB +0.34 fF in a C-only Magic extraction of both layouts). The local check after extraction passes (no step better by more than 2 %); a sweep on the redrawn layout, which would see the fold's wires, was not run. Every figure of this row came from netlists that counted wire capacitance twice, with a capacitor load (before commit 51124f6); the first draft was not measured again on the netlists and load of today.
- Checks that read a figure only from the tool or writer that made it (issues 23 and 24): Magic's DRC report says "euclidean on" as the script sets it, not read back (Magic prints the setting and returns nothing to the script); the antenna areas are summed from Magic's own extraction (no second extractor), and the GDS boundary that LEF SIZE and Liberty `area` are checked against is written by Magic from the same `FIXED_BBOX`; the Liberty header's settings are compared only with the same writer's regeneration from `char.tcl`'s own record of them, and its bench descriptions are fixed words; the VNB pwell ports of the LEF are checked against Magic's pwell labels only (the GDS draws no pwell).
