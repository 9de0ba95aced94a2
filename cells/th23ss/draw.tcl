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
# Sizes (those of cells/th23ss/cell.tcl): the point the sizing sweep on
# the cell's previous drawing chose (reports/sizing/th23ss.csv, p140), reset
# stack W 2.37 (pfet_01v8), over the finger limit, so three stacks
# VPWR-A-B-C-ZB of W 0.79 each; keeper nfet W 0.42 L 0.5; keeper pfet W 0.42
# L 1 (hvt); output nfet two fingers of W 0.42; then moved by the local
# check after extraction of this floor plan drawn at p140 (two steps better
# by more than 2 %, reports/sizing/th23ss.local.redraw3.txt): set network
# W 0.48 -> 0.54, output pfet (pfet_01v8) two fingers of 0.54 -> 0.60.
# The device widths and the keepers' lengths are read from cell.tcl; the
# script stops when a value does not fit this floor plan (the limits are
# checked below, next to the reading).
# 11 sites wide (5.06 um): the top row's pfet strip (the keeper pfet's
# 1 um gate, stack B and the two output pfet fingers, x 0.135-4.165) and the
# VGND strap set the width; at 10 sites (4.60 um) the output pfet's VPWR
# contact would stand 0.135 um from the strap's li1, under li1's 0.17.
#
# Double height, 5.44 um: bottom row as an hd row (VGND at y=0, VPWR at
# y=2.72), top row flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.
#
# The three reset stacks (MP1x gate A at VPWR, MP2x gate B, MP3x gate C at
# ZB; x = A, B, C):
#   stack C  bottom row, left: its own gate columns (ca, c1, c2); its inner
#            nodes rp1c and rp2c are uncontacted diffusion
#   stack A  bottom row, right: gate columns c3 (C), c4 (B), c5 (A)
#   stack B  top row, over stack A: the same poly columns c3, c4, c5 run up
#            across the VPWR rail into the top row's pfet strip
# Stacks A and B share their inner nodes rp1 and rp2: each is contacted in
# both rows and joined by a li1 column across the VPWR rail, so MP1A/MP1B,
# MP2A/MP2B and MP3A/MP3B are parallel pairs.  (Three separate stacks are
# symmetric: as read in scripts/study/sized.tcl, the sizing tools match a
# schematic device to an extracted one only when a single candidate of its
# model, W, L and nets fits, and each device of three identical stacks has
# three; the joined pair, W 1.58 as one, stands apart from stack C's 0.79.)
#
# Bottom row, poly columns (x of the left edge, um) and diffusion nodes:
#   col   x     gate  BN (nfet, set)      BP (pfet, reset)
#   ca  0.40    A     -                   MP1C
#   c1  0.83    B     MN2                 MP2C
#   c2  1.35    C     MN3                 MP3C
#   c3  1.78    C     MN5                 MP3A   (and MP3B, top row)
#   c4  2.21    B     MN4                 MP2A   (and MP2B, top row)
#   c5  2.83    A     MN1                 MP1A   (and MP1B, top row)
#   BN  VGND | sn1 | VGND | sn2 | ZB | sn1          (k0 k1 k2 k3 k4 k5)
#   BP  VPWR | rp1c | rp2c | ZB | rp2 | rp1 | VPWR  (kL .. k5)
# Gate contacts in one row between the strips (row G, licon y 1.075-1.245):
# A on ca and on c5, B on c1 and on c4, C on a poly bar joining c2 and c3.
# A is joined on met1 (a track at y 1.87-2.10), B on met1 (y 1.45-1.68), C
# has a li1 bar along row G and a met1 pad.  sn1 (k1, k5) is joined on
# met1 over the nfet strip; ZB runs on li1 from the nfet drain (k4) up
# through row G to a li1 track above it (y 1.495-1.665) and over to the pfet
# drain column (k2), which goes up across the VPWR rail into the top row.
#
# Top row (pfets near the VPWR rail, nfets near the top VGND rail):
#   pfet strip: VPWR | Z gate kp (MP4, L 1, hvt) | ZB | c3 | rp2 | c4 | rp1 |
#               c5 | VPWR | ZB gate g1 (MP5A) | Z | ZB gate g2 (MP5B) | VPWR
#   nfet strip: VGND | Z gate kn (MN6, L 0.5) | ZB      VGND | g1 (MN7A) | Z | g2 (MN7B) | VGND
# The keeper gates are joined by a poly strip in the band that holds the Z
# gate contact; g1 and g2 by a poly bar in the band that holds the ZB gate
# contact.  ZB: the column from the bottom row through the stack's drain up
# to MN6's drain, and a li1 track in the band to the g1/g2 contact.  Z: the
# output drains' li1 (pfet and nfet parts) joined by a met1 jumper over the
# band, and a met1 track to the keeper gates' contact.  The hvt keeper pfet
# sits at the left edge, its hvtp reaching the edge (y 2.775-4.19, over
# x 0-1.58; the state upper of the edge convention in
# scripts/magic/draw_lib.tcl), where it meets a neighbour's hvtp: the
# hvtp Magic grows around the gate alone would stop 0.22 um from the edge,
# under hvtp's spacing of 0.38.  The other pfets of the row are standard
# threshold, 0.36 um or more from the keeper gate (Magic's hvtp.4 rule).
#
# Each device reaches its rail directly: every source on a supply has its
# own contacts and a straight li1 column to the rail line beside it, with
# no other net's li1 in the way (the stack's VPWR sources kL and k5 in the
# bottom row; k5, the keeper pfet's and the output pfet's in the top row;
# the nfet sources k0 and k2 down, the top nfets' up).
#
# The two VGND rails are joined inside the cell by a li1 strap 0.17 um in
# from the right edge, through a gap in the VPWR li1 rail (the met1 rail
# runs over it).

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  5.06   ;# cell width, 11 x 0.46

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# ---------------------------------------------------------------- sizes
# device widths and keeper lengths from cell.tcl, and the limits of this
# floor plan for each (a value outside stops the script)
foreach {grp model w l devs} [dict get $cell sizes] { set sz($grp.w) $w; set sz($grp.l) $l }
proc need {cond what} { if {![uplevel 1 [list expr $cond]]} { error "th23ss floor plan: $what" } }
set wsn $sz(set_n.w)  ;# nfet strip, bottom row, from y 0.235
set wrp $sz(reset_p.w);# pfet strip, bottom row, down from y 2.485; top row up from 2.955
set wkn $sz(keep_n.w); set lkn $sz(keep_n.l)
set wkp $sz(keep_p.w); set lkp $sz(keep_p.l)
set won $sz(out_n.w)  ;# each finger
set wop $sz(out_p.w)  ;# each finger
need {$wsn >= 0.42 && $wsn <= 0.65} "set_n W $wsn outside 0.42..0.65 (row G's poly contacts keep 0.19 um from the nfet strip)"
need {$wrp >= 0.42 && $wrp <= 0.79} "reset_p W $wrp outside 0.42..0.79 (the bottom strip's contacts stay above the ZB li1 track)"
need {$wop >= 0.42 && $wop <= $wrp} "out_p W $wop outside 0.42..reset_p W (the strip narrows at the stack's VPWR contact)"
need {$wkp >= 0.42 && $wkp <= 0.42} "keep_p W $wkp is not 0.42 (the Z gate contact keeps 0.235 um from it)"
need {abs($lkp - 1.0) < 1e-6} "keep_p L $lkp is not 1 (the keeper gate fills x 0.40-1.40, 0.38 um from c3)"
need {$wkn >= 0.42 && $wkn <= 0.65 && $won >= 0.42 && $won <= 0.65} "top nfet W outside 0.42..0.65"
need {$lkn >= 0.37 && $lkn <= 0.6} "keep_n L $lkn outside 0.37..0.6 (its gate ends at x 1.50, joined to the keeper pfet's over x 1.0-1.40)"

