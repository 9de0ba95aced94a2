# drc_magic.tcl -- Magic DRC, style drc(full), of the block's merged GDS:
#   magic -dnull -noconsole -rcfile $MAGICRC drc_magic.tcl
# Environment: IN_GDS, BLOCK_TOP, DRC_REPORT, BLOCK_CONTROL_CELLS (the
# library's cell names the block holds).
# Writes DRC_REPORT: one "error <rule> <x0 y0 x1 y1>" line a flagged area (um),
# then the lone-cell control, one "control CELL RULE N" line for each cell of
# BLOCK_CONTROL_CELLS and each rule of spec(magic_drc_control_rules): after
# the block, each of those cells (as the merged GDS holds it) is flattened
# alone and checked in the same session, and N counts its errors of RULE
# (the tap and latch-up rules, which a lone cell shows in drc(full) and
# drc(fast) skips), and a last line "magic_drc_count N style S" (the block's
# count, the style Magic reports after the block's check). The verdict is made
# from that report by scripts/block/verdict.tcl (no report, no count line, a
# style other than spec(magic_drc_style) or a control at zero fails).
# (Magic: `quit` exits 0 whatever came before; `exit N` sets the status)
proc brt_fail {msg} { puts stderr "drc_magic: $msg"; exit 1 }
foreach v {IN_GDS BLOCK_TOP DRC_REPORT BLOCK_CONTROL_CELLS} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { brt_fail "$v is not set" }
}
if {![file readable $::env(IN_GDS)]} { brt_fail "cannot read $::env(IN_GDS)" }
source [file join [file dirname [file normalize [info script]]] whole.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec values.tcl]
if {[catch {gds_whole $::env(IN_GDS)} e]} { brt_fail $e }
file delete -force $::env(DRC_REPORT)
set top $::env(BLOCK_TOP)
gds readonly true
gds read $::env(IN_GDS)
if {[lsearch -exact [cellname list allcells] $top] < 0} { brt_fail "no cell $top in $::env(IN_GDS)" }
load $top
select top cell
expand
drc euclidean on
drc style drc(full)
set style [drc list style]
if {![string match *full* $style]} { brt_fail "DRC style is '$style', not drc(full)" }
drc check
drc catchup
set lines {}
set n 0
# `drc listall why` lists errors of the edit cell and the cells under it
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        incr n
        set um {}
        foreach c $b { lappend um [format %.3f [expr {$c * [cif scale out] / 1.0}]] }
        lappend lines "error [string map {\n " "} $why] $um"
    }
}
set style [drc list style]
# the lone-cell control, in this session
foreach c $::env(BLOCK_CONTROL_CELLS) {
    if {[lsearch -exact [cellname list allcells] $c] < 0} { brt_fail "no cell $c in $::env(IN_GDS)" }
    load $c
    select top cell
    flatten -nolabels ${c}__lone
    load ${c}__lone
    select top cell
    drc check
    drc catchup
    set why [drc listall why]
    foreach rule $::spec(magic_drc_control_rules) {
        set k 0
        foreach {w boxes} $why {
            if {[string first "($rule)" $w] >= 0} { incr k [llength $boxes] }
        }
        lappend lines "control $c $rule $k"
    }
}
set fh [open $::env(DRC_REPORT) w]
puts $fh "# Magic DRC of $top from $::env(IN_GDS)"
foreach l $lines { puts $fh $l }
puts $fh "magic_drc_count $n style $style"
close $fh
puts "drc_magic: $n errors (style $style)"
exit 0
