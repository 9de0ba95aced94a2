# The unmet list

Every row, cell and fault of the specification not built yet, and every figure
not met, each with its reason. CI prints this file on every run. It is empty only
when all are built and met; no release is cut while it holds a row.

## Cells not built
- TH23 semi-static rival (weak feedback keeper): not drawn yet; the first issue builds the sign-off chain on the static rival alone.
- TH23 complex-gate-plus-feedback rival: not drawn yet; same reason.
- TH22 (with Liberty): not built yet; it follows the three rivals in the first release.
- TH12 (with Liberty): not built yet; same reason.
- TH34w2 and the other weighted gates: the specification puts them in the next release.

## Study rows not built
- Sizing of each rival for minimum delay by a sweep: each rival has a first sizing only (cells/<cell>/cell.tcl), no sweep was run. The semi-static rival's keeper (nfet L = 1 um) slows its fall: 1012 ps at tt against 250 ps rise on the study bench; a trial on a copy of its extracted netlist with the keeper nfet at L = 2 um gave 468 ps, but that keeper is not drawn (it does not fit the top row unless turned).
- The leakage-downsized variant (pfet at minimum width, nfet at the width of least leakage): not drawn.
- The study table with all three rivals: one rival so far, beside the kit's maj3.

## Release rows not built
- The 4-bit dual-rail register with completion detection, placed and routed by OpenROAD: not built; the block gate runs on a smaller block of TH23 cells and kit cells.
- Slow-corner Liberty (ss): only the tt Liberty is written; the simulation gate runs at tt and ss.
- The block's timing at ss: reported only, not gated, because the library's cells have no ss Liberty and their tt Liberty stands in for it there.
- Sequential cells with their Liberty arcs: none in the library yet.

## Faults of the specification not built
- Swap the inputs of a weighted TH34w2, LVS must fail: TH34w2 does not exist yet.

## Finds not fixed yet
- A cut in the hold-0 network of brthold__th23st_1 (node hp1) is not caught by the simulation gate: in a 5 ms hold with one input at 1 and Z=0, leakage alone keeps ZB high enough that Z stays 0 at tt and ss (schematic run of the simulation area). The specification's fault (the hold-network node cut, hn1) is caught.
