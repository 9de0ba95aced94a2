# brthold -- code shared by the cells' Magic drawing scripts
# (cells/<c>/draw.tcl), which source it by a path relative to their own
# folder:
#
#   source [file join $here .. .. scripts magic draw_lib.tcl]
#
# It holds what every double-height cell draws alike: the unit helpers, the
# scratch cell and its save (name, height and site from the cell's
# cell.tcl), the wells, the supply rails (li1, met1 and their mcons), the
# ports and supply labels, the hvtp edge convention and its check, and the
# LEF and mask-hint properties.  What a cell draws
# for itself (device columns, diffusion, poly, contacts, routing, signal
# labels) stays in its draw.tcl.  The flow reads only the .mag files the
# scripts write.
#
# Conventions, following the kit's hd cells (nothing is copied from a kit
# cell): shapes are rectangles in um, converted to Magic internal units
# (0.005 um, magscale 1 2); two hd rows, 5.44 um high, VGND at y = 0 and
# 5.44, VPWR at y = 2.72; rails 0.48 um met1 centred on the rail line with
# 0.17 um li1 under it and an mcon every 0.46 um site; one nwell across the
# middle, 0.19 um outside the cell sides.

# ---------------------------------------------------------------- units
proc u {x} { return [expr {int(round($x * 200.0))}] }
# paint a rectangle given in um
proc r {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# a column of 0.17 um contacts at x, one for each bottom edge in ys
proc cstack {type x ys} {
    foreach y $ys { r $type $x $y [expr {$x+0.17}] [expr {$y+0.17}] }
}
# a 0.17 um contact with its lower left corner at x y
proc c17 {type x y} { r $type $x $y [expr {$x+0.17}] [expr {$y+0.17}] }
# a list of um values in internal units (for properties)
proc ib {args} { set o {}; foreach v $args { lappend o [u $v] }; return $o }

# ---------------------------------------------------------------- open and save
# draw_begin HERE W: HERE is the cell's folder (cells/<c>, c its key).  Reads
# the cell's definition, cells/<c>/cell.tcl, at global level (it sets the
# dict `cell`: name, ports in order, inputs, outputs, height, site), sets the
# port indices and classes for `lab`, opens a new, empty scratch cell (a
# name no file has; renamed before saving) and draws the wells.  The .mag
# goes to $<C>_MAG_DIR when set (C the key in upper case, e.g.
# TH23ST_MAG_DIR), else to HERE.
namespace eval draw { variable key; variable outdir }
proc draw_begin {here W} {
    set draw::key [file tail $here]
    set var [string toupper $draw::key]_MAG_DIR
    if {[info exists ::env($var)]} { set draw::outdir $::env($var) } else { set draw::outdir $here }
    ports_begin $here
    drc off
    units internal
    snap internal
    load __${draw::key}_draw__
    draw_wells $W
}
# draw_end W HVTP ?NPC?: the properties (see draw_props; HVTP the cell's hvtp
# rectangles, NPC its extra npc rectangles), then save the scratch cell as
# the cell's name and quit Magic.
proc draw_end {W hvtp {npc {}}} {
    global cell
    draw_props $W [dict get $cell height] $hvtp $npc
    set name [dict get $cell name]
    select clear
    cellname rename __${draw::key}_draw__ $name
    save [file join $draw::outdir $name.mag]
    puts "wrote [file join $draw::outdir $name.mag]"
    quit -noprompt
}

# ---------------------------------------------------------------- wells
proc draw_wells {W} {
    r nwell -0.19 1.305 [expr {$W+0.19}] 4.135
    r pwell 0 -0.085 $W 1.10
    r pwell 0 4.34 $W 5.525
}

# ---------------------------------------------------------------- rails
# li1 under the rails: both VGND rails full width; the VPWR rail as the
# x spans in vpwr (default the full width; a cell that crosses the rail on
# li1, or leaves it to met1, gives its own spans).
proc rail_li {W {vpwr {}}} {
    if {![llength $vpwr]} { set vpwr [list [list 0 $W]] }
    r locali 0 -0.085 $W 0.085
    foreach span $vpwr { lassign $span x1 x2; r locali $x1 2.635 $x2 2.805 }
    r locali 0 5.355 $W 5.525
}
proc rail_met1 {W} {
    r metal1 0 -0.24 $W 0.24
    r metal1 0 2.48 $W 2.96
    r metal1 0 5.20 $W 5.68
}
# rail mcons, one a 0.46 um site, on the rails whose bottom edges are in ys;
# skip lists {site y} pairs left out (e.g. over a gap in the li1 rail)
proc rail_mcon {W {ys {-0.085 2.635 5.355}} {skip {}}} {
    set nsite [expr {int(round($W / 0.46))}]
    for {set i 0} {$i < $nsite} {incr i} {
        set x [expr {0.145 + 0.46*$i}]
        foreach y $ys {
            if {[lsearch -exact $skip [list $i $y]] >= 0} continue
            c17 viali $x $y
        }
    }
}

# ---------------------------------------------------------------- labels and ports
# Port order and indices come from cells/<c>/cell.tcl (sourced at global
# level; it sets the dict `cell`); cls(P) is the class of signal port P.
# Called by draw_begin.
proc ports_begin {here} {
    global cell portidx cls
    uplevel #0 [list source [file join $here cell.tcl]]
    set idx 0
    foreach p [dict get $cell ports] { dict set portidx $p [incr idx] }
    foreach p [dict get $cell inputs]  { set cls($p) input }
    foreach p [dict get $cell outputs] { set cls($p) output }
}
# Each label is made a port as soon as it is placed, with the box on it
# alone (port make refuses a box holding two labels), so no label box may
# overlap another: the supply labels are small squares like the kit's.
proc lab {name layer x1 y1 x2 y2 use class} {
    global portidx
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name FreeSans [u 0.1] 0 0 0 c $layer
    port make [dict get $portidx $name]
    port use $use
    port class $class
}
# supply labels: VGND on both met1 rails, VPWR, VPB on the nwell at the
# VPWR rail (its label box's left edge at vpbx), VNB on both pwells
proc supply_labels {{vpbx 0.145}} {
    lab VGND  metal1 0.605 -0.085 0.775 0.085 ground bidirectional
    lab VGND  metal1 0.605 5.355 0.775 5.525  ground bidirectional
    lab VPWR  metal1 0.605 2.635 0.775 2.805  power  bidirectional
    lab VPB   nwell  $vpbx 2.635 [expr {$vpbx+0.17}] 2.805 power bidirectional
    lab VNB   pwell  0.145 -0.085 0.315 0.085 ground bidirectional
    lab VNB   pwell  0.145 5.355 0.315 5.525  ground bidirectional
}

# ---------------------------------------------------------------- hvtp
# The high-Vt implant (hvtp) of a cell is what Magic grows around its hvt
# pfet gates (0.18 um, bridged) and the rectangles the cell's draw.tcl gives
# draw_end (MASKHINTS_HVTP), as one.  The kit's hd cells draw it as one
# band across their whole width, y 1.25..2.72 in a row (2.72..4.19 in a
# flipped row; the double-height level shifters 1.25..4.19), every cell of
# the kit, taps and fillers too: beside one of our cells, a kit cell shows
# hvtp at its edge in every row it stands in.  Two shapes of two cells that
# meet at a side edge only at a corner, or come closer than 0.38 um there,
# break hvtp.1 (width 0.38) and hvtp.2 (spacing 0.38) of the kit's KLayout
# deck; Magic's drc(full) does not check the mask hints.
#
# The edge convention.  Within 0.38 um of each side edge (the hvtp.2
# spacing: a neighbour's hvtp can lie at the edge), a cell's hvtp is one of
#   none    nothing: the hvtp stays 0.38 um or more inside the edge;
#   both    one rectangle over both rows' pfets, y 1.25..4.19, to the edge
#           (the kit's two row bands as one, as in its level shifters);
#   upper   one rectangle y 2.775..4.19 to the edge (the flipped top row's
#           pfets, whose hvt gates start at y 2.955: 0.18 um under them),
#           nothing below 2.775;
#   lower   one rectangle y 1.25..2.395 to the edge (the bottom row's,
#           0.38 um under the upper one's bottom), nothing above 2.395;
# and never the kit's band of one row alone (y 1.25..2.72 or 2.72..4.19) at
# an edge: two of those from two cells, one in each row, meet at a corner
# (the fault of issue 14).  Any two of the four states meet cleanly, in any
# orientation of the two cells: none keeps 0.38 um from anything at the
# edge; both, upper and lower, where they meet one another, overlap along
# the edge by 1.145 um or more (merged, no neck) except upper against
# lower, which stand 0.38 um apart (hvtp.2, at the rule); a flip (MX)
# turns upper into 1.25..2.665 and lower into 3.045..4.19 on both cells of
# a row alike, still 0.38 um apart.  Beside a kit cell, which draws hvtp at
# its edge in each row it stands in, both, upper and lower merge with it
# and none keeps its distance.  A cell takes both or none where it can;
# upper or lower only where an hvt pfet in one row and a standard pfet in
# the other stand within 0.56 um of the same edge (0.38 + 0.18: neither
# none nor both fits there).  Upper and lower assume a neighbour in both
# rows, as a filled row has (every kit cell, tap and filler draws hvtp
# across its row): beside a kit cell in the other row alone with nothing
# in this one, the kit's band would meet them within 0.38 um.  The DRC
# gate checks the result on the GDS: every cell beside every cell of the
# library in the pair harness (scripts/magic/harness_pairs.tcl) and beside
# every kit logic cell in the kit-neighbour harness.
#
# hvtp never comes within 0.18 um of a standard-threshold pfet gate (the
# design rules' hvtp.4; the kit's KLayout deck does not check it, and
# Magic checks it between device layers only, not against the mask
# hints): a mask hint over a standard pfet would make it an hvt one in the
# GDS while Magic's extraction still calls it standard.
namespace eval hvtp {
    variable edge 0.38       ;# the strip checked at each side edge (hvtp.2)
    variable clear 0.18      ;# hvtp to a standard pfet gate (hvtp.4)
    variable encl 0.18       ;# Magic's grow around an hvt gate
    # y extents of the bands (um)
    variable band [dict create both {1.25 4.19} upper {2.775 4.19} lower {1.25 2.395} \
                       row-top {2.72 4.19} row-bottom {1.25 2.72}]
    # the states an edge may show (the bands allowed to reach an edge)
    variable states {both upper lower}
}
# a band's rectangle from x1 to x2 (um): both, upper, lower (which may reach
# a side edge), row-top, row-bottom (the kit's band of one row, which must
# stay 0.38 um or more inside both side edges)
proc hvtp_band {kind x1 x2} {
    if {![dict exists $hvtp::band $kind]} { error "hvtp_band: no band '$kind' ([dict keys $hvtp::band])" }
    lassign [dict get $hvtp::band $kind] y1 y2
    return [list $x1 $y1 $x2 $y2]
}
# The state of a cell's hvtp at one side edge (plain Tcl, tested on its
# own): RECTS the hvtp rectangles {x1 y1 x2 y2} (um), W the cell's width,
# SIDE left or right.  Returns {STATE ""} with STATE none, both, upper or
# lower, or {bad REASON}.  The rectangles are cut to the strip within
# 0.38 um of the edge; the strip is cut into slabs at every rectangle's x;
# every slab must be covered by the same single y interval, one of the
# states' bands, over the whole strip (or nothing covers any of it).
proc hvtp_edge_state {rects W side} {
    set d $hvtp::edge
    if {$side eq "left"} { set s0 0.0; set s1 $d } elseif {$side eq "right"} { set s0 [expr {$W - $d}]; set s1 $W } else {
        error "hvtp_edge_state: side '$side' is not left or right"
    }
    set eps 1e-6
    set cut {}
    foreach r $rects {
        if {[llength $r] != 4} { error "hvtp rectangle '$r' is not x1 y1 x2 y2" }
        lassign $r x1 y1 x2 y2
        set a [expr {max($x1, $s0)}]; set b [expr {min($x2, $s1)}]
        if {$b - $a > $eps && $y2 - $y1 > $eps} { lappend cut [list $a $y1 $b $y2] }
    }
    if {![llength $cut]} { return {none ""} }
    set xs [list $s0 $s1]
    foreach r $cut { lappend xs [lindex $r 0] [lindex $r 2] }
    set xs [lsort -real -unique $xs]
    set seen ""
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa <= $eps} continue
        # the y intervals over this slab, merged
        set iv {}
        foreach r $cut {
            lassign $r a y1 b y2
            if {$a <= $xa + $eps && $b >= $xb - $eps} { lappend iv [list $y1 $y2] }
        }
        if {![llength $iv]} {
            return [list bad "$side edge: hvtp comes within $d um of the edge without reaching it (x [format %.3f..%.3f $xa $xb] bare)"]
        }
        set merged {}
        foreach v [lsort -real -index 0 $iv] {
            lassign $v y1 y2
            if {[llength $merged] && $y1 <= [lindex $merged end 1] + $eps} {
                lset merged end 1 [expr {max([lindex $merged end 1], $y2)}]
            } else {
                lappend merged [list $y1 $y2]
            }
        }
        if {[llength $merged] != 1} {
            return [list bad "$side edge: hvtp at x [format %.3f..%.3f $xa $xb] covers [llength $merged] pieces of y, not one band"]
        }
        set here [format %.3f..%.3f {*}[lindex $merged 0]]
        if {$seen eq ""} { set seen $here } elseif {$seen ne $here} {
            return [list bad "$side edge: hvtp within $d um of the edge covers y $seen in one part and $here in another, not one rectangle to the edge"]
        }
    }
    foreach st $hvtp::states {
        if {$seen eq [format %.3f..%.3f {*}[dict get $hvtp::band $st]]} { return [list $st ""] }
    }
    return [list bad "$side edge: hvtp at the edge covers y $seen, not one of the convention's bands ([join [lmap st $hvtp::states {format "%s %.3f..%.3f" $st {*}[dict get $hvtp::band $st]}] {, }])"]
}

