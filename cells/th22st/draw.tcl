# brthold__th22st_1 -- Magic drawing script for the hand-placed layout.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th22st/draw.tcl
#
# writes cells/th22st/brthold__th22st_1.mag (the source the flow reads).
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
# Floor plan (columns of poly, x in um; k* are the diffusion contacts):
#   col   x      bottom nfet  bottom pfet  top pfet (hvt)  top nfet
#   ZBg  0.40    -            -            MP6 (W 1.0)     MN6 (W 0.65)
#   Zg   0.945   -            -            MP3             MN5
#   A    1.425   MN1          MP1          MP4             MN3
#   B    1.855   MN2          MP2          MP5             MN4
# Diffusion nodes, left to right:
#   bottom n            ZB | A | sn1 | B | VGND          (set, W 0.65)
#   bottom p            VPWR | A | rp1 | B | ZB          (reset, W 1.0)
#   top p    Z | ZBg | VPWR | Zg | hp1 | A | ZB | B | hp1   (jog 1.0 -> 0.42)
#   top n    Z | ZBg | VGND | Zg | hn1 | A | ZB | B | hn1   (jog 0.65 -> 0.42)
# The A and B columns run straight through both rows (pads in the bottom
# band, where the pins are).  ZB: the ZBg column (the inverter's gate) runs
# down into the bottom row, left of the set/reset strips, to a pad on the
# bottom-row ZB met1 (which runs left of the A and B pads, so the input
# pins have no met1 over them); a second pad on it in the top row (between MP6 and
# MN6) takes the hold networks' ZB (met1 from the ZB contact k3).  Z is the
# li column at the left end of the top row, with a bar to the Zg pad.  hp1
# and hn1 are met1 bars.  The two VGND rails are joined by a poly strap at
# the right edge, contacted in the bottom band (li down to the set stack's
# VGND contact and the rail) and in the top row's band (li up to the rail).
# The nitride poly cut (npc) follows the kit's convention: bands to both
# side edges in each row's poly-contact band (draw_props in
# scripts/magic/draw_lib.tcl), which take in the contacts near the edges.
#
# To resize, edit the geometry below; tests and flow read only the .mag.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  2.76   ;# cell width, 6 x 0.46

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# ---------------------------------------------------------------- diffusion
# bottom row: set stack (W 0.65) and reset stack (W 1.0) under A and B
r ndiff 1.16 0.235 2.27 0.885
r pdiff 1.16 1.485 2.27 2.485
# top row: inverter (wide) left of the jog at x=0.815, hold networks (W 0.42)
r pdiff 0.135 2.955 0.815 3.955
r pdiff 0.815 2.955 2.27 3.375
r ndiff 0.135 4.555 0.815 5.205
r ndiff 0.815 4.785 2.27 5.205

# ---------------------------------------------------------------- poly
set cZB 0.40; set cZ 0.945; set cA 1.425; set cB 1.855
# ZBg: from its bottom-row pad to the top; wider (0.30) below the top row
r poly $cZB 1.805 [expr {$cZB+0.15}] 5.335
r poly $cZB 1.805 0.70 2.80
r poly $cZ 2.825 [expr {$cZ+0.15}] 5.335
r poly $cA 0.105 [expr {$cA+0.15}] 5.335
r poly $cB 0.105 [expr {$cB+0.15}] 5.335
# pads (0.05 um beside the licon, 0.08 um at its ends)
r poly 0.40 1.805 0.67 2.135        ;# ZB  on ZBg, bottom row
r poly 0.40 4.11 0.735 4.44         ;# ZB  on ZBg, top row (hold networks)
r poly 0.945 4.11 1.215 4.44        ;# Z   on Zg
r poly 1.305 0.995 1.575 1.325      ;# A   bottom band
r poly 1.795 0.995 2.065 1.325      ;# B   bottom band
# VGND strap at the right edge, with a pad in each band
r poly 2.365 0.995 2.515 4.445
r poly 2.305 0.995 2.575 1.325
r poly 2.305 4.115 2.575 4.445

# hvt gates of the top row pfets
r pfethvt $cZB 2.955 [expr {$cZB+0.15}] 3.955
foreach c [list $cZ $cA $cB] { r pfethvt $c 2.955 [expr {$c+0.15}] 3.375 }

