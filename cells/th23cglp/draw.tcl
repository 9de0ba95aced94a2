# brthold__th23cglp_1 -- Magic drawing script for the hand-placed layout of
# the leakage-sized TH23 complex gate (every device W = 0.42 um), redrawn
# from the first draft of cells/th23cg/draw.tcl (commit 584db09, 9 sites)
# with the same columns, channel and routing; "th23cg" below means that
# first draft (th23cg has since been redrawn at its sweep's point, 12 sites).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th23cglp/draw.tcl
#
# writes cells/th23cglp/brthold__th23cglp_1.mag (the source the flow reads),
# or into $TH23CGLP_MAG_DIR when that is set.  Every shape is an explicit
# rectangle in um, converted to Magic internal units (0.005 um, magscale
# 1 2).  Nothing is copied from a kit cell; rails, wells and implants follow
# the conventions of the kit's hd cells and of cells/th23st (VGND rails
# 0.48 um met1 on both outer rail lines with li1 under them, VPWR met1 in
# the middle, nwell 0.19 um outside the cell sides).
#
# Double height, 5.44 um: bottom row X as an hd row (VGND at y=0, VPWR at
# y=2.72), top row Y flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.  The devices are split so that, in x, the
# same input sits on the same poly column in both rows:
#   row X  pn1 group MN1..MN4, hold pull-up MP5..MP8, output inverter
#   row Y  reset chain MP1..MP3 with MP4, pn2/pn3 groups MN5..MN9
# Columns of poly (x of the left edge, um) and what each strip holds:
#   col  x     XN (bottom n)  XP (bottom p, hvt)  YP (top p)     YN (top n)
#   c1   0.42  A  MN1         A  MP7              A  MP1         -
#   c2   1.08  B  MN2         B  MP8              B  MP2         B  MN5
#   c3   1.57  -              -                   C  MP3         C  MN8
#   c4   2.08  Z  MN4         Z  MP6              Z  MP4 (hvt)   Z  MN9
#   c5   2.59  C  MN3         C  MP5              -              C  MN6
#   c6   3.08  ZB MN10        ZB MP9              -              Z  MN7
# Every strip is one W = 0.42 um rectangle: XN and YN against their VGND
# rail, XP against the bottom of the nwell, YP against its top (as MP4 in
# th23cg), so the channel between XP and YP is wider than in th23cg.
# A, B, C and Z each cross between the rows on their own gate column, which
# runs straight through the channel under the VPWR rail; each column is
# contacted once, in that channel, next to the pfets it drives (C twice: c3
# and c5, joined by li1).  Diffusion nodes, left to right:
#   XN  ZB | pn1 | VGND (wide, over c3) | pn1 | VGND | Z
#   XP  pp4 | ZB | pp4 (wide, over c3) | pp3 (no contact) | VPWR | Z
#   YP  VPWR | pp1 (no contact) | pp2 | ZB | pp2
#   YN  pn2 | ZB | pn3 (no contact) | VGND | pn2 | VGND
# Routing:
#   li1 under the VPWR met1 rail: the rail's li1 is left out except a stub
#     at the left edge, so li1 can cross between the rows.
#   ZB   li1 bus across the XN/XP gap (XN contact, XP contact, MN10/MP9 gate
#        pad), a li1 column from the XP ZB contact up over the uncontacted
#        pp1 of YP (between the A and B columns, which is why c1--c2 is
#        0.66), and a li1 track across the YP/YN gap to the YN and YP ZB
#        contacts.
#   Z    met1 from the XN output contact to the XP one; from the XP one a
#        li1 column up to the MN7 pad and a li1 track in the channel to the
#        c4 pad.
#   C    li1 link in the channel from the c3 pad to the c5 pad, with a stub
#        below the c3 pad that leaves the VPWR rail's shadow, and from its
#        foot a li1 bar to the right under the Z track (pin access).
#   B    li1 pad on c2, widened to the right (pin access).
# (B and C pin access: with the stub alone and B's pad 0.17 um wide,
# OpenROAD's pin access found 3 access points on each, under the
# specification's 4; with the bar and the widened pad, 10 on C and 9 on B
# (make pins).  Nothing else was changed for it.)
#   pn1, pp4, pp2, pn2 (each a node of two contacts with another contact
#        between them): a met1 strap over their strip.
#   VPWR of XP: a met1 stub from its contact up to the rail.
#   VGND rails: joined by a li1 column at the right edge.
# Rules that set the channel: a poly licon keeps 0.235 um from p diffusion
# (licon.9 + psdm.5a, Magic).  In th23cg that put the pads between y 2.14
# and 2.72; here the pfet strips leave y 1.905 to 3.535 free (poly licons
# may sit between y 2.14 and 3.30), and the pads keep th23cg's places.
# Width: 4.14 um (9 sites) as the first draft of th23cg.  It is set by the six poly columns,
# the ZB li1 column between c1 and c2 and the VGND join column, which keeps
# 0.17 um from the cell edge where a neighbour's VPWR li1 may meet it; the
# narrower diffusion does not shorten any of these, so no narrower width
# was drawn.
#
# To resize, edit the geometry below; tests and flow read only the .mag.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  4.14   ;# cell width, 9 x 0.46

