# brthold__th23ss_1 -- Magic drawing script for the hand-placed layout.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th23ss/draw.tcl
#
# writes cells/th23ss/brthold__th23ss_1.mag (the source the flow reads; the
# environment variable TH23SS_MAG_DIR, when set, names another folder).
# Every shape is an explicit rectangle in um, converted to Magic internal
# units (0.005 um, magscale 1 2).  Nothing is copied from a kit cell; the
# rail, well and implant extents follow the conventions of the kit's hd
# cells (rails 0.48 um met1 centred on the rail line, li1 0.17 um under it,
# nwell 0.19 um outside the cell sides), as in cells/th23st/draw.tcl.
#
# Double height, 5.44 um: bottom row as an hd row (VGND at y=0, VPWR at
# y=2.72), top row flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.
#
# Floor plan.  The bottom row holds every device an input drives (set
# network MN1..MN5 and reset network MP1..MP3), so the inputs stay in that
# row and are contacted next to their gates; the top row holds the keeper
# (MN6, MP4, L = 1 um) and the output inverter (MN7, MP5).  Only ZB crosses
# between the rows, on li1 (the VPWR li1 rail has a gap there; the met1 rail
# passes over it).
#
# Bottom row, poly columns (x of the left edge, um) and diffusion nodes:
#   col   x     gate  BN (nfet, W 0.65)   BP (pfet, W 1.0)
#   c1  0.40    B     MN2                 -
#   c2  0.83    C     MN3                 -
#   c3  1.33    A     MN1                 MP1
#   c4  1.76    B     MN4                 MP2
#   c5  2.19    C     MN5                 MP3
#   BN  sn1 | VGND | sn1 | ZB | sn2 | VGND      (k0 k1 k2 k3 k4 k5)
#   BP                VPWR | rp1 | rp2 | ZB     (k2 .. k5; rp1 rp2 uncontacted)
# Gate contacts: A, B (c4), C (c5) and B (c1) in one row between the nfet
# and pfet strips (G, licon y 1.075-1.245); C (c2) above it, left of the
# pfet strip.  B and C are joined on li1 over the pfet strip: B on track P1
# (y 1.495-1.665) from c1 to c4, C on track P2 (y 1.835-2.005) from c2 to c5.
# sn1 (k0-k2) is joined on met1 over the nfet strip; ZB runs on met1 from the
# nfet drain (k3) to the pfet drain (k5), whose li1 column goes up through
# the VPWR rail gap into the top row.
#
# Top row, left to right: Z | ZB gate (MP5/MN7) | VPWR/VGND | Z gate, 1 um
# (MP4/MN6) | ZB.  The keeper devices (W 0.42) sit at the rail side of
# their strips; the ZB column (x 2.395) carries ZB from the rail gap to both
# keeper drains and, on a li1 track between the strips, to the ZB gate
# contact; Z runs from the drain column (x 0.57, the Z pin) on a li1 track
# over MP5 to the contact on the keeper gate, below the ZB track.  The keeper
# gate is 1 um wide only over its two devices; a 0.355 um strip at its left
# end joins them and holds its contact.
#
# The two VGND rails are joined by a poly strap at the right edge, contacted
# onto both li1 rails: its contacts sit in the poly-contact bands (their
# nitride poly cut is the band's) with li down and up to the rails.
#
# To resize, edit the geometry below; tests and flow read only the .mag.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  3.22   ;# cell width, 7 x 0.46

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# ================================================================ bottom row
# ---------------------------------------------------------------- diffusion
r ndiff 0.135 0.235 2.605 0.885         ;# BN, W 0.65
r pdiff 1.065 1.485 2.605 2.485         ;# BP, W 1.0 (regular vt)