# ================================================================ bottom row
# ---------------------------------------------------------------- diffusion
set bn1 [expr {0.235 + $wsn}]           ;# nfet strip top
set bp0 [expr {2.485 - $wrp}]           ;# pfet strip bottom
r ndiff 0.565 0.235 3.245 $bn1          ;# BN: k0 .. k5
r pdiff 0.135 $bp0 3.245 2.485          ;# BP: kL .. k5

# ---------------------------------------------------------------- poly
set ca 0.40; set c1 0.83; set c2 1.35; set c3 1.78; set c4 2.21; set c5 2.83
set ptop 3.875                          ;# top row pfet strip's poly end (c3..c5)
r poly $ca 0.995 [expr {$ca+0.15}] 2.615
r poly $c1 0.105 [expr {$c1+0.15}] 2.615
r poly $c2 0.105 [expr {$c2+0.15}] 2.615
r poly $c3 0.105 [expr {$c3+0.15}] [expr {2.955 + $wrp + 0.13}]
r poly $c4 0.105 [expr {$c4+0.15}] [expr {2.955 + $wrp + 0.13}]
r poly $c5 0.105 [expr {$c5+0.15}] [expr {2.955 + $wrp + 0.13}]
# contact pads in row G: 0.05 beside the licon, 0.08 at its ends
r poly 0.28 0.995 0.55 1.325            ;# A  on ca (left of ca)
r poly 0.77 0.995 1.04 1.325            ;# B  on c1
r poly $c2 0.995 [expr {$c3+0.15}] 1.325 ;# C  bar joining c2 and c3
r poly 2.15 0.995 2.42 1.325            ;# B  on c4
r poly 2.83 0.995 3.10 1.325            ;# A  on c5 (right of c5)

