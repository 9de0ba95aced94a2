#!/usr/bin/env tclsh
# brthold -- run the kit's KLayout DRC deck on one GDS and summarise it.
#   tclsh scripts/klayout/drc_run.tcl GDS TOPCELL REPORT.lyrdb SUMMARY
# Runs $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with
# feol=1 beol=1 offgrid=1 (the deck checks nothing without them) and
# absolute input, top_cell and report paths (a relative report path is
# resolved against the GDS folder, and a failed write still exits 0).  The
# count is the number of <item> entries read back from the report; the
# summary file ends with "KLAYOUT_DRC_COUNT n".  Exit 1 when KLayout fails,
# times out, or the report is missing or cannot be read; exit 0 otherwise
# (the count is judged by the DRC gate).
source [file join [file dirname [file normalize [info script]]] drc_lyrdb.tcl]
proc fail {msg} { puts stderr "ERROR: $msg"; exit 1 }
if {[llength $argv] != 4} { fail "usage: drc_run.tcl GDS TOPCELL REPORT SUMMARY" }
lassign $argv gds top report summary
set gds [file normalize $gds]; set report [file normalize $report]; set summary [file normalize $summary]
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
if {![file exists $deck]} { fail "no KLayout deck $deck" }
if {![file exists $gds]} { fail "no GDS $gds" }
set klayout [expr {[info exists ::env(KLAYOUT)] && $::env(KLAYOUT) ne "" ? $::env(KLAYOUT) : "klayout"}]
set limit [expr {[info exists ::env(BR_DRC_TIMEOUT)] ? $::env(BR_DRC_TIMEOUT) : 3600}] ;# the Makefile passes TOOL_TIMEOUT (CI's whole time)
file mkdir [file dirname $report] [file dirname $summary]
file delete -force $report $summary
set log [file rootname $report].log
set cmd [list timeout $limit $klayout -b -r $deck \
    -rd input=$gds -rd top_cell=$top -rd report=$report \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2]
if {[catch {exec {*}$cmd >& $log} err]} {
    fail "KLayout failed ($err); see $log"
}
if {[catch {br_lyrdb_items $report} cats]} { fail $cats }
# the report must be for this top cell
set fh [open $report]; set t [read $fh]; close $fh
if {![regexp "<top-cell>[string map {. \\.} $top]</top-cell>" $t]} { fail "$report is not for top cell $top" }
set fh [open $summary w]
puts $fh "# KLayout [lindex [exec $klayout -v] end] deck sky130A_mr.drc feol beol offgrid"
puts $fh "# input $gds top $top"
dict for {c n} [br_lyrdb_summary $cats] { puts $fh "CATEGORY $c $n" }
puts $fh "KLAYOUT_DRC_COUNT [llength $cats]"
close $fh
puts "KLayout DRC of $top: [llength $cats] items -> $report"
