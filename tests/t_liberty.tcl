# Gate 4, the Liberty gate (mk/liberty.mk, scripts/liberty/): the arc
# derivation, checker and writer procs on synthetic inputs, the gate on the
# committed file for every cell of $(CELLS) (one fresh regeneration and one run
# of the separate bench), then each planted fault of tests/cases/liberty/ on a
# tree copy, judged against that one regeneration. The faults are planted in
# brthold__th23st_1.
source [file join $::T(root) scripts liberty common.tcl]
source [file join $::T(root) scripts liberty libparse.tcl]
source [file join $::T(root) scripts liberty checks.tcl]
source [file join $::T(root) scripts liberty write_lib.tcl]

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

# The gate of a tree copy DIR against the one fresh regeneration and bench run.
#   mode pass|fail; extra gate.tcl options in args
proc ::tlib::gate {dir mode args} {
    foreach f [list $::tlib::fresh $::tlib::indep] {
        if {![file exists $f]} { error "no fresh regeneration output $f (the liberty/gate test makes it)" }
    }
    set cmd [list tclsh [file join $dir scripts liberty gate.tcl] -cell $::tlib::cellkey \
        -lib [file join $dir lib $::tlib::libname.lib] -fresh $::tlib::fresh -indep $::tlib::indep \
        -netlist $::tlib::netlist -verilog [file join $dir cells $::tlib::cellkey $::tlib::cname.v] \
        -out [file join $dir build gate] {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
# The verdict of each check in a gate's output: dict name -> PASS|FAIL
proc ::tlib::verdicts {out} {
    set v [dict create]
    foreach l [split $out \n] {
        if {[regexp {^(PASS|FAIL) \((\w+)\)} $l -> r n]} { dict set v $n $r }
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

test liberty/bench-greatest-side-both-orders {
    expect_eq [lg::greatest {B 0.21 C 0.24}] {C 0.24} "second greater"
    expect_eq [lg::greatest {B 0.24 C 0.21}] {B 0.24} "first greater"
}

test liberty/bench-row-tolerance-both-sides {
    # relative term larger: 5 % of 0.2 = 10 ps > 2 ps
    foreach {t want} {0.2099 1 0.2101 0 0.1901 1 0.1899 0} {
        expect_eq [lindex [lg::row x $t 0.2 0.05 0.002] 4] $want "table $t vs bench 0.2"
    }
    # absolute term larger: 5 % of 0.02 = 1 ps < 2 ps
    foreach {t want} {0.0219 1 0.0221 0 0.0181 1 0.0179 0} {
        expect_eq [lindex [lg::row x $t 0.02 0.05 0.002] 4] $want "table $t vs bench 0.02"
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
    # the extracted netlist (the layout area's target; made or brought up to date)
    sh make -C $::T(root) --no-print-directory extract CELL=$::tlib::cellkey
    set t0 [clock seconds]
    set out [sh make -C $::T(root) --no-print-directory liberty CELL=$::tlib::cellkey]
    ::tlib::expect_fails $out {}
    expect_true {[regexp {liberty gate: 6 checks, 0 failed} $out]} "results line"
    set ::tlib::gate_ok 1
    puts "     liberty gate: [expr {[clock seconds]-$t0}] s"
}

# the writer gives the same file from the same measures
test liberty/writer-reproduces-the-fresh-file {
    set out [file join $::T(scratch) liberty_rewrite.lib]
    sh tclsh [file join $::T(root) scripts liberty write_lib.tcl] -raw $::tlib::raw -out $out
    expect_true {[lc::slurp $out] eq [lc::slurp $::tlib::fresh]} "the rewritten file equals the fresh one"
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
    foreach n {netlist sta regen resim indep verilog} { expect_eq [dict get [::tlib::verdicts $out] $n] FAIL "check $n" }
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
