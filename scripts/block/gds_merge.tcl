# gds_merge.tcl -- the block's merged GDS, with Magic:
#   magic -dnull -noconsole -rcfile $MAGICRC gds_merge.tcl
# Environment: TECH_LEF (via definitions the DEF uses), KIT_GDS (kit cells),
# CELL_GDSS (the library cells' GDS files, a space-separated list), BLOCK_DEF
# (routed DEF), BLOCK_TOP, OUT_GDS.
# The kit and the library cells are read as read-only GDS first, so the DEF's
# components bind to their full layout (not to LEF abstracts), and `gds write`
# copies them unchanged. Exits 1 when a DEF component has no GDS cell.
# (Magic: `quit` exits 0 whatever came before; `exit N` sets the status)
proc brt_fail {msg} { puts stderr "gds_merge: $msg"; exit 1 }
foreach v {TECH_LEF KIT_GDS CELL_GDSS BLOCK_DEF BLOCK_TOP OUT_GDS} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { brt_fail "$v is not set" }
}
foreach v {TECH_LEF KIT_GDS BLOCK_DEF} {
    if {![file readable $::env($v)]} { brt_fail "cannot read $v $::env($v)" }
}
foreach f $::env(CELL_GDSS) {
    if {![file readable $f]} { brt_fail "cannot read cell GDS $f" }
}
source [file join [file dirname [file normalize [info script]]] whole.tcl]
if {[catch {gds_whole $::env(KIT_GDS)} e]} { brt_fail $e }
foreach f $::env(CELL_GDSS) {
    if {[catch {gds_whole $f} e]} { brt_fail $e }
}
if {[catch {def_whole_file $::env(BLOCK_DEF)} whole]} { brt_fail "$::env(BLOCK_DEF): $whole" }
set top $::env(BLOCK_TOP)
if {[dict get $whole design] ne $top} { brt_fail "the DEF is of design [dict get $whole design], not $top" }
drc off
gds readonly true
gds rescale false
gds read $::env(KIT_GDS)
foreach f $::env(CELL_GDSS) { gds read $f }
set have [cellname list allcells]
lef read $::env(TECH_LEF)
def read $::env(BLOCK_DEF)
if {[lsearch -exact [cellname list allcells] $top] < 0} { brt_fail "no cell $top after reading the DEF" }
load $top
# every instance of the top cell must be a cell read from GDS
set missing {}
foreach c [cellname list children $top] {
    if {[lsearch -exact $have $c] < 0} { lappend missing $c }
}
if {[llength $missing]} { brt_fail "cells without GDS: $missing" }
set kids [cellname list children $top]
foreach m [dict get $whole masters] {
    if {[lsearch -exact $kids $m] < 0} { brt_fail "component master $m is not placed in $top" }
}
select top cell
gds write $::env(OUT_GDS)
puts "gds_merge: wrote $::env(OUT_GDS) ([llength [cellname list children $top]] cell types)"
exit 0
