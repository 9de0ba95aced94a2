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
