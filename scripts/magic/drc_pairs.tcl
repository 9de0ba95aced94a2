#!/usr/bin/env tclsh
# brthold -- the DRC gate of the pair harness (every cell of the library
# beside every other, scripts/magic/harness_pairs.tcl): reads both decks'
# results and gives one verdict.
#   tclsh scripts/magic/drc_pairs.tcl DRCDIR CELLNAME...
# DRCDIR (build/pairs/drc) holds
#   harness_pairs.map   where each placement stands (the harness writes it)
#   pairs.magic.rpt     Magic drc(full) of harness_pairs (scripts/magic/drc.tcl)
#   pairs.lyrdb         the kit KLayout deck's report on harness_pairs.gds
#                       (scripts/klayout/drc_run.tcl)
# CELLNAME...: the library's cells (their names, as in the map).  The map
# must hold every ordered pair of them, each once, in each of the harness's
# eight orientations (R0, MX, MY, R180 of both; R0|MY, MY|R0, MX|R180,
# R180|MX, one mirrored beside the other), and nothing else: a harness
# that leaves a placement out, or was made for other cells, fails the gate.  Each deck's item passes only when its
# report is there, can be read whole, is for harness_pairs, and counts zero
# errors; the Magic report counts only when Magic ran in
# spec(magic_drc_style) and every cell of CELLNAME, checked alone in the same
# session, showed each rule of spec(magic_drc_control_rules)
# (scripts/magic/drcreport.tcl).  Every error is put at the placement it lies in, and there at
# the joint (within 1 um of the line where the two cells meet), at the
# outer edge of the left or right cell (within 1 um of it, beside the
# tap), or inside the left or right cell.  Writes DRCDIR/verdict.txt (the
# verdict, naming the failing placements) and DRCDIR/pairs.places.txt (one
# line per placement with both decks' counts, and one per failing
# placement, deck, side and rule); exits 1 unless both items pass.
set here [file dirname [file normalize [info script]]]
source [file join $here drcreport.tcl]
source [file join $here .. klayout drc_lyrdb.tcl]
source [file join $here kitmap.tcl]

# the orientations of the harness (scripts/magic/harness_pairs.tcl): of
# both cells, or of the left and the right one
set ::br_pair_orients {R0 MX MY R180 R0|MY MY|R0 MX|R180 R180|MX}

# the map: list of {orient left right x0 xj x1 y0 y1}; a line of another
# form, a number that is not one, or no placement at all is an error
proc br_pairmap_read {path} {
    if {![file exists $path]} { error "no pair harness map $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    set pl {}
    foreach line [split $t \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} n] || $n != 9 || [lindex $line 0] ne "pair"} {
            error "$path: not a map line: $line"
        }
        if {[lindex $line 1] ni $::br_pair_orients} { error "$path: unknown orientation in: $line" }
        foreach v [lrange $line 4 8] {
            if {![string is double -strict $v]} { error "$path: not a number '$v' in: $line" }
        }
        lassign [lrange $line 4 8] x0 xj x1 y0 y1
        if {!($x0 < $xj && $xj < $x1 && $y0 < $y1)} { error "$path: edges out of order in: $line" }
        lappend pl [lrange $line 1 end]
    }
    if {![llength $pl]} { error "$path: no placement in the map" }
    return $pl
}

# the placements the map must hold for these cells: every ordered pair in
# every orientation; returns the problems (placements missing, doubled or
# not asked for)
proc br_pairmap_problems {pl names} {
    set want [dict create]
    foreach o $::br_pair_orients {
        foreach a $names { foreach b $names { dict set want [list $o $a $b] 0 } }
    }
    set probs {}
    foreach p $pl {
        set k [lrange $p 0 2]
        if {![dict exists $want $k]} { lappend probs "placement not asked for: $k"; continue }
        dict incr want $k
    }
    dict for {k n} $want {
        if {$n == 0} { lappend probs "placement missing: $k" }
        if {$n > 1} { lappend probs "placement $n times: $k" }
    }
    return $probs
}

