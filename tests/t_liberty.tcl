# Gate 4, the Liberty gate (mk/liberty.mk, scripts/liberty/): the arc
# derivation, checker and writer procs on synthetic inputs, the gate on the
# committed file for every cell of $(CELLS) (one fresh regeneration and one run
# of the separate bench), then each planted fault of tests/cases/liberty/ on a
# tree copy, judged against that one regeneration. The faults are planted in
# brthold__th23st_1. Then the checks of the entries no simulation gives (area
# against the GDS boundary, attrs against the definition, spec/values.tcl and
# the kit's Liberty file): their procs on planted copies of the committed
# file, one cell or one entry off while the rest are right, each side of the
# area's limit, each entry dropped or written twice; the header's words made
# from the run's settings (synthetic raw files) and checked by regen; and the
# case c-06 (tests/fixtures/c-06/): the committed file
# carries its known areas, and its deliberate test bug (the writer halves
# each area) fails the gate on a tree copy.
source [file join $::T(root) scripts liberty common.tcl]
source [file join $::T(root) scripts liberty libparse.tcl]
source [file join $::T(root) scripts liberty checks.tcl]
source [file join $::T(root) scripts liberty write_lib.tcl]
source [file join $::T(root) scripts liberty char.tcl]

namespace eval ::tlib {}
set ::tlib::cellkey th23st
set ::tlib::cell [lc::celldef $::tlib::cellkey]
set ::tlib::cname [dict get $::tlib::cell name]
set ::tlib::libname brthold__[dict get [spice::corner tt] kitlib]
set ::tlib::fresh   [file join $::T(build) liberty $::tlib::libname.lib]
set ::tlib::raw     [file join $::T(build) liberty $::tlib::cellkey char raw.tcl]
set ::tlib::indep   [file join $::T(build) liberty $::tlib::cellkey indep indep.tcl]
set ::tlib::netlist [file join $::T(build) cells $::tlib::cellkey $::tlib::cname.rc.spice]
set ::tlib::gate_ok 0
# the cells of the library ($(CELLS) of the Makefile) and the committed file
set ::tlib::cells [split [exec make -s -C $::T(root) --no-print-directory print-cells] " "]
set ::tlib::committed [file join $::T(root) lib $::tlib::libname.lib]
# the kit's Liberty file of the corner (the attrs check) and the central
# cell's GDS (the area check)
set ::tlib::kitlib [lindex [exec make -s -C $::T(root) --no-print-directory liberty-vars] 1]
set ::tlib::gds [file join $::T(build) cells $::tlib::cellkey $::tlib::cname.gds]

