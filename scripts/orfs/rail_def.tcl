# rail_def.tcl -- the flow's final DEF made ready for the project's rail check
# (scripts/openroad/check_rails.tcl), which expects the supply nets to carry
# the kit's pin names: the OpenROAD-flow-scripts grid names them VDD and VSS.
#   openroad -no_splash -exit rail_def.tcl
# Environment: TECH_LEF KIT_LEF SITE_LEF CELL_LEFS (the LEFs the flow read),
# IN_DEF (the flow's 6_final.def), OUT_DEF (the copy to write), NET_MAP
# (pairs: flow net, kit pin name; "VDD VPWR VSS VGND").
# The DEF must be whole (scripts/block/whole.tcl: each section holds the
# items it declares); OpenROAD must read every component; each flow net of
# NET_MAP must exist as a special net and no net may already carry a kit
# name. Only the net names change (a one-to-one renaming), so a pin on the
# wrong rail stays on the wrong rail. Exits 2 when something cannot be read.
source [file join [file dirname [file normalize [info script]]] .. block whole.tcl]
proc fail {msg} { puts stderr "rail_def: $msg"; exit 2 }
foreach v {TECH_LEF KIT_LEF SITE_LEF CELL_LEFS IN_DEF OUT_DEF NET_MAP} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
foreach f [list $::env(TECH_LEF) $::env(KIT_LEF) $::env(SITE_LEF) {*}$::env(CELL_LEFS) $::env(IN_DEF)] {
    if {![file readable $f]} { fail "cannot read $f" }
}
if {[catch {def_whole_file $::env(IN_DEF)} whole]} { fail "$::env(IN_DEF): $whole" }
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(SITE_LEF)
foreach f $::env(CELL_LEFS) { read_lef $f }
if {[catch {read_def $::env(IN_DEF)} err]} { fail "cannot read $::env(IN_DEF): $err" }
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} { fail "no block in $::env(IN_DEF)" }
if {[llength [$block getInsts]] != [dict get $whole COMPONENTS]} {
    fail "read [llength [$block getInsts]] instances, the DEF declares [dict get $whole COMPONENTS]"
}
set map $::env(NET_MAP)
if {[llength $map] % 2 || ![llength $map]} { fail "NET_MAP '$map' is not pairs" }
foreach {from to} $map {
    if {[$block findNet $to] ne "NULL"} { fail "the DEF already has a net $to" }
}
foreach {from to} $map {
    set n [$block findNet $from]
    if {$n eq "NULL"} { fail "the DEF has no net $from" }
    if {![$n isSpecial]} { fail "net $from is not a special (supply) net" }
    $n rename $to
    puts "rail_def: net $from -> $to"
}
file delete -force $::env(OUT_DEF)
write_def $::env(OUT_DEF)
puts "rail_def: wrote $::env(OUT_DEF)"
exit 0