# where a point (um) lies: {orient left right side}, side one of joint,
# left-edge, left, right, right-edge; {- - - outside} when in no placement
# (more than 1 um beyond each, taps included)
proc br_pair_where {pl x y} {
    set tap 0.46
    foreach p $pl {
        lassign $p o a b x0 xj x1 y0 y1
        if {$y < $y0 - 1.0 || $y > $y1 + 1.0} continue
        if {$x < $x0 - $tap - 1.0 || $x > $x1 + $tap + 1.0} continue
        if {abs($x - $xj) <= 1.0} {
            set side joint
        } elseif {$x < $xj} {
            set side [expr {$x <= $x0 + 1.0 ? "left-edge" : "left"}]
        } else {
            set side [expr {$x >= $x1 - 1.0 ? "right-edge" : "right"}]
        }
        return [list $o $a $b $side]
    }
    return {- - - outside}
}

# which edges of the two cells, as drawn, meet at the joint: the left
# cell's right edge when it stands R0 or MX, its left edge when mirrored
# (MY, R180); the right cell's left edge when R0 or MX, its right edge when
# mirrored
proc br_pair_edges {o a b} {
    set two [split $o |]
    if {[llength $two] == 1} { lappend two $o }
    lassign $two ol or
    set ea [expr {$ol in {R0 MX} ? "right" : "left"}]
    set eb [expr {$or in {R0 MX} ? "left" : "right"}]
    return "$a.$ea|$b.$eb"
}

# One deck's item: dict deck ok count detail table (table: "orient left
# right side" -> list of rules, one a error)
proc br_pair_item {dir deck pl names} {
    set r [dict create deck $deck ok 0 count - detail "" table {}]
    if {$deck eq "magic"} {
        set f [file join $dir pairs.magic.rpt]
        if {[catch {br_magic_drc_read $f} d]} { dict set r detail $d; return $r }
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp {checked: harness_pairs } $t]} {
            dict set r detail "$f is not a report on harness_pairs"; return $r
        }
        set probs [br_magic_drc_setup_problems $d $names]
        if {[llength $probs]} {
            dict set r detail "$f does not count: [join $probs {; }]"; return $r
        }
        set pts {}
        foreach e [dict get $d errors] {
            lassign [lindex $e 1] x1 y1 x2 y2
            lappend pts [list [lindex $e 0] [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        }
    } else {
        set f [file join $dir pairs.lyrdb]
        if {[catch {br_lyrdb_items $f} cats]} { dict set r detail $cats; return $r }
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp {<top-cell>harness_pairs</top-cell>} $t]} {
            dict set r detail "$f is not a report on harness_pairs"; return $r
        }
        set pts {}
        if {[llength $cats]} {
            if {[catch {br_lyrdb_points $f} pts]} { dict set r detail $pts; return $r }
        }
    }
    set tab [dict create]
    set rules [dict create]
    foreach pt $pts {
        lassign $pt rule x y
        dict lappend tab [br_pair_where $pl $x $y] $rule
        dict incr rules $rule
    }
    set n [llength $pts]
    set det {}
    if {$n} {
        set where {}
        foreach k [lsort [dict keys $tab]] {
            lassign $k o a b side
            lappend where "$o [string map {brthold__ {}} "$a|$b"] $side [llength [dict get $tab $k]]"
        }
        lappend det "[dict size $tab] places: [join [lrange $where 0 7] {, }][expr {[llength $where] > 8 ? ", ..." : ""}]"
        dict for {k v} $rules { lappend det "$v x $k" }
    }
    dict set r count $n
    dict set r ok [expr {$n == 0}]
    dict set r table $tab
    dict set r detail [join [lrange $det 0 9] "; "]
    return $r
}

