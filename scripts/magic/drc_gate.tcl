#!/usr/bin/env tclsh
# brthold -- the DRC gate of a cell: reads the six DRC results of the cell's
# harnesses and gives one verdict.
#   tclsh scripts/magic/drc_gate.tcl DRCDIR CELLNAME
# DRCDIR (build/cells/<cell>/drc) holds, for each harness H in {tap, array,
# kit}, of the cell CELLNAME (e.g. brthold__th23st_1):
#   H.magic.rpt   Magic drc(full) of harness_H (scripts/magic/drc.tcl)
#   H.lyrdb       the kit KLayout deck's report on harness_H.gds
#                 (scripts/klayout/drc_run.tcl)
# and harness_kit.map, where each kit neighbour stands in harness_kit.
# Each (harness x deck) item passes only when its report is there, can be
# read whole, is for that harness, and counts zero errors; a Magic report
# counts only when it is of CELLNAME, Magic ran in spec(magic_drc_style) and
# the lone CELLNAME showed each rule of spec(magic_drc_control_rules) in the
# same session (scripts/magic/drcreport.tcl, br_magic_drc_setup_problems).  A missing or
# unreadable report (or map) fails its item.  For the kit harness the
# detail names the kit neighbours beside which the errors lie (and their
# side), and DRCDIR/kit.neighbours.txt lists them all.  Writes
# DRCDIR/verdict.txt; exits 1 unless all six items pass.
set here [file dirname [file normalize [info script]]]
source [file join $here drcreport.tcl]
source [file join $here .. klayout drc_lyrdb.tcl]
source [file join $here kitmap.tcl]

set ::br_harnesses {tap array kit}
set ::br_decks {magic klayout}

# One item: returns dict harness deck ok count detail
proc br_drc_item {dir harness deck cellname} {
    set r [dict create harness $harness deck $deck ok 0 count - detail ""]
    if {$deck eq "magic"} {
        set f [file join $dir $harness.magic.rpt]
        if {[catch {br_magic_drc_read $f} d]} { dict set r detail $d; return $r }
        # the report must be of this harness
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp "checked: harness_$harness " $t]} {
            dict set r detail "$f is not a report on harness_$harness"; return $r
        }
        if {[dict get $d cell] ne $cellname} {
            dict set r detail "$f is a report of [dict get $d cell], not $cellname"; return $r
        }
        set probs [br_magic_drc_setup_problems $d [list $cellname]]
        if {[llength $probs]} {
            dict set r detail "$f does not count: [join $probs {; }]"; return $r
        }
        set n [dict get $d count]
        set rules [dict create]
        set pts {}
        foreach e [dict get $d errors] {
            dict incr rules [lindex $e 0]
            lassign [lindex $e 1] x1 y1 x2 y2
            lappend pts [list [lindex $e 0] [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        }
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
        if {$harness eq "kit" && $n} {
            if {[catch {br_lyrdb_points $f} pts]} { dict set r detail $pts; return $r }
        }
    }
    # the kit harness: which neighbours the errors lie beside
    if {$harness eq "kit"} {
        if {[catch {br_kitmap_read [file join $dir harness_kit.map]} segs]} {
            dict set r detail $segs; return $r
        }
        dict set r segs [llength $segs]
        if {$n} {
            set tab [br_kit_neighbour_table $segs $pts]
            dict set r table $tab
            set where {}
            foreach k [lsort [dict keys $tab]] { lappend where "[string map {sky130_fd_sc_hd__ {}} $k]: [dict get $tab $k]" }
            set det [concat [list "[dict size $tab] places: [join [lrange $where 0 5] {, }][expr {[llength $where] > 6 ? ", ..." : ""}]"] $det]
        }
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
    set pass [expr {[llength $items] == 2*[llength $::br_harnesses] && $npass == [llength $items]}]
    lappend lines [expr {$pass ? "PASS: $npass of [llength $items] items are zero" \
                               : "FAIL: $npass of [llength $items] items are zero"}]
    return [list $pass $lines]
}

proc br_drc_gate {dir cellname} {
    set items {}
    foreach h $::br_harnesses {
        foreach d $::br_decks { lappend items [br_drc_item $dir $h $d $cellname] }
    }
    return [list {*}[br_drc_verdict $items] $items]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: drc_gate.tcl DRCDIR CELLNAME"; exit 1 }
    set dir [file normalize [lindex $argv 0]]
    set cellname [lindex $argv 1]
    if {![file isdirectory $dir]} { puts stderr "ERROR: no DRC folder $dir"; exit 1 }
    lassign [br_drc_gate $dir $cellname] pass lines items
    set text "DRC verdict ($dir)\n[join $lines \n]"
    # every error of the kit harness by the neighbour it lies beside
    set fh [open [file join $dir kit.neighbours.txt] w]
    foreach it $items {
        if {[dict get $it harness] ne "kit"} continue
        puts $fh "# [dict get $it deck]: [dict get $it count] errors, [expr {[dict exists $it segs] ? [dict get $it segs] : "?"}] kit neighbour places"
        if {[dict exists $it table]} {
            dict for {k v} [dict get $it table] { puts $fh "[dict get $it deck] $k $v" }
        }
    }
    close $fh
    puts $text
    set fh [open [file join $dir verdict.txt] w]; puts $fh $text; close $fh
    exit [expr {!$pass}]
}
