# brthold -- where a DRC item of the kit-neighbour harness lies (plain Tcl).
#   br_kitmap_read MAP          -> list of {kit orient strip x1 x2 y1 y2} (um)
#   br_kitmap_where SEGS X Y    -> "KIT orient left|right|inside" for a point
#        in a strip within 1 um of (or inside) a kit cell's place, the side
#        of the kit cell whose edge is nearest; "kitrow" for a point in a kit
#        row; "cell" for a point elsewhere in a strip (inside a library cell,
#        away from every kit neighbour)
#   br_lyrdb_points PATH        -> list of {category x y}: each item's first
#        point (um) of a KLayout report database
#   br_kit_neighbour_table SEGS ITEMS -> dict "KIT orient side" -> count, for
#        items {rule x y}; the items not beside a kit cell under "-"
# The map is written by scripts/magic/harness_kit.tcl: lines
#   seg KIT ORIENT STRIP X1 X2 Y1 Y2
# A map that cannot be read whole is an error.
proc br_kitmap_read {path} {
    if {![file exists $path]} { error "no harness map $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    set segs {}
    foreach line [split $t \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 8 || [lindex $line 0] ne "seg"} { error "$path: not a map line: $line" }
        foreach v [lrange $line 4 7] {
            if {![string is double -strict $v]} { error "$path: not a number '$v' in: $line" }
        }
        lappend segs [lrange $line 1 end]
    }
    if {![llength $segs]} { error "$path: no kit neighbour in the map" }
    return $segs
}
proc br_kitmap_where {segs x y} {
    set best ""; set bd 1e9
    foreach s $segs {
        lassign $s k o st x1 x2 y1 y2
        if {$y < $y1 || $y > $y2} continue
        if {$x >= $x1 && $x <= $x2} {
            set dl [expr {$x - $x1}]; set dr [expr {$x2 - $x}]
            set d 0
            set side [expr {$dl <= $dr ? "left" : "right"}]
        } elseif {$x < $x1} {
            set d [expr {$x1 - $x}]; set side left
        } else {
            set d [expr {$x - $x2}]; set side right
        }
        if {$d < $bd} { set bd $d; set best "$k $o $side" }
    }
    if {$best ne "" && $bd <= 1.0} { return $best }
    # in a strip at all?
    foreach s $segs {
        lassign $s k o st x1 x2 y1 y2
        if {$y >= $y1 && $y <= $y2} { return cell }
    }
    return kitrow
}
source [file join [file dirname [file normalize [info script]]] .. klayout drc_lyrdb.tcl]
proc br_lyrdb_points {path} {
    set cats [br_lyrdb_items $path]
    set fh [open $path]; set t [read $fh]; close $fh
    regexp {<items>(.*)</items>} $t -> body
    set pts {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        regexp {<category>([^<]*)</category>} $item -> cat
        if {![regexp {<value>[^<(]*\(\s*(-?[0-9.]+)\s*,\s*(-?[0-9.]+)} $item -> x y]} {
            error "$path: an item of $cat without a point"
        }
        lappend pts [list [string trim $cat "'\""] $x $y]
    }
    if {[llength $pts] != [llength $cats]} { error "$path: read [llength $pts] points of [llength $cats] items" }
    return $pts
}
proc br_kit_neighbour_table {segs items} {
    set d [dict create]
    foreach it $items {
        lassign $it rule x y
        set w [br_kitmap_where $segs $x $y]
        if {[llength $w] != 3} { set w "- $w -" }
        dict incr d $w
    }
    return $d
}