# ---------------------------------------------------------------- poly
set c1 0.40; set c2 0.83; set c3 1.33; set c4 1.76; set c5 2.19
r poly $c1 0.105 [expr {$c1+0.15}] 1.325
r poly $c2 0.105 [expr {$c2+0.15}] 2.085
r poly $c3 0.105 [expr {$c3+0.15}] 2.615
r poly $c4 0.105 [expr {$c4+0.15}] 2.615
r poly $c5 0.105 [expr {$c5+0.15}] 2.615
# contact pads: 0.05 beside the licon, 0.08 at its ends
r poly 0.34 0.995 0.61 1.325            ;# B  on c1, row G
r poly 0.61 1.755 0.88 2.085            ;# C  on c2, track P2
r poly 1.21 0.995 1.48 1.325            ;# A  on c3, row G (left of c3)
r poly 1.70 0.995 1.97 1.325            ;# B  on c4, row G
r poly 2.19 0.995 2.46 1.325            ;# C  on c5, row G (right of c5)

# ---------------------------------------------------------------- contacts
# BN: sn1 (k0, k2) two licons each, their li1 0.08 wider at the sides and
# flush with the licons at top and bottom; VGND (k1, k5) and ZB (k3) one
# licon each, low in the strip, with li1 0.08 above and below it: either way
# the li1 stays 0.17 um below the gate-contact pads of row G
foreach x {0.175 1.105} { foreach y {0.315 0.655} { c17 ndiffc $x $y } }
foreach x {0.605 1.535 2.395} { c17 ndiffc $x 0.335 }
# BP: VPWR (k2) and ZB (k5), one licon each at the top of the strip, above
# the P1/P2 tracks
foreach x {1.105 2.395} { c17 pdiffc $x 2.255 }
# gate contacts
c17 polycont 0.39 1.075                 ;# B c1
c17 polycont 0.66 1.835                 ;# C c2
c17 polycont 1.26 1.075                 ;# A c3
c17 polycont 1.75 1.075                 ;# B c4
c17 polycont 2.24 1.075                 ;# C c5

# ---------------------------------------------------------------- li1
r locali 0.095 0.315 0.425 0.825        ;# k0 sn1
r locali 0.605 0.0   0.775 0.585        ;# k1 VGND
r locali 1.025 0.315 1.355 0.825        ;# k2 sn1
r locali 1.535 0.255 1.705 0.585        ;# k3 ZB
r locali 2.395 0.0   2.565 0.585        ;# k5 VGND
# B: c1 contact, up to P1, P1 to c4, down to the c4 contact
r locali 0.39 0.995 0.56 1.665
r locali 0.39 1.495 1.92 1.665
r locali 1.75 0.995 1.92 1.665
# A: its contact, and a bar along row G to the left (more room for the
# router's via on the pin)
r locali 1.26 0.995 1.43 1.325
r locali 0.73 1.075 1.43 1.245
# C: c2 contact on P2, P2 to c5, down to the c5 contact
r locali 0.58 1.835 2.41 2.005
r locali 2.24 0.995 2.41 2.005
# BP VPWR (k2) to the rail
r locali 1.105 2.175 1.275 2.72
# ZB: pfet drain (k5), its column up into the top row, a pad for the mcon
# 0.17 um right of the C column
r locali 2.315 2.255 2.75 2.425        ;# over the k5 licon, 0.08 each side
r locali 2.395 2.255 2.565 5.16
r locali 2.58 2.0 2.75 2.425

# ---------------------------------------------------------------- met1
r metal1 0.115 0.38 1.335 0.61          ;# sn1: k0 -- k2
r metal1 1.475 0.38 2.81 0.61           ;# ZB: k3 -- right
r metal1 2.52 0.38 2.81 2.30            ;# ZB: up to the pfet drain pad
r viali 0.175 0.41 0.345 0.58
r viali 1.105 0.41 1.275 0.58
r viali 1.535 0.41 1.705 0.58
r viali 2.58 2.10 2.75 2.27

# ================================================================ top row
# ---------------------------------------------------------------- diffusion
# TP: MP5 (W 1.0) left of the VPWR contact, MP4 (W 0.42) right of it
r pdiff 0.53 2.955 1.21 3.955
r pdiff 1.21 2.955 2.605 3.375
# TN: MN7 (W 0.65) and MN6 (W 0.42)
r ndiff 0.53 4.555 1.21 5.205
r ndiff 1.21 4.785 2.605 5.205

