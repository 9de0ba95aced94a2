# brthold__th23cg_1 -- Magic drawing script for the hand-placed layout.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         cells/th23cg/draw.tcl
#
# writes cells/th23cg/brthold__th23cg_1.mag (the source the flow reads), or
# into $TH23CG_MAG_DIR when that is set.  Every shape is an explicit
# rectangle in um, converted to Magic internal units (0.005 um, magscale
# 1 2).  Nothing is copied from a kit cell; rails, wells and implants follow
# the conventions of the kit's hd cells and of cells/th23st (VGND rails
# 0.48 um met1 on both outer rail lines with li1 under them, VPWR met1 in
# the middle, nwell 0.19 um outside the cell sides).
#
# Sizes: the point the sizing sweep chose (reports/sizing/th23cg.csv, p4):
# pull-down 0.65, Z pull-down 0.42, reset stack 1.08 um drawn as two
# fingers of 0.54 um, pull-up 0.42 (hvt), output nfet 0.65, output pfet 1.0
# (hvt).  The widths are read from cells/th23cg/cell.tcl; the floor plan
# below holds exactly these widths and the script stops if the definition
# asks for others (a resize that the floor plan holds is a change of the
# numbers in `sz` below and of the definition together).
#
# The reset stack is folded as two stacks side by side, VPWR-A-B-C-ZB twice:
# MP1A-MP2A-MP3A (its middle nodes pp1a, pp2a; MP4 hangs on pp2a) and
# MP1B-MP2B-MP3B (pp1b, pp2b, not contacted), sharing the VPWR contact.
# The two stacks' inner nodes are not joined.  MP4 hangs on the first
# stack's pp2a, so the two stacks are not interchangeable (the netlist
# resizer of the sizing scripts, scripts/study/sized.tcl, matches devices
# by their nets and stops on two interchangeable stacks).  MP4's path
# (A'B'Z') only holds ZB high: ZB rises only on reset, when Z = 1 and MP4
# is off.
#
# Double height, 5.44 um: bottom row X as an hd row (VGND at y=0, VPWR at
# y=2.72), top row Y flipped (VGND at y=5.44).  One nwell across the middle
# holds the pfets of both rows.  12 sites wide (5.52 um): the first draft's
# 9 sites, moved right by 3 sites (dx = 1.38), with the second reset stack
# (three gate columns and its ZB contact) in the 3 sites on the left; the
# bottom row and the top nfets are the first draft's, moved by dx.
#   row X  pn1 group MN1..MN4, hold pull-up MP5..MP8, output inverter
#   row Y  reset stacks MP1A..MP3A with MP4, MP1B..MP3B; pn2/pn3 groups MN5..MN9
# Columns of poly (x of the left edge, um) and what each strip holds:
#   col  x     XN (bottom n)  XP (bottom p, hvt)  YP (top p)     YN (top n)
#   cc'  0.42  -              -                   C  MP3B        -
#   cb'  0.78  -              -                   B  MP2B        -
#   ca'  1.14  -              -                   A  MP1B        -
#   c1   1.80  A  MN1         A  MP7              A  MP1A        -
#   c2   2.46  B  MN2         B  MP8              B  MP2A        B  MN5
#   c3   2.95  -              -                   C  MP3A        C  MN8
#   c4   3.46  Z  MN4 (0.42)  Z  MP6              Z  MP4 (hvt)   Z  MN9 (0.42)
#   c5   3.97  C  MN3         C  MP5              -              C  MN6
#   c6   4.46  ZB MN10        ZB MP9 (1.0)        -              Z  MN7 (0.42)
# YP is one strip, W = 0.54 low in the nwell (y 2.955-3.495), and MP4
# (W = 0.42) high (y 3.535-3.955) as in the first draft, joined to the
# strip's ZB part by a 0.21 um leg of diffusion beside c3 (where MP4 stays,
# its hvtp, grown by Magic 0.18 um around its gate, lies 0.635 um from the
# bottom row's hvtp band, over hvtp's 0.38 um spacing, and the C contact
# on c5 keeps 0.235 um from its diffusion).  Nodes, left to right:
#   YP  ZB | pp2b | pp1b | VPWR | pp1a | pp2a | ZB (+ leg up to MP4) ; MP4: ZB | pp2a
# The second stack's gates join the first's by poly: ca' to c1 below the
# strip (the A bar, y 2.60-2.75, above A's contact pad), cb' to c2 above it
# (the B bar, y 4.03-4.18); cc' has its own contact low in the channel
# (y 2.14-2.31), joined to C's li1 link under the VPWR rail.  The VPWR node
# of the two stacks (between ca' and c1, 0.51 um) is a column of three
# licons, in the strip and in a tab of diffusion above it between the two
# gates' end caps, up to the top of the nwell: the reset stacks' source
# meets the rail through three licons (make supply-r, MP1A/MP1B to VPWR:
# 648 ohm with one licon, 417 ohm with two, 309 ohm with three; the first
# draft's MP1, W = 1.0 um with three licons, 270 ohm).
# A, B, C and Z each cross between the rows on their own gate column, which
# runs straight through the channel under the VPWR rail; each column is
# contacted once, in that channel (C on cc', c3 and c5, joined by li1).
# Routing:
#   ZB   li1 bus across the XN/XP gap (XN contact, XP contact, MN10/MP9 gate
#        pad), on to a li1 column at the left edge (x 0.195) that goes up
#        through the channel to the YP ZB contact at the strip's left end and
#        on to a li1 track across the YP/YN gap to the YN and YP ZB contacts.
#   Z    met1 from the XN output contact to the XP one; from the XP one a
#        li1 column up to the MN7 pad and a li1 track in the channel to the
#        c4 pad.
#   C    li1 link under the VPWR rail from the cc' pad over c3's pad to c5's;
#        the cc' pad widened to the right in the channel (pin access).
#   B    li1 pad on c2, widened to the left over the channel (pin access).
#        (The first draft's B pad, 0.17 um wide, and C, whose li1 lay under
#        the rail but for a short stub, got 3 access points each from
#        OpenROAD's pin access, under the specification's 4; make pins
#        counts 15 on B and 20 on C here, and A keeps its 5 with the cc'
#        pad 0.33 um from A's pad: at 0.17 um A got 3.)
#   pn1, pp4, pn2 (each a node of two contacts with another contact between
#        them): a met1 strap over their strip; pp2a: a met1 strap from its
#        strip contact to MP4's.
#   VPWR of XP and YP: a met1 stub from each contact to the rail (the VPWR
#        rail has no li1: every li1 crossing of the channel passes under it).
#   VGND rails: joined by a li1 column at the right edge.
# Rules that set the channel: a poly licon keeps 0.235 um from p diffusion
# (licon.9 + psdm.5a, Magic), so the pads sit between y 2.14 and 2.72 where
# both pfet strips are present; the c5 pad sits 0.235 above MP9 instead.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts magic draw_lib.tcl]

