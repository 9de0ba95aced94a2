# pwr_netlist.tcl -- the flow's final netlist with supply pins, for LVS:
#   openroad -no_splash -exit pwr_netlist.tcl
# Environment: IN_ODB (the flow's 6_final.odb), OUT_V. Every instance is
# written, taps and fillers too (they are in the GDS), with
# `write_verilog -include_pwr_gnd`. Exits 2 when the database cannot be read
# or holds no block.
proc fail {msg} { puts stderr "pwr_netlist: $msg"; exit 2 }
foreach v {IN_ODB OUT_V} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
if {![file readable $::env(IN_ODB)]} { fail "cannot read $::env(IN_ODB)" }
if {[catch {read_db $::env(IN_ODB)} err]} { fail "cannot read $::env(IN_ODB): $err" }
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} { fail "no block in $::env(IN_ODB)" }
if {![llength [$block getInsts]]} { fail "no instances in $::env(IN_ODB)" }
file delete -force $::env(OUT_V)
write_verilog -include_pwr_gnd $::env(OUT_V)
if {![file exists $::env(OUT_V)]} { fail "write_verilog wrote nothing" }
puts "pwr_netlist: [llength [$block getInsts]] instances -> $::env(OUT_V)"
exit 0
