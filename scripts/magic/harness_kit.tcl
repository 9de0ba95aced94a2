# brthold -- the kit-neighbour DRC harness of a cell (Magic batch script).
#   env BR_ROOT BR_CELL BR_OUT [BR_MAG] [BR_KIT_ONLY]
#   -> $BR_OUT/harness_kit.mag .gds   the harness
#      $BR_OUT/harness_kit.map        where each kit neighbour stands (um)
# The cell beside every logic cell of sky130_fd_sc_hd (scripts/lib/kitcells.tcl
# names them and the cells left out, each with its reason; BR_KIT_ONLY, a
# list of names, keeps only those, for tests), on its left and on its right,
# the kit cell in its normal and mirrored orientation, in both rows of the
# double-height cell, with kit rows above and below.  Kit cells are
# instanced from the kit's own views where the magicrc finds them; nothing
# of the kit is copied into the project (the harness lives under build/).
#
# Single rows k = 0, 1, ...; row k spans y = k*2.72 .. (k+1)*2.72, R0 when k
# is even and flipped (MX) when k is odd, as a placer makes them.  Strip s
# (s = 0, 1, ...) is the double row 4s+2, 4s+3, where the library cell sits
# in R0; rows 4s and 4s+1 below it and 4S, 4S+1 above the last strip are kit
# rows.  In a strip, each kit cell K stands between two copies of the cell,
#     ... | cell | K | cell | K' | cell | ...
# the same K in both rows of the strip (R0 below, MX above, or MY below and
# R180 above for the mirrored pass), so K meets the cell's right edge with
# its left one and the cell's left edge with its right one.  Every kit cell
# stands in two strips' worth of places: once as drawn, once mirrored.
# Taps (sky130_fd_sc_hd__tapvpwrvgnd_1) sit between two copies of the cell
# no more than TAPSPAN um apart, in both rows, so the harness is tap-legal
# for Magic's drc(full) as it stands, and both decks check the same layout.
# Kit rows hold the kit cells again, each followed by a fill_1 (so that no
# two kit cells meet there: errors between kit cells are not the cell's),
# with taps at the same spacing and fill cells to the strip's width.
#
# The GDS is written with Magic's subcell-interaction shapes off (cif *hier
# and *array write disable): they would add shapes a placed block never
# has and can hide an error at an edge.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) scripts magic gdscheck.tcl]
source [file join $::env(BR_ROOT) scripts lib kitcells.tcl]

set KIT     sky130_fd_sc_hd__
set TAP     ${KIT}tapvpwrvgnd_1
set FILLS   [list ${KIT}fill_8 ${KIT}fill_4 ${KIT}fill_2 ${KIT}fill_1]
set SITE    92          ;# 0.46 um in internal units
set ROWH    544         ;# 2.72 um
set TAPSPAN 5152        ;# 25.76 um (56 sites): greatest distance between two taps of a row
set STRIPW  40480       ;# 202.4 um (440 sites): a strip is cut where the next group would pass it

proc place {cell orient x y} {
    if {$orient eq "0"} { getcell $cell child 0 0 parent $x $y } else { getcell $cell $orient child 0 0 parent $x $y }
}
# a single-row cell of width w at x in single row k, as drawn (m 0) or
# mirrored (m 1); the row's own flip follows k
proc put_row {cell w k x m} {
    global ROWH
    if {$k % 2 == 0} {
        if {$m} { place $cell h [expr {$x + $w}] [expr {$k*$ROWH}] } else { place $cell 0 $x [expr {$k*$ROWH}] }
    } else {
        if {$m} { place $cell 180 [expr {$x + $w}] [expr {($k+1)*$ROWH}] } else { place $cell v $x [expr {($k+1)*$ROWH}] }
    }
}
# fill single row k from x1 to x2 with fill cells
proc fill_row {k x1 x2} {
    global FILLS SITE
    set x $x1
    foreach f $FILLS {
        set fw [expr {$SITE * [string index [lindex [split $f _] end] 0]}]
        while {$x + $fw <= $x2} { put_row $f $fw $k $x 0; set x [expr {$x + $fw}] }
    }
    if {$x != $x2} { error "fill_row: [expr {$x2-$x}] units left unfilled in row $k" }
}
# the same with a tap every TAPSPAN from x1 on (a padding long enough to need one)
proc pad_row {k x1 x2} {
    global TAP SITE TAPSPAN
    set x $x1
    while {$x2 - $x > $TAPSPAN} {
        fill_row $k $x [expr {$x + $TAPSPAN - $SITE}]
        set x [expr {$x + $TAPSPAN - $SITE}]
        put_row $TAP $SITE $k $x 0
        incr x $SITE
    }
    fill_row $k $x $x2
}

