# brthold__th23st_1 -- Magic drawing script for the hand-placed layout.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th23st/draw.tcl
#
# writes cells/th23st/brthold__th23st_1.mag (the source the flow reads).
# Every shape is an explicit rectangle in um, converted to Magic internal
# units (0.005 um, magscale 1 2).  Nothing is copied from a kit cell; the
# rail, well and implant extents follow the conventions of the kit's hd
# cells (rails 0.48 um met1 centred on the rail line, li1 0.17 um under it,
# nwell 0.19 um outside the cell sides).
#
# Double height, 5.44 um: bottom row as an hd row (VGND at y=0, VPWR at
# y=2.72), top row flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.
#
# Floor plan (columns of poly, x in um; k* are the diffusion contacts
# between them):
#   col   x        BN (bottom nfet)  BP (bottom pfet)  TP (top pfet, hvt) TN (top nfet)
#   c1  0.41  C    MN3               MP3               MP7
#   c2  0.86  B    MN2               MP2               MP6
#   c3  1.31  A    MN1               MP1               MP5                MN6
#   c4  1.81  B    MN4               -                 MP8                MN7
#   c5  2.26  C    MN5               -                 MP9                MN8
#   c6  3.23  Z    -                 -                 MP4                MN9
#   c7  3.73  ZB   (poly to bottom)  -                 MP10               MN10
# Diffusion nodes, left to right:
#   BN  sn1 | VGND | sn1 | ZB | sn2 | VGND
#   BP  ZB | rp2 | rp1 | VPWR
#   TP  hp2 | ZB | hp2 | hp1 | hp3 | ZB  ||  hp1 | VPWR | Z
#   TN                 ZB | hn1 | ZB | hn1 | VGND | Z
# Signals: A pad in the bottom band on c3; C bar (li, c1-c5) and B bar
# (li, c2-c4) in the top band; Z is the li column at the right end (k7).
# ZB crosses between the rows on poly (the only layer that can pass under
# the VPWR rail): on c7 itself (widened below the MP10 gate) and on a
# jumper right of the Z column, both contacted from the bottom-row ZB met1;
# the two VGND rails are joined by a poly strap at the right edge
# (contacts onto both li rails).
#
# To resize, edit the geometry below; tests and flow read only the .mag.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  5.06   ;# cell width, 11 x 0.46

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# ---------------------------------------------------------------- diffusion
# BN: W=0.65 nfets, bottom row
r ndiff 0.135 0.235 2.685 0.885
# BP: W=1.0 pfets (regular vt), bottom row
r pdiff 0.135 1.485 1.735 2.485
# TP strip 1: W=0.42 hvt pfets
r pdiff 0.135 2.955 2.685 3.375
# TP strip 2: MP4 (W=0.42) and MP10 (W=1.0), jog at x=3.455
r pdiff 2.955 2.955 3.455 3.375
r pdiff 3.455 2.955 4.155 3.955
# TN: W=0.42 nfets, MN10 W=0.65 right of the jog
r ndiff 1.035 4.785 3.455 5.205
r ndiff 3.455 4.555 4.155 5.205

# ---------------------------------------------------------------- poly
set c1 0.41; set c2 0.86; set c3 1.31; set c4 1.81; set c5 2.26; set c6 3.23; set c7 3.73
r poly $c1 0.105 [expr {$c1+0.15}] 4.07
r poly $c2 0.105 [expr {$c2+0.15}] 4.41
r poly $c3 0.105 [expr {$c3+0.15}] 5.335
r poly $c4 0.105 [expr {$c4+0.15}] 5.335
r poly $c5 0.105 [expr {$c5+0.15}] 5.335
r poly $c6 2.825 [expr {$c6+0.15}] 5.335
r poly $c7 1.805 [expr {$c7+0.15}] 5.335
# c7 widened below the MP10 gate, from its bottom contact to 0.075 short of TP
r poly 3.60 1.805 4.02 2.88
# poly contact pads (0.05 um beside the licon, 0.08 um at its ends)
r poly 1.25 0.995 1.52 1.325        ;# A  on c3, bottom band
r poly 0.32 3.74 0.59 4.07          ;# C  on c1, track T2
r poly 2.22 3.74 2.49 4.07          ;# C  on c5, track T2
r poly 0.82 4.08 1.09 4.41          ;# B  on c2, track T3
r poly 1.73 4.08 2.00 4.41          ;# B  on c4, track T3
r poly 3.17 4.11 3.44 4.44          ;# Z  on c6
# ZB jumper: a second poly path from the bottom-row ZB met1 to the top pad,
# beside the Z column (0.08 clear of the MP10/MN10 diffusion)
r poly 4.235 1.805 4.505 4.44
r poly $c7 4.11 4.505 4.44          ;# ZB on c7, top row: bar to a pad right of Z
# VGND strap: poly from the bottom rail to the top rail.  Its contacts sit
# 0.235 um inside the cell's bottom/top edge and 0.235 um inside its right
# edge; their nitride poly cut (npc) stays 0.275 um inside the right edge
# (see the end of this file).
r poly 4.715 0.155 4.865 5.285
r poly 4.465 0.155 4.875 0.485     ;# pads reaching left to the contacts
r poly 4.465 4.955 4.875 5.285