# columns (left edge of each 0.15 um poly)
set c1 0.42; set c2 1.08; set c3 1.57; set c4 2.08; set c5 2.59; set c6 3.08

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# ---------------------------------------------------------------- diffusion
# one W = 0.42 strip a row
r ndiff 0.135 0.235 3.515 0.655     ;# XN, against the bottom VGND rail
r pdiff 0.135 1.485 3.515 1.905     ;# XP, hvt
r pdiff 0.135 3.535 2.515 3.955     ;# YP, against the top of the nwell
r ndiff 0.795 4.785 3.515 5.205     ;# YN, against the top VGND rail

# ---------------------------------------------------------------- poly
r poly $c1 0.105 [expr {$c1+0.15}] 4.085      ;# A: MN1 MP7 MP1
r poly $c2 0.105 [expr {$c2+0.15}] 5.335      ;# B: MN2 MP8 MP2 MN5
r poly $c3 2.47  [expr {$c3+0.15}] 5.335      ;# C: MP3 MN8
r poly $c4 0.105 [expr {$c4+0.15}] 5.335      ;# Z: MN4 MP6 MP4 MN9
r poly $c5 0.105 [expr {$c5+0.15}] 5.335      ;# C: MN3 MP5 MN6
r poly $c6 0.105 [expr {$c6+0.15}] 2.615      ;# ZB: MN10 MP9
r poly $c6 2.98  [expr {$c6+0.15}] 5.335      ;# Z: MN7
# contact pads (0.05 beside the licon, 0.08 at its ends).  A poly licon
# keeps 0.235 from p diffusion (licon.9 + psdm.5a), so in the channel the
# pads sit between y 2.14 (XP) and 2.72 (YP); beside a pad in the next
# column a pad is offset in y, or 0.21 away.
r poly 0.35 2.06 0.62 2.39          ;# A  c1
r poly 1.03 2.06 1.30 2.39          ;# B  c2
r poly 1.51 2.47 1.78 2.80          ;# C  c3
r poly 2.02 2.255 2.29 2.585        ;# Z  c4
r poly 2.53 2.64 2.80 2.97          ;# C  c5 (0.235 above MP9)
r poly 3.02 2.98 3.29 3.31          ;# Z  c6 (MN7)
r poly 3.02 0.995 3.29 1.325        ;# ZB c6 (MN10, MP9), XN/XP gap

# hvt gates: every XP gate, and MP4
foreach c [list $c1 $c2 $c4 $c5 $c6] { r pfethvt $c 1.485 [expr {$c+0.15}] 1.905 }
r pfethvt $c4 3.535 [expr {$c4+0.15}] 3.955