# Magic: a box (um) grown by g on each side, its paint of TYPE selected;
# returns the selection's bounding box in um, or {} when there is none
proc draw_select_bbox {type x1 y1 x2 y2 {g 0}} {
    box values [u [expr {$x1-$g}]] [u [expr {$y1-$g}]] [u [expr {$x2+$g}]] [u [expr {$y2+$g}]]
    select clear
    select area $type
    set got [lindex [what -list] 0]
    if {![llength $got]} { select clear; return {} }
    set bb [lmap v [select bbox] {format %.3f [expr {$v * 0.005}]}]
    select clear
    return $bb
}

# The hvtp checks of a drawn cell (Magic, at the end of the drawing): each
# rectangle inside the cell and the pfets' band (y 1.25..4.19), none within
# 0.18 um of a standard pfet gate (Magic's pfet paint), and each side edge
# in one state of the convention, counting the hvtp Magic grows around hvt
# gates within 0.56 um of the edge (the bounding box of those gates grown
# by 0.18).  Returns {LEFT RIGHT} (the states); an error names the fault.
proc hvtp_check {W rects} {
    set out {}
    foreach r $rects {
        if {[llength $r] != 4} { error "hvtp rectangle '$r' is not x1 y1 x2 y2" }
        lassign $r x1 y1 x2 y2
        if {$x1 < 0 || $x2 > $W || $y1 < 1.25 || $y2 > 4.19 || $x2 <= $x1 || $y2 <= $y1} {
            error "hvtp rectangle '$r' is not inside x 0..$W, y 1.25..4.19"
        }
        set bb [draw_select_bbox pfet $x1 $y1 $x2 $y2 $hvtp::clear]
        if {[llength $bb]} {
            error "hvtp rectangle '$r' comes within $hvtp::clear um of a standard pfet gate (at [join $bb { }]): it would cover or crowd it (hvtp.4)"
        }
    }
    set near [expr {$hvtp::edge + $hvtp::encl}]
    foreach side {left right} {
        set all $rects
        if {$side eq "left"} { set bb [draw_select_bbox pfethvt 0 0 $near 5.44] } else {
            set bb [draw_select_bbox pfethvt [expr {$W - $near}] 0 $W 5.44]
        }
        if {[llength $bb]} {
            lassign $bb x1 y1 x2 y2
            set g $hvtp::encl
            lappend all [list [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]]
        }
        lassign [hvtp_edge_state $all $W $side] st why
        if {$st eq "bad"} { error "hvtp edge convention (scripts/magic/draw_lib.tcl): $why" }
        # the grown hvt gates must lie inside the state's band, not widen it
        if {[llength $bb] && $st ne [lindex [hvtp_edge_state $rects $W $side] 0]} {
            error "hvtp edge convention: an hvt gate within $near um of the $side edge needs hvtp there that the rectangles do not give"
        }
        lappend out $st
    }
    return $out
}

