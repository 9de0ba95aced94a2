# railcheck.tcl -- the verdict of the supply-rail check of the routed block.
# Plain Tcl (sourced by scripts/openroad/check_rails.tcl inside OpenROAD and
# by tests/t_block.tcl in tclsh on synthetic inputs).
#
# rail_verdict insts pins rails expect rail_layers row_h
#   insts  list of {inst master x0 y0 x1 y1}            (placed boxes, dbu)
#   pins   list of {inst pin net layer x0 y0 x1 y1}     (one supply pin shape
#          each, in block coordinates; net is the net the pin is connected to)
#   rails  list of {net layer x0 y0 x1 y1}              (special-wire shapes)
#   expect dict pin-name -> the block net it must be on (VGND -> VGND ...)
#   rail_layers  layers that carry rails (met1); a pin shape on one of them
#          must touch no other net's rail; one that crosses a row boundary
#          of its instance, or overlaps a rail of its expected net, must lie
#          on a rail of that net (covered along x); one that does neither
#          overlaps no rail at all: an inner shape of the pin off the rails
#          (a strap from the rail into the cell), reported OK as such
#   row_h  unit row height (dbu): each instance must have a supply pin shape
#          on every row boundary it spans (bottom, top, and for a
#          double-height cell the middle), so both VGND rails of a
#          double-height cell are checked, not just one
# Returns a dict: checked (pin shapes judged), bad (count), lines (report).
# Raises an error when there is nothing to judge or an input is malformed.

proc rc_overlap1 {a0 a1 b0 b1} { expr {min($a1,$b1) - max($a0,$b0)} }

# Is [x0,x1] covered by the union of intervals ivs?
proc rc_covered {x0 x1 ivs} {
    set at $x0
    foreach iv [lsort -integer -index 0 $ivs] {
        lassign $iv a b
        if {$a > $at} break
        if {$b > $at} { set at $b }
        if {$at >= $x1} { return 1 }
    }
    return [expr {$at >= $x1}]
}

proc rail_verdict {insts pins rails expect rail_layers row_h} {
    if {![llength $insts]} { error "rail check: no instances" }
    if {![llength $pins]}  { error "rail check: no supply pin shapes" }
    if {![llength $rails]} { error "rail check: no rails (special wires)" }
    if {$row_h <= 0}       { error "rail check: bad row height $row_h" }
    foreach p $pins {
        if {[llength $p] != 8} { error "rail check: malformed pin record: $p" }
        lassign $p i pn net layer x0 y0 x1 y1
        foreach v [list $x0 $y0 $x1 $y1] {
            if {![string is integer -strict $v]} { error "rail check: malformed pin record: $p" }
        }
    }
    foreach r $rails {
        if {[llength $r] != 6} { error "rail check: malformed rail record: $r" }
    }
    set lines {}
    set bad 0
    set checked 0
    set bypin [dict create]
    set boxes [dict create]
    foreach i $insts {
        lassign $i inst master bx0 by0 bx1 by1
        dict set boxes $inst [list $by0 $by1]
    }
    foreach p $pins {
        lassign $p inst pn net layer x0 y0 x1 y1
        if {![dict exists $boxes $inst]} { error "rail check: pin of an unknown instance: $p" }
        dict lappend bypin $inst $p
        incr checked
        set why {}
        if {![dict exists $expect $pn]} {
            lappend why "no expected net for pin $pn"
        } else {
            set want [dict get $expect $pn]
            if {$net ne $want} { lappend why "pin is on net '$net', expected '$want'" }
            if {[lsearch -exact $rail_layers $layer] >= 0} {
                set others {}
                set ivs {}
                foreach r $rails {
                    lassign $r rn rl rx0 ry0 rx1 ry1
                    if {$rl ne $layer} continue
                    if {[rc_overlap1 $x0 $x1 $rx0 $rx1] <= 0 || [rc_overlap1 $y0 $y1 $ry0 $ry1] <= 0} continue
                    if {$rn eq $want} {
                        lappend ivs [list $rx0 $rx1]
                    } elseif {[lsearch -exact $others $rn] < 0} {
                        lappend others $rn
                    }
                }
                if {[llength $others]} { lappend why "touches rail of [join $others ,]" }
                # does the shape cross a row boundary of its instance?
                lassign [dict get $boxes $inst] by0 by1
                set onb 0
                for {set yb $by0} {$yb <= $by1} {incr yb $row_h} {
                    if {$y0 < $yb && $y1 > $yb} { set onb 1 }
                }
                if {![llength $ivs]} {
                    if {$onb} {
                        lappend why "no $want rail under it"
                    } elseif {![llength $why]} {
                        set inner 1
                    }
                } elseif {![rc_covered $x0 $x1 $ivs]} {
                    lappend why "$want rail does not cover it"
                }
            }
        }
        set rect "($x0 $y0 $x1 $y1)"
        if {[info exists inner]} {
            unset inner
            lappend lines "OK   $inst $pn $layer $rect net=$net (inner shape, off the rails)"
        } elseif {[llength $why]} {
            incr bad
            lappend lines "BAD  $inst $pn $layer $rect net=$net: [join $why {; }]"
        } else {
            lappend lines "OK   $inst $pn $layer $rect net=$net"
        }
    }
    # every row boundary an instance spans carries a supply pin shape on a
    # rail layer (the shapes themselves were judged above)
    foreach i $insts {
        lassign $i inst master x0 y0 x1 y1
        set h [expr {$y1 - $y0}]
        if {$h <= 0 || $h % $row_h} {
            incr bad
            lappend lines "BAD  $inst ($master): height $h is not a multiple of the row height $row_h"
            continue
        }
        set ps [expr {[dict exists $bypin $inst] ? [dict get $bypin $inst] : {}}]
        for {set k 0} {$k <= $h / $row_h} {incr k} {
            set yb [expr {$y0 + $k*$row_h}]
            set found {}
            foreach p $ps {
                lassign $p - pn - layer px0 py0 px1 py1
                if {[lsearch -exact $rail_layers $layer] < 0} continue
                if {$py0 < $yb && $py1 > $yb} { lappend found $pn }
            }
            if {![llength $found]} {
                incr bad
                lappend lines "BAD  $inst ($master): no supply pin shape on its row boundary y=$yb"
            } else {
                lappend lines "OK   $inst ($master): boundary y=$yb has [join [lsort -unique $found] ,]"
            }
        }
    }
    return [dict create checked $checked bad $bad lines $lines]
}