# hvt gates of the top row pfets (TP)
foreach c [list $c1 $c2 $c3 $c4 $c5 $c6] { r pfethvt $c 2.955 [expr {$c+0.15}] 3.375 }
r pfethvt $c7 2.955 [expr {$c7+0.15}] 3.955

# ---------------------------------------------------------------- li1
# rails
rail_li $W
# BN contacts (licons at y 0.315 and 0.655; k3 one licon at 0.335).
# A licon at a strip end is 0.04 inside the diffusion sideways, so it sits
# 0.06 inside at top and bottom; li beside a licon reaches 0.08 past it
# either sideways (0.33 wide) or at both ends (0.17 wide).
r locali 0.095 0.315 0.425 0.825     ;# k0 sn1 (wide)
r locali 0.625 0.0   0.795 0.905     ;# k1 VGND
r locali 0.995 0.315 1.325 0.825     ;# k2 sn1 (wide)
r locali 1.525 0.255 1.695 0.59      ;# k3 ZB
r locali 2.475 0.0   2.645 0.905     ;# k5 VGND
# A pad
r locali 1.28 0.995 1.49 1.325
# BP contacts (licons at y 1.545 1.885 2.225)
r locali 0.095 1.545 0.425 2.395     ;# k0 ZB (wide)
r locali 1.445 1.545 1.775 2.72      ;# k3 VPWR (wide)
# TP strip 1 contacts (licon at y 3.07)
r locali 0.175 2.99 0.345 3.65       ;# k0 hp2
r locali 0.545 3.07 0.875 3.30       ;# k1 ZB (to met1)
r locali 1.075 2.99 1.245 3.65       ;# k2 hp2
r locali 1.525 2.99 1.695 3.65       ;# k3 hp1
r locali 2.395 3.07 2.725 3.30       ;# k5 ZB (to met1)
r locali 0.175 3.48 1.245 3.65       ;# T1 hp2 bar
r locali 1.525 3.48 3.165 3.65       ;# T1 hp1 bar
# TP strip 2 contacts
r locali 2.995 2.99 3.165 3.65       ;# k5' hp1
r locali 3.495 2.72 3.665 3.965      ;# k6 VPWR
# Z: column k7 from TP to TN (wide at its end licons), and the bar to the
# c6 gate contact
r locali 3.945 3.035 4.115 5.125
r locali 3.865 3.035 4.195 3.205
r locali 3.865 4.955 4.195 5.125
r locali 3.14 4.19 4.115 4.36
# C bar (T2) and B bar (T3)
r locali 0.29 3.82 2.52 3.99
r locali 0.79 4.16 2.03 4.33
# TN contacts (licon at y 4.93; MN10 licons at y 4.595 4.935)
r locali 1.075 4.85 1.245 5.18       ;# k2 ZB (to met1)
r locali 1.525 4.50 1.695 5.18       ;# k3 hn1
r locali 2.025 4.85 2.195 5.18       ;# k4 ZB (to met1)
r locali 2.735 4.50 2.905 5.18       ;# k5 hn1
r locali 1.525 4.50 2.905 4.67       ;# T4 hn1 bar
r locali 3.495 4.535 3.665 5.44      ;# k6 VGND
# ZB pad on the c7 bar (top) and on c7 (bottom)
r locali 4.285 4.11 4.455 4.44
r locali 3.64 1.885 3.97 2.055
r locali 4.285 1.805 4.455 2.135
# VGND strap contacts
r locali 4.515 0.0 4.825 0.485
r locali 4.515 4.955 4.825 5.44

