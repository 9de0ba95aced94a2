# lvs_netgen.tcl -- LVS of the routed block: the Magic-extracted netlist of the
# merged GDS against the routed netlist with supply pins.
#   netgen -batch source lvs_netgen.tcl
# Environment: LVS_LAYOUT (ext2spice lvs output), LVS_VERILOG (OpenROAD
# `write_verilog -include_pwr_gnd`), LVS_SPICE (space-separated SPICE files
# that define the cells: the kit's cell library and our hand schematic),
# LVS_TOP, LVS_SETUP (the kit's netgen set-up), LVS_REPORT (report to write;
# LVS_REPORT.json beside it). netgen exits 0 whatever the result: the verdict
# is made by scripts/block/verdict.tcl from the report. LVS_REPORT.done is
# written only when netgen returned from `lvs`.
proc brt_fail {msg} { puts stderr "lvs_netgen: $msg"; exit 2 }
foreach v {LVS_LAYOUT LVS_VERILOG LVS_SPICE LVS_TOP LVS_SETUP LVS_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { brt_fail "$v is not set" }
}
foreach f [list $::env(LVS_LAYOUT) $::env(LVS_VERILOG) $::env(LVS_SETUP) {*}$::env(LVS_SPICE)] {
    if {![file readable $f]} { brt_fail "cannot read $f" }
}
set rep $::env(LVS_REPORT)
foreach f [list $rep [file rootname $rep].json $rep.done] { file delete -force $f }
set top $::env(LVS_TOP)
set c1 [readnet spice $::env(LVS_LAYOUT)]
set c2 -1
foreach f $::env(LVS_SPICE) {
    if {$c2 < 0} { set c2 [readnet spice $f] } else { readnet spice $f $c2 }
}
readnet verilog $::env(LVS_VERILOG) $c2
lvs [list $c1 $top] [list $c2 $top] $::env(LVS_SETUP) $rep -json
set fo [open $rep.done w]; puts $fo "netgen returned from lvs"; close $fo
quit