# ---------------------------------------------------------------- contacts
# one 0.17 contact a diffusion node, centred in the 0.42 strip
# XN
cstack ndiffc 0.195 {0.36}                 ;# k01 ZB
cstack ndiffc 0.74  {0.36}                 ;# k12 pn1
cstack ndiffc 1.285 {0.36}                 ;# VGND (over c3)
cstack ndiffc 2.285 {0.36}                 ;# k45 pn1
cstack ndiffc 2.795 {0.36}                 ;# k56 VGND
cstack ndiffc 3.285 {0.36}                 ;# k6e Z
# XP
cstack pdiffc 0.195 {1.61}                 ;# k01 pp4
cstack pdiffc 0.74  {1.61}                 ;# k12 ZB
cstack pdiffc 1.285 {1.61}                 ;# pp4 (over c3)
cstack pdiffc 2.855 {1.61}                 ;# k56 VPWR
cstack pdiffc 3.285 {1.61}                 ;# k6e Z
# YP
cstack pdiffc 0.195 {3.66}                 ;# k01 VPWR
cstack pdiffc 1.285 {3.66}                 ;# k23 pp2
cstack pdiffc 1.775 {3.66}                 ;# k34 ZB
cstack pdiffc 2.285 {3.66}                 ;# k4e pp2
# YN
cstack ndiffc 0.855 {4.91}                 ;# k12 pn2
cstack ndiffc 1.285 {4.91}                 ;# k23 ZB
cstack ndiffc 2.285 {4.91}                 ;# k45 VGND
cstack ndiffc 2.795 {4.91}                 ;# k56 pn2
cstack ndiffc 3.285 {4.91}                 ;# k6e VGND
# poly contacts
r polycont 0.40 2.14 0.57 2.31      ;# A
r polycont 1.08 2.14 1.25 2.31      ;# B
r polycont 1.56 2.55 1.73 2.72      ;# C c3
r polycont 2.07 2.335 2.24 2.505    ;# Z c4
r polycont 2.58 2.72 2.75 2.89      ;# C c5
r polycont 3.07 3.06 3.24 3.23      ;# Z c6 (MN7)
r polycont 3.07 1.075 3.24 1.245    ;# ZB c6 (MN10, MP9)

# ---------------------------------------------------------------- li1
# rails (VGND bottom and top); VPWR li1 only as a stub at the left edge
rail_li $W {{0 0.445}}
# XN
r locali 0.195 0.255 0.365 1.245     ;# k01 ZB, up into the ZB bus
r locali 0.74  0.28  0.91  0.61      ;# k12 pn1
r locali 1.285 0.0   1.455 0.61      ;# VGND
r locali 2.285 0.28  2.455 0.61      ;# k45 pn1
r locali 2.795 0.0   2.965 0.61      ;# k56 VGND
r locali 3.285 0.28  3.455 0.61      ;# k6e Z (to met1)
# ZB bus across the XN/XP gap to the MN10/MP9 gate pad
r locali 0.195 1.075 3.32 1.245
# XP
r locali 0.195 1.53  0.365 1.86      ;# k01 pp4
r locali 0.74  1.075 0.91  4.285     ;# k12 ZB, column up to the YP/YN gap
r locali 1.285 1.53  1.455 1.86      ;# pp4
r locali 2.855 1.53  3.025 2.165     ;# k56 VPWR
# Z: column from XP k6e into the top row, track to the c4 pad, MN7 pad
r locali 3.285 1.53  3.455 3.23
r locali 1.99  2.335 3.455 2.505
r locali 2.99  3.06  3.455 3.23
# channel: A, B pads; C link c3 -- c5, and a stub below the c3 pad
r locali 0.40 2.06 0.57 2.39         ;# A
r locali 1.08 2.06 1.39 2.39         ;# B (widened right for pin access)
r locali 1.48 2.55 1.81 2.72         ;# C c3 pad
r locali 1.48 2.675 2.83 2.845       ;# C link
r locali 2.50 2.72 2.83 2.89         ;# C c5 pad
r locali 1.56 2.06 1.73 2.72         ;# C, down from the c3 pad for pin access
r locali 1.56 1.995 2.685 2.165      ;# C, on to the right below the Z track (pin access)
# YP
r locali 0.195 2.635 0.365 3.91      ;# k01 VPWR, down to the rail stub
r locali 1.285 3.58  1.455 3.91      ;# k23 pp2
r locali 1.775 3.58  1.945 4.285     ;# k34 ZB, up to the gap track
r locali 2.285 3.58  2.455 3.91      ;# k4e pp2
# ZB track across the YP/YN gap
r locali 0.74 4.115 1.945 4.285
# YN
r locali 0.855 4.83  1.025 5.16      ;# k12 pn2
r locali 1.285 4.115 1.455 5.16      ;# k23 ZB, down to the gap track
r locali 2.285 4.83  2.455 5.44      ;# k45 VGND
r locali 2.795 4.83  2.965 5.16      ;# k56 pn2
r locali 3.285 4.83  3.455 5.44      ;# k6e VGND
# VGND rails joined at the right edge
r locali 3.795 -0.085 3.965 5.525

