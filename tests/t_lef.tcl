# LEF gate (make lefcheck): the comparer, parser and macro checks on synthetic
# LEF text; the pin-on-shape checker on a synthetic GDS; then the central
# cell and its planted faults (tests/cases/lef/).
source [file join $::T(root) scripts lef lefcheck.tcl]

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
    set b [string map {"    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        RECT 0.645" "    PORT\n      LAYER li1 ;\n        RECT 0.645"} $::tlef::lef]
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
    if {![file exists $regen] || ![file exists $gds]} {
        sh make -C $::T(root) --no-print-directory gds lef CELL=$::tlef::cell
    }
    set cmd [list make -C $dir --no-print-directory lef-compare CELL=$::tlef::cell \
                 LEF_REGEN=$regen LEF_GDS=$gds {*}$args]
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
}
test lef/th23st/wrong-kit-nokit {
    set dir [tree_copy lef-nokit]
    ::tlef::compare $dir fail PDK=nokit
    must_fail make -C $::T(root) --no-print-directory lefcheck CELL=$::tlef::cell PDK=nokit
}