set W  5.52   ;# cell width, 12 x 0.46
set dx 1.38   ;# the first draft's floor plan, moved right by 3 sites

# device widths this floor plan draws (um), checked against cell.tcl below
set sz {pd_n 0.65 pdz_n 0.42 reset_p 0.54 pu_p 0.42 out_n 0.65 out_p 1.00}

# columns (left edge of each 0.15 um poly)
set cc 0.42; set cb 0.78; set ca 1.14
set c1 [expr {0.42+$dx}]; set c2 [expr {1.08+$dx}]; set c3 [expr {1.57+$dx}]
set c4 [expr {2.08+$dx}]; set c5 [expr {2.59+$dx}]; set c6 [expr {3.08+$dx}]

# a shape of the first draft's floor plan, moved right by dx
proc rx {layer x1 y1 x2 y2} { r $layer [expr {$x1+$::dx}] $y1 [expr {$x2+$::dx}] $y2 }
proc cx {type x ys} { cstack $type [expr {$x+$::dx}] $ys }

# the cell's definition (cell.tcl: name, ports, height), scratch cell, wells
draw_begin $here $W

# the widths of the definition must be those drawn
foreach {grp model w l devs} [dict get $cell sizes] {
    if {![dict exists $sz $grp] || abs([dict get $sz $grp] - $w) > 1e-6} {
        error "cell.tcl: group $grp W $w is not the width this floor plan draws ([expr {[dict exists $sz $grp] ? [dict get $sz $grp] : {none}}])"
    }
}

