# LEF gate (make lefcheck): the comparer, parser and macro checks on synthetic
# LEF text; the pin-on-shape checker, the boundary reader and the routing-layer
# cover on a synthetic GDS; the netlist reader and the antenna check on
# synthetic netlists; then the central cell and its planted faults
# (tests/cases/lef/, and LEF copies planted here: each figure that no
# simulation gives, one pin or one statement off while the rest are right,
# each side of its limit, each statement dropped or written twice, a net of a
# netlist copy renamed); then the case c-06 (tests/fixtures/c-06/): the
# committed LEFs carry its known answers, and its deliberate test bug (the
# LEF step drops every antenna statement) fails the gate on a tree copy.
source [file join $::T(root) scripts lef lefcheck.tcl]
source [file join $::T(root) spec values.tcl]

namespace eval ::tlef {}
set ::tlef::cell th23st
set ::tlef::dir [file join $::T(scratch) lef]
proc ::tlef::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::tlef::spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc ::tlef::py {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { error "PYTHON_EXE is not set" }
    return $::env(PYTHON_EXE)
}
proc ::tlef::expect_line {out pat} {
    if {![regexp -line $pat $out]} { error "output lacks a line matching /$pat/" }
}

# A command's exit status and output (exec's catch code is 1 for any status)
proc ::tlef::run_rc {args} {
    set code [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    if {!$code} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    error "$args: $out"
}

# A synthetic macro, written here (its numbers are made up).
set ::tlef::def [dict create name syn_cell ports {A B VGND VNB VPB VPWR Z} inputs {A B} \
    outputs {Z} supplies {VGND ground VNB pwell VPB nwell VPWR power} height 5.44 site syn_site]
set ::tlef::lef {VERSION 5.7 ;
MACRO syn_cell
  CLASS CORE ;
  FOREIGN syn_cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE syn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.075 0.475 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 0.645 1.075 0.975 1.325 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.100000 ;
    PORT
      LAYER li1 ;
        RECT 2.300 0.255 2.635 2.465 ;
    END
    PORT
      LAYER met1 ;
        RECT 2.300 3.000 2.635 3.200 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.760 2.805 ;
  END
END syn_cell
END LIBRARY
}
proc ::tlef::checks {lef {def {}}} {
    if {$def eq ""} { set def $::tlef::def }
    set m [dict get [lef::parse $lef] syn_cell]
    set r [dict create]
    foreach t [lef::macro_checks $m $def 0.46] { dict set r [lindex $t 0] [lindex $t 1] }
    return $r
}
# all terms pass except those named
proc ::tlef::expect_only_fail {lef failing {def {}}} {
    set r [checks $lef $def]
    dict for {k ok} $r {
        if {$k in $failing && $ok} { error "term '$k' passed, should fail" }
        if {$k ni $failing && !$ok} { error "term '$k' failed, should pass" }
    }
    foreach k $failing { if {![dict exists $r $k]} { error "no term '$k'" } }
}

# ---------------------------------------------------------------- comparer
test lef/compare/equal {
    expect_eq [lef::compare $::tlef::lef $::tlef::lef] "" "same text"
}
test lef/compare/whitespace-only {
    set b [string map {"    RECT" "\tRECT  " " ;" "   ;   " "\n" "\n\n  "} $::tlef::lef]
    expect_true {$b ne $::tlef::lef} "the text changed"
    expect_eq [lef::compare $::tlef::lef $b] "" "whitespace-only difference"
}
test lef/compare/one-number {
    set b [string map {"RECT 0.645 1.075 0.975 1.325" "RECT 0.645 1.075 0.975 1.330"} $::tlef::lef]
    set d [lef::compare $::tlef::lef $b]
    expect_true {[string match "*1.325*1.330*" $d]} "the line is named: $d"
}
test lef/compare/number-written-otherwise {
    # 0.6450 equals 0.645 as a number, but only whitespace is normalised
    set b [string map {"RECT 0.645 1.075" "RECT 0.6450 1.075"} $::tlef::lef]
    expect_true {[lef::compare $::tlef::lef $b] ne ""} "a differently written number is a difference"
}
test lef/compare/line-missing-or-extra {
    set b [string map {"    USE SIGNAL ;\n    ANTENNAGATEAREA 0.063000 ;" "    ANTENNAGATEAREA 0.063000 ;"} $::tlef::lef]
    expect_true {$b ne $::tlef::lef} "a line removed"
    expect_true {[lef::compare $::tlef::lef $b] ne ""} "a missing line is found"
    expect_true {[lef::compare $::tlef::lef "$::tlef::lef\n# x"] ne ""} "an extra line is found"
    expect_true {[lef::compare $::tlef::lef ""] ne ""} "an empty LEF is found"
}

# ---------------------------------------------------------------- parser
test lef/parse/ok {
    set ms [lef::parse $::tlef::lef]
    expect_eq [dict keys $ms] syn_cell macros
    set m [dict get $ms syn_cell]
    expect_eq [dict keys [dict get $m pins]] {A B VGND VNB VPB VPWR Z} pins
    expect_eq [llength [dict get $m pins Z ports]] 2 "Z rectangles"
    expect_eq [dict get $m pins Z ports] {{li1 {2.300 0.255 2.635 2.465}} {met1 {2.300 3.000 2.635 3.200}}} "Z shapes"
    expect_eq [llength [dict get $m pins VGND ports]] 2 "VGND rectangles"
    expect_eq [dict get $m size] {2.760 5.440} size
}
test lef/parse/garbled {
    foreach {what bad} [list \
        "PIN not ended"    [string map {"  END B\n" ""} $::tlef::lef] \
        "MACRO not ended"  [string map {"END syn_cell" ""} $::tlef::lef] \
        "RECT of 3"        [string map {"RECT 0.645 1.075 0.975 1.325" "RECT 0.645 1.075 0.975"} $::tlef::lef] \
        "RECT not numbers" [string map {"RECT 0.645 1.075 0.975 1.325" "RECT 0.645 x 0.975 1.325"} $::tlef::lef] \
        "POLYGON in PORT"  [string map {"RECT 0.645 1.075 0.975 1.325" "POLYGON 0 0 1 0 1 1"} $::tlef::lef] \
        "no ';'"           [string range $::tlef::lef 0 [string first "SIZE 2.760 BY 5.440 ;" $::tlef::lef]+19] \
    ] {
        if {![catch {lef::parse $bad} r]} { error "$what: parsed" }
    }
}
test lef/site-size {
    set t "SITE unithd\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n"
    expect_eq [lef::site_size $t unithd] {0.46 2.72} size
    if {![catch {lef::site_size $t other}]} { error "a missing SITE was found" }
}

# ---------------------------------------------------------------- macro checks
test lef/macro/ok {
    ::tlef::expect_only_fail $::tlef::lef {}
}
foreach {name from to failing} {
    site-wrong      "SITE syn_site ;"        "SITE unithd ;"       {{SITE syn_site}}
    class-wrong     "CLASS CORE ;"           "CLASS BLOCK ;"       {{CLASS CORE}}
    symmetry-y-only "SYMMETRY X Y ;"         "SYMMETRY Y ;"        {{SYMMETRY (X and Y)}}
    symmetry-none   "  SYMMETRY X Y ;\n"     ""                    {{SYMMETRY (X and Y)}}
    foreign-wrong   "FOREIGN syn_cell ;"     "FOREIGN other ;"     {{FOREIGN name}}
    origin-off      "ORIGIN 0.000 0.000 ;"   "ORIGIN 0.000 0.460 ;" {{ORIGIN 0 0}}
    height-wrong    "SIZE 2.760 BY 5.440 ;"  "SIZE 2.760 BY 2.720 ;" {SIZE}
    width-off-grid  "SIZE 2.760 BY 5.440 ;"  "SIZE 2.770 BY 5.440 ;" {SIZE}
    vpwr-use-ground "USE POWER ;\n    PORT\n      LAYER met1" "USE GROUND ;\n    PORT\n      LAYER met1" {{supplies USE POWER/GROUND}}
    vnb-use-power   "USE GROUND ;\n    PORT\n      LAYER pwell" "USE POWER ;\n    PORT\n      LAYER pwell" {{supplies USE POWER/GROUND}}
    input-as-output "PIN B\n    DIRECTION INPUT" "PIN B\n    DIRECTION OUTPUT" {{signal pin directions}}
    vpwr-input      "PIN VPWR\n    DIRECTION INOUT" "PIN VPWR\n    DIRECTION INPUT" {{supply pin directions}}
    vnb-output      "PIN VNB\n    DIRECTION INOUT" "PIN VNB\n    DIRECTION OUTPUT" {{supply pin directions}}
    vgnd-no-direction "PIN VGND\n    DIRECTION INOUT ;\n" "PIN VGND\n" {{supply pin directions}}
    input-no-direction "PIN A\n    DIRECTION INPUT ;\n" "PIN A\n" {{signal pin directions}}
    vpb-no-use      "PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n" "PIN VPB\n    DIRECTION INOUT ;\n" {{supplies USE POWER/GROUND}}
    z-no-use        "PIN Z\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n" "PIN Z\n    DIRECTION OUTPUT ;\n" {{signal pins USE SIGNAL}}
    class-twice     "  CLASS CORE ;\n" "  CLASS CORE ;\n  CLASS CORE ;\n" {{every statement judged}}
    site-twice      "  SITE syn_site ;\n" "  SITE syn_site ;\n  SITE syn_site ;\n" {{every statement judged}}
    direction-twice "PIN A\n    DIRECTION INPUT ;\n" "PIN A\n    DIRECTION INPUT ;\n    DIRECTION INPUT ;\n" {{every statement judged}}
    use-twice       "PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n" "PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    USE POWER ;\n" {{every statement judged}}
    pin-renamed     "PIN B\n" "PIN C\n" {{pins = ports} {supplies USE POWER/GROUND}}
} {
    test lef/macro/$name [list apply {{from to failing} {
        set bad [string map [list $from $to] $::tlef::lef]
        if {$bad eq $::tlef::lef} { error "the case changed nothing" }
        if {"pins = ports" in $failing} {
            # a renamed PIN needs its END renamed too
            set bad [string map {"END B\n" "END C\n"} $bad]
            set r [::tlef::checks $bad]
            if {[dict get $r {pins = ports}]} { error "pins = ports passed" }
        } else {
            ::tlef::expect_only_fail $bad $failing
        }
    }} $from $to $failing]
}
# the supply pins' DIRECTION the check wants is the kit's: every VPWR,
# VGND, VPB and VNB pin of the kit's hd cell LEF is DIRECTION INOUT
test lef/macro/supply-direction-is-the-kits {
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set t [::tlef::slurp $f]
    set pins [regexp -all -inline -line {^  PIN (?:VPWR|VGND|VPB|VNB)\n(?:    [^\n]*\n)*?  END (?:VPWR|VGND|VPB|VNB)$} $t]
    set n [llength [regexp -all -inline -line {^  PIN (?:VPWR|VGND|VPB|VNB)$} $t]]
    expect_true {$n > 1000 && [llength $pins] == $n} "supply pins of the kit's LEF: $n, blocks read [llength $pins]"
    set dirs {}
    foreach b $pins {
        set d [regexp -all -inline {\n    DIRECTION (\w+) ;} $b]
        if {[llength $d] != 2} { error "a supply pin with [expr {[llength $d]/2}] DIRECTION statements: [string range $b 0 80]" }
        dict incr dirs [lindex $d 1]
    }
    expect_eq [dict keys $dirs] [list [lef::supply_direction]] "the supply pins' directions of the kit's LEF ($dirs)"
}

test lef/macro/pin-missing {
    set i [string first "  PIN B\n" $::tlef::lef]; set j [string first "  END B\n" $::tlef::lef]
    set bad [string replace $::tlef::lef $i [expr {$j+7}]]
    set r [::tlef::checks $bad]
    expect_eq [dict get $r {pins = ports}] 0 "pins = ports"
}
test lef/macro/pin-order {
    # B before A: the same set, another order
    set ia [string first "  PIN A\n" $::tlef::lef]; set ja [expr {[string first "  END A\n" $::tlef::lef]+8}]
    set ib $ja; set jb [expr {[string first "  END B\n" $::tlef::lef]+8}]
    set a [string range $::tlef::lef $ia [expr {$ja-1}]]; set b [string range $::tlef::lef $ib [expr {$jb-1}]]
    set bad "[string range $::tlef::lef 0 [expr {$ia-1}]]$b$a[string range $::tlef::lef $jb end]"
    ::tlef::expect_only_fail $bad {{pin order = port order}}
}
test lef/macro/supply-kinds {
    expect_eq [lef::supply_use power] POWER power
    expect_eq [lef::supply_use nwell] POWER nwell
    expect_eq [lef::supply_use ground] GROUND ground
    expect_eq [lef::supply_use pwell] GROUND pwell
    if {![catch {lef::supply_use other}]} { error "an unknown kind was given a USE" }
}

# ---------------------------------------------------------------- pins on shapes (synthetic GDS)
test lef/pinshapes/synthetic {
    set g [file join $::tlef::dir syn.gds]
    file mkdir $::tlef::dir
    sh [::tlef::py] [file join $::T(root) tests cases lef mksynth.py] $g
    # one rectangle a line: PIN LAYER x1 y1 x2 y2, then what the checker must say
    set cases {
        {A li1 0.2 0.5 0.5 1.5}          PASS {net labelled A}
        {A li1 0.25 0.6 0.45 1.4}        PASS {net labelled A}
        {A li1 0.2 0.5 0.505 1.5}        FAIL {not on li1}
        {A li1 0.195 0.5 0.5 1.5}        FAIL {not on li1}
        {A li1 1.0 0.5 1.3 1.5}          FAIL {labelled B}
        {A li1 0.2 0.5 0.6 1.5}          FAIL {not on li1}
        {C li1 1.6 0.5 1.9 1.5}          PASS {net labelled C}
        {X li1 2.0 0.5 2.2 1.5}          FAIL {not on li1}
        {VGND met1 0 -0.24 2.3 0.24}     PASS {net labelled VGND}
        {VPWR met1 0 -0.24 2.3 0.24}     FAIL {labelled VGND}
        {VPB nwell 0 2.0 2.3 2.8}        PASS {net labelled VPB}
        {VPB nwell 0 0.5 2.3 1.0}        FAIL {not on nwell}
        {VNB pwell 0.2 0.0 0.5 0.5}      PASS {pwell labelled VNB}
        {VNB pwell 0.2 1.8 0.5 2.1}      FAIL {overlaps nwell}
        {VNB pwell 3.0 0.0 3.2 0.5}      FAIL {outside the cell box}
        {VPB pwell 0.2 0.0 0.5 0.5}      FAIL {no pwell text}
        {Z met2 0.2 0.5 0.5 1.5}         FAIL {not on met2}
        {Q poly 0.2 0.5 0.5 1.5}         FAIL {not checked}
    }
    set pf [file join $::tlef::dir syn.pins]
    set fh [open $pf w]
    foreach {r want why} $cases { puts $fh $r }
    close $fh
    set code [catch {exec -ignorestderr [::tlef::py] [file join $::T(root) scripts lef pinshapes.py] $g syn $pf 2>@1} out]
    expect_eq $code 1 "exit code (some rectangles fail)"
    set lines [lsearch -all -inline -regexp [split $out \n] {^(PASS|FAIL) }]
    expect_eq [llength $lines] [expr {[llength $cases]/3}] "one line a rectangle"
    set i 0
    foreach {r want why} $cases {
        set l [lindex $lines $i]; incr i
        if {[lindex $l 0] ne $want || ![string match "*$why*" $l]} { error "rectangle {$r}: '$l', want $want ... $why" }
    }
    # all good ones alone: exit 0
    set fh [open $pf w]
    foreach {r want why} $cases { if {$want eq "PASS"} { puts $fh $r } }
    close $fh
    set out [sh [::tlef::py] [file join $::T(root) scripts lef pinshapes.py] $g syn $pf]
    ::tlef::expect_line $out {^pinshapes: 6 rectangles, 0 failed}
    ::tlef::expect_line $out {^pinshapes: 2 well labels, 0 not in a rectangle of their pin$}
    # a well label (VNB on 64/59 at 0.3 0.0, VPB on 64/5 at 0.5 2.5) in no
    # rectangle of its pin on that well: the port left out fails
    set good [lmap {r want why} $cases {expr {$want eq "PASS" ? $r : [continue]}}]
    foreach {what drop to pat} {
        "no VNB pwell rectangle"         {VNB pwell 0.2 0.0 0.5 0.5} {}                          {^FAIL label VNB pwell 0.300 0.000: }
        "VNB's rectangle off its label"  {VNB pwell 0.2 0.0 0.5 0.5} {VNB pwell 0.35 0.0 0.5 0.5} {^FAIL label VNB pwell 0.300 0.000: }
        "no VPB nwell rectangle"         {VPB nwell 0 2.0 2.3 2.8}   {}                          {^FAIL label VPB nwell 0.500 2.500: }
        "VPB's rectangle off its label"  {VPB nwell 0 2.0 2.3 2.8}   {VPB nwell 0.6 2.0 2.3 2.8} {^FAIL label VPB nwell 0.500 2.500: }
    } {
        set i [lsearch -exact $good $drop]
        set rs [expr {$to eq "" ? [lreplace $good $i $i] : [lreplace $good $i $i $to]}]
        ::tlef::spit $pf "[join $rs \n]\n"
        lassign [::tlef::run_rc [::tlef::py] [file join $::T(root) scripts lef pinshapes.py] $g syn $pf] code out
        expect_eq $code 1 "$what: exit code"
        ::tlef::expect_line $out $pat
        ::tlef::expect_line $out {^pinshapes: 2 well labels, 1 not in a rectangle of their pin$}
    }
    # the label on the rectangle's edge is in it; 1 nm past the edge is not
    set i [lsearch -exact $good {VNB pwell 0.2 0.0 0.5 0.5}]
    foreach {x1 y1 want} {0.300 0.0 0 0.301 0.0 1 0.2 0.000 0 0.2 0.001 1} {
        ::tlef::spit $pf "[join [lreplace $good $i $i "VNB pwell $x1 $y1 0.5 0.5"] \n]\n"
        lassign [::tlef::run_rc [::tlef::py] [file join $::T(root) scripts lef pinshapes.py] $g syn $pf] code out
        expect_eq $code $want "VNB pwell from $x1 $y1, the label at 0.3 0.0: exit code ($out)"
    }
}
test lef/pinshapes/bad-inputs {
    set g [file join $::tlef::dir syn.gds]
    file mkdir $::tlef::dir
    sh [::tlef::py] [file join $::T(root) tests cases lef mksynth.py] $g
    set pf [file join $::tlef::dir ok.pins]
    ::tlef::spit $pf "A li1 0.2 0.5 0.5 1.5\n"
    set ps [file join $::T(root) scripts lef pinshapes.py]
    must_fail [::tlef::py] $ps [file join $::tlef::dir nosuch.gds] syn $pf
    must_fail [::tlef::py] $ps $g nosuchcell $pf
    ::tlef::spit [file join $::tlef::dir empty.pins] ""
    must_fail [::tlef::py] $ps $g syn [file join $::tlef::dir empty.pins]
    ::tlef::spit [file join $::tlef::dir bad.pins] "A li1 0.2 0.5\n"
    must_fail [::tlef::py] $ps $g syn [file join $::tlef::dir bad.pins]
    ::tlef::spit [file join $::tlef::dir garbled.gds] "not a GDS"
    must_fail [::tlef::py] $ps [file join $::tlef::dir garbled.gds] syn $pf
}

# ---------------------------------------------------------------- central cell
proc ::tlef::name {dir} { source [file join $dir cells $::tlef::cell cell.tcl]; return [dict get $cell name] }
test lef/th23st/clean {
    set out [sh make -C $::T(root) --no-print-directory lefcheck CELL=$::tlef::cell]
    ::tlef::expect_line $out {^LEF verdict: PASS}
}
# Compare a copy's committed LEF with the main tree's regenerated LEF and GDS
# (the layout is unchanged by these cases). mode pass|fail
proc ::tlef::compare {dir mode args} {
    set name [name $::T(root)]
    set regen [file join $::T(root) build cells $::tlef::cell $name.lef]
    set gds [file join $::T(root) build cells $::tlef::cell $name.gds]
    set netlist [file join $::T(root) build cells $::tlef::cell $name.lvs.spice]
    if {![file exists $regen] || ![file exists $gds] || ![file exists $netlist]} {
        sh make -C $::T(root) --no-print-directory gds lef extract CELL=$::tlef::cell
    }
    set cmd [list make -C $dir --no-print-directory lef-compare CELL=$::tlef::cell \
                 LEF_REGEN=$regen LEF_GDS=$gds LEF_NETLIST=$netlist {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
test lef/th23st/pin-moved {
    set dir [tree_copy lef-pin-moved]
    apply_case $dir lef/pin-moved.patch
    set out [::tlef::compare $dir fail]
    ::tlef::expect_line $out {^FAIL committed = regenerated}
    ::tlef::expect_line $out {^FAIL committed: pins on shapes}
    ::tlef::expect_line $out {^PASS regenerated: pins on shapes}
}
test lef/th23st/pin-moved-in-both {
    # the same moved LEF as committed and as regenerated: equal, so only the
    # pin-on-shape check can catch it
    set dir [tree_copy lef-pin-moved-both]
    apply_case $dir lef/pin-moved.patch
    set name [::tlef::name $dir]
    set moved [file join $dir cells $::tlef::cell $name.lef]
    set out [::tlef::compare $dir fail LEF_REGEN=$moved]
    ::tlef::expect_line $out {^PASS committed = regenerated}
    ::tlef::expect_line $out {^FAIL committed: pins on shapes}
    ::tlef::expect_line $out {^FAIL regenerated: pins on shapes}
}
test lef/th23st/pin-on-other-net {
    set dir [tree_copy lef-pin-other-net]
    apply_case $dir lef/pin-on-other-net.patch
    set out [::tlef::compare $dir fail]
    ::tlef::expect_line $out {^FAIL committed: pins on shapes .*labelled}
}
test lef/th23st/whitespace-only-passes {
    set dir [tree_copy lef-whitespace]
    apply_case $dir lef/whitespace-only.patch
    ::tlef::compare $dir pass
}
test lef/th23st/one-number-changed {
    set dir [tree_copy lef-one-number]
    apply_case $dir lef/one-number.patch
    set out [::tlef::compare $dir fail]
    ::tlef::expect_line $out {^FAIL committed = regenerated}
}
test lef/th23st/committed-removed {
    set dir [tree_copy lef-removed]
    file delete [file join $dir cells $::tlef::cell [::tlef::name $dir].lef]
    ::tlef::compare $dir fail
}
test lef/th23st/committed-garbled {
    set dir [tree_copy lef-garbled]
    apply_case $dir lef/garbled.patch
    set out [::tlef::compare $dir fail]
    ::tlef::expect_line $out {^FAIL committed: parse}
}
test lef/th23st/regenerated-missing {
    set dir [tree_copy lef-regen-missing]
    ::tlef::compare $dir fail LEF_REGEN=[file join $::tlef::dir nosuch.lef]
}
test lef/th23st/gds-missing {
    set dir [tree_copy lef-gds-missing]
    set out [::tlef::compare $dir fail LEF_GDS=[file join $::tlef::dir nosuch.gds]]
    ::tlef::expect_line $out {^FAIL committed: pins on shapes}
    ::tlef::expect_line $out {^FAIL committed: SIZE, ORIGIN = GDS boundary .*missing GDS}
    ::tlef::expect_line $out {^FAIL committed: routing layers = GDS .*missing GDS}
    ::tlef::expect_line $out {^FAIL regenerated: SIZE, ORIGIN = GDS boundary}
}
test lef/th23st/wrong-kit-nokit {
    set dir [tree_copy lef-nokit]
    ::tlef::compare $dir fail PDK=nokit
    must_fail make -C $::T(root) --no-print-directory lefcheck CELL=$::tlef::cell PDK=nokit
}

# ================================================================ figures no simulation gives
# The LEF figures and where the gate reads each against a source the LEF
# writer did not make (scripts/lef/verdict.tcl's header):
#   VERSION, BUSBITCHARS, DIVIDERCHAR, END LIBRARY   the kit's tech LEF
#                               (lef::file_check)
#   SITE, CLASS, SYMMETRY, FOREIGN, height, width grid, pins and their order,
#     DIRECTION, USE            the cell definition (cell.tcl), the kit's site;
#                               the supplies' DIRECTION the kit's cell LEF
#   SIZE, ORIGIN                the GDS boundary (235/4, scripts/lib/gdsbox.py)
#   PORT rectangles             on a shape of their own net in the GDS, each
#                               well label in one of its pin (pinshapes.py)
#   PORT and OBS rectangles     together each routing layer and nwell of the
#                               GDS, no more, no less (lefcover.py)
#   ANTENNAGATEAREA, ANTENNADIFFAREA   the devices-only netlist's W x L, AD, AS
#                               on the net of each signal pin, which must be
#                               a port and a net there (lef::netlist_areas,
#                               lef::netlist_ports)
#   any other statement, or one given twice   fails ("every statement judged")


# ---------------------------------------------------------------- the netlist reader (synthetic)
set ::tlef::net {* synthetic devices-only netlist (numbers made up)
.subckt syn_cell A B VGND VNB VPB VPWR Z
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=1.0 w=0.42 l=0.15
X1 Z B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
X2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.03 pd=1.0 as=0.04
+ ps=1.0 w=0.84 l=0.15
X3 Z Z Z VNB sky130_fd_pr__nfet_01v8 ad=0.007 pd=1.0 as=0.011 ps=1.0 w=0.5 l=0.2
.ends
}
test lef/netlist-areas/sums {
    set a [lef::netlist_areas $::tlef::net syn_cell]
    # A: the gates of X0 and X2 (the second on a continued line)
    expect_near [dict get $a A gate] [expr {0.42*0.15 + 0.84*0.15}] 0 1e-12 "gate area of A"
    expect_near [dict get $a B gate] [expr {0.42*0.15}] 0 1e-12 "gate area of B"
    expect_near [dict get $a A diff] 0 0 1e-12 "diffusion of A"
    # Z: drain of X1 and X2, and X3 with drain, gate and source on Z
    expect_near [dict get $a Z diff] [expr {0.05 + 0.03 + 0.007 + 0.011}] 0 1e-12 "diffusion area of Z"
    expect_near [dict get $a Z gate] [expr {0.5*0.2}] 0 1e-12 "gate area of Z"
    expect_near [dict get $a n1 diff] [expr {0.1 + 0.1}] 0 1e-12 "diffusion of the inner node"
    expect_true {![dict exists $a VPB]} "no area on the bulk"
}
test lef/netlist-areas/unread-fails {
    foreach {what bad} [list \
        "no such subcircuit"  [string map {".subckt syn_cell" ".subckt other"} $::tlef::net] \
        "no .ends"            [string map {".ends" ""} $::tlef::net] \
        "a device without ad" [string map {"ad=0.05 " ""} $::tlef::net] \
        "a multiplier"        [string map {"w=0.42 l=0.15\nX1" "w=0.42 l=0.15 m=2\nX1"} $::tlef::net] \
        "a number not read"   [string map {"as=0.2" "as=0.2u"} $::tlef::net] \
        "a device not a fet"  [string map {"sky130_fd_pr__pfet_01v8_hvt" "sky130_fd_pr__res_generic_po"} $::tlef::net] \
        "an R element"        [string map {".ends" "R1 A B 10\n.ends"} $::tlef::net] \
        "an M element"        [string map {"X3 Z Z Z" "M3 Z Z Z"} $::tlef::net] \
        "a dot line inside"   [string map {".ends" ".param x=1\n.ends"} $::tlef::net] \
        "no transistor"       ".subckt syn_cell A\n.ends\n" \
        "an empty text"       "" \
    ] {
        if {![catch {lef::netlist_areas $bad syn_cell} r]} { error "$what: read as fine ($r)" }
    }
}

# ---------------------------------------------------------------- the antenna check (synthetic)
# The synthetic macro's pins against made-up net areas: A carries
# ANTENNAGATEAREA 0.126000, B ANTENNAGATEAREA 0.063000, Z ANTENNADIFFAREA
# 0.100000 (above); the .subckt's ports PORTS.
set ::tlef::ports {A B VGND VNB VPB VPWR Z}
proc ::tlef::ant {lef areas {ports {}}} {
    if {$ports eq ""} { set ports $::tlef::ports }
    set m [dict get [lef::parse $lef] syn_cell]
    return [lef::antenna_check $m $areas $::tlef::def $::spec(lef_antenna_abs) $ports]
}
set ::tlef::areas_ok [dict create A {gate 0.126 diff 0.0} B {gate 0.063 diff 0.0} Z {gate 0.0 diff 0.1} n1 {gate 0.0 diff 0.2}]
# LEF text with the antenna statement KIND of PIN taken out
proc ::tlef::drop_antenna {text pin kind} {
    set i [string first "  PIN $pin\n" $text]; set j [string first "  END $pin\n" $text]
    set block [string range $text $i $j]
    set nb [regsub "\n    $kind \[0-9.\]+ ;" $block ""]
    if {$nb eq $block} { error "PIN $pin has no $kind" }
    return "[string range $text 0 [expr {$i-1}]]$nb[string range $text [expr {$j+1}] end]"
}
test lef/antenna/synthetic-ok {
    lassign [::tlef::ant $::tlef::lef $::tlef::areas_ok] ok d
    expect_eq $ok 1 "antenna check ($d)"
}
# the tolerance is the known answers' precision or tighter
test lef/antenna/tolerance-is-the-known-answers-precision {
    expect_true {$::spec(lef_antenna_abs) > 0 && $::spec(lef_antenna_abs) <= 0.0001} "spec(lef_antenna_abs) $::spec(lef_antenna_abs) within (0, 0.0001] um2"
}
test lef/antenna/synthetic-each-side-of-the-limit {
    set tol $::spec(lef_antenna_abs)
    foreach {f want} {1.01 0 0.99 1 -0.99 1 -1.01 0} {
        set v [format %.7f [expr {0.126 + $f*$tol}]]
        lassign [::tlef::ant [string map [list "ANTENNAGATEAREA 0.126000" "ANTENNAGATEAREA $v"] $::tlef::lef] $::tlef::areas_ok] ok d
        expect_eq $ok $want "A ANTENNAGATEAREA $v against 0.126 ($f x the limit): $d"
    }
    # the netlist's side moved instead
    foreach {f want} {1.01 0 0.99 1 -0.99 1 -1.01 0} {
        lassign [::tlef::ant $::tlef::lef [dict merge $::tlef::areas_ok [dict create A [list gate [expr {0.126 + $f*$tol}] diff 0.0]]]] ok d
        expect_eq $ok $want "netlist gate area of A 0.126 + $f x the limit: $d"
    }
}
test lef/antenna/synthetic-statement-missing-extra-twice {
    # missing: B has gate area in the netlist, no statement
    lassign [::tlef::ant [::tlef::drop_antenna $::tlef::lef B ANTENNAGATEAREA] $::tlef::areas_ok] ok d
    expect_eq $ok 0 "B without ANTENNAGATEAREA"
    expect_true {[string match "*B no ANTENNAGATEAREA*" $d] && ![string match "*A *" $d]} "B alone is named: $d"
    # Z has diffusion in the netlist and no ANTENNADIFFAREA
    lassign [::tlef::ant [::tlef::drop_antenna $::tlef::lef Z ANTENNADIFFAREA] $::tlef::areas_ok] ok d
    expect_eq $ok 0 "Z without ANTENNADIFFAREA: $d"
    # extra: Z has gate area 0 in the netlist and an ANTENNAGATEAREA
    lassign [::tlef::ant [string map {"ANTENNADIFFAREA 0.100000 ;" "ANTENNADIFFAREA 0.100000 ;\n    ANTENNAGATEAREA 0.050000 ;"} $::tlef::lef] $::tlef::areas_ok] ok d
    expect_eq $ok 0 "ANTENNAGATEAREA where the netlist has no gate: $d"
    # twice
    lassign [::tlef::ant [string map {"ANTENNAGATEAREA 0.126000 ;" "ANTENNAGATEAREA 0.126000 ;\n    ANTENNAGATEAREA 0.126000 ;"} $::tlef::lef] $::tlef::areas_ok] ok d
    expect_eq $ok 0 "two statements: $d"
    # with a LAYER (not read)
    lassign [::tlef::ant [string map {"ANTENNAGATEAREA 0.126000 ;" "ANTENNAGATEAREA 0.126000 LAYER li1 ;"} $::tlef::lef] $::tlef::areas_ok] ok d
    expect_eq $ok 0 "a statement with LAYER: $d"
    # on a supply pin
    lassign [::tlef::ant [string map {"USE POWER ;\n    PORT\n      LAYER met1" "USE POWER ;\n    ANTENNADIFFAREA 1.0 ;\n    PORT\n      LAYER met1"} $::tlef::lef] $::tlef::areas_ok] ok d
    expect_eq $ok 0 "an antenna statement on VPWR: $d"
}
# a signal pin of the definition must be a port and a net of the netlist, an
# input with gate area and an output with diffusion area: a pin whose net is
# missing or renamed is not read as area 0 (B without its statement, B's net
# renamed, would pass so)
test lef/antenna/synthetic-pin-not-in-the-netlist {
    set noB [::tlef::drop_antenna $::tlef::lef B ANTENNAGATEAREA]
    set renamed [dict create A {gate 0.126 diff 0.0} B1 {gate 0.063 diff 0.0} Z {gate 0.0 diff 0.1}]
    set ports1 {A B1 VGND VNB VPB VPWR Z}
    foreach {what lef areas ports pat} [list \
        "B renamed B1 in the netlist, B without its statement" $noB $renamed $ports1 {B is no port*no device of the netlist is on a net B} \
        "B renamed, the LEF as it is"                         $::tlef::lef $renamed $ports1 {B is no port} \
        "B renamed among the devices only"                    $noB $renamed $::tlef::ports {no device of the netlist is on a net B} \
        "B renamed on the .subckt line only"                  $::tlef::lef $::tlef::areas_ok $ports1 {B is no port} \
        "Z not in the netlist, Z without its statement"       [::tlef::drop_antenna $::tlef::lef Z ANTENNADIFFAREA] [dict remove $::tlef::areas_ok Z] $::tlef::ports {no device of the netlist is on a net Z} \
        "B a net of drains only (no gate), no statement"      $noB [dict merge $::tlef::areas_ok {B {gate 0.0 diff 0.05}}] $::tlef::ports {input B: no gate area} \
        "Z a net of gates only (no diffusion), no statement"  [::tlef::drop_antenna $::tlef::lef Z ANTENNADIFFAREA] [dict merge $::tlef::areas_ok {Z {gate 0.05 diff 0.0}}] $::tlef::ports {output Z: no diffusion area} \
    ] {
        lassign [::tlef::ant $lef $areas $ports] ok d
        expect_eq $ok 0 "$what: $d"
        expect_true {[string match "*$pat*" $d]} "$what: '$pat' in '$d'"
    }
}

# ---------------------------------------------------------------- SIZE and ORIGIN against the boundary (synthetic)
test lef/boundary/each-side-of-the-limit {
    set m [dict get [lef::parse $::tlef::lef] syn_cell]
    # the synthetic macro: SIZE 2.760 BY 5.440, ORIGIN 0 0
    foreach {box want what} {
        {0 0 2.76 5.44}        1 "equal"
        {0 0 2.7604 5.44}      1 "width 0.4 nm off"
        {0 0 2.7606 5.44}      0 "width 0.6 nm off"
        {0 0 2.7596 5.44}      1 "width 0.4 nm off, below"
        {0 0 2.7594 5.44}      0 "width 0.6 nm off, below"
        {0 0 2.76 5.4406}      0 "height 0.6 nm off"
        {0 0 2.30 5.44}        0 "a narrower boundary"
        {0.46 0 3.22 5.44}     0 "the boundary moved right, ORIGIN 0 0"
        {0.0006 0 2.7606 5.44} 0 "the boundary moved 0.6 nm"
        {0.0004 0 2.7604 5.44} 1 "the boundary moved 0.4 nm"
    } {
        lassign [lef::boundary_check $m $box] ok d
        expect_eq $ok $want "$what: $d"
    }
    set m2 [dict get [lef::parse [string map {"ORIGIN 0.000 0.000" "ORIGIN -0.460 0.000"} $::tlef::lef]] syn_cell]
    lassign [lef::boundary_check $m2 {0.46 0 3.22 5.44}] ok d
    expect_eq $ok 1 "ORIGIN -0.46 0 with the boundary from 0.46: $d"
}
test lef/gdsbox/synthetic-and-bad-inputs {
    file mkdir $::tlef::dir
    set py [::tlef::py]; set gb [file join $::T(root) scripts lib gdsbox.py]; set mk [file join $::T(root) tests cases lef mksynth.py]
    set g [file join $::tlef::dir syn.gds]
    sh $py $mk $g
    expect_eq [string trim [sh $py $gb $g syn]] "boundary 0.0000 0.0000 2.3000 2.7200" "the synthetic boundary"
    set g0 [file join $::tlef::dir syn_noboundary.gds]; sh $py $mk $g0 noboundary
    set g2 [file join $::tlef::dir syn_twoboundaries.gds]; sh $py $mk $g2 twoboundaries
    ::tlef::spit [file join $::tlef::dir garbled.gds] "not a GDS"
    foreach {what args pat} [list \
        "no boundary"     [list $g0 syn] {has no layer 235/4|holds 0 shapes} \
        "two boundaries"  [list $g2 syn] {holds 2 shapes} \
        "no GDS"          [list [file join $::tlef::dir nosuch.gds] syn] {cannot read} \
        "no such cell"    [list $g nosuchcell] {no cell nosuchcell} \
        "a garbled GDS"   [list [file join $::tlef::dir garbled.gds] syn] {cannot read} \
        "no cell named"   [list $g] {usage} \
    ] {
        lassign [::tlef::run_rc $py $gb {*}$args] code out
        expect_eq $code 2 "$what: exit code ($out)"
        expect_true {[regexp $pat $out]} "$what: '$out' matches /$pat/"
    }
}

# ---------------------------------------------------------------- routing layers against the GDS (synthetic)
test lef/lefcover/synthetic {
    file mkdir $::tlef::dir
    set py [::tlef::py]; set lc [file join $::T(root) scripts lef lefcover.py]
    set g [file join $::tlef::dir syn.gds]
    sh $py [file join $::T(root) tests cases lef mksynth.py] $g
    # every li1 and met1 shape of the synthetic GDS (mksynth.py), one line each
    set all {
        li1 0.2 0.5 0.5 1.5
        li1 1.0 0.5 1.3 1.5
        li1 1.6 0.5 1.9 1.5
        met1 1.6 1.1 1.9 1.5
        met1 0.0 -0.24 2.3 0.24
        nwell -0.19 1.9 2.49 2.9
        pwell 0.2 0.0 0.5 0.5
    }
    set rf [file join $::tlef::dir cover.rects]
    set lines [split [string trim $all] \n]
    ::tlef::spit $rf "[join $lines \n]\n"
    set out [sh $py $lc $g syn $rf]
    ::tlef::expect_line $out {^lefcover: 3 layers, 0 failed$}
    # the same li1 split in two rectangles that overlap: still the same shapes
    ::tlef::spit $rf "[join [lreplace $lines 0 0 {li1 0.2 0.5 0.5 1.0} {li1 0.2 0.9 0.5 1.5}] \n]\n"
    sh $py $lc $g syn $rf
    foreach {what ls pat} [list \
        "one li1 shape left out"      [lreplace $lines 2 2]                           {^FAIL li1: drawn but not in the LEF 0.3000} \
        "one li1 shape 5 nm short"    [lreplace $lines 2 2 {li1 1.6 0.5 1.9 1.495}]   {^FAIL li1: drawn but not in the LEF 0.0015} \
        "an li1 shape not drawn"      [concat $lines [list {li1 2.0 0.5 2.2 1.5}]]    {^FAIL li1: .*in the LEF but not drawn 0.2000} \
        "met1 rail 5 nm too wide"     [lreplace $lines 4 4 {met1 0.0 -0.24 2.305 0.24}] {^FAIL met1: .*in the LEF but not drawn 0.0024} \
        "a met2 shape not drawn"      [concat $lines [list {met2 0 0 1 1}]]           {^FAIL met2: } \
        "nwell 5 nm short"            [lreplace $lines 5 5 {nwell -0.19 1.9 2.49 2.895}] {^FAIL nwell: drawn but not in the LEF 0.0134} \
        "nwell 5 nm too wide"         [lreplace $lines 5 5 {nwell -0.195 1.9 2.49 2.9}] {^FAIL nwell: .*in the LEF but not drawn 0.0050} \
        "no nwell rectangle"          [lreplace $lines 5 5]                           {^FAIL nwell: drawn but not in the LEF 2.6800} \
    ] {
        ::tlef::spit $rf "[join $ls \n]\n"
        lassign [::tlef::run_rc $py $lc $g syn $rf] code out
        expect_eq $code 1 "$what: exit code"
        ::tlef::expect_line $out $pat
        expect_eq [llength [regexp -all -inline -line {^FAIL } $out]] 1 "$what: one layer fails"
    }
    # inputs that cannot be read: exit 2
    foreach {what text} {"a layer not known" "poly 0 0 1 1\n" "a line of four" "li1 0 0 1\n" "no rectangle" ""} {
        ::tlef::spit $rf $text
        lassign [::tlef::run_rc $py $lc $g syn $rf] code out
        expect_eq $code 2 "$what: exit code ($out)"
    }
    ::tlef::spit $rf "[join $lines \n]\n"
    foreach args [list [list [file join $::tlef::dir nosuch.gds] syn $rf] [list $g nosuchcell $rf] [list $g syn [file join $::tlef::dir nosuch.rects]] [list $g syn]] {
        lassign [::tlef::run_rc $py $lc {*}$args] code out
        expect_eq $code 2 "bad input {$args}: exit code ($out)"
    }
}

# ---------------------------------------------------------------- statements no term reads (synthetic)
test lef/macro/unjudged-statements {
    foreach {what from to} {
        "SHAPE on a pin"          "USE GROUND ;\n    PORT\n      LAYER met1" "USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER met1"
        "PROPERTY in the macro"   "SITE syn_site ;" "SITE syn_site ;\n  PROPERTY x 1 ;"
        "ANTENNAPARTIALMETALAREA" "ANTENNAGATEAREA 0.126000 ;" "ANTENNAGATEAREA 0.126000 ;\n    ANTENNAPARTIALMETALAREA 0.1 LAYER li1 ;"
        "a statement in OBS"      "  OBS\n      LAYER li1 ;" "  OBS\n      DESIGNRULEWIDTH 0.1 ;\n      LAYER li1 ;"
    } {
        set bad [string map [list $from $to] $::tlef::lef]
        if {$bad eq $::tlef::lef} { error "$what: the case changed nothing" }
        ::tlef::expect_only_fail $bad {{every statement judged}}
    }
}
test lef/macro/signal-use-not-signal {
    set bad [string map {"PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;" "PIN A\n    DIRECTION INPUT ;\n    USE CLOCK ;"} $::tlef::lef]
    if {$bad eq $::tlef::lef} { error "the case changed nothing" }
    ::tlef::expect_only_fail $bad {{signal pins USE SIGNAL}}
}

# ---------------------------------------------------------------- the central cell, planted copies of its committed LEF
# The gate (make lef-compare) of the central cell with a planted text as its
# committed LEF and the main tree's regenerated LEF, GDS and netlist: returns
# the output; MODE pass|fail is the exit the gate must give.
proc ::tlef::planted {name text mode args} {
    set d [file join $::tlef::dir planted]
    set f [file join $d $name.lef]
    ::tlef::spit $f $text
    set cn [::tlef::name $::T(root)]
    set b [file join $::T(root) build cells $::tlef::cell]
    if {![file exists [file join $b $cn.lef]] || ![file exists [file join $b $cn.gds]] || ![file exists [file join $b $cn.lvs.spice]]} {
        sh make -C $::T(root) --no-print-directory gds lef extract CELL=$::tlef::cell
    }
    set cmd [list make -C $::T(root) --no-print-directory lef-compare CELL=$::tlef::cell \
        LEF_COMMITTED=$f LEF_OUTDIR=[file join $d $name.out] {*}$args]
    return [expr {$mode eq "pass" ? [sh {*}$cmd] : [must_fail {*}$cmd]}]
}
proc ::tlef::committed_text {} {
    return [slurp [file join $::T(root) cells $::tlef::cell [::tlef::name $::T(root)].lef]]
}
# The verdict of each term of one LEF (committed|regenerated): dict term -> PASS|FAIL
proc ::tlef::terms {out which} {
    set v [dict create]
    foreach l [split $out \n] {
        if {[regexp "^(PASS|FAIL) $which: (.+?)\\s{2,}" $l -> r t]} { dict set v $t $r }
    }
    if {![dict size $v]} { error "no terms of the $which LEF in the output" }
    return $v
}
# Only the terms FAILING of the committed LEF fail, all its others pass (and
# committed = regenerated fails: the text differs), and every term of the
# regenerated LEF passes.
proc ::tlef::expect_committed_fails {out failing} {
    ::tlef::expect_line $out {^FAIL committed = regenerated}
    dict for {t r} [::tlef::terms $out committed] {
        set want [expr {$t in $failing ? "FAIL" : "PASS"}]
        if {$r ne $want} { error "committed term '$t': $r, want $want" }
    }
    foreach t $failing { if {![dict exists [::tlef::terms $out committed] $t]} { error "no committed term '$t'" } }
    dict for {t r} [::tlef::terms $out regenerated] { if {$r ne "PASS"} { error "regenerated term '$t': $r" } }
}
# Replace the antenna statement KIND of pin PIN in LEF text by VALUE.
proc ::tlef::set_antenna {text pin kind value} {
    set i [string first "  PIN $pin\n" $text]; set j [string first "  END $pin\n" $text]
    if {$i < 0 || $j < 0} { error "no PIN $pin" }
    set block [string range $text $i $j]
    set nb [regsub "$kind \[0-9.\]+ ;" $block "$kind $value ;"]
    if {$nb eq $block} { error "PIN $pin has no $kind" }
    return "[string range $text 0 [expr {$i-1}]]$nb[string range $text [expr {$j+1}] end]"
}
# The netlist's areas of the central cell (the main tree's build)
proc ::tlef::net_areas {} {
    set cn [::tlef::name $::T(root)]
    set f [file join $::T(root) build cells $::tlef::cell $cn.lvs.spice]
    if {![file exists $f]} { sh make -C $::T(root) --no-print-directory extract CELL=$::tlef::cell }
    return [lef::netlist_areas [slurp $f] $cn]
}
# one pin's gate area and Z's diffusion area, each side of the limit, the
# other pins as committed: past fails the antenna term of that pin alone,
# inside passes it
foreach {pin kind key} {B ANTENNAGATEAREA gate Z ANTENNADIFFAREA diff} {
    test lef/th23st/antenna-$pin-$key-each-side-of-the-limit [list apply {{pin kind key} {
        set want [dict get [::tlef::net_areas] $pin $key]
        foreach {side f} {past_above 1.01 inside_above 0.99 inside_below -0.99 past_below -1.01} {
            set v [format %.6f [expr {$want + $f*$::spec(lef_antenna_abs)}]]
            set text [::tlef::set_antenna [::tlef::committed_text] $pin $kind $v]
            set out [::tlef::planted antenna-$pin-$key-$side $text fail]
            if {[string match past_* $side]} {
                ::tlef::expect_committed_fails $out {{antenna areas = netlist}}
                set l [lsearch -inline -regexp [split $out \n] {^FAIL committed: antenna areas}]
                expect_true {[string match "*$pin $kind $v, netlist*" $l]} "$side: the pin is named: $l"
                expect_eq [regexp -all {netlist [a-z]+ area} $l] 1 "$side: one pin off: $l"
            } else {
                ::tlef::expect_committed_fails $out {}
            }
        }
    }} $pin $kind $key]
}
test lef/th23st/antenna-statement-dropped {
    set text [::tlef::committed_text]
    set bad [regsub {(PIN C\n(?:[^\n]*\n){2})    ANTENNAGATEAREA [0-9.]+ ;\n} $text {\1}]
    if {$bad eq $text} { error "the case changed nothing" }
    set out [::tlef::planted antenna-dropped $bad fail]
    ::tlef::expect_committed_fails $out {{antenna areas = netlist}}
    ::tlef::expect_line $out {^FAIL committed: antenna areas = netlist .*C no ANTENNAGATEAREA}
}
test lef/th23st/netlist-missing-or-garbled {
    set out [::tlef::planted netlist-missing [::tlef::committed_text] fail LEF_NETLIST=[file join $::tlef::dir nosuch.lvs.spice]]
    ::tlef::expect_line $out {^FAIL committed: antenna areas = netlist .*cannot read the netlist}
    ::tlef::expect_line $out {^FAIL regenerated: antenna areas = netlist}
    set cn [::tlef::name $::T(root)]
    set g [file join $::tlef::dir garbled.lvs.spice]
    ::tlef::spit $g [regsub { ad=[0-9.]+} [slurp [file join $::T(root) build cells $::tlef::cell $cn.lvs.spice]] ""]
    set out [::tlef::planted netlist-garbled [::tlef::committed_text] fail LEF_NETLIST=$g]
    ::tlef::expect_line $out {^FAIL committed: antenna areas = netlist .*has no ad=}
}
test lef/th23st/size-not-the-boundary {
    # 5.060 is a multiple of the site: only the boundary sees it
    set text [::tlef::committed_text]
    set bad [string map {"SIZE 5.520 BY 5.440 ;" "SIZE 5.060 BY 5.440 ;"} $text]
    if {$bad eq $text} { error "the case changed nothing" }
    set out [::tlef::planted size-off $bad fail]
    ::tlef::expect_committed_fails $out {{SIZE, ORIGIN = GDS boundary}}
}
test lef/th23st/gds-without-boundary {
    # a copy of the cell's GDS without its boundary: the terms that read the
    # boundary fail, the pin and layer checks still pass
    set cn [::tlef::name $::T(root)]
    set src [file join $::T(root) build cells $::tlef::cell $cn.gds]
    set g [file join $::tlef::dir noboundary.gds]
    file mkdir $::tlef::dir
    set py [file join $::tlef::dir strip.py]
    ::tlef::spit $py "import sys, klayout.db as db\nly = db.Layout(); ly.read(sys.argv\[1\])\nli = ly.find_layer(235, 4)\nly.clear_layer(li)\nly.write(sys.argv\[2\])\n"
    sh [::tlef::py] $py $src $g
    set out [::tlef::planted noboundary [::tlef::committed_text] fail LEF_GDS=$g]
    ::tlef::expect_line $out {^FAIL committed: SIZE, ORIGIN = GDS boundary .*cannot read the boundary}
    ::tlef::expect_line $out {^PASS committed: pins on shapes}
    ::tlef::expect_line $out {^PASS committed: routing layers = GDS}
}
test lef/th23st/obs-rect-dropped-or-extra {
    set text [::tlef::committed_text]
    set bad [string map {"        RECT 1.075 4.850 1.245 5.180 ;\n" ""} $text]
    if {$bad eq $text} { error "the case changed nothing" }
    set out [::tlef::planted obs-dropped $bad fail]
    ::tlef::expect_committed_fails $out {{routing layers = GDS}}
    ::tlef::expect_line $out {^FAIL committed: routing layers = GDS .*FAIL li1: drawn but not in the LEF}
    set bad [string map {"  OBS\n" "  OBS\n      LAYER met2 ;\n        RECT 1.000 1.000 2.000 2.000 ;\n"} $text]
    set out [::tlef::planted obs-extra $bad fail]
    ::tlef::expect_committed_fails $out {{routing layers = GDS}}
}
test lef/th23st/statement-not-judged {
    set text [::tlef::committed_text]
    set bad [string map {"  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;\n" "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n"} $text]
    if {$bad eq $text} { error "the case changed nothing" }
    set out [::tlef::planted shape $bad fail]
    ::tlef::expect_committed_fails $out {{every statement judged}}
}

# ---------------------------------------------------------------- statements outside the MACRO (the committed LEF, the kit's tech LEF)
proc ::tlef::techlef {} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
}
test lef/file/statements-outside-the-macro {
    set text [::tlef::committed_text]
    set tech [slurp [::tlef::techlef]]
    lassign [lef::file_check $text $tech] ok d
    expect_eq $ok 1 "the committed LEF: $d"
    foreach {what from to pat} {
        "VERSION dropped"          "VERSION 5.7 ;\n"        ""                               {0 VERSION statements}
        "DIVIDERCHAR dropped"      "  DIVIDERCHAR \"/\" ;\n" ""                              {0 DIVIDERCHAR statements}
        "BUSBITCHARS dropped"      "  BUSBITCHARS \"\[\]\" ;\n" ""                           {0 BUSBITCHARS statements}
        "END LIBRARY dropped"      "END LIBRARY"            ""                               {END LIBRARY missing}
        "VERSION twice"            "VERSION 5.7 ;\n"        "VERSION 5.7 ;\nVERSION 5.7 ;\n" {2 VERSION statements}
        "END LIBRARY twice"        "END LIBRARY"            "END LIBRARY\nEND LIBRARY"       {END LIBRARY 2 times}
        "another VERSION"          "VERSION 5.7 ;"          "VERSION 5.8 ;"                  {'VERSION 5.8', the tech LEF 'VERSION 5.7'}
        "another DIVIDERCHAR"      "DIVIDERCHAR \"/\""      "DIVIDERCHAR \"|\""              {the tech LEF 'DIVIDERCHAR "/"'}
        "a statement not judged"   "  BUSBITCHARS"          "  NOWIREEXTENSIONATPIN ON ;\n  BUSBITCHARS" {not judged by any term: 'NOWIREEXTENSIONATPIN ON'}
        "a block not judged"       "MACRO "                 "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMACRO " {not judged by any term: 'UNITS DATABASE MICRONS 1000'}
        "a statement after the end" "END LIBRARY"           "END LIBRARY\nVERSION 5.7 ;"     {END LIBRARY 1 times, at statement}
        "a comment (read as none)" "VERSION 5.7 ;\n"        "VERSION 5.7 ; # \"quoted\" words\n" {}
    } {
        set bad [string map [list $from $to] $text]
        if {$bad eq $text} { error "$what: the case changed nothing" }
        lassign [lef::file_check $bad $tech] ok d
        if {$pat eq ""} {
            expect_eq $ok 1 "$what: $d"
        } else {
            expect_eq $ok 0 "$what: $d"
            expect_true {[string first $pat $d] >= 0} "$what: '$pat' in '$d'"
        }
    }
    # two MACROs
    set i [string first "MACRO " $text]; set j [string first "END LIBRARY" $text]
    set m [string range $text $i [expr {$j-1}]]
    lassign [lef::file_check [string replace $text $i [expr {$j-1}] "$m[string map {brthold__th23st_1 other_1} $m]"] $tech] ok d
    expect_eq $ok 0 "two MACROs: $d"
    # the tech LEF without VERSION, garbled, or the LEF garbled
    lassign [lef::file_check $text [string map {"VERSION 5.7 ;" ""} $tech]] ok d
    expect_true {!$ok && [string match "*tech LEF has no VERSION*" $d]} "a tech LEF without VERSION: $d"
    lassign [lef::file_check $text "VERSION 5.7\n"] ok d
    expect_true {!$ok && [string match "*tech LEF not read*" $d]} "a garbled tech LEF: $d"
    lassign [lef::file_check "VERSION 5.7\nMACRO x\n" $tech] ok d
    expect_eq $ok 0 "a garbled LEF: $d"
}
# on the gate: a supply DIRECTION INPUT, VERSION dropped, a tech LEF missing
test lef/th23st/supply-direction-input {
    set text [::tlef::committed_text]
    set bad [string map {"  PIN VPWR\n    DIRECTION INOUT ;" "  PIN VPWR\n    DIRECTION INPUT ;"} $text]
    if {$bad eq $text} { error "the case changed nothing" }
    set out [::tlef::planted vpwr-input $bad fail]
    ::tlef::expect_committed_fails $out {{supply pin directions}}
    ::tlef::expect_line $out {^FAIL committed: supply pin directions .*VPWR DIRECTION 'INPUT', want INOUT}
}
test lef/th23st/version-dropped {
    set text [::tlef::committed_text]
    set bad [string map {"VERSION 5.7 ;\n" ""} $text]
    if {$bad eq $text} { error "the case changed nothing" }
    set out [::tlef::planted version-dropped $bad fail]
    ::tlef::expect_committed_fails $out {{statements outside the MACRO}}
    set out [::tlef::planted techlef-missing $text fail SO_TECHLEF=[file join $::tlef::dir nosuch.tlef]]
    ::tlef::expect_line $out {^FAIL kit site unithd}
    ::tlef::expect_line $out {^FAIL committed: statements outside the MACRO .*did not read}
}
# a net renamed in a copy of the devices-only netlist (C -> CX: on the
# .subckt line and the devices, on the devices only, on the .subckt line
# only), with the committed LEF as it is and with C's ANTENNAGATEAREA
# dropped: the antenna term fails (it passed with C's statement dropped and
# the net renamed, the pin read as area 0)
test lef/th23st/netlist-net-renamed {
    set cn [::tlef::name $::T(root)]
    set src [slurp [file join $::T(root) build cells $::tlef::cell $cn.lvs.spice]]
    set lines [split $src \n]
    set sub [lsearch -regexp $lines {^\.subckt }]
    set all [regsub -all {(?n)(\s)C(\s|$)} $src {\1CX\2}]
    set devs [join [lmap l $lines {expr {[string match .subckt* $l] ? $l : [regsub -all {(\s)C(\s|$)} $l {\1CX\2}]}}] \n]
    set subonly [join [lreplace $lines $sub $sub [regsub {(\s)C(\s)} [lindex $lines $sub] {\1CX\2}]] \n]
    foreach t [list $all $devs $subonly] { if {$t eq $src} { error "a renaming changed nothing" } }
    set noC [regsub {(PIN C\n(?:[^\n]*\n){2})    ANTENNAGATEAREA [0-9.]+ ;\n} [::tlef::committed_text] {\1}]
    foreach {what net pat} [list all $all {C is no port.*no device of the netlist is on a net C} devices $devs {no device of the netlist is on a net C} subckt $subonly {C is no port}] {
        set f [file join $::tlef::dir renamed_$what.lvs.spice]
        ::tlef::spit $f $net
        foreach {lefwhat text} [list committed [::tlef::committed_text] noC $noC] {
            set out [::tlef::planted renamed-$what-$lefwhat $text fail LEF_NETLIST=$f]
            ::tlef::expect_line $out "^FAIL committed: antenna areas = netlist .*$pat"
            ::tlef::expect_line $out "^FAIL regenerated: antenna areas = netlist .*$pat"
        }
    }
}
# Every statement of the committed LEF the writer could stop writing: each
# line dropped alone, and each statement line other than LAYER and RECT
# written twice, must fail a term of the committed LEF other than the text
# comparison. The terms read in Tcl (parse, MACRO, statements outside the
# MACRO, the macro checks, the antenna check against the main tree's
# netlist, SIZE and ORIGIN against the GDS boundary) are run here; a line
# they all pass (a LAYER or RECT line) is judged by the whole gate, for each
# LAYER line and the first RECT after each (the other RECT lines, of the
# same kind, are not run here: tests/t_lef.tcl's obs-rect-dropped-or-extra
# and the c-06 cases drop others).
test lef/th23st/every-statement-dropped-or-twice {
    set cn [::tlef::name $::T(root)]
    set b [file join $::T(root) build cells $::tlef::cell]
    set ntext [slurp [file join $b $cn.lvs.spice]]
    set areas [lef::netlist_areas $ntext $cn]; set ports [lef::netlist_ports $ntext $cn]
    set box [string range [sh [::tlef::py] [file join $::T(root) scripts lib gdsbox.py] [file join $b $cn.gds] $cn] 9 end]
    set tech [slurp [::tlef::techlef]]
    source [file join $::T(root) cells $::tlef::cell cell.tcl]
    set def $cell
    set fails {apply {{text cn def areas ports box tech} {
        if {[catch {lef::parse $text} macros]} { return "parse" }
        if {![dict exists $macros $cn] || [dict size $macros] != 1} { return "MACRO" }
        if {![lindex [lef::file_check $text $tech] 0]} { return "outside the MACRO" }
        set m [dict get $macros $cn]
        foreach r [lef::macro_checks $m $def 0.46] { if {![lindex $r 1]} { return [lindex $r 0] } }
        if {![lindex [lef::antenna_check $m $areas $def $::spec(lef_antenna_abs) $ports] 0]} { return "antenna" }
        if {![lindex [lef::boundary_check $m $box] 0]} { return "boundary" }
        return ""
    }}}
    set text [::tlef::committed_text]
    expect_eq [{*}$fails $text $cn $def $areas $ports $box $tech] "" "the committed LEF passes the Tcl terms"
    set lines [split $text \n]
    set bad {}; set ngate 0; set prev ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [string trim [lindex $lines $i]]
        if {$l eq ""} continue
        set kinds [expr {[regexp {^(LAYER|RECT) } $l] || ![string match "*;" $l] ? {dropped} : {dropped twice}}]
        foreach how $kinds {
            set nl [expr {$how eq "dropped" ? [lreplace $lines $i $i] : [linsert $lines $i [lindex $lines $i]]}]
            set t [join $nl \n]
            if {[{*}$fails $t $cn $def $areas $ports $box $tech] ne ""} continue
            if {[string match "LAYER *" $l] || ([string match "RECT *" $l] && [string match "LAYER *" $prev])} {
                incr ngate
                set out [::tlef::planted sweep-$i $t fail]
                set cf [lsearch -all -inline [dict values [::tlef::terms $out committed]] FAIL]
                if {![llength $cf]} { lappend bad "line [expr {$i+1}] '$l' $how: no term of the committed LEF fails on the gate" }
            } elseif {![string match "RECT *" $l]} {
                lappend bad "line [expr {$i+1}] '$l' $how: every Tcl term passes"
            }
        }
        set prev $l
    }
    expect_eq $bad {} "statements that no term misses"
    expect_true {$ngate > 5} "lines judged by the whole gate: $ngate"
}

# ================================================================ case c-06
# tests/fixtures/c-06/ (copied from the shared cases): antenna_areas.csv and
# cell_areas.csv, known answers made apart from this project's code from the
# layouts of 5d729b9; lef_antenna_dropped.patch, a deliberate test bug (the
# LEF step drops every antenna statement; the committed LEFs regenerated
# with it).
set ::tlef::c06 [file join $::T(root) tests fixtures c-06]
proc ::tlef::csv {f} {
    set lines [lmap l [split [string trim [slurp $f]] \n] {string trim $l}]
    set head [split [lindex $lines 0] ,]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set r [split $l ,]
        if {[llength $r] != [llength $head]} { error "$f: line '$l' has [llength $r] fields, the head [llength $head]" }
        set d [dict create]
        foreach h $head v $r { dict set d $h $v }
        lappend rows $d
    }
    if {![llength $rows]} { error "$f has no rows" }
    return $rows
}
# The cell folder of each cell name (cells/*/cell.tcl of tree DIR)
proc ::tlef::cellkeys {dir} {
    set k [dict create]
    foreach d [glob -directory [file join $dir cells] -type d *] {
        if {![file exists [file join $d cell.tcl]]} continue
        source [file join $d cell.tcl]
        dict set k [dict get $cell name] [file tail $d]
    }
    return $k
}
# Problems of the committed LEFs of tree DIR against the case's known answers,
# within TOL um2: every antenna statement of the six cells is a row of
# antenna_areas.csv (gate -> ANTENNAGATEAREA, diffusion -> ANTENNADIFFAREA)
# and every row a statement; SIZE is cell_areas.csv's boundary.
proc ::tlef::c06_problems {dir tol} {
    set p {}
    set keys [::tlef::cellkeys $dir]
    set want [dict create]
    foreach r [::tlef::csv [file join $::tlef::c06 antenna_areas.csv]] {
        set kind [dict get {gate ANTENNAGATEAREA diffusion ANTENNADIFFAREA} [dict get $r kind]]
        dict set want [dict get $r cell] "[dict get $r pin] $kind" [dict get $r um2]
    }
    foreach r [::tlef::csv [file join $::tlef::c06 cell_areas.csv]] {
        set cn [dict get $r cell]
        if {![dict exists $keys $cn]} { lappend p "$cn: no cell definition names it"; continue }
        set m [dict get [lef::parse [slurp [file join $dir cells [dict get $keys $cn] $cn.lef]]] $cn]
        lassign [dict get $m size] w h
        if {abs($w - [dict get $r boundary_width_um]) >= 0.0005 || abs($h - [dict get $r boundary_height_um]) >= 0.0005} {
            lappend p "$cn: SIZE $w BY $h, known boundary [dict get $r boundary_width_um] x [dict get $r boundary_height_um]"
        }
        set got [dict create]
        dict for {pin pd} [dict get $m pins] {
            foreach st [dict get $pd antenna] { dict set got "$pin [lindex $st 0]" [lindex $st 1] }
        }
        set w [expr {[dict exists $want $cn] ? [dict get $want $cn] : {}}]
        dict for {k v} $w {
            if {![dict exists $got $k]} { lappend p "$cn $k: missing, known $v"; continue }
            set g [dict get $got $k]
            if {!([string is double -strict $g] && abs($g - $v) <= $tol)} { lappend p "$cn $k: $g, known $v" }
        }
        dict for {k v} $got { if {![dict exists $w $k]} { lappend p "$cn $k $v: not in the known answers" } }
    }
    if {[lsort [dict keys $keys]] ne [lsort [lmap r [::tlef::csv [file join $::tlef::c06 cell_areas.csv]] {dict get $r cell}]]} {
        lappend p "the cells of the tree {[lsort [dict keys $keys]]} are not those of cell_areas.csv"
    }
    return $p
}
test lef/c-06/committed-carry-the-known-answers {
    expect_eq [::tlef::c06_problems $::T(root) $::spec(lef_antenna_abs)] {} "problems against the known answers"
}
# the known-answer check itself, each side of its limit: one figure of
# antenna_areas.csv (brthold__th23st_1 B, 0.5130) written into a copy's LEF
# at the known answer plus or minus 1.01 / 0.99 times the limit
test lef/c-06/known-answer-check-each-side-of-the-limit {
    set dir [tree_copy lef-c06-limit]
    set f [file join $dir cells th23st brthold__th23st_1.lef]
    set orig [slurp $f]
    foreach {side fac} {past_above 1.01 inside_above 0.99 inside_below -0.99 past_below -1.01} {
        set v [format %.6f [expr {0.5130 + $fac*$::spec(lef_antenna_abs)}]]
        spit $f [::tlef::set_antenna $orig B ANTENNAGATEAREA $v]
        set p [::tlef::c06_problems $dir $::spec(lef_antenna_abs)]
        if {[string match past_* $side]} {
            expect_eq $p [list "brthold__th23st_1 B ANTENNAGATEAREA: $v, known 0.5130"] "$side"
        } else {
            expect_eq $p {} "$side ($v)"
        }
    }
    # a known row dropped from the LEF, and the CSV's cell missing
    spit $f [regsub {    ANTENNADIFFAREA [0-9.]+ ;\n} $orig ""]
    expect_eq [::tlef::c06_problems $dir $::spec(lef_antenna_abs)] [list "brthold__th23st_1 Z ANTENNADIFFAREA: missing, known 0.3235"] "Z's diffusion dropped"
}
# The deliberate test bug of c-06 on a tree copy: the committed LEFs lose
# their antenna statements, and the LEF step of the copy writes none. Each
# cell's gate on the copy (its committed LEF against the LEF its own step
# regenerates, with the main tree's GDS and netlist: the patch leaves the
# layouts alone) must fail on the antenna term, for the committed and the
# regenerated LEF, while the two LEFs are equal (the only comparison CI made
# before); and the committed LEFs miss the known answers.
test lef/c-06/antenna-dropped-fails {
    set dir [tree_copy lef-c06-antenna-dropped]
    sh patch -d $dir -p1 --no-backup-if-mismatch -i [file join $::tlef::c06 lef_antenna_dropped.patch]
    set p [::tlef::c06_problems $dir $::spec(lef_antenna_abs)]
    expect_eq [llength $p] [llength [::tlef::csv [file join $::tlef::c06 antenna_areas.csv]]] "known answers missing in the copy: $p"
    set keys [::tlef::cellkeys $dir]
    expect_eq [dict size $keys] 6 "cells of the copy"
    dict for {cn key} $keys {
        set b [file join $::T(root) build cells $key]
        if {![file exists [file join $b $cn.gds]] || ![file exists [file join $b $cn.lvs.spice]]} {
            sh make -C $::T(root) --no-print-directory gds extract CELL=$key
        }
        sh make -C $dir --no-print-directory lef CELL=$key
        expect_true {[string first ANTENNA [slurp [file join $dir build cells $key $cn.lef]]] < 0} "$cn: the copy's LEF step writes no antenna statement"
        set out [must_fail make -C $dir --no-print-directory lef-compare CELL=$key \
            LEF_GDS=[file join $b $cn.gds] LEF_NETLIST=[file join $b $cn.lvs.spice]]
        ::tlef::expect_line $out {^PASS committed = regenerated}
        ::tlef::expect_line $out {^FAIL committed: antenna areas = netlist .*no ANTENNAGATEAREA}
        ::tlef::expect_line $out {^FAIL regenerated: antenna areas = netlist .*no ANTENNAGATEAREA}
        foreach which {committed regenerated} {
            dict for {t r} [::tlef::terms $out $which] {
                if {$r eq "FAIL" && $t ne "antenna areas = netlist"} { error "$cn: $which term '$t' fails too" }
            }
        }
    }
}
# the reader of the known answers: a garbled or empty file fails
test lef/c-06/csv-reader-garbled-fails {
    set f [file join $::tlef::dir garbled.csv]
    foreach {what text} [list "a short line" "cell,pin,kind,um2\nbrthold__th12_1,A,gate\n" "a head alone" "cell,pin,kind,um2\n" "empty" ""] {
        ::tlef::spit $f $text
        if {![catch {::tlef::csv $f} r]} { error "$what: read as {$r}" }
    }
    if {![catch {::tlef::csv [file join $::tlef::dir nosuch.csv]}]} { error "a missing file read" }
}
