# brthold__th12_1 -- Magic drawing script for the hand-placed layout.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th12/draw.tcl
#
# writes cells/th12/brthold__th12_1.mag (the source the flow reads).
# Every shape is an explicit rectangle in um, converted to Magic internal
# units (0.005 um, magscale 1 2).  Nothing is copied from a kit cell; rails,
# wells and implants follow the conventions of cells/th23st/draw.tcl (rails
# 0.48 um met1 centred on the rail line, li1 0.17 um under it, nwell 0.19 um
# outside the cell sides, implant bands in MASKHINTS).
#
# Double height, 5.44 um: bottom row as an hd row (VGND at y=0, VPWR at
# y=2.72), top row flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.
#
# Floor plan (columns of poly, x in um):
#   col   x      bottom nfet  bottom pfet  top pfet (hvt)  top nfet
#   A    0.40    MN1          MP1          -               -
#   B    0.83    MN2          MP2          -               -
#   ZBg  1.32    -            -            MP3 (W 1.0)     MN3 (W 0.65)
# Diffusion nodes, left to right:
#   bottom n    ZB | A | VGND | B | ZB         (the NOR's pull-down, W 0.65)
#   bottom p    VPWR | A | rp1 | B | ZB        (the NOR's pull-up, W 1.0)
#   top p       VPWR | ZBg | Z                 (output inverter, W 1.0)
#   top n       VGND | ZBg | Z                 (W 0.65)
# The NOR sits in the bottom row with the pins A and B; the inverter sits in
# the top row above the right end of the NOR, its gate column running down
# past the NOR's pfets (0.29 um wide below the top row) to a pad in the
# bottom band, on the bottom-row ZB li (met1 joins the two pull-down
# drains).  Z is the li column at the inverter's right.  The two VGND
# rails are joined by a poly strap at the right edge, contacted at the
# bottom rail and in the top row's band (li up to the rail).  The nitride
# poly cut (npc) follows the kit's convention (bands to both side edges;
# see draw_props in scripts/magic/draw_lib.tcl and the end of this file), so
# the cell abuts any kit cell.  The input pins have no met1 over them.
#
# To resize, edit the geometry below; tests and flow read only the .mag.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  2.30   ;# cell width, 5 x 0.46

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# ---------------------------------------------------------------- diffusion
r ndiff 0.135 0.235 1.245 0.885
r pdiff 0.135 1.485 1.245 2.485
r pdiff 1.055 2.955 1.735 3.955
r ndiff 1.055 4.555 1.735 5.205

# ---------------------------------------------------------------- poly
set cA 0.40; set cB 0.83; set cZB 1.32
r poly $cA 0.105 [expr {$cA+0.15}] 2.615
r poly $cB 0.105 [expr {$cB+0.15}] 2.615
# ZBg: from its pad in the bottom band to the top; 0.29 wide below the top row
r poly $cZB 0.995 [expr {$cZB+0.15}] 5.335
r poly $cZB 0.995 1.61 2.80
# pads in the bottom band (0.05 um beside the licon, 0.08 um at its ends)
r poly 0.28 0.995 0.55 1.325        ;# A
r poly 0.83 0.995 1.10 1.325        ;# B
# VGND strap at the right edge: pad at the bottom rail, pad in the top band
r poly 1.875 0.155 2.025 4.44
r poly 1.705 0.155 2.085 0.485     ;# pad reaching left to the contact
r poly 1.815 4.115 2.085 4.445

# hvt gate of the inverter's pfet
r pfethvt $cZB 2.955 [expr {$cZB+0.15}] 3.955

# ---------------------------------------------------------------- li1
# rails
rail_li $W
# bottom n: ZB, VGND, ZB
r locali 0.095 0.295 0.425 0.805
r locali 0.605 0.0 0.775 0.885
r locali 0.955 0.295 1.285 0.805
# ZB on li: right pull-down drain -- ZBg pad -- pull-up drain
r locali 1.285 0.635 1.56 0.805
r locali 1.39 0.635 1.56 1.715
r locali 1.285 1.545 1.56 1.715
# bottom p: VPWR (left), ZB (right)
r locali 0.175 1.545 0.345 2.72
r locali 0.095 1.545 0.425 1.715
r locali 1.035 1.545 1.205 2.395
r locali 0.955 1.545 1.285 1.715
r locali 0.955 2.225 1.285 2.395
# pads: A, B, ZB
r locali 0.25 1.075 0.58 1.245
r locali 0.80 1.075 1.13 1.245
r locali 1.39 0.995 1.56 1.325
# top row: VPWR, VGND, Z
r locali 1.095 2.72 1.265 3.965
r locali 1.095 4.535 1.265 5.44
r locali 1.525 3.035 1.695 5.125
r locali 1.445 3.035 1.775 3.205
r locali 1.445 4.955 1.775 5.125
# strap
r locali 1.755 0.0 2.035 0.485
r locali 1.865 4.115 2.035 4.445
r locali 1.945 4.11 2.115 5.44

# ---------------------------------------------------------------- contacts
foreach x {0.175 0.605 1.035} { cstack ndiffc $x {0.295 0.635} }
foreach x {0.175 1.035} { cstack pdiffc $x {1.545 1.885 2.225} }
foreach x {1.095 1.525} { cstack pdiffc $x {3.035 3.375 3.715} }
foreach x {1.095 1.525} { cstack ndiffc $x {4.615 4.955} }
r polycont 0.33 1.075 0.50 1.245     ;# A
r polycont 0.88 1.075 1.05 1.245     ;# B
r polycont 1.39 1.075 1.56 1.245     ;# ZB on ZBg
r polycont 1.755 0.235 1.925 0.405   ;# VGND strap bottom, npc 0.275 inside the right edge
r polycont 1.865 4.195 2.035 4.365   ;# VGND strap top, npc on the band

# ---------------------------------------------------------------- met1
rail_met1 $W
# ZB: the two pull-down drains (the rest of ZB is li, so met1 leaves the
# input pins free)
r metal1 0.115 0.39 1.265 0.62

# ---------------------------------------------------------------- mcon
rail_mcon $W
r viali 0.175 0.42 0.345 0.59        ;# ZB n left
r viali 1.035 0.42 1.205 0.59        ;# ZB n right

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     locali 0.33 1.075 0.50 1.245   signal $cls(A)
lab B     locali 0.88 1.075 1.05 1.245   signal $cls(B)
lab Z     locali 1.525 3.40 1.695 3.57   signal $cls(Z)
supply_labels

# ---------------------------------------------------------------- properties
# implant extents: full-width bands as in cells/th23st, mirrored for the
# flipped top row.  hvtp: the top row's band (its one pfet is hvt, the NOR's
# pfets in the bottom row are not), 0.38 um inside both side edges (the
# state none of draw_lib's edge convention at both: the NOR's pfet MP1
# stands 0.40 um from the left edge in the bottom row, so the hvtp cannot
# take that row there; the inverter's hvt gate stands 1.32 um from the left
# edge and 0.83 um from the right, its hvtp 0.18 um around it).
# npc: the bands of scripts/magic/draw_lib.tcl (draw_props).  The VGND
# strap's bottom poly contact stands 0.375 um inside the right edge, so its
# npc stays 0.275 um inside (the kit's cells draw npc to their edge from
# y 0.685 in some cells, and 0.255 um inside it from y 0.135 in conb_1: a
# shape joined to the edge there fails beside one or the other); the top
# one sits in the band, its npc equal to the band.
draw_end $W [list [hvtp_band row-top 0.38 [expr {$W-0.38}]]]
