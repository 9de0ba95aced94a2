# brthold -- the pair DRC harness of the library (Magic batch script): every
# cell beside every other cell, and beside itself.
#   env BR_ROOT BR_OUT BR_PAIR_CELLS
#   -> $BR_OUT/harness_pairs.mag .gds   the harness
#      $BR_OUT/harness_pairs.map        where each placement stands (um)
# BR_PAIR_CELLS: the cells (folders under cells/, the Makefile's CELLS).
# Every ordered pair (L, R) of them, L == R included, stands side by side,
# L's box's right edge on R's left edge, in eight orientations: both the
# same, R0, MX (flipped), MY (mirrored) or R180, and one mirrored beside the
# other in the same row, R0|MY, MY|R0, MX|R180, R180|MX (a placer that
# mirrors cells in a row, as OpenROAD's optimize_mirroring does, makes
# those: there a cell's left edge meets its neighbour's left edge, or right
# meets right); n*n*8 placements for n cells.  A new cell joins by its
# name in the list.
#
# Layout: one double row per orientation (in the order above, from the
# bottom), 2.72 um (one empty hd row) apart; in a row, each placement is
#     tap | L | R | tap
# in both single rows of the double row (the kit's
# sky130_fd_sc_hd__tapvpwrvgnd_1, R0 below, MX above, as a placer makes the
# rows), so the harness is tap-legal for Magic's drc(full) as it stands and
# both decks check the same layout; placements stand GAP (7 sites, 3.22 um)
# apart, so no shape of one placement comes near another's.  A flipped
# double-height cell (MX, R180) has the same rails as an upright one (VGND
# at both ends, VPWR in the middle), so the taps are the same in all rows.
# Cells are instanced from their .mag files (checked as for every other
# step, scripts/magic/lib.tcl); the kit's tap from the kit's views (the
# magicrc); nothing of the kit is copied (the harness lives under build/).
# The GDS is written with Magic's subcell-interaction shapes off, as in the
# other harnesses (scripts/magic/harness.tcl says why).
#
# The map has one line per placement:
#     pair ORIENT LEFT RIGHT X0 XJ X1 Y0 Y1
# ORIENT the orientation of both (R0) or of each (R0|MY: the left cell R0,
# the right one MY), LEFT and RIGHT the cell names, X0 the left cell's left
# edge, XJ where the two meet, X1 the right cell's right edge, Y0 Y1 the
# double row (um).
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) scripts magic gdscheck.tcl]

set TAP  sky130_fd_sc_hd__tapvpwrvgnd_1
set SITE 92     ;# 0.46 um in internal units
set ROWH 544    ;# 2.72 um
set GAP  644    ;# 3.22 um between placements
set VGAP 544    ;# an empty hd row between the double rows
# the orientations of the left and the right cell, in the map's names and
# Magic's (0, v upside down, h sideways, 180)
set ORIENTS {R0 {0 0} MX {v v} MY {h h} R180 {180 180}
             R0|MY {0 h} MY|R0 {h 0} MX|R180 {v 180} R180|MX {180 v}}

proc place {cell orient x y} {
    if {$orient eq "0"} { getcell $cell child 0 0 parent $x $y } else { getcell $cell $orient child 0 0 parent $x $y }
}
# a double-height cell of width w with its box's lower left corner at x y
proc put_cell {mag o w x y} {
    global ROWH
    set h [expr {2*$ROWH}]
    switch -- $o {
        0   { place $mag 0   $x $y }
        v   { place $mag v   $x [expr {$y + $h}] }
        h   { place $mag h   [expr {$x + $w}] $y }
        180 { place $mag 180 [expr {$x + $w}] [expr {$y + $h}] }
    }
}
# a tap at x in both single rows of the double row at y
proc put_taps {x y} {
    global TAP ROWH
    place $TAP 0 $x $y
    place $TAP v $x [expr {$y + 2*$ROWH}]
}

br::main {
    set out [br::outdir]
    set keys [br::env BR_PAIR_CELLS]
    if {![llength $keys]} { br::fail "BR_PAIR_CELLS names no cell" }
    units internal
    # each cell: its .mag (checked), name and width
    set cells {}
    foreach k $keys {
        if {[dict exists $cells $k]} { br::fail "cell $k named twice in BR_PAIR_CELLS" }
        set name [br::open_cell $k]
        lassign [property FIXED_BBOX] x0 y0 w h
        if {$x0 != 0 || $y0 != 0} { br::fail "FIXED_BBOX of $name does not start at 0 0" }
        if {$h != 2*$ROWH} { br::fail "$name: height [expr {$h*0.005}] um is not two 2.72 um rows" }
        if {$w % $SITE} { br::fail "$name: width [expr {$w*0.005}] um is not a whole number of sites" }
        dict set cells $k [list $name [file rootname $::br::mag] $w]
    }
    load $TAP
    if {[cellname list window] ne $TAP} { br::fail "could not load the kit's $TAP" }
    set tw [lindex [property FIXED_BBOX] 2]
    if {$tw != $SITE} { br::fail "$TAP width $tw, expected $SITE" }
    # the ordered pairs
    set pairs {}
    foreach a $keys {
        foreach b $keys { lappend pairs [list $a $b] }
    }

    gds nodatestamp yes
    cif *hier write disable
    cif *array write disable

    load __harness_pairs__
    set map {}
    set width 0
    set r 0
    foreach {oname o} $ORIENTS {
        lassign $o ol or
        set y [expr {$r * (2*$ROWH + $VGAP)}]
        set x 0
        foreach p $pairs {
            lassign $p a b
            lassign [dict get $cells $a] na ma wa
            lassign [dict get $cells $b] nb mb wb
            put_taps $x $y
            set xl [expr {$x + $tw}]
            set xj [expr {$xl + $wa}]
            set xr [expr {$xj + $wb}]
            put_cell $ma $ol $wa $xl $y
            put_cell $mb $or $wb $xj $y
            put_taps $xr $y
            lappend map [list pair $oname $na $nb \
                {*}[lmap v [list $xl $xj $xr $y [expr {$y + 2*$ROWH}]] {format %.3f [expr {$v*0.005}]}]]
            set x [expr {$xr + $tw + $GAP}]
        }
        set width [expr {max($width, $x - $GAP)}]
        incr r
    }
    set height [expr {$r * (2*$ROWH + $VGAP) - $VGAP}]
    br::write_harness __harness_pairs__ harness_pairs [list 0 0 $width $height] $out
    set fh [open [file join $out harness_pairs.map] w]
    puts $fh "# pair harness: [llength $pairs] ordered pairs of [llength $keys] cells ($keys) x [expr {[llength $ORIENTS]/2}] orientations, [format %.2f [expr {$width*0.005}]] x [format %.2f [expr {$height*0.005}]] um"
    puts $fh "# columns: pair, orientation (of both, or left|right), left cell, right cell, x of the left cell's left edge, of the joint, of the right cell's right edge, y1 y2 of the double row (um)"
    foreach e $map { puts $fh $e }
    close $fh
    puts "wrote [file join $out harness_pairs.gds]: [llength $map] placements"
}