# ---------------------------------------------------------------- contacts
# BN: VGND (k0, k2) low in the strip, straight down; sn1 (k1, k5) and ZB
# (k4) at y 0.41, clear of the VGND met1 rail for the mcon above them
foreach x {0.605 1.555} { c17 ndiffc $x 0.335 }
foreach x {1.08 2.54 3.035} { c17 ndiffc $x 0.41 }
# BP: VPWR (kL, k5) and ZB (k2) two licons each; rp2 and rp1 (stack A) one
# each, high in the strip (joined to stack B's across the rail)
set by1 [expr {$bp0 + 0.08}]
foreach x {0.175 1.555 3.035} { c17 pdiffc $x $by1; c17 pdiffc $x [expr {$by1 + 0.34}] }
foreach x {1.985 2.51} { c17 pdiffc $x 2.115 }
# gate contacts
c17 polycont 0.33 1.075                 ;# A ca
c17 polycont 0.82 1.075                 ;# B c1
c17 polycont 1.555 1.075                ;# C bar
c17 polycont 2.20 1.075                 ;# B c4
c17 polycont 2.88 1.075                 ;# A c5

# ---------------------------------------------------------------- li1
r locali 0.605 0.0 0.775 0.585          ;# k0 VGND, straight down to the rail
r locali 1.555 0.0 1.725 0.585          ;# k2 VGND, straight down to the rail
r locali 1.08 0.33 1.25 0.66            ;# k1 sn1
r locali 3.035 0.33 3.205 0.66          ;# k5 sn1
# gate contacts
r locali 0.33 0.995 0.50 1.325          ;# A ca
r locali 0.82 0.995 0.99 1.325          ;# B c1
r locali 1.30 1.075 1.98 1.245          ;# C: a bar along row G over its contact
r locali 2.20 0.995 2.37 1.325          ;# B c4
r locali 2.88 0.995 3.05 1.325          ;# A c5
# ZB: nfet drain (k4) up through row G to the track, the track over to the
# pfet drain column (k2), which goes up into the top row
r locali 2.54 0.33 2.71 1.665
r locali 1.555 1.495 2.71 1.665
r locali 1.555 1.495 1.725 5.16
# BP VPWR: kL straight up to the rail; k5 up across it into the top row
r locali 0.175 [expr {$by1-0.08}] 0.345 2.72
r locali 3.035 [expr {$by1-0.08}] 3.205 3.605
# rp2, rp1 (stacks A and B): columns across the rail
r locali 1.985 2.035 2.155 3.265
r locali 2.51 2.035 2.68 3.265