# ---------------------------------------------------------------- diffusion
# A strip narrows (to W=0.42) only at a W=0.42 gate; a wide part ends
# 0.075 from the next poly column.
# XN: W=0.65 nfets; MN4 (c4) W=0.42 against the rail side
rx ndiff 0.135 0.235 2.005 0.885
rx ndiff 2.005 0.235 2.305 0.655
rx ndiff 2.305 0.235 3.515 0.885
# XP: W=0.42 hvt pfets; MP9 (c6) W=1.0
rx pdiff 0.135 1.485 2.815 1.905
rx pdiff 2.815 1.485 3.515 2.485
# YP: the reset stacks, W=0.54, from the left end (ZB) to the first
# stack's ZB part right of c3; the VPWR tab; the leg up beside c3; MP4
# (c4) W=0.42 against the top of the nwell
r  pdiff 0.135 2.955 [expr {2.005+$dx}] 3.495
r  pdiff [expr {$ca+0.225}] 3.495 [expr {$c1-0.075}] 3.955   ;# VPWR tab between ca' and c1
rx pdiff 1.795 3.495 2.005 3.955
rx pdiff 2.005 3.535 2.515 3.955
# YN: W=0.65 nfets; MN9 (c4) and MN7 (c6) W=0.42 against the rail side
rx ndiff 0.795 4.555 2.005 5.205
rx ndiff 2.005 4.785 2.305 5.205
rx ndiff 2.305 4.555 3.005 5.205
rx ndiff 3.005 4.785 3.515 5.205

# ---------------------------------------------------------------- poly
r poly $c1 0.105 [expr {$c1+0.15}] 3.625      ;# A: MN1 MP7 MP1A
r poly $c2 0.105 [expr {$c2+0.15}] 5.335      ;# B: MN2 MP8 MP2A MN5
r poly $c3 2.47  [expr {$c3+0.15}] 5.335      ;# C: MP3A MN8
r poly $c4 0.105 [expr {$c4+0.15}] 5.335      ;# Z: MN4 MP6 MP4 MN9
r poly $c5 0.105 [expr {$c5+0.15}] 5.335      ;# C: MN3 MP5 MN6
r poly $c6 0.105 [expr {$c6+0.15}] 2.615      ;# ZB: MN10 MP9
r poly $c6 2.98  [expr {$c6+0.15}] 5.335      ;# Z: MN7
r poly $cc 2.06  [expr {$cc+0.15}] 3.625      ;# C: MP3B, down to its pad
r poly $cb 2.825 [expr {$cb+0.15}] 4.18       ;# B: MP2B, up to the B bar
r poly $ca 2.60  [expr {$ca+0.15}] 3.625      ;# A: MP1B, down to the A bar
r poly $ca 2.60  [expr {$c1+0.15}] 2.75       ;# A bar: ca' -- c1, below the strip
r poly $cb 4.03  [expr {$c2+0.15}] 4.18       ;# B bar: cb' -- c2, above the strip
# contact pads (0.05 beside the licon, 0.08 at its ends).  A poly licon
# keeps 0.235 from p diffusion (licon.9 + psdm.5a), so in the channel the
# pads sit between y 2.14 (XP) and 2.72 (YP); beside a pad in the next
# column a pad is offset in y, or 0.21 away.
rx poly 0.35 2.06 0.62 2.39          ;# A  c1
rx poly 1.03 2.06 1.30 2.39          ;# B  c2
rx poly 1.51 2.47 1.78 2.80          ;# C  c3
rx poly 2.02 2.255 2.29 2.585        ;# Z  c4
rx poly 2.53 2.64 2.80 2.97          ;# C  c5 (0.235 above MP9)
rx poly 3.02 2.98 3.29 3.31          ;# Z  c6 (MN7)
rx poly 3.02 0.995 3.29 1.325        ;# ZB c6 (MN10, MP9), XN/XP gap
r  poly $cc 2.06 0.755 2.39          ;# C  cc' (its licon 0.17 right of the ZB column)

# hvt gates: every XP gate, and MP4
foreach c [list $c1 $c2 $c4 $c5] { r pfethvt $c 1.485 [expr {$c+0.15}] 1.905 }
r pfethvt $c6 1.485 [expr {$c6+0.15}] 2.485
r pfethvt $c4 3.535 [expr {$c4+0.15}] 3.955