# ---------------------------------------------------------------- properties
# Implant extents: full-width bands as in the kit's hd cells (nsdm
# -0.19..1.015, psdm 1.355..2.91 in each row), mirrored for the flipped top
# row, so the cell abuts the kit tap and its own mirror.  hvtp: the
# rectangles HVTP the cell gives (hvtp_band builds them), checked against
# the edge convention above (hvtp_check); each edge's state is printed.
#
# Nitride poly cut (npc): Magic draws it 0.1 um around each poly contact.
# The kit's hd logic cells draw it to both side edges in the poly-contact
# band of a row, y 0.975..1.345 (some cells wider, every one of them
# covering that band, one of them 0.005 um past its edge), so a neighbour's
# npc that stops short of the edge within 0.27 um of it breaks npc.2.  The
# convention here: an npc band across the whole cell at y 0.975..1.345 in
# the bottom row and 4.095..4.465 in the flipped top row (the kit's band
# mirrored; from 4.09 where it is 0.27 um or more inside the side edges,
# to take in the npc of this library's top-row contacts, which stand at
# 4.19..4.36), which meets any kit neighbour's band and merges with it (a
# sliver past the band's y range within 0.27 um of a side edge fails beside
# a kit cell whose npc leaves the edge there, such as and2_0); every other
# npc shape stays 0.27 um or more from the side edges (off the band no kit
# npc lies past its cell's edge; the VGND strap contacts moved off the edges keep
# 0.275 um).  A cell's draw.tcl may add rectangles of
# npc (a list of {x1 y1 x2 y2} in um); none may run to a side edge off the
# band: the kit draws npc to its edge from y 0.685 in some cells and 0.255 um
# inside it from y 0.135 in conb_1, so a shape joined to the edge off the
# band fails beside one or the other.
proc draw_props {W H hvtp {npc {}}} {
    global cell
    set states [hvtp_check $W $hvtp]
    puts "hvtp at the side edges: left [lindex $states 0], right [lindex $states 1]"
    property FIXED_BBOX [ib 0 0 $W $H]
    property LEFsite [dict get $cell site]
    property LEFclass CORE
    property LEFsymmetry "X Y"
    property MASKHINTS_NSDM {*}[ib 0 -0.19 $W 1.015] {*}[ib 0 4.425 $W 5.63]
    property MASKHINTS_PSDM {*}[ib 0 1.355 $W 4.085]
    set hv {}
    foreach r $hvtp { lappend hv {*}[ib {*}$r] }
    if {[llength $hv]} { property MASKHINTS_HVTP {*}$hv }
    set hints [concat [ib 0 0.975 $W 1.345] [ib 0 [expr {$H-1.345}] $W [expr {$H-0.975}]] \
                   [ib 0.27 [expr {$H-1.35}] [expr {$W-0.27}] [expr {$H-0.975}]]]
    foreach r $npc {
        if {[llength $r] != 4} { error "npc rectangle '$r' is not x1 y1 x2 y2" }
        lappend hints {*}[ib {*}$r]
    }
    property MASKHINTS_NPC {*}$hints
}