# ---------------------------------------------------------------- contacts
# BN
foreach x {0.175 0.625 1.075 2.475} { cstack ndiffc $x {0.315 0.655} }
cstack ndiffc 1.525 {0.335}
# BP
foreach x {0.175 1.525} { cstack pdiffc $x {1.545 1.885 2.225} }
# TP strip 1 and the narrow part of strip 2
foreach x {0.175 0.625 1.075 1.525 2.475 2.995} { cstack pdiffc $x {3.07} }
# MP10 source (VPWR, k6) and drain (Z, k7)
foreach x {3.495 3.945} { cstack pdiffc $x {3.035 3.375 3.715} }
# TN
foreach x {1.075 1.525 2.025 2.735} { cstack ndiffc $x {4.93} }
foreach x {3.495 3.945} { cstack ndiffc $x {4.615 4.955} }
# poly contacts
r polycont 1.30 1.075 1.47 1.245     ;# A
r polycont 0.37 3.82 0.54 3.99       ;# C c1
r polycont 2.27 3.82 2.44 3.99       ;# C c5
r polycont 0.87 4.16 1.04 4.33       ;# B c2
r polycont 1.78 4.16 1.95 4.33       ;# B c4
r polycont 3.22 4.19 3.39 4.36       ;# Z  c6
r polycont 3.72 1.885 3.89 2.055     ;# ZB c7 bottom
r polycont 4.285 1.885 4.455 2.055   ;# ZB jumper bottom
r polycont 4.285 4.19 4.455 4.36     ;# ZB c7 top pad
r polycont 4.515 0.235 4.685 0.405   ;# VGND strap bottom, npc 0.275 inside the right edge
r polycont 4.515 5.035 4.685 5.205   ;# VGND strap top, likewise

# ---------------------------------------------------------------- met1
rail_met1 $W
# sn1: BN k0 -- BN k2
r metal1 0.115 0.39 1.305 0.62
# ZB, bottom row: BP k0 -- BN k3 -- c7 bottom contact
r metal1 0.115 1.855 4.515 2.085
r metal1 1.82 0.39 1.99 2.085
r metal1 1.465 0.39 1.99 0.62
# ZB, top row: TP k1, k5 -- TN k2, k4 -- c7 top pad
r metal1 0.565 3.10 2.705 3.33
r metal1 2.415 3.10 2.705 5.06
r metal1 1.015 4.83 4.515 5.06
r metal1 4.225 4.16 4.515 5.06

# ---------------------------------------------------------------- mcon
# rails, one every 0.46 um
rail_mcon $W
r viali 0.175 0.42 0.345 0.59        ;# sn1 k0
r viali 1.075 0.42 1.245 0.59        ;# sn1 k2
r viali 1.525 0.42 1.695 0.59        ;# ZB BN k3
r viali 3.72 1.885 3.89 2.055        ;# ZB c7 bottom
r viali 4.285 1.885 4.455 2.055      ;# ZB jumper bottom
r viali 0.175 1.885 0.345 2.055      ;# ZB BP k0
r viali 0.625 3.13 0.795 3.30        ;# ZB TP k1
r viali 2.475 3.13 2.645 3.30        ;# ZB TP k5
r viali 1.075 4.86 1.245 5.03        ;# ZB TN k2
r viali 2.025 4.86 2.195 5.03        ;# ZB TN k4
r viali 4.285 4.19 4.455 4.36        ;# ZB c7 top pad

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     locali 1.30 1.075 1.47 1.245     signal $cls(A)
lab B     locali 1.30 4.16 1.47 4.33      signal $cls(B)
lab C     locali 1.30 3.82 1.47 3.99      signal $cls(C)
lab Z     locali 3.945 3.40 4.115 3.57    signal $cls(Z)
supply_labels

# ---------------------------------------------------------------- properties
# implant and hvtp extents: full-width bands as in the kit's hd cells (nsdm
# -0.19..1.015, psdm 1.355..2.91, hvtp 1.25..2.72 in each row), mirrored for
# the flipped top row, so the cell abuts the kit tap and its own mirror.
# npc: the bands of scripts/magic/draw_lib.tcl (draw_props).  The VGND
# strap's poly contacts stand 0.375 um inside the right edge, so their npc
# stays 0.275 um inside (the kit's cells draw npc to their edge from y 0.685
# in some cells, and 0.255 um inside it from y 0.135 in conb_1: a shape
# joined to the edge there fails beside one or the other).
draw_end $W 2.72 4.19