# ---------------------------------------------------------------- met1
r metal1 1.02 0.38 3.265 0.61           ;# sn1: k1 -- k5
c17 viali 1.08 0.41
c17 viali 3.035 0.41
# B: c1 contact up, across above row G, down to the c4 contact
r metal1 0.76 1.045 1.05 1.68
r metal1 0.76 1.45 2.43 1.68
r metal1 2.14 1.045 2.43 1.68
c17 viali 0.82 1.075
c17 viali 2.20 1.075
# A: ca contact up, across, down to the c5 contact
r metal1 0.27 1.045 0.56 2.10
r metal1 0.27 1.87 3.11 2.10
r metal1 2.82 1.045 3.11 2.10
c17 viali 0.33 1.075
c17 viali 2.88 1.075
# C: a pad on its contact, below B's track
r metal1 1.465 1.045 1.815 1.305
c17 viali 1.555 1.075

# ================================================================ top row
# ---------------------------------------------------------------- diffusion
set tp1 [expr {2.955 + $wrp}]           ;# stack B's strip top
r pdiff 0.135 2.955 1.515 [expr {2.955 + $wkp}]   ;# MP4 (keeper, VPWR | kp | ZB)
r pdiff 1.515 2.955 3.245 $tp1                     ;# stack B: ZB | c3 | c4 | c5 | VPWR
r pdiff 3.245 2.955 4.165 [expr {2.955 + $wop}]   ;# MP5A, MP5B: VPWR | g1 | Z | g2 | VPWR
r ndiff [expr {1.50 - $lkn - 0.225 - 0.04}] [expr {5.205 - $wkn}] 1.765 5.205  ;# MN6: VGND | kn | ZB
r ndiff 3.055 [expr {5.205 - $won}] 4.165 5.205    ;# MN7A, MN7B: VGND | g1 | Z | g2 | VGND

# ---------------------------------------------------------------- poly
set kp 0.40; set kn [expr {1.50 - $lkn}]; set g1 3.32; set g2 3.75
r poly $kp 2.825 [expr {$kp+$lkp}] [expr {2.955 + $wkp + 0.13}]   ;# Z: MP4 (L 1)
r poly $kn [expr {5.205 - $wkn - 0.13}] 1.50 5.335                ;# Z: MN6
r poly [expr {min($kn, 1.0)}] [expr {2.955 + $wkp + 0.13}] 1.40 [expr {5.205 - $wkn - 0.13}] ;# the strip joining them
r poly $g1 2.825 [expr {$g1+0.15}] 5.335        ;# ZB: MP5A and MN7A
r poly $g2 2.825 [expr {$g2+0.15}] 5.335        ;# ZB: MP5B and MN7B
r poly $g1 4.11 [expr {$g2+0.15}] 4.44          ;# the bar joining them, in the band
# hvt gate of the keeper pfet
r pfethvt $kp 2.955 [expr {$kp+$lkp}] [expr {2.955 + $wkp}]

