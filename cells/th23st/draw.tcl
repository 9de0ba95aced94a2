# brthold__th23st_1 -- Magic drawing script for the hand-placed layout.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th23st/draw.tcl
#
# writes cells/th23st/brthold__th23st_1.mag (the source the flow reads; the
# environment variable TH23ST_MAG_DIR, when set, names another folder).
# Every shape is an explicit rectangle in um, converted to Magic internal
# units (0.005 um, magscale 1 2).  Nothing is copied from a kit cell; the
# rail, well and implant extents follow the conventions of the kit's hd
# cells (rails 0.48 um met1 centred on the rail line, li1 0.17 um under it,
# nwell 0.19 um outside the cell sides).
#
# Sizes: the point the sizing sweep chose (reports/sizing/th23st.csv, p13),
# read from cells/th23st/cell.tcl: set network W 0.54, hold-1 network 0.42,
# reset stack two parallel stacks of W 0.54 (pfet_01v8), hold-0 network
# 0.42 (hvt), output nfet 0.65, output pfet two fingers of 0.54 (hvt).
# The two reset stacks share their inner nodes rp1 and rp2 (each contacted
# in both stacks; rp1 joined on li1 below the strip, rp2 on met1 over it),
# so MP1A/MP1B, MP2A/MP2B and MP3A/MP3B are parallel pairs, the fingers of
# one device each as the sweep modelled them.  (Two separate stacks are
# symmetric: the sizing tools' matching of schematic to extracted devices,
# scripts/study/sized.tcl, cannot tell them apart, and make size-local
# stops on them.)  Each diffusion strip's width is its group's W, its edge
# on the rail side kept where the floor plan puts it; the floor plan holds
# the ranges checked below (DRC has been run at the widths of cell.tcl
# only).  12 sites wide (5.52 um): the top row's two pfet strips (the
# hold-0 network; the hold-0 Z pfet and the two output pfet fingers) and
# the VGND strap set the width.
#
# Double height, 5.44 um: bottom row as an hd row (VGND at y=0, VPWR at
# y=2.72), top row flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.
#
# Floor plan (columns of poly, x of the left edge in um; k* are the
# diffusion contacts between them):
#   col   x     gate  BN (bottom nfet)  BP (bottom pfet)  TP (top pfet, hvt)  TN (top nfet)
#   c1  0.41    C     MN3               MP3A              MP7                 -
#   c2  0.86    B     MN2               MP2A              MP6                 -
#   c3  1.31    A     MN1               MP1A              MP5                 MN6
#   c3' 1.86    A     -                 MP1B              -                   -
#   c4  2.29    B     MN4               MP2B              MP8                 MN7
#   c5  2.74    C     MN5               MP3B              MP9                 MN8
#   c6  3.70    Z     -                 -                 MP4                 MN9
#   c7  4.19    ZB    -                 -                 MP10A               MN10
#   c8  4.62    ZB    -                 -                 MP10B               -
# Diffusion nodes, left to right:
#   BN  sn1 | VGND | sn1 | ZB | sn2 | VGND
#   BP  ZB | rp2 | rp1 | VPWR | rp1 | rp2 | ZB      (every node contacted)
#   TP  hp2 | ZB | hp2 | hp1 | hp3 | ZB  ||  hp1 | VPWR | Z | VPWR
#   TN                 ZB | hn1 | ZB | hn1 | VGND | Z
# c3' is joined to c3 by a poly bar below the BP strip; it is the one extra
# column the second reset stack needs (a VPWR contact between c3 and c3').
# A diffusion contact holds one licon in strips of W 0.42 and 0.54 um; the
# output nfet's (W 0.65) hold two, and the BP strip is widened down to
# 0.63 um at its VPWR contact (between c3 and c3') and at its right ZB
# contact for two licons each, one above the other (make supply-r: a pfet
# source of one licon is 665-716 ohm from VPWR, the reset stacks' source of
# two 403 ohm; the jogs stand 0.075 um from the gates).
# Signals: A on a li1 bar in the bottom poly-contact band (contact on c3);
# C bar (li, c1-c5) and B bar (li, c2-c4) in the top band, as before; Z is
# the li1 column between c7 and c8, from the output pfets' drain to the
# output nfet's, with a bar to the Z contact on c6.
# ZB: the bottom row's three ZB contacts (BN k3, BP k0, BP k5) are joined on
# met1; the BP k5 contact's li1 column goes straight up through a gap in the
# VPWR li1 rail (the met1 rail runs over it) to the TP k5 contact; the top
# row's ZB contacts and the ZB contact of c7/c8 (a poly bar joining them in
# the top band, contact right of c8) are joined on met1.
# The two VGND rails are joined inside the cell by a li1 strap 0.17 um in
# from the right edge, through a second gap in the VPWR li1 rail.
#
# To resize, edit cell.tcl (within the ranges below) or the geometry below;
# tests and flow read only the .mag.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  5.52   ;# cell width, 12 x 0.46

