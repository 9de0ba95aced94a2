#!/usr/bin/env tclsh
# brthold -- the DRC gate of a cell: reads the four DRC results of the cell's
# harnesses and gives one verdict.
#   tclsh scripts/magic/drc_gate.tcl DRCDIR
# DRCDIR (build/cells/<cell>/drc) holds, for each harness H in {tap, array}:
#   H.magic.rpt   Magic drc(full) of harness_H (scripts/magic/drc.tcl)
#   H.lyrdb       the kit KLayout deck's report on harness_H.gds
#                 (scripts/klayout/drc_run.tcl)
# Each (harness x deck) item passes only when its report is there, can be
# read whole, is for that harness, and counts zero errors.  A missing or
# unreadable report fails its item.  Writes DRCDIR/verdict.txt; exits 1
# unless all four items pass.
set here [file dirname [file normalize [info script]]]
source [file join $here drcreport.tcl]
source [file join $here .. klayout drc_lyrdb.tcl]

set ::br_harnesses {tap array}
set ::br_decks {magic klayout}

# One item: returns dict harness deck ok count detail
proc br_drc_item {dir harness deck} {
    set r [dict create harness $harness deck $deck ok 0 count - detail ""]
    if {$deck eq "magic"} {
        set f [file join $dir $harness.magic.rpt]
        if {[catch {br_magic_drc_read $f} d]} { dict set r detail $d; return $r }
        # the report must be of this harness
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp "checked: harness_$harness " $t]} {
            dict set r detail "$f is not a report on harness_$harness"; return $r
        }
        set n [dict get $d count]
        set rules [dict create]
        foreach e [dict get $d errors] { dict incr rules [lindex $e 0] }
        set det {}
        dict for {k v} $rules { lappend det "$v x $k" }
    } else {
        set f [file join $dir $harness.lyrdb]
        if {[catch {br_lyrdb_items $f} cats]} { dict set r detail $cats; return $r }
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp "<top-cell>harness_$harness</top-cell>" $t]} {
            dict set r detail "$f is not a report on harness_$harness"; return $r
        }
        set n [llength $cats]
        set det {}
        dict for {k v} [br_lyrdb_summary $cats] { lappend det "$v x $k" }
    }
    dict set r count $n
    dict set r ok [expr {$n == 0}]
    dict set r detail [join [lrange $det 0 9] "; "]
    return $r
}

# The verdict over items: returns {pass lines}
proc br_drc_verdict {items} {
    set lines [list [format "  %-8s %-8s %-7s %s" harness deck errors result]]
    set npass 0
    foreach it $items {
        set res [expr {[dict get $it ok] ? "pass" : "FAIL"}]
        if {[dict get $it ok]} { incr npass }
        set line [format "  %-8s %-8s %-7s %s" [dict get $it harness] [dict get $it deck] \
                      [dict get $it count] $res]
        if {[dict get $it detail] ne ""} { append line "  ([dict get $it detail])" }
        lappend lines $line
    }
    set pass [expr {[llength $items] == 4 && $npass == [llength $items]}]
    lappend lines [expr {$pass ? "PASS: $npass of [llength $items] items are zero" \
                               : "FAIL: $npass of [llength $items] items are zero"}]
    return [list $pass $lines]
}

proc br_drc_gate {dir} {
    set items {}
    foreach h $::br_harnesses {
        foreach d $::br_decks { lappend items [br_drc_item $dir $h $d] }
    }
    return [br_drc_verdict $items]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: drc_gate.tcl DRCDIR"; exit 1 }
    set dir [file normalize [lindex $argv 0]]
    if {![file isdirectory $dir]} { puts stderr "ERROR: no DRC folder $dir"; exit 1 }
    lassign [br_drc_gate $dir] pass lines
    set text "DRC verdict ($dir)\n[join $lines \n]"
    puts $text
    set fh [open [file join $dir verdict.txt] w]; puts $fh $text; close $fh
    exit [expr {!$pass}]
}