# ---------------------------------------------------------------- li1
# rails
rail_li $W
# bottom n: ZB (left), VGND (right, joined to the strap's li)
r locali 1.12 0.295 1.45 0.805
r locali 2.06 0.0 2.525 0.315
r locali 1.98 0.315 2.525 0.825
r locali 2.355 0.0 2.525 1.325       ;# strap, bottom pad
# bottom p: VPWR (left), ZB (right)
r locali 1.20 1.545 1.37 2.72
r locali 1.12 1.545 1.45 1.715
r locali 2.06 1.545 2.23 2.395
r locali 1.98 1.545 2.31 1.715
r locali 1.98 2.225 2.31 2.395
# A and B pads
r locali 1.275 1.075 1.605 1.245
r locali 1.845 0.995 2.015 1.325
# ZB pad on ZBg, bottom row
r locali 0.37 1.885 0.70 2.055
# top p contacts
r locali 0.605 2.72 0.775 3.625      ;# k1 VPWR
r locali 1.15 2.99 1.32 3.32         ;# k2 hp1
r locali 2.06 2.99 2.23 3.32         ;# k4 hp1
r locali 1.63 2.99 1.80 5.18         ;# k3 ZB, top p to top n
# Z: left column from the MP6 drain to the MN6 drain, jogging left beside
# the ZBg pad, and a bar to the Zg pad
r locali 0.175 3.035 0.345 4.02
r locali 0.095 3.035 0.425 3.205
r locali 0.095 3.85 0.265 4.70
r locali 0.175 4.53 0.345 5.125
r locali 0.095 4.955 0.425 5.125
r locali 0.175 3.85 1.165 4.02
r locali 0.995 3.85 1.165 4.44        ;# Zg pad
# ZB pad on ZBg, top row
r locali 0.435 4.19 0.765 4.36
# top n contacts
r locali 0.605 4.535 0.775 5.44      ;# k1 VGND
r locali 1.15 4.85 1.32 5.18         ;# k2 hn1
r locali 2.06 4.85 2.23 5.18         ;# k4 hn1
# strap, top pad and li up to the rail
r locali 2.355 4.115 2.525 4.445
r locali 2.40 4.115 2.57 5.44

# ---------------------------------------------------------------- contacts
# bottom n
cstack ndiffc 1.20 {0.295 0.635}
cstack ndiffc 2.06 {0.315 0.655}
# bottom p
foreach x {1.20 2.06} { cstack pdiffc $x {1.545 1.885 2.225} }
# top p: MP6 drain (Z) and source (VPWR), hold contacts
cstack pdiffc 0.175 {3.035 3.375 3.715}
cstack pdiffc 0.605 {3.035 3.375}
foreach x {1.15 1.63 2.06} { cstack pdiffc $x {3.07} }
# top n
foreach x {0.175 0.605} { cstack ndiffc $x {4.615 4.955} }
foreach x {1.15 1.63 2.06} { cstack ndiffc $x {4.93} }
# poly contacts
r polycont 0.45 1.885 0.62 2.055     ;# ZB  ZBg bottom
r polycont 0.515 4.19 0.685 4.36     ;# ZB  ZBg top
r polycont 0.995 4.19 1.165 4.36     ;# Z   Zg
r polycont 1.355 1.075 1.525 1.245   ;# A
r polycont 1.845 1.075 2.015 1.245   ;# B
r polycont 2.355 1.075 2.525 1.245   ;# VGND strap bottom
r polycont 2.355 4.195 2.525 4.365   ;# VGND strap top: npc equal to the band (0.135 um from the edge)

# ---------------------------------------------------------------- met1
rail_met1 $W
# ZB, bottom row: set stack contact -- ZBg pad -- reset stack contact, run
# left of the A and B pads so met1 leaves the input pins free
r metal1 0.42 0.39 1.43 0.62
r metal1 0.42 0.39 0.65 2.085
r metal1 0.39 1.855 2.29 2.085
# ZB, top row: ZBg top pad -- k3
r metal1 0.455 4.16 1.86 4.39
# hp1 and hn1 bars
r metal1 1.09 3.10 2.29 3.33
r metal1 1.09 4.83 2.29 5.06

# ---------------------------------------------------------------- mcon
# rails, one every 0.46 um
rail_mcon $W
r viali 1.20 0.42 1.37 0.59          ;# ZB bottom n
r viali 0.45 1.885 0.62 2.055        ;# ZB ZBg bottom pad
r viali 2.06 1.885 2.23 2.055        ;# ZB bottom p
r viali 0.515 4.19 0.685 4.36        ;# ZB ZBg top pad
r viali 1.63 4.19 1.80 4.36          ;# ZB k3
r viali 1.15 3.13 1.32 3.30          ;# hp1
r viali 2.06 3.13 2.23 3.30          ;# hp1
r viali 1.15 4.86 1.32 5.03          ;# hn1
r viali 2.06 4.86 2.23 5.03          ;# hn1

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     locali 1.355 1.075 1.525 1.245 signal $cls(A)
lab B     locali 1.845 1.075 2.015 1.245 signal $cls(B)
lab Z     locali 0.175 3.40 0.345 3.57   signal $cls(Z)
supply_labels

# ---------------------------------------------------------------- properties
# implant extents: full-width bands as in cells/th23st (nsdm -0.19..1.015,
# psdm 1.355..2.91 in each row in the kit's hd cells), mirrored for the
# flipped top row.  hvtp: the top row's band (its pfets are all hvt, the
# bottom row's are not), from the left edge to 0.38 um inside the right one;
# at the left edge, where the top row's hvt pfet MP6 (column ZBg) stands
# 0.40 um from the edge, one rectangle over both rows, 0.38 um wide (the
# state both of draw_lib's edge convention; the bottom row's first pfet
# gate stands 1.425 um from the edge); at the right edge the state none
# (the top row's last hvt gate ends 0.755 um from the edge, the bottom
# row's standard one too).
draw_end $W [list [hvtp_band both 0 0.38] [hvtp_band row-top 0 [expr {$W-0.38}]]]