# ---------------------------------------------------------------- poly
set zbg 0.795; set zg 1.34
r poly $zbg 2.825 [expr {$zbg+0.15}] 5.335   ;# ZB: gate of MP5, MN7
# Z: gate of MP4 and of MN6 (L = 1), joined by a narrow strip at its left
# end that holds the contact (less poly under the ZB track and beside the ZB
# column than a full 1 um wide run)
r poly $zg 2.825 [expr {$zg+1.0}] 3.505
r poly $zg 4.655 [expr {$zg+1.0}] 5.335
r poly $zg 3.505 1.695 4.655
r poly 0.86 4.11 1.13 4.44                   ;# ZB contact pad, between the strips
# hvt gates of the top row pfets
r pfethvt $zbg 2.955 [expr {$zbg+0.15}] 3.955
r pfethvt $zg 2.955 [expr {$zg+1.0}] 3.375

# ---------------------------------------------------------------- contacts
foreach y {3.075 3.415} { c17 pdiffc 0.57 $y }   ;# Z   (MP5 drain)
c17 pdiffc 1.00 3.075                            ;# VPWR (MP5, MP4 source)
c17 pdiffc 2.395 3.08                            ;# ZB  (MP4 drain)
c17 ndiffc 0.57 4.935                            ;# Z   (MN7 drain)
c17 ndiffc 1.00 4.935                            ;# VGND (MN7, MN6 source)
c17 ndiffc 2.395 4.91                            ;# ZB  (MN6 drain)
c17 polycont 0.91 4.19                           ;# ZB gate
c17 polycont 1.445 3.61                          ;# Z gate

# ---------------------------------------------------------------- li1
r locali 0.57 2.995 0.74 5.185          ;# Z column (drains of MP5 and MN7)
r locali 0.57 3.61 1.695 3.78           ;# Z track to the keeper gate
r locali 1.00 2.72 1.17 3.325           ;# VPWR contact to the rail
r locali 1.00 4.855 1.17 5.44           ;# VGND contact to the rail
r locali 0.91 4.11 1.08 4.44            ;# ZB gate contact
r locali 0.91 4.19 2.565 4.36           ;# ZB track from the ZB column

# ================================================================ rails
# VPWR li1 left and right of the ZB crossing
rail_li $W [list {0 2.225} [list 2.735 $W]]
rail_met1 $W
rail_mcon $W {-0.085 5.355 2.635} {{5 2.635}}   ;# site 5 is over the ZB gap

# VGND strap: poly from the bottom rail to the top rail, right edge
r poly 2.825 0.995 2.975 4.445
r poly 2.765 0.995 3.035 1.325     ;# pads in the poly-contact bands
r poly 2.765 4.115 3.035 4.445
c17 polycont 2.815 1.075           ;# npc on the bottom band
c17 polycont 2.815 4.195           ;# npc on the top band
r locali 2.815 0.0 2.985 1.325     ;# li down to the bottom rail
r locali 2.815 4.115 2.985 5.44    ;# li up to the top rail

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     locali 1.26 1.075 1.43 1.245    signal $cls(A)
lab B     locali 1.00 1.495 1.17 1.665    signal $cls(B)
lab C     locali 1.40 1.835 1.57 2.005    signal $cls(C)
lab Z     locali 0.57 4.00 0.74 4.17      signal $cls(Z)
supply_labels

# ---------------------------------------------------------------- properties
# implant and hvtp extents: full-width bands as in the kit's hd cells (nsdm
# -0.19..1.015, psdm 1.355..2.91, hvtp 1.25..2.72 in each row), mirrored for
# the flipped top row; only the top row's pfets are hvt.
# npc: the bands of scripts/magic/draw_lib.tcl (draw_props).  The VGND
# strap's poly contacts sit in the poly-contact bands, so their npc is the
# band's (a contact at the rails, 0.135 um inside the edge, fails npc.2
# beside kit cells that draw npc to their edge from y 0.685).  One
# rectangle fills the 0.1 x 0.21 um notch that the top band leaves above
# the Z gate contact's npc (npc.2 inside the cell).
draw_end $W 2.72 4.19 {{1.615 3.88 1.715 4.09}}