# the cell's definition (cell.tcl: name, ports, height, sizes), scratch cell, wells
draw_begin $here $W

# ---------------------------------------------------------------- widths
# each group's W from cell.tcl, within the range this floor plan holds
proc gw {grp lo hi} {
    global cell
    set w ""
    foreach {g model wg l devs} [dict get $cell sizes] { if {$g eq $grp} { set w $wg } }
    if {$w eq ""} { error "draw.tcl: no group $grp in cell.tcl" }
    if {$w < $lo - 1e-9 || $w > $hi + 1e-9} {
        error "draw.tcl: $grp W $w is outside the range the floor plan holds ($lo..$hi)"
    }
    return $w
}
set wsn [gw set_n   0.42 0.65]   ;# BN
set wrp [gw reset_p 0.42 0.54]   ;# BP (the c3' bar and the ZB met1 below it)
set wh0 [gw hold0_p 0.42 0.54]   ;# TP, both strips' narrow part
set wop [gw out_p   0.42 0.60]   ;# TP strip 2, wide part
set wh1 [gw hold1_n 0.42 0.65]   ;# TN, narrow part
set won [gw out_n   0.63 0.65]   ;# TN, wide part (two contacts a column)

# strips: the edge on the rail side fixed, the other from W
set bn0 0.235;               set bn1 [expr {$bn0 + $wsn}]
set bp1 2.485;               set bp0 [expr {$bp1 - $wrp}]
set tp0 2.955;               set tp1 [expr {$tp0 + $wh0}];  set tq1 [expr {$tp0 + $wop}]
set tn1 5.205;               set tn0 [expr {$tn1 - $wh1}];  set tm0 [expr {$tn1 - $won}]
# contact rows (bottom edge of the licon), fixed for every width in range:
# BN 0.42 and BP 2.13 (the met1 over their contacts keeps 0.14 um from the
# rails' met1), TP 3.07 (li1 of the TP contacts keeps 0.17 um below the T1
# bars), TN 4.93; the output nfet's two at 4.615 and 4.955
set yn 0.42
set yp 2.13
set yt 3.07
set ytn 4.93

# ---------------------------------------------------------------- diffusion
r ndiff 0.135 $bn0 3.165 $bn1          ;# BN
r pdiff 0.135 $bp0 3.215 $bp1          ;# BP (regular vt)
# BP widened down to 0.63 um at the VPWR contact (between c3 and c3') and at
# the right ZB contact, for two licons each; the jogs 0.075 um from the gates
r pdiff 1.535 1.855 1.785 $bp0
r pdiff 2.965 1.855 3.215 $bp0
r pdiff 0.135 $tp0 3.165 $tp1          ;# TP strip 1 (hvt)
# TP strip 2: MP4 (hold0 W), then MP10A/B (out_p W), jog 0.075 right of c6
r pdiff 3.435 $tp0 3.925 $tp1
r pdiff 3.925 $tp0 5.035 $tq1
# TN: hold1 nfets, MN10 (out_n W) right of the jog
r ndiff 1.035 $tn0 3.925 $tn1
r ndiff 3.925 $tm0 4.605 $tn1

# ---------------------------------------------------------------- poly
set c1 0.41; set c2 0.86; set c3 1.31; set c3p 1.86; set c4 2.29; set c5 2.74
set c6 3.70; set c7 4.19; set c8 4.62
r poly $c1 0.105 [expr {$c1+0.15}] 4.07
r poly $c2 0.105 [expr {$c2+0.15}] 4.41
r poly $c3 0.105 [expr {$c3+0.15}] 5.335
r poly $c4 0.105 [expr {$c4+0.15}] 5.335
r poly $c5 0.105 [expr {$c5+0.15}] 5.335
# c3': BP only, from the bar joining it to c3 (0.075 below the widened
# part of the BP strip)
set yb1 1.78; set yb0 1.61
r poly $c3p $yb0 [expr {$c3p+0.15}] [expr {$bp1+0.13}]
r poly $c3 $yb0 [expr {$c3p+0.15}] $yb1
# top row only
r poly $c6 2.825 [expr {$c6+0.15}] 5.335
r poly $c7 2.825 [expr {$c7+0.15}] 5.335
r poly $c8 2.825 [expr {$c8+0.15}] 4.44
# poly contact pads (0.05 um beside the licon, 0.08 um at its ends)
r poly 1.25 0.995 1.52 1.325        ;# A  on c3, bottom band
r poly 0.32 3.74 0.59 4.07          ;# C  on c1, track T2
r poly 2.73 3.74 3.00 4.07          ;# C  on c5, track T2
r poly 0.82 4.08 1.09 4.41          ;# B  on c2, track T3
r poly 2.19 4.08 2.46 4.41          ;# B  on c4, track T3
r poly 3.64 4.11 3.91 4.44          ;# Z  on c6
r poly $c7 4.11 5.02 4.44           ;# ZB: bar joining c7 and c8, pad right of c8