# ---------------------------------------------------------------- contacts
# XN
cx ndiffc 0.195 {0.335 0.675}          ;# k01 ZB
cx ndiffc 0.74  {0.335 0.675}          ;# k12 pn1
cx ndiffc 1.285 {0.295 0.635}          ;# VGND (over c3)
cx ndiffc 2.285 {0.335}                ;# k45 pn1
cx ndiffc 2.795 {0.295 0.635}          ;# k56 VGND
cx ndiffc 3.285 {0.335 0.675}          ;# k6e Z
# XP
cx pdiffc 0.195 {1.575}                ;# k01 pp4
cx pdiffc 0.74  {1.575}                ;# k12 ZB
cx pdiffc 1.285 {1.575}                ;# pp4 (over c3)
cx pdiffc 2.855 {1.575 1.915}          ;# k56 VPWR
cx pdiffc 3.285 {1.575 1.915 2.255}    ;# k6e Z
# YP (one licon a node across the 0.54 strip; VPWR also on its tab)
cstack pdiffc 0.195 {3.10}             ;# ZB, left end (second stack)
cstack pdiffc [expr {$ca+0.32}] {3.02 3.36 3.70}   ;# VPWR (both stacks): strip and tab
cx pdiffc 1.285 {3.10}                 ;# k23 pp2a
cx pdiffc 1.775 {3.10}                 ;# k34 ZB, in the strip
cx pdiffc 1.835 {3.66}                 ;# k34 ZB, on the leg
cx pdiffc 2.285 {3.66}                 ;# k4e pp2a (MP4)
# YN
cx ndiffc 0.855 {4.595 4.935}          ;# k12 pn2
cx ndiffc 1.285 {4.595 4.935}          ;# k23 ZB
cx ndiffc 2.285 {4.91}                 ;# k45 VGND
cx ndiffc 2.795 {4.615 4.955}          ;# k56 pn2
cx ndiffc 3.285 {4.91}                 ;# k6e VGND
# poly contacts
rx polycont 0.40 2.14 0.57 2.31      ;# A
rx polycont 1.08 2.14 1.25 2.31      ;# B
rx polycont 1.56 2.55 1.73 2.72      ;# C c3
rx polycont 2.07 2.335 2.24 2.505    ;# Z c4
rx polycont 2.58 2.72 2.75 2.89      ;# C c5
rx polycont 3.07 3.06 3.24 3.23      ;# Z c6 (MN7)
rx polycont 3.07 1.075 3.24 1.245    ;# ZB c6 (MN10, MP9)
r  polycont 0.535 2.14 0.705 2.31    ;# C cc'

# ---------------------------------------------------------------- li1
# rails: VGND bottom and top; the VPWR rail has no li1
r locali 0 -0.085 $W 0.085
r locali 0 5.355 $W 5.525
# XN
rx locali 0.195 0.255 0.365 1.245     ;# k01 ZB, up into the ZB bus
rx locali 0.66  0.335 0.99  0.845     ;# k12 pn1
rx locali 1.285 0.0   1.455 0.885     ;# VGND
rx locali 2.285 0.255 2.455 0.60      ;# k45 pn1
rx locali 2.795 0.0   2.965 0.885     ;# k56 VGND
rx locali 3.205 0.335 3.535 0.845     ;# k6e Z (to met1)
# ZB bus across the XN/XP gap, from the left-edge column to the MN10/MP9
# gate pad
r locali 0.195 1.075 [expr {3.32+$dx}] 1.245
# ZB column at the left edge, up to the YP/YN gap, and the track across it
r locali 0.195 1.075 0.365 4.285
r locali 0.195 4.115 [expr {1.945+$dx}] 4.285
# XP
rx locali 0.195 1.495 0.365 1.825     ;# k01 pp4
rx locali 0.74  1.075 0.91  1.825     ;# k12 ZB, down to the ZB bus
rx locali 1.285 1.495 1.455 1.825     ;# pp4
rx locali 2.855 1.495 3.025 2.165     ;# k56 VPWR
# Z: column from XP k6e into the top row, track to the c4 pad, MN7 pad
rx locali 3.285 1.495 3.455 3.23
rx locali 1.99  2.335 3.455 2.505
rx locali 2.99  3.06  3.455 3.23
# channel: A pad; B pad (widened left for pin access); C: cc' pad and its
# column up to the link, the link under the rail to c3's and c5's pads
rx locali 0.40 2.06 0.57 2.39         ;# A
rx locali 0.74 2.06 1.25 2.39         ;# B
r  locali 0.535 2.06 0.705 2.845      ;# C cc' pad and column
r  locali 0.535 2.06 1.45 2.39        ;# C pad widened right, out of the rail's shadow (pin access)
r  locali 0.535 2.675 [expr {2.83+$dx}] 2.845   ;# C link
rx locali 1.48 2.55 1.81 2.72         ;# C c3 pad
rx locali 2.50 2.72 2.83 2.89         ;# C c5 pad
# YP
r  locali 0.195 3.02 0.365 3.35       ;# ZB left end (on the ZB column)
r  locali [expr {$ca+0.24}] 3.02 [expr {$ca+0.57}] 3.87   ;# VPWR, its licons (to met1)
rx locali 1.285 3.02 1.455 3.35       ;# k23 pp2a (to met1)
rx locali 1.775 3.02 1.945 4.285      ;# k34 ZB, up to the gap track
rx locali 1.775 3.58 2.005 3.91       ;# k34 ZB, over the leg's contact
rx locali 2.285 3.58 2.455 3.91       ;# k4e pp2a (to met1)
# YN
rx locali 0.855 4.515 1.025 5.185     ;# k12 pn2
rx locali 1.285 4.115 1.455 5.185     ;# k23 ZB, down to the gap track
rx locali 2.285 4.83  2.455 5.44      ;# k45 VGND
rx locali 2.715 4.615 3.045 5.125     ;# k56 pn2 (wide)
rx locali 3.285 4.83  3.455 5.44      ;# k6e VGND
# VGND rails joined at the right edge
rx locali 3.795 -0.085 3.965 5.525