# ---------------------------------------------------------------- mcon
rail_mcon $W {-0.085 5.355}
r viali 0.145 2.635 0.315 2.805      ;# VPWR stub
r viali 0.74  0.41 0.91  0.58        ;# pn1 XN k12
r viali 2.285 0.41 2.455 0.58        ;# pn1 XN k45
r viali 3.285 0.41 3.455 0.58        ;# Z   XN k6e
r viali 0.195 1.61  0.365 1.78       ;# pp4 XP k01
r viali 1.285 1.61  1.455 1.78       ;# pp4 XP
r viali 2.855 1.915 3.025 2.085      ;# VPWR XP k56
r viali 3.285 1.61  3.455 1.78       ;# Z   XP k6e
r viali 1.285 3.695 1.455 3.865      ;# pp2 YP k23
r viali 2.285 3.695 2.455 3.865      ;# pp2 YP k4e
r viali 0.855 4.86 1.025 5.03        ;# pn2 YN k12
r viali 2.795 4.86 2.965 5.03        ;# pn2 YN k56

# ---------------------------------------------------------------- met1
rail_met1 $W
r metal1 0.68  0.38 2.515 0.61       ;# pn1
r metal1 0.135 1.58  1.515 1.81      ;# pp4
r metal1 2.825 1.855 3.055 2.48      ;# VPWR stub of XP k56
r metal1 3.225 0.38 3.515 1.81       ;# Z: XN k6e -- XP k6e
r metal1 1.225 3.665 2.515 3.895     ;# pp2
r metal1 0.795 4.83 3.025 5.06       ;# pn2

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
lab A     locali 0.40 2.14 0.57 2.31       signal $cls(A)
lab B     locali 1.08 2.14 1.25 2.31       signal $cls(B)
lab C     locali 2.00 2.675 2.17 2.845     signal $cls(C)
lab Z     locali 3.285 1.95 3.455 2.12   signal $cls(Z)
supply_labels 1.065

# ---------------------------------------------------------------- properties
# implant bands as in the kit's hd cells (nsdm -0.19..1.015, psdm
# 1.355..2.91 in each row, mirrored for the flipped top row); hvtp over the
# bottom row's pfets (all hvt, gates y 1.485..1.905), y 1.25..2.395 (the
# state lower of draw_lib's edge convention) from the left edge to 0.38 um
# inside the right one (the state none there): at the left edge the bottom
# row's hvt gate MP7 and the top row's standard MP1 (column c1) stand 0.42 um from
# the edge, so the hvtp reaches the edge in the bottom row only, and stops
# 0.38 um under the upper state's band; the top row's one hvt pfet (MP4)
# gets the hvtp Magic grows around its gate.
draw_end $W [list [hvtp_band lower 0 [expr {$W-0.38}]]]