br::main {
    set name [br::open_cell]
    set out [br::outdir]
    units internal
    lassign [property FIXED_BBOX] x0 y0 wc h
    if {$x0 != 0 || $y0 != 0} { br::fail "FIXED_BBOX of $name does not start at 0 0" }
    if {$h != 2*$ROWH} { br::fail "$name: height [expr {$h*0.005}] um is not two 2.72 um rows" }
    if {$wc % $SITE} { br::fail "$name: width [expr {$wc*0.005}] um is not a whole number of sites" }
    set mag [file rootname $::br::mag]
    set only {}
    if {[info exists ::env(BR_KIT_ONLY)]} { set only $::env(BR_KIT_ONLY) }
    set kitlef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set nb [kit::neighbours $kitlef $only]
    # each neighbour's width from its own view (FIXED_BBOX), against the LEF
    set kits {}
    foreach k [dict get $nb in] {
        lassign $k kname kw
        load $kname
        if {[cellname list window] ne $kname} { br::fail "could not load kit cell $kname" }
        lassign [property FIXED_BBOX] a b kx ky
        set w [expr {$kx - $a}]
        if {abs($w*0.005 - $kw) > 1e-6} { br::fail "$kname: view width [expr {$w*0.005}] um, LEF $kw um" }
        lappend kits [list $kname $w]
    }
    load $TAP
    set tw [lindex [property FIXED_BBOX] 2]
    if {$tw != $SITE} { br::fail "$TAP width $tw, expected $SITE" }

    gds nodatestamp yes
    cif *hier write disable
    cif *array write disable

    load __harness_kit__
    # ---- strips: groups of  tap | cell | K | cell | K' | cell ... | (tap)
    set strips {}      ;# per strip: its width
    set map {}
    set s 0; set x 0; set span 0
    set y0 [expr {2*$ROWH}]
    proc start_strip {} {
        uplevel 1 {
            set y0 [expr {(4*$s + 2)*$ROWH}]
            set x 0
            foreach k {0 1} { put_row $TAP $tw [expr {4*$s+2+$k}] $x 0 }
            place $mag 0 [expr {$x + $tw}] $y0
            set x [expr {$tw + $wc}]; set span $wc
        }
    }
    start_strip
    foreach m {0 1} {
        foreach k $kits {
            lassign $k kname kw
            # a new tap before this K when the group would pass TAPSPAN
            if {$span + $kw + $wc > $TAPSPAN} {
                if {$x + $tw + $wc + $kw + $wc > $STRIPW} {
                    # close the strip with a tap and start the next one
                    foreach r {0 1} { put_row $TAP $tw [expr {4*$s+2+$r}] $x 0 }
                    lappend strips [expr {$x + $tw}]
                    incr s
                    start_strip
                } else {
                    foreach r {0 1} { put_row $TAP $tw [expr {4*$s+2+$r}] $x 0 }
                    place $mag 0 [expr {$x + $tw}] $y0
                    set x [expr {$x + $tw + $wc}]; set span $wc
                }
            }
            foreach r {0 1} { put_row $kname $kw [expr {4*$s+2+$r}] $x $m }
            lappend map [list $kname [expr {$m ? "mirrored" : "normal"}] $s \
                [format %.3f [expr {$x*0.005}]] [format %.3f [expr {($x+$kw)*0.005}]] \
                [format %.3f [expr {$y0*0.005}]] [format %.3f [expr {($y0+2*$ROWH)*0.005}]]]
            set x [expr {$x + $kw}]
            place $mag 0 $x $y0
            set x [expr {$x + $wc}]; set span [expr {$span + $kw + $wc}]
        }
    }
    foreach r {0 1} { put_row $TAP $tw [expr {4*$s+2+$r}] $x 0 }
    lappend strips [expr {$x + $tw}]
    set nstrip [llength $strips]
    set width 0
    foreach w $strips { if {$w > $width} { set width $w } }
    # pad every strip to the widest with fill cells
    for {set i 0} {$i < $nstrip} {incr i} {
        foreach r {2 3} { pad_row [expr {4*$i+$r}] [lindex $strips $i] $width }
    }
    # ---- kit rows: 4i, 4i+1 for i = 0 .. nstrip (below each strip, above the last)
    set ki 0; set nk [llength $kits]
    for {set i 0} {$i <= $nstrip} {incr i} {
        foreach r {0 1} {
            set row [expr {4*$i + $r}]
            set x 0
            while {$x < $width} {
                if {$x + $tw > $width} { fill_row $row $x $width; break }
                put_row $TAP $tw $row $x 0
                set x [expr {$x + $tw}]
                set lim [expr {min($x + $TAPSPAN, $width - $tw)}]
                while 1 {
                    lassign [lindex $kits [expr {$ki % $nk}]] kname kw
                    if {$x + $kw + $SITE > $lim} break
                    put_row $kname $kw $row $x 0
                    put_row ${KIT}fill_1 $SITE $row [expr {$x + $kw}] 0
                    set x [expr {$x + $kw + $SITE}]
                    incr ki
                }
                if {$x + $tw >= $width} { fill_row $row $x $width; break }
                fill_row $row $x [expr {min($lim, $width - $tw)}]
                set x [expr {min($lim, $width - $tw)}]
            }
        }
    }
    set hrows [expr {4*$nstrip + 2}]
    br::write_harness __harness_kit__ harness_kit [list 0 0 $width [expr {$hrows*$ROWH}]] $out
    set fh [open [file join $out harness_kit.map] w]
    puts $fh "# kit-neighbour harness of $name: [llength $kits] kit cells x 2 orientations in $nstrip strips, [format %.2f [expr {$width*0.005}]] x [format %.2f [expr {$hrows*$ROWH*0.005}]] um"
    puts $fh "# left out of the kit's cells ([llength [dict get $nb out]]):"
    foreach o [dict get $nb out] { puts $fh "# out [lindex $o 0]: [lindex $o 1]" }
    puts $fh "# columns: kit cell, orientation, strip, x1 x2 y1 y2 (um) of the kit cell in both rows of the strip"
    foreach e $map { puts $fh "seg $e" }
    close $fh
    puts "wrote [file join $out harness_kit.gds]: [llength $map] places in $nstrip strips"
}
