# brthold -- build the DRC harnesses of a cell (Magic batch script).
#   env BR_ROOT BR_CELL BR_OUT [BR_MAG]
#   -> $BR_OUT/harness_tap.mag   .gds   the cell between kit tap cells
#      $BR_OUT/harness_array.mag .gds   an abutment array
# The tap cell is the kit's sky130_fd_sc_hd__tapvpwrvgnd_1, instanced from
# the kit's mag path (set by the magicrc); its GDS is copied from the kit's
# GDS when the harness is written.  Nothing of the kit is copied into the
# project: harnesses live in the build folder only.
#
# Rows: a double-height cell spans two hd rows, the upper one flipped.  In
# the single-row view, row k (y = k*2.72 .. (k+1)*2.72) has its taps in R0
# when k is even and flipped (MX) when k is odd.
#
# harness_tap:   tap | cell | tap, in both rows of the cell.
# harness_array: NCOL columns x NROW double rows (3 x 2); columns alternate
#   R0, MY, R0 (mirrored neighbours), double rows alternate R0, MX (flipped
#   neighbours sharing a VGND rail), a tap at both ends of every single row.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) scripts magic gdscheck.tcl]

set TAP sky130_fd_sc_hd__tapvpwrvgnd_1

proc place {cell orient x y} {
    # x y: where the instance's own origin lands, internal units.  Magic's
    # orientation names: 0 (R0), h (MY, sideways), v (MX, upside down),
    # 180 (R180).
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# a tap in single row k at x (left edge), internal units
proc tap_at {k x} {
    global TAP rowh
    if {$k % 2 == 0} {
        place $TAP 0 $x [expr {$k * $rowh}]
    } else {
        place $TAP v $x [expr {($k + 1) * $rowh}]
    }
}

br::main {
    set name [br::open_cell]
    set out [br::outdir]
    units internal
    set bb [property FIXED_BBOX]
    lassign $bb x0 y0 w h
    if {$x0 != 0 || $y0 != 0} { br::fail "FIXED_BBOX of $name does not start at 0 0" }
    set mag [file rootname $::br::mag]
    set rowh [expr {$h / 2}]
    if {$rowh != 544} { br::fail "$name: height [expr {$h*0.005}] um is not two 2.72 um rows" }
    # the tap cell's width, from its own FIXED_BBOX
    load $TAP
    set tw [lindex [property FIXED_BBOX] 2]
    if {$tw ne "92"} { br::fail "$TAP width $tw, expected 92 (0.46 um)" }

    gds nodatestamp yes
    # No subcell-interaction shapes: by default Magic's GDS writer adds
    # shapes to a parent where its children's generated layers (npc, nsdm,
    # ...) come close, which a placed-and-routed block never gets; the
    # harness must show the cells as the block will hold them.
    cif *hier write disable
    cif *array write disable

    # ---- harness_tap
    load __harness_tap__
    place $mag 0 0 0
    foreach k {0 1} {
        tap_at $k [expr {-$tw}]
        tap_at $k $w
    }
    br::write_harness __harness_tap__ harness_tap [list [expr {-$tw}] 0 [expr {$w + $tw}] $h] $out
    puts "wrote [file join $out harness_tap.gds]"

    # ---- harness_array
    set ncol 3; set nrow 2
    load __harness_array__
    for {set r 0} {$r < $nrow} {incr r} {
        for {set c 0} {$c < $ncol} {incr c} {
            set mirror [expr {$c % 2 == 1}]
            set flip   [expr {$r % 2 == 1}]
            set x [expr {$tw + $c * $w}]
            if {!$mirror && !$flip} { place $mag 0   $x [expr {$r * $h}] }
            if { $mirror && !$flip} { place $mag h   [expr {$x + $w}] [expr {$r * $h}] }
            if {!$mirror &&  $flip} { place $mag v   $x [expr {($r + 1) * $h}] }
            if { $mirror &&  $flip} { place $mag 180 [expr {$x + $w}] [expr {($r + 1) * $h}] }
        }
        foreach k [list [expr {2*$r}] [expr {2*$r + 1}]] {
            tap_at $k 0
            tap_at $k [expr {$tw + $ncol * $w}]
        }
    }
    br::write_harness __harness_array__ harness_array [list 0 0 [expr {2 * $tw + $ncol * $w}] [expr {$nrow * $h}]] $out
    puts "wrote [file join $out harness_array.gds]"
}