# hvt gates of the top row pfets (TP)
foreach c [list $c1 $c2 $c3 $c4 $c5 $c6] { r pfethvt $c $tp0 [expr {$c+0.15}] $tp1 }
foreach c [list $c7 $c8] { r pfethvt $c $tp0 [expr {$c+0.15}] $tq1 }

# ---------------------------------------------------------------- contacts
# BN: sn1 k0, VGND k1, sn1 k2, ZB k3, VGND k5
foreach x {0.175 0.625 1.075 1.525 2.955} { c17 ndiffc $x $yn }
# BP: ZB k0, rp2 (stack A), rp1 (stack A), rp1 (stack B), rp2 (stack B);
# VPWR k3 and ZB k5 two licons each in the widened parts
foreach x {0.175 0.625 1.075 2.065 2.495} { c17 pdiffc $x $yp }
foreach x {1.575 3.005} { foreach y {1.915 2.255} { c17 pdiffc $x $y } }
# TP strip 1 (hp2 ZB hp2 hp1 ZB) and strip 2 (hp1 VPWR Z VPWR)
foreach x {0.175 0.625 1.075 1.525 2.955 3.475 3.965 4.395 4.825} { c17 pdiffc $x $yt }
# TN: ZB k2, hn1 k3, ZB k4, hn1 k5; VGND k6 and Z k7 in the MN10 part
foreach x {1.075 1.525 2.495 2.955} { c17 ndiffc $x $ytn }
foreach x {3.965 4.395} {
    c17 ndiffc $x 4.955
    if {$tm0 <= 4.555 + 1e-9} { c17 ndiffc $x 4.615 }
}
# poly contacts
c17 polycont 1.30 1.075              ;# A
c17 polycont 0.37 3.82               ;# C c1
c17 polycont 2.78 3.82               ;# C c5
c17 polycont 0.87 4.16               ;# B c2
c17 polycont 2.24 4.16               ;# B c4
c17 polycont 3.69 4.19               ;# Z c6
c17 polycont 4.80 4.19               ;# ZB c7/c8

# ---------------------------------------------------------------- li1
# rails: the VPWR li1 rail left and right of the ZB column (x 3.005-3.175)
# and stopping short of the VGND strap
set sx [expr {$W - 0.34}]
rail_li $W [list {0 2.835} [list 3.345 [expr {$sx - 0.17}]]]
# VGND strap, 0.17 um in from the right edge
r locali $sx 0.0 [expr {$sx+0.17}] 5.44
# BN (li1 0.08 past each licon at both ends; k0, k2 also sideways)
set nb [expr {$yn - 0.08}]; set nt [expr {$yn + 0.25}]
r locali 0.095 $nb 0.425 $nt         ;# k0 sn1
r locali 0.625 0.0 0.795 $nt         ;# k1 VGND
r locali 0.995 $nb 1.325 $nt         ;# k2 sn1
r locali 1.525 $nb 1.695 $nt         ;# k3 ZB
r locali 2.955 0.0 3.125 $nt         ;# k5 VGND
# A: the pad on c3 and a bar to the left in the band (room for the
# router's via; no met1 over it)
r locali 1.28 0.995 1.49 1.325
r locali 0.55 1.075 1.49 1.245
# BP
set pb [expr {$yp - 0.08}]; set pt [expr {$yp + 0.25}]
r locali 0.175 1.50 0.345 $pt        ;# k0 ZB, down to its mcon
r locali 0.625 $pb 0.795 $pt         ;# rp2, stack A (to met1)
r locali 1.075 1.495 1.245 $pt       ;# rp1, stack A, down to the rp1 bar
r locali 1.575 1.835 1.745 2.72      ;# k3 VPWR, straight up to the rail
r locali 2.065 1.495 2.235 $pt       ;# rp1, stack B, down to the rp1 bar
r locali 2.495 $pb 2.665 $pt         ;# rp2, stack B (to met1)
r locali 1.075 1.495 2.235 1.665     ;# rp1 bar below the strip
r locali 3.005 1.50 3.175 3.30       ;# k5 ZB: the column to TP k5
r locali 2.875 3.07 3.205 3.30       ;#   wide at TP k5
# TP strip 1
r locali 0.175 2.99 0.345 3.65       ;# k0 hp2
r locali 0.545 3.07 0.875 3.30       ;# k1 ZB (to met1)
r locali 1.075 2.99 1.245 3.65       ;# k2 hp2
r locali 1.525 2.99 1.695 3.65       ;# k3 hp1
r locali 0.175 3.48 1.245 3.65       ;# T1 hp2 bar
r locali 1.525 3.48 3.645 3.65       ;# T1 hp1 bar, to strip 2
# TP strip 2
r locali 3.475 2.99 3.645 3.65       ;# hp1
r locali 3.965 2.72 4.135 3.32       ;# VPWR, down to the rail
r locali 4.825 2.72 4.995 3.32       ;# VPWR, down to the rail
# Z: the column from TP to TN (wide at its top licon), and the bar to the
# c6 gate contact
r locali 4.395 2.99 4.565 5.125
r locali 4.315 4.955 4.645 5.125
r locali 3.61 4.19 4.565 4.36
# C bar (T2), B bar (T3), ZB pad
r locali 0.29 3.82 3.03 3.99
r locali 0.79 4.16 2.49 4.33
r locali 4.80 4.11 4.97 4.44
# TN
r locali 1.075 4.85 1.245 5.18       ;# k2 ZB (to met1)
r locali 1.525 4.50 1.695 5.18       ;# k3 hn1
r locali 2.495 4.85 2.665 5.18       ;# k4 ZB (to met1)
r locali 2.955 4.50 3.125 5.18       ;# k5 hn1
r locali 1.525 4.50 3.125 4.67       ;# T4 hn1 bar
r locali 3.965 4.535 4.135 5.44      ;# k6 VGND, up to the rail

