# brthold -- code shared by the cells' Magic drawing scripts
# (cells/<c>/draw.tcl), which source it by a path relative to their own
# folder:
#
#   source [file join $here .. .. scripts magic draw_lib.tcl]
#
# It holds what every double-height cell draws alike: the unit helpers, the
# scratch cell and its save (name, height and site from the cell's
# cell.tcl), the wells, the supply rails (li1, met1 and their mcons), the
# ports and supply labels, and the LEF and mask-hint properties.  What a cell draws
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
# draw_end W HVT1 HVT2 ?NPC?: the properties (see draw_props), then save the
# scratch cell as the cell's name and quit Magic.
proc draw_end {W hvt1 hvt2 {npc {}}} {
    global cell
    draw_props $W [dict get $cell height] $hvt1 $hvt2 $npc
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

# ---------------------------------------------------------------- properties
# Implant extents: full-width bands as in the kit's hd cells (nsdm
# -0.19..1.015, psdm 1.355..2.91 in each row), mirrored for the flipped top
# row, so the cell abuts the kit tap and its own mirror.  The hvtp band runs
# from y hvt1 to hvt2: 2.72..4.19 covers the top row's pfets (the kit's
# 1.25..2.72 mirrored), 1.25..2.72 the bottom row's.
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
proc draw_props {W H hvt1 hvt2 {npc {}}} {
    global cell
    property FIXED_BBOX [ib 0 0 $W $H]
    property LEFsite [dict get $cell site]
    property LEFclass CORE
    property LEFsymmetry "X Y"
    property MASKHINTS_NSDM {*}[ib 0 -0.19 $W 1.015] {*}[ib 0 4.425 $W 5.63]
    property MASKHINTS_PSDM {*}[ib 0 1.355 $W 4.085]
    property MASKHINTS_HVTP {*}[ib 0 $hvt1 $W $hvt2]
    set hints [concat [ib 0 0.975 $W 1.345] [ib 0 [expr {$H-1.345}] $W [expr {$H-0.975}]] \
                   [ib 0.27 [expr {$H-1.35}] [expr {$W-0.27}] [expr {$H-0.975}]]]
    foreach r $npc {
        if {[llength $r] != 4} { error "npc rectangle '$r' is not x1 y1 x2 y2" }
        lappend hints {*}[ib {*}$r]
    }
    property MASKHINTS_NPC {*}$hints
}
