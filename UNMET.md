# The unmet list

Every row, cell and fault of the specification not built yet, and every figure
not met, each with its reason. CI prints this file on every run. It is empty only
when all are built and met; no release is cut while it holds a row.

## Cells not built
- TH34w2 and the other weighted gates: the specification puts them in the next release.

## Study rows not built
- Sizing of each rival for minimum delay by a sweep: each rival has a first sizing only (cells/<cell>/cell.tcl). The semi-static rival's keeper (nfet L = 1 um) slows its fall: 1012 ps at tt against 250 ps rise on the study bench. A keeper sweep on copies of its hand schematic (keeper nfet L 1 to 4 um, keeper pfet L 1 and 2 um; every held state held 5 ms at tt and ss at each point) found the least worst delay at keeper nfet L = 2 um, pfet L = 1 um (369 ps on the schematic; 468 ps on a copy of the extracted netlist with only that L changed). A redraw with that keeper (3.68 um wide) passed every per-cell gate, but OpenROAD's detailed router stalled on the block with it (see the finds below), so the committed cell keeps L = 1 um.

## Release rows not built
- Slow-corner Liberty (ss): only the tt Liberty is written; the simulation gate runs at tt and ss.
- The block's timing at ss: reported only, not gated, because the library's cells have no ss Liberty and their tt Liberty stands in for it there.
- Sequential views of the hysteresis cells: the Liberty file writes each threshold gate as a cell whose function has Z fed back, with delay arcs from the inputs; no statetable (OpenSTA reads one but uses none of its contents, and Yosys's read_liberty fails on internal_node). No cell has latch or flip-flop arcs.
- Planted faults on every cell: the fixed fault list (DRC, LVS, LEF, Liberty and simulation faults, and the kit-neighbour cases of the DRC gate) is applied to brthold__th23st_1 only; the other cells run every clean gate but no planted fault, because each fault is a patch written for one layout.

## Faults of the specification not built
- Swap the inputs of a weighted TH34w2, LVS must fail: TH34w2 does not exist yet.

## Finds not fixed yet
- A cut in the hold-0 network of brthold__th23st_1 (node hp1) is not caught by the simulation gate: in a 5 ms hold with one input at 1 and Z=0, leakage alone keeps ZB high enough that Z stays 0 at tt and ss (schematic run of the simulation area). The specification's fault (the hold-network node cut, hn1) is caught.
- OpenROAD's detailed router (26Q2) made no progress past "Init gr pin query" (over 8 minutes at full CPU, twice) on the register block with the redrawn brthold__th23ss_1 (keeper nfet L = 2 um, 3.68 um wide, Z pin an L-shaped li1 path); with the committed 3.22 um layout the block routes in about a minute. Not diagnosed yet.