# ---------------------------------------------------------------- met1
rail_met1 $W
# sn1: BN k0 -- BN k2
r metal1 0.115 [expr {$yn - 0.03}] 1.305 [expr {$yn + 0.20}]
# ZB, bottom row: BN k3 up, across to BP k0 and the ZB column
r metal1 1.465 [expr {$yn - 0.03}] 1.755 1.78
r metal1 0.115 1.55 3.235 1.78
# rp2: stack A's -- stack B's (over the BP strip)
r metal1 0.565 [expr {$yp - 0.03}] 2.725 [expr {$yp + 0.20}]
# ZB, top row: TP k1 -- TP k5, up to the TN bar (TN k2, k4) and the c7/c8 contact
r metal1 0.565 3.10 3.185 3.33
r metal1 2.925 3.10 3.185 5.06
r metal1 1.015 4.83 5.00 5.06
r metal1 4.77 4.13 5.00 5.06

# ---------------------------------------------------------------- mcon
# rails, one a site; none over the li1 gaps (site 6: ZB column, site 11:
# strap)
rail_mcon $W {-0.085 2.635 5.355} {{6 2.635} {11 2.635}}
c17 viali 0.175 $yn                  ;# sn1 k0
c17 viali 1.075 $yn                  ;# sn1 k2
c17 viali 1.525 $yn                  ;# ZB BN k3
c17 viali 0.175 1.58                 ;# ZB BP k0
c17 viali 3.005 1.58                 ;# ZB column, bottom
c17 viali 0.625 $yp                  ;# rp2 stack A
c17 viali 2.495 $yp                  ;# rp2 stack B
c17 viali 0.625 3.13                 ;# ZB TP k1
c17 viali 2.955 3.13                 ;# ZB TP k5
c17 viali 1.075 4.86                 ;# ZB TN k2
c17 viali 2.495 4.86                 ;# ZB TN k4
c17 viali 4.80 4.19                  ;# ZB c7/c8 contact

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     locali 0.80 1.075 0.97 1.245     signal $cls(A)
lab B     locali 1.30 4.16 1.47 4.33      signal $cls(B)
lab C     locali 1.30 3.82 1.47 3.99      signal $cls(C)
lab Z     locali 4.395 3.40 4.565 3.57    signal $cls(Z)
supply_labels

# ---------------------------------------------------------------- properties
# implant extents: full-width bands as in the kit's hd cells (nsdm
# -0.19..1.015, psdm 1.355..2.91 in each row), mirrored for the flipped top
# row, so the cell abuts the kit tap and its own mirror.  hvtp: only the top
# row's pfets are hvt (gates from y 2.955); their band runs y 2.775..4.19
# from the left edge (the state upper of draw_lib's edge convention: the
# top row's hvt MP7 and the bottom row's standard MP3A (column c1) both stand
# 0.41 um from the left edge, so the hvtp reaches that edge in the top row
# only) to 0.38 um inside the right edge (the state none there; the last
# hvt gate ends 0.75 um from it).
# npc: the bands of scripts/magic/draw_lib.tcl (draw_props); every poly
# contact lies in a band or, on track T2 (y 3.72..4.09 with its npc), 0.27 um
# or more inside the side edges.
draw_end $W [list [hvtp_band upper 0 [expr {$W-0.38}]]]