# The gate of a tree copy DIR against the one fresh regeneration and bench run.
#   mode pass|fail; extra gate.tcl options in args
proc ::tlib::gate {dir mode args} {
    foreach f [list $::tlib::fresh $::tlib::indep] {
        if {![file exists $f]} { error "no fresh regeneration output $f (the liberty/gate test makes it)" }
    }
    set cmd [list tclsh [file join $dir scripts liberty gate.tcl] -cell $::tlib::cellkey \
        -lib [file join $dir lib $::tlib::libname.lib] -fresh $::tlib::fresh -indep $::tlib::indep \
        -netlist $::tlib::netlist -verilog [file join $dir cells $::tlib::cellkey $::tlib::cname.v] \
        -gds $::tlib::gds -kitlib $::tlib::kitlib -out [file join $dir build gate] {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
# The verdict of each check in a gate's output: dict name -> PASS|FAIL
proc ::tlib::verdicts {out} {
    set v [dict create]
    foreach l [split $out \n] {
        if {[regexp {^(PASS|FAIL) \((\w+)\)} $l -> r n]} {
            if {![dict exists $v $n] || $r eq "FAIL"} { dict set v $n $r }
        }
    }
    return $v
}
# Expect exactly the checks in FAILS to fail, the others of the run to pass.
proc ::tlib::expect_fails {out fails} {
    set v [::tlib::verdicts $out]
    if {![dict size $v]} { error "no check verdicts in the gate's output" }
    dict for {n r} $v {
        set want [expr {$n in $fails ? "FAIL" : "PASS"}]
        if {$r ne $want} { error "check $n: $r, want $want" }
    }
    foreach n $fails { if {![dict exists $v $n]} { error "check $n did not run" } }
}
proc ::tlib::copy_with {name patch} {
    set dir [tree_copy liberty_$name]
    if {$patch ne ""} { apply_case $dir liberty/$patch }
    return $dir
}

# ------------------------------------------------------------ synthetic files
# A small library of one cell with a 3x4 delay table; ENTRY overrides one value
# of cell_rise: {row col value}.
proc ::tlib::synth {{rise {}} {cap 0.0030000000} {extra ""}} {
    set m {{0.0100 0.0200 0.0300 0.0400} {0.2000 0.2100 0.2200 0.2300} {0.5000 0.5100 0.5200 0.5300}}
    if {$rise ne ""} {
        foreach {r c v} $rise { lset m $r $c $v }
    }
    set rows [lmap r $m {string cat "\"" [join $r {, }] "\""}]
    return "/* synthetic */
library (\"syn\") {
    time_unit : \"1ns\";
    cell (\"c1\") {
        area : 1.0;
        cell_leakage_power : 0.0100000000;
        leakage_power () { value : 0.0100000000; when : \"A\"; }
        pin (\"A\") { direction : \"input\"; capacitance : $cap; }
        pin (\"Z\") {
            direction : \"output\";
            function : \"A\";
            $extra
            internal_power () {
                related_pin : \"A\";
                rise_power (\"p\") { index_1(\"0.01, 0.1\"); index_2(\"0.001, 0.01\"); values(\"0.0100, 0.0200\", \"0.0300, 0.0400\"); }
            }
            timing () {
                related_pin : \"A\";
                cell_rise (\"t\") {
                    index_1(\"0.01, 0.1, 1.0\");
                    index_2(\"0.001, 0.01, 0.1, 1.0\");
                    values([join $rows ", \\\n                        "]);
                }
            }
        }
    }
}
"
}
set ::tlib::regen_tol [lg::regen_tol]
proc ::tlib::cmp {got ref} {
    return [lp::compare $got $ref $::tlib::regen_tol]
}

# ================================================================ reader
test liberty/parse-reads-the-committed-file {
    set tree [lp::parse [lc::slurp $::tlib::committed]]
    set c [lp::find [lindex $tree 0 3] cell $::tlib::cname]
    set z [lp::find [lindex $c 3] pin Z]
    expect_eq [llength [lp::groups $z timing]] 3 "timing groups"
    expect_eq [llength [lp::groups $z internal_power]] 3 "internal_power groups"
    expect_eq [llength [lp::groups $c leakage_power]] 11 "leakage states"
    expect_eq [lp::attr $z function] {(A&B)|(A&C)|(B&C)|(Z&(A|B|C))} "function"
}

# every cell of the committed file: one timing and one internal_power group an
# input, one leakage state for each input vector and Z the function holds, the
# function of its definition; every cell of $(CELLS) is in the file; the cells
# are in the writer's fixed order
test liberty/committed-file-holds-each-cell {
    set tree [lp::parse [lc::slurp $::tlib::committed]]
    set names {}
    foreach nd [lindex $tree 0 3] { if {[lindex $nd 1] eq "cell"} { lappend names [lindex $nd 2] } }
    expect_eq [lg::cell_order $names] {} "order of the cells"
    foreach key $::tlib::cells {
        set n [dict get [lc::celldef $key] name]
        expect_true {$n in $names} "$n (of CELLS) in the committed file"
    }
    foreach n $names {
        set def [lc::celldef [file tail [wl::celldir $n]]]
        set c [lp::find [lindex $tree 0 3] cell $n]
        set z [lp::find [lindex $c 3] pin [lindex [dict get $def outputs] 0]]
        set rel [lsort [lmap g [lp::groups $z timing] {lp::attr $g related_pin}]]
        expect_eq $rel [lsort [dict get $def inputs]] "$n: related pins of the timing groups"
        expect_eq [llength [lp::groups $z internal_power]] [llength [dict get $def inputs]] "$n: internal_power groups"
        set whens [lmap g [lp::groups $c leakage_power] {lp::attr $g when}]
        set want [lmap st [la::states $def] {wl::when [dict get $def inputs] {*}$st}]
        expect_eq $whens $want "$n: leakage states"
        expect_eq [lp::attr $z function] [dict get $def function] "$n: function"
    }
}

# the side inputs named in the committed file's notes are those the function
# gives: TH12 rises and falls with the other input at 0, TH22 rises with the
# other at 1 and falls with it at 0, TH23 rises with one other at 1
test liberty/committed-file-arcs-of-th12-th22-th23 {
    set text [lc::slurp $::tlib::committed]
    foreach {n lines} {
        brthold__th12_1   {{A rise: with B=0} {A fall: with B=0} {B rise: with A=0} {B fall: with A=0}}
        brthold__th22st_1 {{A rise: with B=1} {A fall: with B=0} {B rise: with A=1} {B fall: with A=0}}
        brthold__th23st_1 {{A rise: with B=1 C=0; B=0 C=1 } {A fall: with B=0 C=0}}
    } {
        if {![regexp "\n   $n \\(from \\S+\\):\n((?:     \[^\n\]*\n)+)" $text -> block]} { error "no notes of $n in the committed file" }
        foreach l $lines {
            expect_true {[string first "     $l" $block] >= 0} "$n: note '$l' in\n$block"
        }
    }
}

test liberty/parse-unreadable-text-fails {
    set good [::tlib::synth]
    lp::parse $good
    foreach {what bad} [list \
        "a line of words"     [string map {"area : 1.0;" "area is one;"} $good] \
        "an unclosed string"  [string map {"function : \"A\";" "function : \"A;"} $good] \
        "a character not Liberty" [string map {"area : 1.0;" "area : 1.0; #"} $good] \
        "a missing semicolon" [string map {"area : 1.0;" "area : 1.0"} $good] \
        "an unclosed group"   [string range $good 0 end-3] \
        "text after the library" "$good\nextra : 1;\n" \
        "an empty file"       ""] {
        if {![catch {lp::parse $bad} err]} { error "$what: parsed without an error" }
    }
}

# ================================================================ comparer
test liberty/compare-equal-files-pass {
    lassign [::tlib::cmp [::tlib::synth] [::tlib::synth]] problems worst
    expect_eq $problems {} "problems"
    expect_eq [lindex $worst 0] 0 "largest ratio"
}

# one entry off among the 12 of the table: exactly that entry is named
test liberty/compare-one-entry-off-among-many {
    foreach {r c} {0 0  1 2  2 3} {
        set ref [::tlib::synth]
        set v [lindex {{0.0100 0.0200 0.0300 0.0400} {0.2000 0.2100 0.2200 0.2300} {0.5000 0.5100 0.5200 0.5300}} $r $c]
        set got [::tlib::synth [list $r $c [expr {$v*1.02 + 0.001}]]]
        lassign [::tlib::cmp $got $ref] problems worst
        expect_eq [llength $problems] 1 "problems with entry $r,$c off"
        set idx [expr {$r*4+$c}]
        expect_true {[string match "*cell_rise(t)#0/values#0\\\[$idx\\\]*" [lindex $problems 0]]} "the problem names entry $idx: [lindex $problems 0]"
    }
}

# max(rel*|ref|, abs), each term the larger in turn, each side of the limit
test liberty/compare-tolerance-rel-and-abs-both-sides {
    # 0.5000 (row 2, col 0): 1 % = 5 ps > 0.5 ps
    foreach {v want} {0.5049 pass 0.5051 fail 0.4951 pass 0.4949 fail} {
        lassign [::tlib::cmp [::tlib::synth [list 2 0 $v]] [::tlib::synth]] problems
        expect_eq [expr {[llength $problems] ? "fail" : "pass"}] $want "0.5000 -> $v (relative term larger)"
    }
    # 0.0100 (row 0, col 0): 1 % = 0.1 ps < 0.5 ps
    foreach {v want} {0.0104 pass 0.0106 fail 0.0096 pass 0.0094 fail} {
        lassign [::tlib::cmp [::tlib::synth [list 0 0 $v]] [::tlib::synth]] problems
        expect_eq [expr {[llength $problems] ? "fail" : "pass"}] $want "0.0100 -> $v (absolute term larger)"
    }
}

# the largest |diff|/tolerance reported: two unequal deviations in both orders
test liberty/compare-worst-both-orders {
    foreach {a b wantidx} {0.0102 0.0104 1  0.0104 0.0102 0} {
        set got [::tlib::synth [list 0 0 $a 0 1 [expr {0.0200 - 0.0100 + $b}]]]
        lassign [::tlib::cmp $got [::tlib::synth]] problems worst
        expect_eq $problems {} "problems"
        expect_eq [lindex $worst 2] $wantidx "entry of the largest deviation ($a, $b)"
        expect_near [lindex $worst 0] 0.8 0 1e-9 "largest ratio"
    }
}

test liberty/compare-structure-and-other-kinds {
    # an entry more, an entry less, another text
    lassign [::tlib::cmp [::tlib::synth {} 0.0030000000 "max_capacitance : 0.1;"] [::tlib::synth]] p
    expect_true {[llength $p] && [string match "extra:*max_capacitance*" [lindex $p 0]]} "an extra attribute: $p"
    lassign [::tlib::cmp [::tlib::synth] [::tlib::synth {} 0.0030000000 "max_capacitance : 0.1;"]] p
    expect_true {[llength $p] && [string match "missing:*max_capacitance*" [lindex $p 0]]} "a missing attribute: $p"
    lassign [::tlib::cmp [string map {"function : \"A\"" "function : \"!A\""} [::tlib::synth]] [::tlib::synth]] p
    expect_eq [llength $p] 1 "another function"
    # capacitance: 1 % of 3 fF is past 1e-6 pF; just inside passes
    lassign [::tlib::cmp [::tlib::synth {} 0.0030310000] [::tlib::synth]] p
    expect_eq [llength $p] 1 "capacitance 1.03 % off"
    lassign [::tlib::cmp [::tlib::synth {} 0.0030290000] [::tlib::synth]] p
    expect_eq [llength $p] 0 "capacitance 0.97 % off"
    # leakage and internal power entries are compared too
    lassign [::tlib::cmp [string map {"value : 0.0100000000" "value : 0.0101100000"} [::tlib::synth]] [::tlib::synth]] p
    expect_eq [llength $p] 1 "leakage 1.1 % off"
    lassign [::tlib::cmp [string map {"\"0.0300, 0.0400\"" "\"0.0300, 0.0405\""} [::tlib::synth]] [::tlib::synth]] p
    expect_eq [llength $p] 1 "internal power 1.25 % off"
}

# ================================================================ writer and bench procs
test liberty/writer-worst-both-orders {
    expect_eq [wl::worst 0.2 0.3] 0.3 "worst of (0.2, 0.3)"
    expect_eq [wl::worst 0.3 0.2] 0.3 "worst of (0.3, 0.2)"
    expect_eq [wl::worst_matrix {{1 5} {4 0}} {{3 2} {4 1}}] {{3 5} {4 1}} "worst of two tables"
    expect_eq [wl::worst_matrix {{3 2} {4 1}} {{1 5} {4 0}}] {{3 5} {4 1}} "worst of two tables, other order"
    expect_eq [wl::greatest {0.0005 0.06 0.002}] 0.06 "greatest load"
    expect_eq [wl::greatest {0.06 0.0005 0.002}] 0.06 "greatest load, other order"
    expect_eq [wl::count_greater {{1 5}} {{3 2}}] 1 "points where the first is greater"
}

# ================================================================ arcs from the function
# The Z-rise and Z-fall side assignments of each pin, from the function text
proc ::tlib::arcs_text {def} {
    set out {}
    dict for {p a} [la::arcs $def] {
        foreach e {rise fall} { lappend out "$p $e: [join [lmap x [dict get $a $e] {la::desc $x}] {; }]" }
    }
    return $out
}
proc ::tlib::expect_lines {got want what} { expect_eq $got [lrange $want 0 end] $what }
proc ::tlib::fdef {name inputs fn} {
    return [dict create name $name inputs $inputs outputs Z function $fn]
}
set ::tlib::arcs_test_body {
    # the cells of the library, from their definitions
    ::tlib::expect_lines [::tlib::arcs_text [lc::celldef th23st]] {
        {A rise: B=1 C=0; B=0 C=1} {A fall: B=0 C=0}
        {B rise: A=1 C=0; A=0 C=1} {B fall: A=0 C=0}
        {C rise: A=1 B=0; A=0 B=1} {C fall: A=0 B=0}} "TH23"
    foreach c {th23ss th23cg} { ::tlib::expect_lines [::tlib::arcs_text [lc::celldef $c]] [::tlib::arcs_text [lc::celldef th23st]] $c }
    # TH22 (C-element): rises when the second input rises, falls when the last falls
    ::tlib::expect_lines [::tlib::arcs_text [lc::celldef th22st]] {{A rise: B=1} {A fall: B=0} {B rise: A=1} {B fall: A=0}} "TH22"
    # TH12 (OR2): rises with the other input at 0 (at 1, Z is 1 already)
    ::tlib::expect_lines [::tlib::arcs_text [lc::celldef th12]] {{A rise: B=0} {A fall: B=0} {B rise: A=0} {B fall: A=0}} "TH12"
    # a gate that is not in the library: TH34w2 (A weighs 2), no code change
    set th34w2 [::tlib::fdef th34w2 {A B C D} {(A&B)|(A&C)|(A&D)|(B&C&D)|(Z&(A|B|C|D))}]
    ::tlib::expect_lines [::tlib::arcs_text $th34w2] {
        {A rise: B=1 C=0 D=0; B=0 C=1 D=0; B=1 C=1 D=0; B=0 C=0 D=1; B=1 C=0 D=1; B=0 C=1 D=1} {A fall: B=0 C=0 D=0}
        {B rise: A=1 C=0 D=0; A=0 C=1 D=1} {B fall: A=0 C=0 D=0}
        {C rise: A=1 B=0 D=0; A=0 B=1 D=1} {C fall: A=0 B=0 D=0}
        {D rise: A=1 B=0 C=0; A=0 B=1 C=1} {D fall: A=0 B=0 C=0}} "TH34w2"
    # TH22 without hysteresis (AND2): rises with the other at 1, falls with it at 1
    ::tlib::expect_lines [::tlib::arcs_text [::tlib::fdef and2 {A B} {A&B}]] {{A rise: B=1} {A fall: B=1} {B rise: A=1} {B fall: A=1}} "AND2"
    # the other spellings of Liberty functions read the same
    ::tlib::expect_lines [::tlib::arcs_text [::tlib::fdef th22b {A B} {A*B + Z*(A+B)}]] [::tlib::arcs_text [lc::celldef th22st]] "TH22 written with * and +"
    foreach {fn vals want} {{A'|B} {A 1 B 0} 0  {(A&B)'} {A 1 B 1} 0  {(A&B)'} {A 1 B 0} 1  {!A^B} {A 0 B 1} 0} {
        expect_eq [la::eval $fn $vals] $want "$fn at $vals"
    }
}
test liberty/arcs-derived-from-the-function $::tlib::arcs_test_body
# the test above with its helper procs, as a script (run on a patched copy)
proc ::tlib::unit_test_text {} {
    set s "namespace eval ::tlib {}\n"
    foreach p {::tlib::arcs_text ::tlib::expect_lines ::tlib::fdef} {
        append s [list proc $p [info args $p] [info body $p]] "\n"
    }
    append s [list test liberty/arcs-derived-from-the-function $::tlib::arcs_test_body] "\n"
    return $s
}

test liberty/arcs-bench-decks-and-side-waveforms {
    # TH23: two benches a pin; the second one's fall repeats the first's and is not run
    set d [la::decks [lc::celldef th23st]]
    expect_eq [lmap x $d {dict get $x deck}] {arc_A_B arc_A_C arc_B_A arc_B_C arc_C_A arc_C_B} "TH23 benches"
    expect_eq [lmap x $d {dict get $x use_fall}] {1 0 1 0 1 0} "TH23 benches with a fall"
    expect_eq [la::side_steps [lindex $d 0] B] {{s_up 1} {s_dn 0}} "TH23 A with B: B rises, then falls"
    expect_eq [la::side_steps [lindex $d 0] C] {} "TH23 A with B: C stays 0"
    # TH12: one bench a pin, the other input held at 0 throughout
    set d [la::decks [lc::celldef th12]]
    expect_eq [lmap x $d {dict get $x deck}] {arc_A_0 arc_B_0} "TH12 benches"
    expect_eq [la::side_steps [lindex $d 0] B] {} "TH12 A: B stays 0"
    # TH22: the other input rises before and falls before the pin
    set d [la::decks [lc::celldef th22st]]
    expect_eq [la::side_steps [lindex $d 1] A] {{s_up 1} {s_dn 0}} "TH22 B with A"
    # AND2: the other input rises and stays at 1 for the fall
    set d [la::decks [::tlib::fdef and2 {A B} {A&B}]]
    expect_eq [la::side_steps [lindex $d 0] B] {{s_up 1}} "AND2 A with B"
    # a fall assignment that needs a side to rise and another to fall: the
    # rise first, the fall after a lag (Z held by the rise)
    set dk [dict create deck x pin A rise {B 1 C 0} fall {B 0 C 1} use_rise 1 use_fall 1]
    expect_eq [list [la::side_steps $dk B] [la::side_steps $dk C]] {{{s_up 1} {s_dn_lag 0}} {{s_dn 1}}} "side steps with a lag"
}

test liberty/arcs-leakage-states {
    expect_eq [la::states [lc::celldef th23st]] {{{0 0 0} 0} {{0 0 1} 0} {{0 0 1} 1} {{0 1 0} 0} {{0 1 0} 1} {{0 1 1} 1} {{1 0 0} 0} {{1 0 0} 1} {{1 0 1} 1} {{1 1 0} 1} {{1 1 1} 1}} "TH23"
    expect_eq [la::states [lc::celldef th22st]] {{{0 0} 0} {{0 1} 0} {{0 1} 1} {{1 0} 0} {{1 0} 1} {{1 1} 1}} "TH22"
    expect_eq [la::states [lc::celldef th12]] {{{0 0} 0} {{0 1} 1} {{1 0} 1} {{1 1} 1}} "TH12"
    expect_eq [llength [la::states [::tlib::fdef th34w2 {A B C D} {(A&B)|(A&C)|(A&D)|(B&C&D)|(Z&(A|B|C|D))}]]] 23 "TH34w2"
}

test liberty/arcs-refuse-what-the-benches-cannot-run {
    foreach {what fn} {
        "not positive unate"           {A&!B|Z&A}
        "Z not 0 with all inputs at 0" {A|B|Z}
        "Z never rises"                {Z&A}
        "a name that is not a pin"     {A&X}
        "implicit AND"                 {A B}
        "unreadable"                   {A&(B}
    } {
        if {![catch {la::check [::tlib::fdef bad {A B} $fn]} err]} { error "$what ($fn): accepted" }
    }
    foreach c {th23st th23ss th23cg th22st th12} { la::check [lc::celldef $c] }
}

# the planted fault of the derivation (Z's level before the edge not
# checked): the arcs of TH12 and TH23 come out wrong, and the arc bench of
# such an arc stops (Z is high before the related pin rises)
test liberty/fault/arcs-rise-side-wrong {
    set dir [::tlib::copy_with arcs_side arcs_rise_side_wrong.patch]
    set script [file join $dir build arcs_th12.tcl]
    file mkdir [file dirname $script]
    lc::spit $script "source [list [file join $dir scripts liberty common.tcl]]
foreach c {th12 th23st} { dict for {p a} \[la::arcs \[lc::celldef \$c\]\] { puts \"\$c \$p rise: \[lmap x \[dict get \$a rise\] {la::desc \$x}\]\" } }\n"
    set out [sh tclsh $script]
    expect_true {[string match "*th12 A rise: B=0 B=1*" $out]} "TH12 A gets the side B=1 too: $out"
    expect_true {[string match "*th23st A rise: {B=1 C=0} {B=0 C=1} {B=1 C=1}*" $out]} "TH23 A gets B=1 C=1 too: $out"
    # the unit test of the derivation, run on the copy, fails
    set t [file join $dir build arcs_test.tcl]
    lc::spit $t "source [list [file join $dir tests lib harness.tcl]]\n::T::load_misses\nsource [list [file join $dir scripts liberty common.tcl]]\nsource [list [file join $dir scripts liberty write_lib.tcl]]\n[::tlib::unit_test_text]\n::T::summary\nexit \[expr {\$::T(fail) > 0}\]\n"
    set out [must_fail tclsh $t]
    expect_true {[regexp {FAIL liberty/arcs-derived-from-the-function} $out]} "the derivation's test fails on the copy"
}

# ================================================================ writer on synthetic measures
# A raw record of CELLKEY as char.tcl writes it, with made-up measures: each
# arc bench's delays are BASE(i,j) x its factor (dict deck -> factor, or a
# list of factors by point: {f00 f01 ...}), transitions and energies alike.
# ::tlib::synth_meta: {key-path value ...} set in the meta after (a test
# sets it to plant another setting; empty otherwise).
set ::tlib::synth_meta {}
proc ::tlib::synth_raw {cellkey factors path} {
    global spec
    set def [lc::celldef $cellkey]
    set slews $spec(lib_slews); set loads $spec(lib_loads)
    set ns [llength $slews]; set nl [llength $loads]
    set arcs [la::decks $def]
    set meta [dict create cell [dict get $def name] cellkey $cellkey corner tt vdd 1.8 \
        netlist synthetic.rc.spice slews $slews loads $loads bench {} settle 0.5 probe_delay 0.2 \
        window "synthetic" arcs $arcs cap_slew 0.15 cap_zalone {} \
        thresholds $lc::thresholds leak_options [list gmin $lc::leak_gmin abstol $lc::leak_abstol] \
        settle_rule $ch::settle_rule kload_rule $ch::kload_rule \
        probe_at [list slew [lindex $slews 0] load [lindex $loads 0] load_big [lindex $loads end]] \
        models [lc::pdkpath [spice::modelfile]]]
    foreach {k v} $::tlib::synth_meta { dict set meta {*}$k $v }
    set decks [dict create]
    foreach dk $arcs {
        set n [dict get $dk deck]
        set f [expr {[dict exists $factors $n] ? [dict get $factors $n] : 1.0}]
        set m [dict create]
        for {set i 0} {$i < $ns} {incr i} {
            for {set j 0} {$j < $nl} {incr j} {
                set k [expr {[llength $f] > 1 ? [lindex $f [expr {$i*$nl+$j}]] : $f}]
                set b [expr {(0.1 + 0.05*$i + 2.0*[lindex $loads $j])*$k}]
                dict set m dr_${i}_$j [expr {$b*1e-9}]
                dict set m tr_${i}_$j [expr {0.5*$b*1e-9}]
                dict set m qr_${i}_$j [expr {-(0.01*$k + [lindex $loads $j]*1.8)*1e-12/1.8}]
                dict set m df_${i}_$j [expr {1.5*$b*1e-9}]
                dict set m tf_${i}_$j [expr {0.6*$b*1e-9}]
                dict set m qf_${i}_$j [expr {-0.02*$k*1e-12/1.8}]
            }
        }
        dict set decks $n $m
    }
    set inc [dict create]
    foreach p [dict get $def inputs] { dict set inc qinr_$p -3.6e-18; dict set inc qinf_$p 3.6e-18 }
    dict set decks incap $inc
    set lk [dict create]; set ls {}; set k 0
    foreach st [la::states $def] {
        lassign $st bits z
        dict set lk ipwr_$k 1e-12; dict set lk ipb_$k 1e-13; dict set lk vz_$k [expr {$z ? 1.8 : 0.0}]
        lappend ls [list $k $bits $z]; incr k
    }
    dict set decks leak $lk
    dict set meta leak_states $ls
    lc::write_dict $path raw "synthetic raw measures (tests/t_liberty.tcl)" [dict create meta $meta decks $decks]
    return $path
}
# Write the Liberty of synthetic raw files with the writer of ROOT; returns its tree.
proc ::tlib::synth_lib {root raws name} {
    set out [file join $::T(scratch) liberty_synth $name.lib]
    file mkdir [file dirname $out]
    sh tclsh [file join $root scripts liberty write_lib.tcl] -raw $raws -out $out
    return [list [lp::parse [lc::slurp $out]] [lc::slurp $out]]
}

# TH12 and TH22: one timing and one internal_power group a pin, with the
# tables of that pin's one bench; the notes name the side inputs
test liberty/writer-arcs-of-th12-and-th22 {
    set dir [file join $::T(scratch) liberty_synth]
    file mkdir $dir
    set r1 [::tlib::synth_raw th12 {arc_A_0 1.0 arc_B_0 2.0} [file join $dir th12.raw.tcl]]
    set r2 [::tlib::synth_raw th22st {arc_A_B 1.0 arc_B_A 3.0} [file join $dir th22.raw.tcl]]
    lassign [::tlib::synth_lib $::T(root) [list $r2 $r1] th12_th22] tree text
    set names {}
    foreach nd [lindex $tree 0 3] { if {[lindex $nd 1] eq "cell"} { lappend names [lindex $nd 2] } }
    expect_eq $names {brthold__th12_1 brthold__th22st_1} "cells in the order of their names"
    foreach {cn pin k} {brthold__th12_1 A 1.0 brthold__th12_1 B 2.0 brthold__th22st_1 A 1.0 brthold__th22st_1 B 3.0} {
        lassign [lp::arc_table $tree $cn Z $pin cell_rise] - - m
        expect_near [lindex $m 0 0] [expr {(0.1 + 2.0*0.0005)*$k}] 1e-9 0 "$cn $pin cell_rise\[0,0\]"
        lassign [lp::arc_table $tree $cn Z $pin cell_fall] - - m
        expect_near [lindex $m 0 0] [expr {1.5*(0.1 + 2.0*0.0005)*$k}] 1e-9 0 "$cn $pin cell_fall\[0,0\]"
    }
    foreach l {"     A rise: with B=0" "     B fall: with A=0" "     A rise: with B=1" "     A fall: with B=0"} {
        expect_true {[string first $l $text] >= 0} "note '$l'"
    }
}

# TH23: each table point holds the greatest of the two side assignments. The
# greater side changes from point to point (B=1 at even points, C=1 at odd
# ones), then the other way round: min for max gives the lesser everywhere.
proc ::tlib::alternating {hi lo first} {
    set l {}
    for {set x 0} {$x < 25} {incr x} { lappend l [expr {($x % 2) == $first ? $hi : $lo}] }
    return $l
}
proc ::tlib::rise_is_worst {root name} {
    set dir [file join $::T(scratch) liberty_synth]
    file mkdir $dir
    set res {}
    foreach first {0 1} {
        set f [dict create arc_A_B [::tlib::alternating 2.0 1.0 $first] arc_A_C [::tlib::alternating 2.0 1.0 [expr {1-$first}]]]
        set r [::tlib::synth_raw th23st $f [file join $dir $name.$first.raw.tcl]]
        lassign [::tlib::synth_lib $root [list $r] $name.$first] tree text
        lassign [lp::arc_table $tree brthold__th23st_1 Z A cell_rise] - i2 m
        set x 0
        foreach row $m {
            foreach v $row {
                set want [expr {(0.1 + 0.05*($x/5) + 2.0*[lindex $i2 [expr {$x%5}]])*2.0}]
                if {abs($v-$want) > 1e-9} { lappend res "order $first point $x: cell_rise $v, want the greater $want" }
                incr x
            }
        }
        set cB [expr {$first == 0 ? 13 : 12}]
        set want "(each point the greatest; cell_rise the greatest with B=1 C=0 at $cB, B=0 C=1 at [expr {25-$cB}] of 25 points)"
        if {[string first $want $text] < 0} { lappend res "order $first: no note '$want'" }
    }
    return $res
}
test liberty/writer-worst-side-per-point-both-orders {
    expect_eq [::tlib::rise_is_worst $::T(root) worst] {} "problems"
}
# the planted fault of the writer (the least of the side inputs): the same
# check sees the lesser side chosen at every point
test liberty/fault/writer-min-for-max-side-per-point {
    set dir [::tlib::copy_with min_for_max_synth writer_min_for_max.patch]
    set p [::tlib::rise_is_worst $dir minmax]
    expect_true {[llength $p] >= 50} "the min-for-max writer is caught at each point of both orders ([llength $p] problems)"
}

test liberty/writer-worst-of-many-all-orders {
    set a {{1 9} {5 0}}; set b {{4 2} {5 7}}; set c {{3 3} {6 1}}
    foreach ord {{a b c} {a c b} {b a c} {b c a} {c a b} {c b a}} {
        set ms [lmap x $ord {set $x}]
        expect_eq [wl::worst_of $ms] {{4 9} {6 7}} "worst of $ord"
    }
    expect_eq [wl::worst_of [list $a]] $a "worst of one table"
    expect_eq [wl::argmax_counts [list $a $b $c]] {1 2 1} "argmax counts"
    expect_eq [wl::argmax_counts [list $c $a $b]] {1 1 2} "argmax counts, other order"
    set d {{4 0} {0 0}}
    expect_eq [wl::argmax_counts [list $b $d]] {4 0} "a tie goes to the earlier table"
    expect_eq [wl::argmax_counts [list $d $b]] {1 3} "a tie goes to the earlier table, other order"
}

# one cell recharacterised, the others kept: the kept cell groups are copied
# as they are, all in the order of their names; a kept cell on another grid
# is refused
test liberty/writer-keeps-the-other-cells {
    set dir [file join $::T(scratch) liberty_synth]
    file mkdir $dir
    set r1 [::tlib::synth_raw th12 {} [file join $dir keep_th12.raw.tcl]]
    set r2 [::tlib::synth_raw th23st {} [file join $dir keep_th23st.raw.tcl]]
    set r3 [::tlib::synth_raw th22st {arc_A_B 2.0} [file join $dir keep_th22.raw.tcl]]
    lassign [::tlib::synth_lib $::T(root) [list $r2 $r1] keep_base] - base
    set keep [file join $dir keep_base.lib]
    lc::spit $keep $base
    set out [file join $dir keep_new.lib]
    sh tclsh [file join $::T(root) scripts liberty write_lib.tcl] -raw $r3 -keep $keep -out $out
    set new [lc::slurp $out]
    set sb [wl::split_lib $base]; set sn [wl::split_lib $new]
    expect_eq [dict keys $sn] {brthold__th12_1 brthold__th22st_1 brthold__th23st_1} "cells of the merged file, in order"
    foreach n {brthold__th12_1 brthold__th23st_1} { expect_eq [dict get $sn $n] [dict get $sb $n] "$n kept as it was" }
    # the merged file is what one run of all three writes
    lassign [::tlib::synth_lib $::T(root) [list $r3 $r2 $r1] keep_all] - all
    expect_eq $new $all "merged file vs one run of the three"
    # a kept cell on another grid
    lc::spit $keep [string map {"0.0600000000\");" "0.0700000000\");"} $base]
    must_fail tclsh [file join $::T(root) scripts liberty write_lib.tcl] -raw $r3 -keep $keep -out $out
}

# the header's words and the threshold attributes are made from the
# settings the raw file records: each setting planted otherwise in a
# synthetic raw shows in the written file; raws of one library with unequal
# settings, a raw without one, and a kept file written with other settings
# are refused
test liberty/writer-header-from-the-run-settings {
    set dir [file join $::T(scratch) liberty_synth]
    file mkdir $dir
    set r0 [::tlib::synth_raw th12 {} [file join $dir hdr_base.raw.tcl]]
    lassign [::tlib::synth_lib $::T(root) [list $r0] hdr_base] tree0 base
    # as the run's own settings (common.tcl, char.tcl)
    foreach l [list "point (gmin $lc::leak_gmin, abstol $lc::leak_abstol)" \
                   "transition [dict get $lc::thresholds slew_lower]-[dict get $lc::thresholds slew_upper] % of VDD" \
                   "S is [format %g [dict get $ch::settle_rule factor]] times" \
                   "(models: the kit's [lc::pdkpath [spice::modelfile]], corner tt)"] {
        expect_true {[string first $l $base] >= 0} "'$l' in the header"
    }
    foreach {what set words attr} {
        gmin       {{leak_options gmin} 1e-19}       {point (gmin 1e-19, abstol}   {}
        abstol     {{leak_options abstol} 1e-14}     {, abstol 1e-14) for}          {}
        slew-lower {{thresholds slew_lower} 30}      {transition 30-80 % of VDD}   {slew_lower_threshold_pct_rise : 30.0000000000;}
        slew-upper {{thresholds slew_upper} 70}      {whose 20-70 % time}           {slew_upper_threshold_pct_fall : 70.0000000000;}
        delay      {{thresholds delay} 40}           {delay from 40 % of VDD}       {input_threshold_pct_rise : 40.0000000000;}
        s-factor   {{settle_rule factor} 3.0}        {S is 3 times}                 {}
        s-min      {{settle_rule min} 0.7}           {at least\n   0.7 ns}          {}
        s-step     {{settle_rule step} 0.2}          {rounded up to 0.2 ns}         {}
        k-base     {{kload_rule base} 30}            {K is 30, or more}             {}
        k-factor   {{kload_rule factor} 4.0}         {   4 times the cell's greatest delay at load} {}
        k-step     {{kload_rule step} 10}            {rounded up to 10; both}       {}
        probe-slew {{probe_at slew} 0.05}            {input transition 0.05 ns and load} {}
        probe-load {{probe_at load_big} 0.02}        {delay at load 0.02 pF in the probe} {}
        cap-slew   {cap_slew 0.5}                    {input transition 0.5 ns; Z does} {}
        models     {models sky130A/other.spice}      {(models: the kit's sky130A/other.spice,} {}
    } {
        set ::tlib::synth_meta $set
        try {
            set r [::tlib::synth_raw th12 {} [file join $dir hdr_$what.raw.tcl]]
        } finally { set ::tlib::synth_meta {} }
        lassign [::tlib::synth_lib $::T(root) [list $r] hdr_$what] tree text
        expect_true {[string first [subst -nocommands -novariables $words] $text] >= 0} "$what: '$words' in the header"
        expect_true {[string first [subst -nocommands -novariables $words] $base] < 0} "$what: '$words' not in the run with the settings as they are"
        if {$attr ne ""} { expect_true {[string first $attr $text] >= 0} "$what: '$attr'" }
        expect_true {[wl::prelude_of $text] ne [wl::prelude_of $base]} "$what: the header's words differ"
        # a raw of another cell with this setting, beside the unchanged one: refused
        set ::tlib::synth_meta $set
        try {
            set r2 [::tlib::synth_raw th22st {} [file join $dir hdr_${what}_22.raw.tcl]]
        } finally { set ::tlib::synth_meta {} }
        if {![catch {wl::library [list $r0 $r2]} e]} { error "$what: raws with unequal settings were written together" }
        expect_true {[string match "*differ in their settings*" $e]} "$what: $e"
        # a kept file of the other settings: refused; with its own: kept
        set keep [file join $dir hdr_keep_$what.lib]
        lc::spit $keep $text
        set r3 [::tlib::synth_raw th22st {} [file join $dir hdr_${what}_k.raw.tcl]]
        if {![catch {wl::library [list $r3] $keep} e]} { error "$what: a kept cell of other settings was kept" }
        expect_true {[string match "*not those of this run's settings*" $e]} "$what: $e"
        lc::spit $keep $base
        wl::library [list $r3] $keep
    }
    # a raw file without a setting (written before char.tcl recorded it)
    foreach k [wl::setting_keys] {
        set raw {}; source $r0
        dict unset raw meta $k
        set f [file join $dir hdr_no_$k.raw.tcl]
        lc::write_dict $f raw "synthetic" $raw
        if {![catch {wl::library [list $f]} e]} { error "a raw without $k was written" }
        expect_true {[string match "*records no $k*" $e] || [string match "*no $k*" $e] || $k in {corner slews loads}} "no $k: $e"
    }
}

# the regeneration check of one cell among several: an entry off in another
# cell's group does not fail it, one in its own group or in the library's own
# entries does; the cells' order
test liberty/regen-one-cell-of-many {
    set dir [file join $::T(scratch) liberty_synth]
    file mkdir $dir
    set raws {}
    foreach c {th12 th22st th23st} { lappend raws [::tlib::synth_raw $c {} [file join $dir regen_$c.raw.tcl]] }
    lassign [::tlib::synth_lib $::T(root) $raws regen_ref] ref reftext
    set sp [wl::split_lib $reftext]
    # th22st's first cell_rise entry 2 % up
    set t22 [lindex [dict get $sp brthold__th22st_1] 1]
    regexp {cell_rise \("del_5x5"\) \{\n[^\n]*\n[^\n]*\n\s*values\("([0-9.]+)} $t22 -> v
    set bad [string map [list $t22 [regsub "values\\(\"$v" $t22 "values(\"[format %.10f [expr {$v*1.02}]]"]] $reftext]
    expect_true {$bad ne $reftext} "the change was made"
    set got [lp::parse $bad]
    foreach {cn want} {brthold__th12_1 0 brthold__th22st_1 1 brthold__th23st_1 0} {
        lassign [lg::regen_compare $got $ref $cn [lg::regen_tol]] p
        expect_eq [expr {[llength $p] > 0}] $want "$cn with th22st's entry off: problems $p"
    }
    # a library entry off fails every cell
    set got [lp::parse [string map {"nom_voltage : 1.8000000000;" "nom_voltage : 1.9000000000;"} $reftext]]
    foreach cn {brthold__th12_1 brthold__th22st_1 brthold__th23st_1} {
        lassign [lg::regen_compare $got $ref $cn [lg::regen_tol]] p
        expect_true {[llength $p] == 1} "$cn with nom_voltage off: $p"
    }
    # a cell missing from the committed file
    lassign [lg::regen_compare $ref $ref brthold__th23ss_1 [lg::regen_tol]] p
    expect_true {[llength $p] == 1} "a cell in neither file"
    expect_eq [lg::cell_order {a b c}] {} "names in order"
    expect_eq [llength [lg::cell_order {a c b}]] 1 "names out of order"
    expect_eq [llength [lg::cell_order {b a}]] 1 "names out of order, two"
    expect_eq [llength [lg::cell_order {a b b}]] 1 "a name twice"
}

test liberty/bench-greatest-side-both-orders {
    expect_eq [lg::greatest {B 0.21 C 0.24}] {C 0.24} "second greater"
    expect_eq [lg::greatest {B 0.24 C 0.21}] {B 0.24} "first greater"
}

# The terms of the comparison with the separate bench are read from
# spec/values.tcl through lg::indep_tol (the terms the gate uses), never
# written here: each entry type's verdict just past (1.01 x) and just inside
# (0.99 x) its tolerance, above and below, at a bench value where the
# relative term is the larger (four times rel/abs) and, for the types with an
# absolute term, one where that term is (a quarter of abs/rel).
test liberty/bench-row-tolerance-both-sides {
    global spec
    set tol [lg::indep_tol]
    expect_eq [dict get $tol delay] [list $spec(lib_resim_rel) $spec(lib_resim_abs)] "delay terms: lib_resim_rel, lib_resim_abs"
    expect_eq [dict get $tol transition] [list $spec(lib_resim_rel) $spec(lib_resim_abs)] "transition terms: lib_resim_rel, lib_resim_abs"
    expect_eq [dict get $tol energy] [list $spec(lib_indep_energy_rel) $spec(lib_indep_energy_abs)] "energy terms"
    expect_eq [dict get $tol cap] [list $spec(lib_indep_cap_rel) 0.0] "capacitance terms"
    expect_eq [dict get $tol leak] [list $spec(lib_indep_leak_rel) 0.0] "leakage terms"
    dict for {kind terms} $tol {
        lassign $terms rel abs
        set benches [list rel [expr {$abs > 0 ? 4.0*$abs/$rel : 0.2}]]
        if {$abs > 0} { lappend benches abs [expr {0.25*$abs/$rel}] }
        foreach {term b} $benches {
            set lim [expr {$term eq "rel" ? $rel*$b : $abs}]
            expect_true {$lim == max($rel*$b, $abs)} "$kind: the $term term is the larger at $b"
            foreach {f want} {1.01 0 0.99 1 -0.99 1 -1.01 0} {
                set t [expr {$b + $f*$lim}]
                set r [lg::row x $t $b $rel $abs]
                expect_eq [lindex $r 4] $want "$kind, $term term: table $t vs bench $b ([expr {$f*100}] % of the tolerance $lim)"
                expect_near [lindex $r 3] $lim 1e-12 0 "$kind: tolerance at $b"
            }
        }
    }
}

test liberty/interp2-reads-tables-as-nldm {
    set i1 {0.01 0.1 1.0}; set i2 {0.001 0.01}
    # a plane a + b x + c y is read exactly, inside and beyond the grid
    set m {}
    foreach x $i1 { set r {}; foreach y $i2 { lappend r [expr {0.1 + 2*$x + 30*$y}] }; lappend m $r }
    foreach {x y} {0.01 0.001 0.05 0.005 0.5 0.008 2.0 0.02 0.001 0.0005} {
        expect_near [lc::interp2 $i1 $i2 $m $x $y] [expr {0.1 + 2*$x + 30*$y}] 0 1e-12 "plane at $x $y"
    }
}

test liberty/sta-report-parse {
    set good "Cell c\n A input 0.00\n Z output function=A\n\nTiming arcs\n A -> Z\n  combinational\n  ^ -> ^\n  v -> v\n B -> Z\n  combinational\n  ^ -> ^\n  v -> v\n"
    expect_eq [lg::sta_check $good {A B} Z] {} "good report"
    expect_true {[llength [lg::sta_check $good {A B C} Z]] == 1} "a missing arc"
    set neg [string map {"  v -> v\n B" "  v -> ^\n B"} $good]
    expect_true {[llength [lg::sta_check $neg {A B} Z]] == 1} "a negative-unate edge"
    set extra "$good X -> Z\n  combinational\n  ^ -> ^\n  v -> v\n"
    expect_true {[llength [lg::sta_check $extra {A B} Z]] == 1} "an arc from an unknown pin"
    expect_true {[llength [lg::sta_check "Cell c\n" {A B} Z]] == 1} "no arcs section"
}

test liberty/verilog-specify-parse {
    set v "module m;\n// BEGIN specify\nspecify\n    ( A +=> Z ) = ( 0.1:0.2:0.3 , 0.4:0.5:0.6 ) ;\n    ( B => Z ) = ( 0.7 , 0.8 ) ;\nendspecify\n// END specify\nendmodule\n"
    set d [lg::verilog_delays $v]
    expect_eq [lrange [dict get $d A] 0 1] {0.2 0.5} "typ values of A"
    expect_eq [lrange [dict get $d B] 0 1] {0.7 0.8} "single values of B"
    if {![catch {lg::verilog_delays "module m;\nendmodule\n"}]} { error "a model without the marked block read" }
}

# ================================================================ the gate
test liberty/gate {
    # the extracted netlists (the layout area's target; made or brought up to date)
    foreach c $::tlib::cells { sh make -C $::T(root) --no-print-directory gds extract CELL=$c }
    set t0 [clock seconds]
    set out [sh make -C $::T(root) --no-print-directory liberty LIB_JOBS=[::T::jobs]]
    ::tlib::expect_fails $out {}
    set n [expr {8*[llength $::tlib::cells]}]
    expect_true {[regexp "liberty gate: $n checks, 0 failed" $out]} "results line ($n checks for $::tlib::cells)"
    foreach c $::tlib::cells {
        set cn [dict get [lc::celldef $c] name]
        foreach k {netlist sta regen resim indep verilog area attrs} {
            expect_true {[regexp "(?n)^PASS \\($k\\) $cn:" $out]} "$k passed for $cn"
        }
    }
    set ::tlib::gate_ok 1
    puts "     liberty gate: [expr {[clock seconds]-$t0}] s for $::tlib::cells"
}

# the writer gives the same file from the same measures
test liberty/writer-reproduces-the-fresh-file {
    set out [file join $::T(scratch) liberty_rewrite.lib]
    set raws [lmap c $::tlib::cells {file join $::T(build) liberty $c char raw.tcl}]
    sh tclsh [file join $::T(root) scripts liberty write_lib.tcl] -raw $raws -out $out
    expect_true {[lc::slurp $out] eq [lc::slurp $::tlib::fresh]} "the rewritten file equals the fresh one"
}

# ================================================================ limits of the separate bench's comparison, on the real gate
# The cases are made from the real run (liberty/gate): the rows of the
# comparison with the separate bench (lg::indep_rows, the gate's own proc, on
# the committed file and the separate bench's results of that run; each row's
# bench value must stand in that run's report, build/liberty/gate/gate.txt)
# give one entry of each type its bench value. Its limit is max(rel x |bench|,
# abs): for delays and transitions with the specification's figures of the
# re-simulation limit (5 % or 2 ps, tests/lib/spec_ties.tcl; so a value of
# spec/values.tcl loosened or tightened from them fails these cases too), for
# the other types with the terms of spec/values.tcl (lg::indep_tol; the
# specification states no figure for them).
# The entry is set in a copy of the committed file to the bench value plus or
# minus 1.01 x the tolerance (just past) or 0.99 x (just inside), and the gate
# (gate.tcl -checks {resim indep}) judges the copy: just past fails the
# comparison with the separate bench, that entry alone, and, for the arc the
# re-simulation check reads (the first input's cell_rise at the first
# operating point), that check too; just inside passes both. A table entry is
# read by bilinear interpolation at the bench's slew and load: the grid points
# of nonzero weight are all moved by the same amount, so the value read moves
# by it; an entry whose grid points another row also reads is not taken.
set ::tlib::limit_sides {past_above 1.01 inside_above 0.99 inside_below -0.99 past_below -1.01}
source [file join $::T(root) tests lib spec_ties.tcl]
# {rel abs} of the limit of an entry type KIND
proc ::tlib::limit_terms {kind} {
    if {$kind in {delay transition}} {
        return [list [::spec_ties::figure lib_resim_rel] [::spec_ties::figure lib_resim_abs]]
    }
    return [dict get [lg::indep_tol] $kind]
}
set ::tlib::limit_rows [dict create]
# The comparison rows of cell KEY in the real run (cached).
proc ::tlib::real_rows {key} {
    if {[dict exists $::tlib::limit_rows $key]} { return [dict get $::tlib::limit_rows $key] }
    set indepf [file join $::T(build) liberty $key indep indep.tcl]
    set report [file join $::T(build) liberty gate gate.txt]
    foreach f [list $indepf $report] {
        if {![file exists $f]} { error "no output of the real run: $f (the liberty/gate test makes it)" }
    }
    if {![info exists ::tlib::committed_tree]} { set ::tlib::committed_tree [lp::parse [lc::slurp $::tlib::committed]] }
    set indep {}
    source $indepf
    set rows [lg::indep_rows $::tlib::committed_tree $indep]
    # each row's table and bench values as the real run's report printed them
    # (gate.tcl's fmt_row)
    set rep [lc::slurp $report]
    foreach r $rows {
        lassign $r what t b
        set line "$what: table [format %.6g $t], bench [format %.6g $b], tolerance "
        if {[string first $line $rep] < 0} { error "the real run's report has no line '$line'" }
    }
    dict set ::tlib::limit_rows $key $rows
    return $rows
}
# The grid points {table pin i j} a table row reads with a nonzero weight.
proc ::tlib::row_points {cname outpin at} {
    set tb [dict get $at table]; set p [dict get $at pin]
    lassign [lp::arc_table $::tlib::committed_tree $cname $outpin $p $tb] i1 i2 -
    lassign [lc::_bracket $i1 [dict get $at slew]] i a
    lassign [lc::_bracket $i2 [dict get $at load]] j b
    set pts {}
    foreach di {0 1} wa [list [expr {1-$a}] $a] {
        foreach dj {0 1} wb [list [expr {1-$b}] $b] {
            if {$wa*$wb != 0} { lappend pts [list $tb $p [expr {$i+$di}] [expr {$j+$dj}]] }
        }
    }
    return $pts
}
# The first row of KIND, among the cells of the run, where TERM (rel|abs) of
# its tolerance is the larger and whose entry no other row reads; for the
# delay with the relative term, the row the re-simulation check reads.
# Returns {cellkey row} or an error naming what was looked at.
proc ::tlib::limit_row {kind term} {
    lassign [::tlib::limit_terms $kind] rel abs
    set least ""
    foreach key $::tlib::cells {
        set def [lc::celldef $key]
        set cname [dict get $def name]; set outpin [lindex [dict get $def outputs] 0]
        set rows [::tlib::real_rows $key]
        set cand {}
        if {$kind eq "delay" && $term eq "rel"} {
            set cand [list [lsearch -inline -glob -index 0 $rows "* [lindex [dict get $def inputs] 0] cell_rise *"]]
        } else {
            foreach r $rows { if {[dict get [lindex $r 5] kind] eq $kind} { lappend cand $r } }
        }
        foreach r $cand {
            if {$r eq ""} continue
            set b [lindex $r 2]
            if {$least eq "" || abs($b) < $least} { set least [expr {abs($b)}] }
            set relt [expr {$rel*abs($b)}]
            if {$term eq "rel" ? !($relt > $abs) : !($abs > $relt)} continue
            set at [lindex $r 5]
            if {[dict exists $at table]} {
                set mine [::tlib::row_points $cname $outpin $at]
                set shared 0
                foreach o $rows {
                    if {$o eq $r || ![dict exists [lindex $o 5] table]} continue
                    foreach q [::tlib::row_points $cname $outpin [lindex $o 5]] { if {$q in $mine} { set shared 1 } }
                }
                if {$shared} continue
            }
            return [list $key $r]
        }
    }
    error "no $kind entry of the separate bench's run has the $term term of its tolerance the larger (rel $rel, abs $abs; least |bench| [format %.6g $least] in cells $::tlib::cells)"
}
# The committed file's text with the entry of row R of cell CNAME moved by DELTA.
proc ::tlib::plant {text cname outpin r delta} {
    set at [lindex $r 5]
    set lines [split $text \n]
    set c0 [lsearch -exact $lines "    cell (\"$cname\") \{"]
    if {$c0 < 0} { error "no cell $cname in the committed file" }
    set c1 [lsearch -exact -start $c0 $lines "    \}"]
    set fmt {apply {{x} {format %.10f $x}}}
    switch -- [dict get $at kind] {
        cap {
            set i [lsearch -glob -start $c0 $lines "*pin (\"[dict get $at pin]\") \{"]
            if {$i >= 0} { set i [lsearch -regexp -start $i $lines "^\\s*[dict get $at attr] : "] }
        }
        leak {
            if {[dict exists $at when]} {
                set i [expr {[lsearch -exact -start $c0 $lines "            when : \"[dict get $at when]\";"] - 1}]
            } else {
                set i [lsearch -regexp -start $c0 $lines "^\\s*[dict get $at attr] : "]
            }
        }
        default {
            set i -1
            set tb [dict get $at table]; set p [dict get $at pin]
            set pts [::tlib::row_points $cname $outpin $at]
            set cur ""
            for {set k $c0} {$k < $c1} {incr k} {
                set l [lindex $lines $k]
                if {[regexp {^\s*related_pin : "(\w+)";} $l -> cur]} continue
                if {$cur eq $p && [regexp "^\\s*$tb \\(" $l]} break
            }
            if {$k >= $c1} { error "no $tb related to $p in $cname" }
            set k [lsearch -glob -start $k $lines "*values(*"]
            set row 0
            while {1} {
                set l [lindex $lines $k]
                if {![regexp {"([^"]*)"} $l -> vs]} { error "no quoted row in '$l'" }
                set vals [lmap x [split $vs ,] {string trim $x}]
                foreach q $pts {
                    if {[lindex $q 2] == $row} { lset vals [lindex $q 3] [{*}$fmt [expr {[lindex $vals [lindex $q 3]] + $delta}]] }
                }
                regsub {"[^"]*"} $l "\"[join $vals {, }]\"" l
                lset lines $k $l
                if {[string match {*);*} $l]} break
                incr k; incr row
            }
            return [join $lines \n]
        }
    }
    if {$i < $c0 || $i >= $c1 || ![regexp {^(\s*\w+ : )([-0-9.eE+]+);$} [lindex $lines $i] -> head v]} {
        error "no line of [dict get $at kind] entry $at in $cname"
    }
    lset lines $i "$head[{*}$fmt [expr {$v + $delta}]];"
    return [join $lines \n]
}
# The four cases of one entry type and term on the real gate.
proc ::tlib::limit_cases {kind term} {
    lassign [::tlib::limit_row $kind $term] key r
    lassign $r what t b
    lassign [::tlib::limit_terms $kind] rel abs
    set tol [expr {max($rel*abs($b), $abs)}]
    set def [lc::celldef $key]
    set cname [dict get $def name]; set outpin [lindex [dict get $def outputs] 0]
    # the row the re-simulation check reads (gate.tcl: the first input's cell_rise)
    set resim [expr {[lsearch -inline -glob -index 0 [::tlib::real_rows $key] "* [lindex [dict get $def inputs] 0] cell_rise *"] eq $r}]
    set text [lc::slurp $::tlib::committed]
    set dir [file join $::T(scratch) liberty_limits $kind-$term]
    file delete -force $dir; file mkdir $dir
    foreach {side f} $::tlib::limit_sides {
        set target [expr {$b + $f*$tol}]
        set lib [file join $dir $side.lib]
        lc::spit $lib [::tlib::plant $text $cname $outpin $r [expr {$target - $t}]]
        set cmd [list tclsh [file join $::T(root) scripts liberty gate.tcl] -cell $key -lib $lib \
            -fresh [file join $::T(build) liberty $::tlib::libname.lib] \
            -indep [file join $::T(build) liberty $key indep indep.tcl] \
            -netlist [file join $::T(build) cells $key $cname.rc.spice] \
            -verilog [file join $::T(root) cells $key $cname.v] -out [file join $dir gate_$side] -checks {resim indep}]
        set past [string match past_* $side]
        set out [expr {$past ? [must_fail {*}$cmd] : [sh {*}$cmd]}]
        ::tlib::expect_fails $out [expr {!$past ? {} : $resim ? {resim indep} : {indep}}]
        # the planted row is read at the target, and it alone is off the bench
        set planted ""
        foreach l [split $out \n] {
            if {[string first "     ok   $what: table " $l] == 0 || [string first "     MISS $what: table " $l] == 0} { set planted $l }
        }
        if {![regexp {: table ([-0-9.eE+]+), bench ([-0-9.eE+]+),} $planted -> tg bg]} { error "$side: the gate printed no row '$what'" }
        expect_near $tg $target 1e-5 1e-12 "$side: the table value the gate read"
        set miss [lsearch -all -inline -glob [split $out \n] "     MISS *"]
        expect_eq [llength $miss] $past "$side: rows off the separate bench ($what: bench [format %.6g $b], tolerance [format %.3g $tol], table set to [format %.6g $target])"
        if {$past} { expect_true {[string first $what [lindex $miss 0]] >= 0} "$side: the row off is the planted one: [lindex $miss 0]" }
    }
    return "$key $what: bench [format %.6g $b], tolerance [format %.3g $tol]"
}
foreach {kind terms} {delay {rel abs} transition {rel abs} energy {rel abs} cap rel leak rel} {
    foreach term $terms {
        test liberty/limit/$kind-$term-term [list apply {{kind term} {
            puts "     [::tlib::limit_cases $kind $term]"
        }} $kind $term]
    }
}

# ================================================================ faults on copies
test liberty/fault/delay-halved {
    set dir [::tlib::copy_with delay_halved lib_delay_halved.patch]
    set out [::tlib::gate $dir fail]
    ::tlib::expect_fails $out {regen resim indep}
    set out [::tlib::gate $dir fail -checks indep]
    ::tlib::expect_fails $out {indep}
}

foreach {case what} {rel_above "1.05 % above" rel_below "1.05 % below"} {
    test liberty/fault/regen-$case-just-past-fails [string map [list @C $case] {
        set dir [::tlib::copy_with regen_@C_fail lib_regen_@C_fail.patch]
        ::tlib::expect_fails [::tlib::gate $dir fail] {regen}
    }]
    test liberty/fault/regen-$case-just-inside-passes [string map [list @C $case] {
        set dir [::tlib::copy_with regen_@C_pass lib_regen_@C_pass.patch]
        ::tlib::expect_fails [::tlib::gate $dir pass] {}
    }]
}

test liberty/fault/swapped-edge {
    set dir [::tlib::copy_with swapped_edge lib_swapped_edge.patch]
    # the Verilog model's delays no longer equal the file's either
    ::tlib::expect_fails [::tlib::gate $dir fail] {regen resim indep verilog}
    ::tlib::expect_fails [::tlib::gate $dir fail -checks indep] {indep}
}

# the writer takes the least of the two side inputs: the regeneration made by
# that writer (from the same measures) differs from the committed file, and the
# file it writes is off the separate bench
test liberty/fault/writer-min-for-max {
    set dir [::tlib::copy_with min_for_max writer_min_for_max.patch]
    set mm [file join $dir build minmax.lib]
    sh tclsh [file join $dir scripts liberty write_lib.tcl] -raw $::tlib::raw -out $mm
    set cmd [list tclsh [file join $dir scripts liberty gate.tcl] -cell $::tlib::cellkey \
        -lib [file join $dir lib $::tlib::libname.lib] -fresh $mm -indep $::tlib::indep \
        -netlist $::tlib::netlist -verilog [file join $dir cells $::tlib::cellkey $::tlib::cname.v] \
        -out [file join $dir build gate1] -checks regen]
    ::tlib::expect_fails [must_fail {*}$cmd] {regen}
    set cmd [list tclsh [file join $dir scripts liberty gate.tcl] -cell $::tlib::cellkey \
        -lib $mm -indep $::tlib::indep -out [file join $dir build gate2] -checks indep]
    ::tlib::expect_fails [must_fail {*}$cmd] {indep}
}

# each entry type off by a factor of 2 (or its edges swapped) is caught by the
# comparison with the separate bench alone, and by the whole gate
foreach {case} {lib_transition_doubled lib_transition_swapped lib_power_doubled lib_power_swapped lib_cap_doubled lib_leak_doubled} {
    test liberty/fault/[string map {lib_ "" _ -} $case] [string map [list @C $case] {
        set dir [::tlib::copy_with @C @C.patch]
        ::tlib::expect_fails [::tlib::gate $dir fail -checks indep] {indep}
        ::tlib::expect_fails [::tlib::gate $dir fail] {regen indep}
    }]
}

# pin A's rise and fall capacitance exchanged: they lie within 5 % of each
# other, inside the separate bench's 10 %, so only the regeneration check
# (1 %) sees it
test liberty/fault/cap-swapped {
    set dir [::tlib::copy_with cap_swapped lib_cap_swapped.patch]
    ::tlib::expect_fails [::tlib::gate $dir fail] {regen}
}

test liberty/fault/garbled-line {
    set dir [::tlib::copy_with garbled lib_garbled.patch]
    set out [::tlib::gate $dir fail]
    expect_true {[regexp {FAIL \(read\)} $out]} "the read fails"
    foreach n {netlist sta regen resim indep verilog area attrs} { expect_eq [dict get [::tlib::verdicts $out] $n] FAIL "check $n" }
}

# the header's words are checked with the entries (regen): a committed file
# whose words name a gmin the run did not use fails regen, and regen alone;
# a file whose header is gone fails it (and the netlist check, which reads
# the cells' notes there)
test liberty/fault/header-gmin {
    set dir [::tlib::copy_with header_gmin lib_header_gmin.patch]
    set out [::tlib::gate $dir fail]
    ::tlib::expect_fails $out {regen}
    expect_true {[regexp {(?n)^FAIL \(regen\) .*\n\s+the committed file's header, line [0-9]+: '   point \(gmin 1e-12, } $out]} "the line is named"
}
test liberty/fault/header-removed {
    set dir [::tlib::copy_with header_removed ""]
    set f [file join $dir lib $::tlib::libname.lib]
    set t [lc::slurp $f]
    lc::spit $f [string range $t [expr {[string first "*/\n" $t]+3}] end]
    set out [::tlib::gate $dir fail]
    ::tlib::expect_fails $out {netlist regen}
    expect_true {[regexp {the committed file's header not read} $out]} "the header is named"
}

test liberty/fault/liberty-removed {
    set dir [::tlib::copy_with removed ""]
    file delete [file join $dir lib $::tlib::libname.lib]
    set out [::tlib::gate $dir fail]
    expect_true {[regexp {FAIL \(read\).*missing} $out]} "the missing file is named"
}

test liberty/fault/sta-missing {
    set dir [::tlib::copy_with sta_missing ""]
    ::tlib::expect_fails [::tlib::gate $dir fail -sta no-such-sta-binary] {sta}
}

test liberty/fault/extracted-netlist-missing {
    set dir [::tlib::copy_with netlist_missing ""]
    set none [file join $dir build none.rc.spice]
    ::tlib::expect_fails [::tlib::gate $dir fail -netlist $none] {netlist}
    # the characterisation stops at once
    must_fail make -C $dir --no-print-directory liberty-char CELL=$::tlib::cellkey LIB_NETLIST=$none BUILD=[file join $dir build]
    must_fail tclsh [file join $dir scripts liberty char.tcl] -cell $::tlib::cellkey -netlist $none -out [file join $dir build char]
}

test liberty/fault/committed-from-schematic {
    set dir [::tlib::copy_with from_schematic lib_from_schematic.patch]
    ::tlib::expect_fails [::tlib::gate $dir fail] {netlist}
}

test liberty/fault/verilog-delay-off {
    set dir [::tlib::copy_with verilog_off verilog_delay_off.patch]
    ::tlib::expect_fails [::tlib::gate $dir fail] {verilog}
}

# the comment above the specify block must say what the block holds: the
# words it had before the Liberty step wrote it ("placeholders"), and the
# writer's words with another middle input transition, each fail the
# verilog check alone
test liberty/fault/verilog-comment-placeholders {
    set dir [::tlib::copy_with verilog_placeholders verilog_comment_placeholders.patch]
    ::tlib::expect_fails [::tlib::gate $dir fail] {verilog}
}
test liberty/fault/verilog-comment-slew-off {
    set dir [::tlib::copy_with verilog_slew verilog_comment_slew_off.patch]
    ::tlib::expect_fails [::tlib::gate $dir fail] {verilog}
}

# the writer (scripts/liberty/specify.tcl) on a model with the old comment and
# delays off: it writes its own comment and the Liberty's delays, and leaves
# every other line as it was; a model without the block's "specify" line fails
test liberty/specify-writer-comment {
    set dir [::tlib::copy_with specify_writer verilog_comment_placeholders.patch]
    apply_case $dir liberty/verilog_delay_off.patch
    set v [file join $dir cells $::tlib::cellkey $::tlib::cname.v]
    set before [split [slurp $v] \n]
    sh tclsh [file join $dir scripts liberty specify.tcl] -cell $::tlib::cellkey -lib [file join $dir lib $::tlib::libname.lib] -verilog $v
    set after [slurp $v]
    expect_eq $after [slurp [file join $::T(root) cells $::tlib::cellkey $::tlib::cname.v]] "the model as committed"
    expect_eq [lg::specify_comment_of $after] [lg::specify_comment lib/$::tlib::libname.lib 0.15 0.006] "the comment"
    spit $v [string map {"\nspecify\n" "\n"} $after]
    must_fail tclsh [file join $dir scripts liberty specify.tcl] -cell $::tlib::cellkey -lib [file join $dir lib $::tlib::libname.lib] -verilog $v
}

# ================================================================ entries no simulation gives
# The figures of the Liberty file that no ngspice run gives, and what the gate
# compares each with (scripts/liberty/checks.tcl, "figures no simulation
# gives"): area with the GDS boundary (check area); footprint, dont_use,
# leakage states, pg_pins, pins, directions, related supplies, function,
# timing and power groups, limits and grids with the definition and
# spec/values.tcl, the library's units, thresholds, defaults, operating
# conditions and voltage maps with the kit's Liberty file and the corner
# (check attrs). Both checks judge the committed file and the fresh
# regeneration.

# ---------------------------------------------------------------- area (synthetic)
test liberty/area/check-each-side-of-the-limit {
    global spec
    set tol $spec(lib_area_abs)
    expect_true {$tol > 0 && $tol <= 0.0001} "spec(lib_area_abs) $tol within (0, 0.0001] um2 (the known answers' precision)"
    # the synthetic cell's area 1.0 against a boundary of 2 x 0.5
    foreach {f want} {1.01 0 0.99 1 -0.99 1 -1.01 0} {
        set a [format %.10f [expr {1.0 + $f*$tol}]]
        set tree [lp::parse [string map [list "area : 1.0;" "area : $a;"] [::tlib::synth]]]
        lassign [lg::area_check $tree c1 {0 0 2 0.5} $tol] ok d
        expect_eq $ok $want "area $a against 2 x 0.5 ($f x the limit): $d"
    }
    # the boundary moved, the same size: passes; another size: fails
    expect_eq [lindex [lg::area_check [lp::parse [::tlib::synth]] c1 {1 1 3 1.5} $tol] 0] 1 "a moved boundary"
    expect_eq [lindex [lg::area_check [lp::parse [::tlib::synth]] c1 {0 0 2 0.6} $tol] 0] 0 "a taller boundary"
    # twice, or not a number
    expect_eq [lindex [lg::area_check [lp::parse [string map {"area : 1.0;" "area : 1.0; area : 1.0;"} [::tlib::synth]]] c1 {0 0 1 1} $tol] 0] 0 "two area attributes"
    expect_eq [lindex [lg::area_check [lp::parse [string map {"area : 1.0;" "area : one;"} [::tlib::synth]]] c1 {0 0 1 1} $tol] 0] 0 "an area that is no number"
    expect_eq [lindex [lg::area_check [lp::parse [string map {"area : 1.0;" ""} [::tlib::synth]]] c1 {0 0 1 1} $tol] 0] 0 "no area"
}

# ---------------------------------------------------------------- the function reader of the attrs check
test liberty/attrs/function-reader {
    foreach c $::tlib::cells {
        set def [lc::celldef $c]
        # its held states are those the arc derivation (a code of the writer's
        # side) lists, read by another evaluator
        set want [lmap st [la::states $def] {wl::when [dict get $def inputs] {*}$st}]
        expect_eq [lg::held_whens $def] $want "$c held states"
        foreach p [dict get $def inputs] { expect_eq [lg::sense $def $p] positive_unate "$c $p sense" }
    }
    set d [::tlib::fdef x {A B} {A&!B}]
    expect_eq [lg::sense $d A] positive_unate "A in A&!B"
    expect_eq [lg::sense $d B] negative_unate "B in A&!B"
    expect_eq [lg::sense [::tlib::fdef x {A B} {(A&!B)|(!A&B)}] A] non_unate "A in A xor B"
    expect_eq [lg::sense [::tlib::fdef x {A B} {A}] B] none "B in A"
    expect_eq [lg::truth {(A&B)|Z} {A B Z}] {0 1 0 1 0 1 1 1} "truth table"
    expect_eq [lg::truth {(B&A)|Z} {A B Z}] [lg::truth {(A&B)|Z} {A B Z}] "the same function written otherwise"
    foreach {what fn} {"a + (OR in another spelling)" {A+B} "a name not a pin" {A&X} "unbalanced" {A&(B} "xor" {A^B}} {
        if {![catch {lg::truth $fn {A B Z}} r]} { error "$what ($fn): read as {$r}" }
    }
}
# the greatest load of the grid: max_capacitance (the writer's wl::greatest
# is tested in both orders above; the check takes the greatest of
# spec(lib_loads) by sorting)
test liberty/attrs/max-capacitance-is-the-greatest-load {
    global spec
    set keep $spec(lib_loads)
    set tree [lp::parse [lc::slurp $::tlib::committed]]
    set def [lc::celldef $::tlib::cellkey]
    try {
        foreach order [list $keep [lreverse $keep]] {
            set spec(lib_loads) $order
            set p [lg::cell_problems $tree $::tlib::cname $def]
            set mc [lsearch -all -inline -glob $p "*max_capacitance*"]
            expect_eq $mc {} "max_capacitance with the loads in the order {$order}"
        }
        set spec(lib_loads) [lreplace $keep end end 0.07]
        expect_true {[llength [lsearch -all -inline -glob [lg::cell_problems $tree $::tlib::cname $def] "*max_capacitance*"]] == 1} "another greatest load"
    } finally {
        set spec(lib_loads) $keep
    }
}

# ---------------------------------------------------------------- attrs on planted copies of the committed file
# TEXT with FROM replaced by TO, once, inside the cell group of CNAME
proc ::tlib::in_cell {text cname from to} {
    set i [string first "    cell (\"$cname\") \{" $text]
    if {$i < 0} { error "no cell $cname" }
    set j [string first "\n    cell (" $text [expr {$i+10}]]
    if {$j < 0} { set j [string length $text] }
    set k [string first $from $text $i]
    if {$k < 0 || $k >= $j} { error "no '$from' in the cell $cname" }
    return [string replace $text $k [expr {$k+[string length $from]-1}] $to]
}
# the problems of the attrs check for every cell of the run: dict cname -> problems
proc ::tlib::attr_problems {text} {
    global spec
    set tree [lp::parse $text]
    if {![info exists ::tlib::kithdr]} { set ::tlib::kithdr [lg::kit_header $::tlib::kitlib] }
    foreach {n proc temp vdd rc kl} $spec(corners) { if {"brthold__$kl" eq [lindex $tree 0 2]} { set corner [list $n $proc $temp $vdd $rc $kl] } }
    if {![info exists corner]} { set corner [lrange $spec(corners) 0 5] }
    set r [dict create]
    foreach key $::tlib::cells {
        set def [lc::celldef $key]
        dict set r [dict get $def name] [concat [lg::library_problems $tree $::tlib::kithdr $corner [lg::supplies $def]] [lg::cell_problems $tree [dict get $def name] $def]]
    }
    return $r
}
test liberty/attrs/committed-file-passes {
    dict for {n p} [::tlib::attr_problems [lc::slurp $::tlib::committed]] { expect_eq $p {} "$n" }
}
# one entry of brthold__th23st_1 off, the other cells as committed: the
# check names that cell alone; an entry of the library fails every cell
set ::tlib::attr_cases {
    cell-footprint      {cell_footprint : "brthold__th23st";}  {cell_footprint : "brthold__th23";}
    dont-use            {dont_use : true;}                      {dont_use : false;}
    extra-attribute     {dont_use : true;}                      {dont_use : true;
        cell_description : "x";}
    leakage-when        {when : "!A&!B&!C&!Z";}                 {when : "!A&!B&!C&Z";}
    pg-type             {pg_type : "primary_power";}            {pg_type : "primary_ground";}
    bias-pin            {related_bias_pin : "VPB";}             {related_bias_pin : "VNB";}
    direction           {direction : "input";}                  {direction : "output";}
    input-transition    {max_transition : 1.5000000000;}        {max_transition : 1.0000000000;}
    power-pin           {related_power_pin : "VPWR";}           {related_power_pin : "VPB";}
    function            {function : "(A&B)|(A&C)|(B&C)|(Z&(A|B|C))";} {function : "(A&B)|(A&C)|(B&C)";}
    max-capacitance     {max_capacitance : 0.0600000000;}       {max_capacitance : 0.0700000000;}
    power-down          {power_down_function : "(!VPWR + VGND)";} {power_down_function : "(!VPB + VGND)";}
    related-pin         {related_pin : "A";
                timing_sense} {related_pin : "B";
                timing_sense}
    timing-sense        {timing_sense : "positive_unate";}      {timing_sense : "negative_unate";}
    timing-type         {timing_type : "combinational";}        {timing_type : "rising_edge";}
    table-template      {cell_rise ("del_5x5")}                 {cell_rise ("pwr_5x5")}
    table-index         {index_1("0.0100000000, 0.0500000000}   {index_1("0.0200000000, 0.0500000000}
}
foreach {name from to} $::tlib::attr_cases {
    test liberty/attrs/one-entry-of-one-cell/$name [list apply {{from to} {
        set text [::tlib::in_cell [lc::slurp $::tlib::committed] $::tlib::cname $from $to]
        dict for {n p} [::tlib::attr_problems $text] {
            if {$n eq $::tlib::cname} {
                expect_true {[llength $p] > 0} "$n: a problem"
            } else {
                expect_eq $p {} "$n (not planted)"
            }
        }
    }} $from $to]
}
# the function written otherwise, the same truth table: passes
test liberty/attrs/function-written-otherwise-passes {
    set text [::tlib::in_cell [lc::slurp $::tlib::committed] $::tlib::cname {function : "(A&B)|(A&C)|(B&C)|(Z&(A|B|C))";} {function : "(B&A)|(C&A)|(C&B)|(Z&(C|B|A))";}]
    dict for {n p} [::tlib::attr_problems $text] { expect_eq $p {} $n }
}
set ::tlib::lib_cases {
    time-unit        {time_unit : "1ns";}                        {time_unit : "1ps";}
    nom-voltage      {nom_voltage : 1.8000000000;}               {nom_voltage : 1.6000000000;}
    threshold        {slew_lower_threshold_pct_rise : 20.0000000000;} {slew_lower_threshold_pct_rise : 10.0000000000;}
    voltage-map      {voltage_map ("VPWR", 1.8000000000);}       {voltage_map ("VPWR", 1.6000000000);}
    oc-temperature   "\n        temperature : 25.0000000000;"    "\n        temperature : 100.0000000000;"
    template-index   {index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0600000000");} {index_2("0.0005000000, 0.0020000000, 0.0060000000, 0.0200000000, 0.0700000000");}
    template-variable {variable_1 : "input_net_transition";}     {variable_1 : "input_transition_time";}
    not-in-the-kit   {revision : 1.0000000000;}                  {revision : 1.0000000000;
    brthold_note : 1;}
    kit-differs      {revision : 1.0000000000;}                  {revision : 1.0000000000;
    in_place_swap_mode : "no_swap";}
}
foreach {name from to} $::tlib::lib_cases {
    test liberty/attrs/library-entry/$name [list apply {{from to} {
        set text [lc::slurp $::tlib::committed]
        set i [string first $from $text]
        if {$i < 0 || $i > [string first "    cell (" $text]} { error "no '$from' among the library's entries" }
        set text [string replace $text $i [expr {$i+[string length $from]-1}] $to]
        dict for {n p} [::tlib::attr_problems $text] { expect_true {[llength $p] > 0} "$n: a problem" }
    }} $from $to]
}
# ---------------------------------------------------------------- entries the writer stops writing, or writes twice
# The attrs check holds a fixed set of entries (lg::lib_simple, lib_complex,
# the voltage maps, operating_conditions with lg::lib_oc_attrs, one template
# of each kind; cell_problems the cell's): a file without one of them, or
# with one twice, fails. The named cases below: a simple entry, a complex
# entry, the group, an attribute inside the group, a template; every cell
# names the entry.
# The statements of a Liberty text among LINES from index A to B (exclusive):
# a list of {first last} line ranges, one a statement: a line ending in '{'
# with everything to its closing brace at the same indent, a `values(` table
# with its continued rows, or a line of its own.
proc ::tlib::statements {lines a b} {
    set out {}
    for {set i $a} {$i < $b} {incr i} {
        set l [lindex $lines $i]
        if {[string trim $l] eq "" || [string trim $l] eq "\}"} continue
        if {[regexp {^(\s*)\S.*\{$} $l -> ind]} {
            set j [lsearch -exact -start $i $lines "$ind\}"]
            if {$j < 0 || $j >= $b} { error "line [expr {$i+1}]: the group does not end" }
            lappend out [list $i $j]
            continue
        }
        if {[regexp {^\s*values\(} $l]} {
            set j $i
            while {![string match {*);} [lindex $lines $j]]} { incr j }
            lappend out [list $i $j]
            set i $j
            continue
        }
        lappend out [list $i $i]
    }
    return $out
}
# Also the statements inside each group of those (one level down, recursively)
proc ::tlib::all_statements {lines a b} {
    set out {}
    foreach r [::tlib::statements $lines $a $b] {
        lappend out $r
        lassign $r i j
        if {$j > $i && ![regexp {^\s*values\(} [lindex $lines $i]]} { lappend out {*}[::tlib::all_statements $lines [expr {$i+1}] $j] }
    }
    return $out
}
# The attrs problems of each cell, an error of the procs counted as one
proc ::tlib::attr_problems_caught {text} {
    if {[catch {::tlib::attr_problems $text} r]} {
        return [dict create * [list "error: $r"]]
    }
    return $r
}
set ::tlib::lib_dropped {
    simple        {    time_unit : "1ns";}                 {no time_unit among}
    simple-2      {    nom_voltage : 1.8000000000;}        {no nom_voltage among}
    simple-3      {    slew_lower_threshold_pct_rise : 20.0000000000;} {no slew_lower_threshold_pct_rise among}
    simple-4      {    default_max_transition : 1.5000000000;} {no default_max_transition among}
    complex       {    capacitive_load_unit (1.0000000000, "pf");} {no capacitive_load_unit among}
    voltage-map   {    voltage_map ("VGND", 0.0000000000);} {no voltage_map VGND among}
    group         "    operating_conditions (\"tt_025C_1v80\") \{\n        voltage : 1.8000000000;\n        process : 1.0000000000;\n        temperature : 25.0000000000;\n        tree_type : \"balanced_tree\";\n    \}" {no operating_conditions (tt_025C_1v80) among}
    group-attribute "\n        temperature : 25.0000000000;" {operating_conditions (tt_025C_1v80) holds temperature 0 times}
}
foreach {name from want} $::tlib::lib_dropped {
    test liberty/attrs/library-entry-dropped/$name [list apply {{from want} {
        set text [lc::slurp $::tlib::committed]
        set i [string first $from $text]
        if {$i < 0 || $i > [string first "    cell (" $text]} { error "no '$from' among the library's entries" }
        set text [string replace $text $i [expr {$i+[string length $from]-1}] ""]
        dict for {n p} [::tlib::attr_problems $text] {
            expect_true {[lsearch -glob $p "*$want*"] >= 0} "$n: a problem '$want' in {$p}"
        }
    }} $from $want]
}
# every statement of the library's own entries, and of the groups among
# them, dropped one at a time and written twice one at a time: every cell
# has a problem
test liberty/attrs/library-every-entry-dropped-or-twice {
    set lines [split [lc::slurp $::tlib::committed] \n]
    set a [lsearch -regexp $lines {^library \(}]
    set b [lsearch -regexp $lines {^    cell \(}]
    set rs [::tlib::all_statements $lines [expr {$a+1}] $b]
    expect_true {[llength $rs] >= 40} "statements found: [llength $rs]"
    set bad {}
    foreach r $rs {
        lassign $r i j
        set what "'[string trim [lindex $lines $i]]' (line [expr {$i+1}])"
        foreach how {dropped twice} {
            set nl [expr {$how eq "dropped" ? [lreplace $lines $i $j] : [concat [lrange $lines 0 $j] [lrange $lines $i end]]}]
            dict for {n p} [::tlib::attr_problems_caught [join $nl \n]] {
                if {![llength $p]} { lappend bad "$what $how: no problem for $n" }
            }
        }
    }
    expect_eq $bad {} "entries passed"
}
# every statement of one cell group (brthold__th23st_1) dropped one at a
# time, and each one-line statement written twice: that cell has a problem,
# the other cells none
test liberty/attrs/cell-every-entry-dropped-or-twice {
    set lines [split [lc::slurp $::tlib::committed] \n]
    set a [lsearch -exact $lines "    cell (\"$::tlib::cname\") \{"]
    set b [lsearch -exact -start $a $lines "    \}"]
    set rs [::tlib::all_statements $lines [expr {$a+1}] $b]
    expect_true {[llength $rs] >= 100} "statements found: [llength $rs]"
    set bad {}
    foreach r $rs {
        lassign $r i j
        set what "'[string trim [lindex $lines $i]]' (line [expr {$i+1}])"
        set hows [expr {$i == $j ? {dropped twice} : {dropped}}]
        # area is judged by the area check (lg::area_check: one area wanted)
        foreach how $hows {
            set nl [expr {$how eq "dropped" ? [lreplace $lines $i $j] : [linsert $lines $i [lindex $lines $i]]}]
            set text [join $nl \n]
            dict for {n p} [::tlib::attr_problems_caught $text] {
                if {$n eq "*"} { lappend bad "$what $how: $p"; continue }
                if {$n eq $::tlib::cname && ![llength $p]} {
                    if {[string match "area :*" [string trim [lindex $lines $i]]]} {
                        set box [lg::gds_box $::tlib::gds $::tlib::cname]
                        if {![lindex [lg::area_check [lp::parse $text] $::tlib::cname $box 1e-4] 0]} continue
                    }
                    lappend bad "$what $how: no problem"
                }
                if {$n ne $::tlib::cname && [llength $p]} { lappend bad "$what $how: problems for $n: $p" }
            }
        }
    }
    expect_eq $bad {} "entries passed or blamed on another cell"
}

test liberty/attrs/kit-file-missing-or-garbled {
    if {![catch {lg::kit_header [file join $::T(scratch) nosuch.lib]}]} { error "a missing kit file read" }
    set g [file join $::T(scratch) liberty_kit_garbled.lib]
    lc::spit $g "library (\"x\") {\n    time_unit : \"1ns\";\n}\n"
    if {![catch {lg::kit_header $g}]} { error "a kit file without cells read" }
    lc::spit $g "library (\"x\") {\n    time_unit is 1ns;\n    cell (\"a\") {\n    }\n}\n"
    if {![catch {lg::kit_header $g}]} { error "a garbled kit file read" }
}

# ---------------------------------------------------------------- area and attrs on the real gate
# The gate's checks area and attrs (gate.tcl -checks {area attrs}) of every
# cell of the run on a planted copy LIB of the committed file, with the fresh
# regeneration of liberty/gate; returns the output. MODE pass|fail.
proc ::tlib::phys_gate {name lib mode args} {
    foreach f [list $::tlib::fresh] { if {![file exists $f]} { error "no fresh regeneration output $f (the liberty/gate test makes it)" } }
    set gdss [lmap c $::tlib::cells {file join $::T(build) cells $c [dict get [lc::celldef $c] name].gds}]
    set cmd [list tclsh [file join $::T(root) scripts liberty gate.tcl] -cell $::tlib::cells -lib $lib \
        -fresh $::tlib::fresh -gds $gdss -kitlib $::tlib::kitlib -checks {area attrs} \
        -out [file join $::T(scratch) liberty_phys $name] {*}$args]
    return [expr {$mode eq "pass" ? [sh {*}$cmd] : [must_fail {*}$cmd]}]
}
# The verdict line of check K of cell CNAME in OUT, with the lines that
# continue it (indented by five blanks)
proc ::tlib::check_block {out k cname} {
    set lines [split $out \n]
    set i [lsearch -regexp $lines "^(PASS|FAIL) \\($k\\) $cname:"]
    if {$i < 0} { error "no verdict of $k for $cname" }
    set b [list [lindex $lines $i]]
    foreach l [lrange $lines $i+1 end] { if {[string match "     *" $l]} { lappend b $l } else break }
    return [join $b \n]
}
# the cells whose check K failed in OUT
proc ::tlib::failed_cells {out k} {
    return [lsort [lmap l [lsearch -all -inline -regexp [split $out \n] "^FAIL \\($k\\) "] {lindex [regexp -inline {^FAIL \(\w+\) (\S+):} $l] 1}]]
}
test liberty/area/one-cell-each-side-of-the-limit {
    global spec
    set box [lg::gds_box $::tlib::gds $::tlib::cname]
    lassign $box x1 y1 x2 y2
    set want [expr {($x2-$x1)*($y2-$y1)}]
    set text [lc::slurp $::tlib::committed]
    regexp {\n        area : ([0-9.]+);} [string range $text [string first "cell (\"$::tlib::cname\")" $text] end] -> cur
    foreach {side f} $::tlib::limit_sides {
        set a [format %.10f [expr {$want + $f*$spec(lib_area_abs)}]]
        set lib [file join $::T(scratch) liberty_phys area_$side.lib]
        lc::spit $lib [::tlib::in_cell $text $::tlib::cname "area : $cur;" "area : $a;"]
        if {[string match past_* $side]} {
            set out [::tlib::phys_gate area_$side $lib fail]
            expect_eq [::tlib::failed_cells $out area] [list $::tlib::cname] "$side ($a): the cells whose area fails"
            expect_true {[regexp "(?n)^FAIL \\(area\\) $::tlib::cname: committed: area (\[0-9.\]+)," $out -> got] && abs($got - $a) < 1e-9} "$side: the committed file's area is named"
            expect_eq [::tlib::failed_cells $out attrs] {} "$side: attrs"
        } else {
            ::tlib::phys_gate area_$side $lib pass
        }
    }
}
test liberty/area/gds-missing-garbled-or-without-boundary {
    set gdss [lmap c $::tlib::cells {file join $::T(build) cells $c [dict get [lc::celldef $c] name].gds}]
    set i [lsearch $::tlib::cells $::tlib::cellkey]
    set g0 [file join $::T(scratch) liberty_phys noboundary.gds]
    file mkdir [file dirname $g0]
    set py [file join $::T(scratch) liberty_phys strip.py]
    lc::spit $py "import sys, klayout.db as db\nly = db.Layout(); ly.read(sys.argv\[1\])\nly.clear_layer(ly.find_layer(235, 4))\nly.write(sys.argv\[2\])\n"
    sh $::env(PYTHON_EXE) $py $::tlib::gds $g0
    set gg [file join $::T(scratch) liberty_phys garbled.gds]
    lc::spit $gg "not a GDS"
    foreach {what g pat} [list missing [file join $::T(scratch) nosuch.gds] {GDS is missing} noboundary $g0 {did not read} garbled $gg {did not read}] {
        set out [::tlib::phys_gate gds_$what $::tlib::committed fail -gds [lreplace $gdss $i $i $g]]
        expect_eq [::tlib::failed_cells $out area] [list $::tlib::cname] "$what GDS: the cells whose area fails"
        expect_true {[regexp "(?n)^FAIL \\(area\\) $::tlib::cname: .*$pat" $out]} "$what GDS: the reason"
    }
}
test liberty/attrs/one-cell-off-on-the-gate {
    set lib [file join $::T(scratch) liberty_phys footprint.lib]
    lc::spit $lib [::tlib::in_cell [lc::slurp $::tlib::committed] $::tlib::cname {cell_footprint : "brthold__th23st";} {cell_footprint : "brthold__th23";}]
    set out [::tlib::phys_gate footprint $lib fail]
    expect_eq [::tlib::failed_cells $out attrs] [list $::tlib::cname] "the cells whose attrs fail"
    set block [::tlib::check_block $out attrs $::tlib::cname]
    expect_true {[string first "committed: cell_footprint 'brthold__th23', want brthold__th23st" $block] >= 0} "the committed file's footprint is named in\n$block"
    expect_true {[string first "fresh:" $block] < 0} "the fresh file (right) is not named in\n$block"
    expect_eq [::tlib::failed_cells $out area] {} "area"
    # no kit file: attrs cannot run and fails for every cell
    set out [::tlib::phys_gate nokit $::tlib::committed fail -kitlib [file join $::T(scratch) nosuch.lib]]
    expect_eq [::tlib::failed_cells $out attrs] [lsort [lmap c $::tlib::cells {dict get [lc::celldef $c] name}]] "no kit file"
    # no fresh regeneration: both checks fail (the fresh file is judged too)
    set out [::tlib::phys_gate nofresh $::tlib::committed fail -fresh [file join $::T(scratch) nosuch_fresh.lib]]
    expect_eq [::tlib::failed_cells $out area] [lsort [lmap c $::tlib::cells {dict get [lc::celldef $c] name}]] "no fresh file: area"
    expect_eq [::tlib::failed_cells $out attrs] [lsort [lmap c $::tlib::cells {dict get [lc::celldef $c] name}]] "no fresh file: attrs"
}

# ---------------------------------------------------------------- case c-06
set ::tlib::c06 [file join $::T(root) tests fixtures c-06]
# cell_areas.csv: dict cell -> {w h area}
proc ::tlib::c06_areas {} {
    set lines [split [string trim [lc::slurp [file join $::tlib::c06 cell_areas.csv]]] \n]
    expect_eq [string trim [lindex $lines 0]] "cell,boundary_width_um,boundary_height_um,area_um2" "head of cell_areas.csv"
    set d [dict create]
    foreach l [lrange $lines 1 end] {
        lassign [split [string trim $l] ,] c w h a
        dict set d $c [list $w $h $a]
    }
    return $d
}
# Problems of the areas of a Liberty file against the known answers (TOL um2)
proc ::tlib::c06_problems {libfile tol} {
    set tree [lp::parse [lc::slurp $libfile]]
    set p {}
    set names {}
    foreach nd [lindex $tree 0 3] { if {[lindex $nd 0] eq "group" && [lindex $nd 1] eq "cell"} { lappend names [lindex $nd 2] } }
    dict for {c v} [::tlib::c06_areas] {
        lassign $v w h a
        if {$c ni $names} { lappend p "$c: not in the file"; continue }
        set got [lp::attr [lp::find [lindex $tree 0 3] cell $c] area]
        if {!([string is double -strict $got] && abs($got - $a) <= $tol)} { lappend p "$c: area $got, known $a" }
    }
    if {[lsort $names] ne [lsort [dict keys [::tlib::c06_areas]]]} { lappend p "cells {[lsort $names]}, the known answers' {[lsort [dict keys [::tlib::c06_areas]]]}" }
    return $p
}
test liberty/c-06/committed-carries-the-known-areas {
    global spec
    # the known answers hold together: area = width x height, and each
    # boundary is the one in the cell's GDS of this tree
    dict for {c v} [::tlib::c06_areas] {
        lassign $v w h a
        expect_near [expr {$w*$h}] $a 0 0.00005 "$c: width x height of cell_areas.csv"
        set key [file tail [wl::celldir $c]]
        lassign [lg::gds_box [file join $::T(build) cells $key $c.gds] $c] x1 y1 x2 y2
        expect_near [expr {$x2-$x1}] $w 0 0.0004 "$c: GDS boundary width"
        expect_near [expr {$y2-$y1}] $h 0 0.0004 "$c: GDS boundary height"
    }
    expect_eq [::tlib::c06_problems $::tlib::committed $spec(lib_area_abs)] {} "the committed file against the known areas"
    # the check itself, each side of its limit, one cell off
    set text [lc::slurp $::tlib::committed]
    set a [lindex [dict get [::tlib::c06_areas] $::tlib::cname] 2]
    regexp {\n        area : ([0-9.]+);} [string range $text [string first "cell (\"$::tlib::cname\")" $text] end] -> cur
    foreach {side f} $::tlib::limit_sides {
        set v [format %.10f [expr {$a + $f*$spec(lib_area_abs)}]]
        set lib [file join $::T(scratch) liberty_c06 known_$side.lib]
        lc::spit $lib [::tlib::in_cell $text $::tlib::cname "area : $cur;" "area : $v;"]
        set p [::tlib::c06_problems $lib $spec(lib_area_abs)]
        if {[string match past_* $side]} {
            expect_eq [llength $p] 1 "$side: problems $p"
            expect_true {[regexp "^$::tlib::cname: area (\[0-9.\]+), known $a\$" [lindex $p 0] -> got] && abs($got - $v) < 1e-9} "$side: the cell and its area named: $p"
        } else {
            expect_eq $p {} $side
        }
    }
}
# The deliberate test bug of c-06 on a tree copy: the writer halves each area
# and the committed file's areas are halved. The copy's writer writes the
# fresh file from the raw measures of liberty/gate's run; the copy's gate
# (regen, area, attrs) on its committed file and that fresh file: regen
# passes (both halved: the only comparison CI made before), area fails for
# every cell, in the committed file and in the fresh one; and the committed
# areas miss the known answers.
test liberty/c-06/area-halved-fails {
    global spec
    set dir [tree_copy liberty_c06_area_halved]
    sh patch -d $dir -p1 --no-backup-if-mismatch -i [file join $::tlib::c06 lib_area_halved.patch]
    set lib [file join $dir lib $::tlib::libname.lib]
    expect_eq [llength [::tlib::c06_problems $lib $spec(lib_area_abs)]] [dict size [::tlib::c06_areas]] "known areas missed by the copy's committed file"
    set raws [lmap c $::tlib::cells {file join $::T(build) liberty $c char raw.tcl}]
    foreach r $raws { if {![file exists $r]} { error "no raw measures $r (the liberty/gate test makes them)" } }
    set fresh [file join $dir build fresh.lib]
    sh tclsh [file join $dir scripts liberty write_lib.tcl] -raw $raws -out $fresh
    set gdss [lmap c $::tlib::cells {file join $::T(build) cells $c [dict get [lc::celldef $c] name].gds}]
    set out [must_fail tclsh [file join $dir scripts liberty gate.tcl] -cell $::tlib::cells -lib $lib -fresh $fresh \
        -gds $gdss -kitlib $::tlib::kitlib -checks {regen area attrs} -out [file join $dir build gate]]
    set all [lsort [lmap c $::tlib::cells {dict get [lc::celldef $c] name}]]
    expect_eq [::tlib::failed_cells $out regen] {} "regen (committed and fresh halved alike)"
    expect_eq [::tlib::failed_cells $out attrs] {} "attrs"
    expect_eq [::tlib::failed_cells $out area] $all "area"
    foreach c $all {
        lassign [dict get [::tlib::c06_areas] $c] w h a
        set half [format %.4f [expr {$a/2.0}]]
        set block [::tlib::check_block $out area $c]
        foreach which {committed fresh} {
            expect_true {[regexp "(?n)^(FAIL \\(area\\) $c: |     )$which: area (\[0-9.\]+), GDS boundary" $block -> - got] && abs($got - $a/2.0) < 1e-9} "$c: the $which file's halved area named in\n$block"
        }
    }
}