# ---------------------------------------------------------------- mcon
rail_mcon $W {-0.085 5.355}
rx viali 0.74  0.41 0.91  0.58        ;# pn1 XN k12
rx viali 2.285 0.41 2.455 0.58        ;# pn1 XN k45
rx viali 3.285 0.41 3.455 0.58        ;# Z   XN k6e
rx viali 0.195 1.575 0.365 1.745      ;# pp4 XP k01
rx viali 1.285 1.575 1.455 1.745      ;# pp4 XP
rx viali 2.855 1.915 3.025 2.085      ;# VPWR XP k56
rx viali 3.285 1.575 3.455 1.745      ;# Z   XP k6e
cstack viali [expr {$ca+0.32}] {3.14 3.62}    ;# VPWR YP (two mcons)
rx viali 1.285 3.14 1.455 3.31        ;# pp2a YP k23
rx viali 2.285 3.66 2.455 3.83        ;# pp2a YP k4e
rx viali 0.855 4.86 1.025 5.03        ;# pn2 YN k12
rx viali 2.795 4.86 2.965 5.03        ;# pn2 YN k56

# ---------------------------------------------------------------- met1
rail_met1 $W
rx metal1 0.68  0.38 2.515 0.61       ;# pn1
rx metal1 0.135 1.545 1.515 1.775     ;# pp4
rx metal1 2.825 1.855 3.055 2.48      ;# VPWR stub of XP k56
rx metal1 3.225 0.38 3.515 1.775      ;# Z: XN k6e -- XP k6e
r  metal1 [expr {$ca+0.26}] 2.48 [expr {$ca+0.55}] 3.82   ;# VPWR stub of YP
rx metal1 1.225 3.11 2.515 3.34       ;# pp2a: k23 --
rx metal1 2.225 3.11 2.515 3.86       ;#        -- k4e
rx metal1 0.795 4.83 3.025 5.06       ;# pn2

# ---------------------------------------------------------------- labels and ports
# (port indices and classes from cell.tcl, read by draw_begin)
proc labx {name layer x1 y1 x2 y2 use class} { lab $name $layer [expr {$x1+$::dx}] $y1 [expr {$x2+$::dx}] $y2 $use $class }
labx A     locali 0.40 2.14 0.57 2.31       signal $cls(A)
labx B     locali 1.08 2.14 1.25 2.31       signal $cls(B)
labx C     locali 2.00 2.675 2.17 2.845     signal $cls(C)
labx Z     locali 3.285 1.575 3.455 1.745   signal $cls(Z)
supply_labels [expr {1.065+$dx}]

# ---------------------------------------------------------------- properties
# implant bands as in the kit's hd cells (nsdm -0.19..1.015, psdm
# 1.355..2.91 in each row, mirrored for the flipped top row); hvtp over the
# bottom row's pfets (all hvt) as the kit's hvtp band (1.25..2.72), 0.38 um
# inside both side edges (the state none of draw_lib's edge convention at
# both: the top row's standard pfets start 0.42 um from the left edge; the
# bottom row's hvt gates stand 1.80 um from the left edge and 0.91 um from
# the right); the top row's one hvt pfet (MP4) gets the hvtp Magic grows
# around its gate.
draw_end $W [list [hvtp_band row-bottom 0.38 [expr {$W-0.38}]]]