# the gate over DIR for the cells NAMES: returns {pass lines items pl}
proc br_drc_pairs_gate {dir names} {
    set lines {}
    set mapok 0
    set pl {}
    if {[catch {br_pairmap_read [file join $dir harness_pairs.map]} pl]} {
        lappend lines "  map      FAIL  ($pl)"
        set pl {}
    } else {
        set probs [br_pairmap_problems $pl $names]
        if {[llength $probs]} {
            lappend lines "  map      FAIL  ([llength $probs] problems: [join [lrange $probs 0 4] {; }][expr {[llength $probs] > 5 ? "; ..." : ""}])"
        } else {
            set mapok 1
            lappend lines "  map      pass  ([llength $pl] placements: [llength $names] cells, every ordered pair in $::br_pair_orients)"
        }
    }
    lappend lines [format "  %-8s %-8s %-7s %s" harness deck errors result]
    set items {}
    set npass 0
    foreach deck {magic klayout} {
        if {$mapok} {
            set it [br_pair_item $dir $deck $pl $names]
        } else {
            set it [dict create deck $deck ok 0 count - detail "no placement map to judge against" table {}]
        }
        lappend items $it
        if {[dict get $it ok]} { incr npass }
        set line [format "  %-8s %-8s %-7s %s" pairs $deck [dict get $it count] [expr {[dict get $it ok] ? "pass" : "FAIL"}]]
        if {[dict get $it detail] ne ""} { append line "  ([dict get $it detail])" }
        lappend lines $line
    }
    set pass [expr {$mapok && $npass == 2}]
    lappend lines [expr {$pass ? "PASS: the placement map is whole and $npass of 2 items are zero" \
                               : "FAIL: [expr {$mapok ? "" : "the placement map is not whole; "}]$npass of 2 items are zero"}]
    return [list $pass $lines $items $pl]
}

# pairs.places.txt: one line per placement, both decks' counts, then one
# line per failing placement, deck and side with its rules
proc br_pair_places_text {items pl} {
    # per deck: placement -> errors
    set cnt [dict create]
    foreach it $items {
        set deck [dict get $it deck]
        dict set cnt $deck [dict create]
        dict for {k rules} [dict get $it table] {
            set pk [lrange $k 0 2]
            set c [expr {[dict exists $cnt $deck $pk] ? [dict get $cnt $deck $pk] : 0}]
            dict set cnt $deck $pk [expr {$c + [llength $rules]}]
        }
    }
    set out {"# placement: orientation left right, then the errors of each deck (magic, klayout) there ('-': no report read)"}
    foreach p $pl {
        set k [lrange $p 0 2]
        set row [list placement {*}$k]
        foreach it $items {
            set deck [dict get $it deck]
            if {![dict get $it ok] && [dict get $it count] eq "-"} {
                set c -
            } elseif {[dict exists $cnt $deck $k]} {
                set c [dict get $cnt $deck $k]
            } else {
                set c 0
            }
            lappend row $deck $c
        }
        lappend out [join $row " "]
    }
    lappend out "# error: deck, orientation, left, right, side (at the joint: the edges of the two cells, as drawn, that meet there), count, rule=count"
    foreach it $items {
        foreach k [lsort [dict keys [dict get $it table]]] {
            set rules [dict get $it table $k]
            lassign $k o a b side
            set s $side
            if {$side eq "joint"} { append s " [br_pair_edges $o $a $b]" }
            set rc [dict create]; foreach x $rules { dict incr rc $x }
            set rl {}; dict for {x n} $rc { lappend rl $x=$n }
            lappend out "error [dict get $it deck] $o $a $b $s [llength $rules] [join $rl ,]"
        }
    }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: drc_pairs.tcl DRCDIR CELLNAME..."; exit 1 }
    set dir [file normalize [lindex $argv 0]]
    if {![file isdirectory $dir]} { puts stderr "ERROR: no DRC folder $dir"; exit 1 }
    lassign [br_drc_pairs_gate $dir [lrange $argv 1 end]] pass lines items pl
    set text "DRC verdict of the pair harness ($dir)\n[join $lines \n]"
    set fh [open [file join $dir pairs.places.txt] w]; puts $fh [br_pair_places_text $items $pl]; close $fh
    puts $text
    set fh [open [file join $dir verdict.txt] w]; puts $fh $text; close $fh
    exit [expr {!$pass}]
}