# ---------------------------------------------------------------- contacts
c17 pdiffc 0.175 3.08                            ;# VPWR (MP4 source)
foreach x {1.555 3.035} { c17 pdiffc $x 3.015; c17 pdiffc $x 3.355 }   ;# ZB, VPWR (stack B)
foreach x {1.985 2.51} { c17 pdiffc $x 3.015 }   ;# rp2, rp1 (stack B)
foreach x {3.525 3.955} { c17 pdiffc $x 3.14 }   ;# Z, VPWR (MP5A, MP5B)
c17 ndiffc [expr {$kn - 0.225}] 4.91              ;# VGND (MN6 source)
c17 ndiffc 1.555 4.91                             ;# ZB (MN6 drain)
foreach x {3.095 3.525 3.955} { c17 ndiffc $x 4.91 } ;# VGND, Z, VGND (MN7A, MN7B)
c17 polycont 1.08 3.62                            ;# Z gate (keepers)
c17 polycont 3.525 4.19                           ;# ZB gate (g1, g2)

# ---------------------------------------------------------------- li1
r locali 0.175 2.72 0.345 3.33          ;# VPWR (MP4 source) down to the rail
r locali 3.955 2.72 4.125 3.39          ;# VPWR (MP5B source) down to the rail
r locali [expr {$kn - 0.225}] 4.83 [expr {$kn - 0.055}] 5.44   ;# VGND (MN6) up to the rail
r locali 3.095 4.83 3.265 5.44          ;# VGND (MN7A) up to the rail
r locali 3.955 4.83 4.125 5.44          ;# VGND (MN7B) up to the rail
r locali 3.525 3.06 3.695 3.79          ;# Z, pfet part (MP5A, MP5B drain)
r locali 3.525 4.555 3.695 5.16         ;# Z, nfet part (MN7A, MN7B drain)
r locali 1.08 3.54 1.25 3.87            ;# Z gate contact
r locali 1.555 4.19 3.775 4.36          ;# ZB: the column to the g1/g2 contact

# ---------------------------------------------------------------- met1
# Z: jumper over the band from the pfet part to the nfet part, and across
# to the keeper gates' contact
r metal1 3.495 3.56 3.725 4.865
r metal1 1.02 3.59 3.725 3.82
c17 viali 1.08 3.62
c17 viali 3.525 3.62
c17 viali 3.525 4.635

# ================================================================ rails
# VPWR li1 left of the ZB and rp columns' crossing and right of it,
# stopping short of the VGND strap
set sx [expr {$W-0.34}]
rail_li $W [list {0 1.385} [list 2.85 [expr {$sx-0.17}]]]
rail_met1 $W
rail_mcon $W {-0.085 2.635 5.355} {{3 2.635} {4 2.635} {5 2.635} {10 2.635}}
# VGND strap: li1 from the bottom rail to the top rail, 0.17 um in from the
# right edge
r locali $sx 0.0 [expr {$sx+0.17}] 5.44

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     metal1 1.20 1.90 1.37 2.07     signal $cls(A)
lab B     metal1 1.20 1.48 1.37 1.65     signal $cls(B)
lab C     locali 1.32 1.075 1.49 1.245   signal $cls(C)
lab Z     locali 3.525 4.98 3.695 5.15   signal $cls(Z)
supply_labels

# ---------------------------------------------------------------- properties
# implant extents: full-width bands as in the kit's hd cells (nsdm
# -0.19..1.015, psdm 1.355..2.91 in each row), mirrored for the flipped top
# row.  hvtp: only the keeper pfet is hvt; its hvtp runs from the left edge
# to 0.18 um past its gate (x 0-1.58), y 2.775..4.19 (the state upper of
# draw_lib's edge convention: the keeper gate and the bottom row's standard
# pfet MP1C both stand 0.40 um from the left edge, so the hvtp reaches the
# edge in the top row only, from 0.18 um under the keeper gate; the right
# edge is bare, the state none).
# npc: the bands of scripts/magic/draw_lib.tcl (draw_props).  One rectangle
# joins the npc of the keeper gates' contact (y 3.52-3.89) to the top row's
# band (from 4.09): apart, the two are 0.2 um apart, under npc.2's 0.27.
draw_end $W [list [hvtp_band upper 0 1.58]] {{0.98 3.85 1.35 4.10}}
