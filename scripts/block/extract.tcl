# extract.tcl -- Magic extraction of the block's merged GDS for LVS:
#   magic -dnull -noconsole -rcfile $MAGICRC extract.tcl   (run in the output folder)
# Environment: IN_GDS, BLOCK_TOP, OUT_SPICE. `extract all` then
# `ext2spice lvs`; the .ext files go to the current folder.
# (Magic: `quit` exits 0 whatever came before; `exit N` sets the status)
proc brt_fail {msg} { puts stderr "extract: $msg"; exit 1 }
foreach v {IN_GDS BLOCK_TOP OUT_SPICE} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { brt_fail "$v is not set" }
}
if {![file readable $::env(IN_GDS)]} { brt_fail "cannot read $::env(IN_GDS)" }
source [file join [file dirname [file normalize [info script]]] whole.tcl]
if {[catch {gds_whole $::env(IN_GDS)} e]} { brt_fail $e }
file delete -force $::env(OUT_SPICE)
set top $::env(BLOCK_TOP)
gds readonly true
gds read $::env(IN_GDS)
if {[lsearch -exact [cellname list allcells] $top] < 0} { brt_fail "no cell $top in $::env(IN_GDS)" }
load $top
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(OUT_SPICE)
if {![file exists $::env(OUT_SPICE)]} { brt_fail "ext2spice wrote nothing" }
puts "extract: wrote $::env(OUT_SPICE)"
exit 0
