# The capacitance of the extracted netlists with parasitics (the netlists the
# Liberty file, the simulation gate and the study are made from).
#   - every net of each cell's R+C netlist (<name>.rc.spice) carries the total
#     capacitance of the same net in the C-only extraction of the same .ext
#     (extract/<name>.c.spice), within spec(rc_cap_rel) or spec(rc_cap_abs):
#     read by a reader written here, apart from scripts/lib/rccap.tcl;
#   - the case c-01 (tests/fixtures/c-01): the port nets' totals and the
#     Liberty input capacitances against figures made apart from this project;
#   - the gate's own comparison (rccap::compare) just past and just inside its
#     limit on each side and term, and the rebuild on damaged inputs;
#   - a planted bug: the extraction writing Magic's own R+C output.
source [file join $::T(root) scripts lib rccap.tcl]
namespace eval ::tx {}
set ::tx::cells [split [exec make -s -C $::T(root) --no-print-directory print-cells] " "]

proc ::tx::slurp {f} {
    if {![file exists $f]} { error "missing: $f" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
proc ::tx::name {c} {
    source [file join $::T(root) cells $c cell.tcl]
    return [dict get $cell name]
}

# A second reader of capacitor totals: every C line of the first .subckt
# whose two ends lie on different nets (a node's net: its name up to a final
# .tN or .nN, without a final #); fF a net. Any C line it can't read fails.
proc ::tx::net_totals {file} {
    # each file read once a run (the case's rows read every cell's two files)
    if {[info exists ::tx::totals($file)]} { return $::tx::totals($file) }
    set ::tx::totals($file) [::tx::read_totals $file]
    return $::tx::totals($file)
}
proc ::tx::read_totals {file} {
    set t [::tx::slurp $file]
    regsub -all {\n\+} $t { } t
    set in 0; set tot [dict create]; set seen 0
    foreach line [split $t \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in 1; incr seen; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || [string index $k 0] ne "c"} continue
        if {![regexp {^([0-9.eE+-]+)(f|p|a)?$} [lindex $w 3] -> v u]} { error "$file: capacitor value not read: $line" }
        set v [expr {$v * [dict get {f 1.0 p 1000.0 a 0.001 "" 1e15} $u]}]
        set n [list]
        foreach x [lrange $w 1 2] { regsub {\.[tn][0-9]+$} $x {} x; regsub {#$} $x {} x; lappend n $x }
        lassign $n a b
        if {$a eq $b} continue
        foreach x [list $a $b] { dict set tot $x [expr {([dict exists $tot $x] ? [dict get $tot $x] : 0.0) + $v}] }
    }
    if {!$seen} { error "$file has no .subckt" }
    return $tot
}
proc ::tx::within {got want} {
    expr {abs($got - $want) <= max($::rccap::spec(rc_cap_rel) * abs($want), $::rccap::spec(rc_cap_abs))}
}

# every net of every cell (internal nets too)
foreach c $::tx::cells {
    test extract/$c/rc-net-capacitance-vs-c-only [list apply {{c} {
        set name [::tx::name $c]
        set rc [file join $::T(build) cells $c $name.rc.spice]
        set co [file join $::T(build) cells $c extract $name.c.spice]
        set g [::tx::net_totals $rc]; set w [::tx::net_totals $co]
        set bad {}; set n 0
        dict for {net want} $w {
            if {$want == 0} continue
            incr n
            set got [expr {[dict exists $g $net] ? [dict get $g $net] : 0.0}]
            if {![::tx::within $got $want]} { lappend bad [format "%s %.4f fF, C-only %.4f fF" $net $got $want] }
        }
        dict for {net got} $g { if {$got != 0 && ![dict exists $w $net]} { lappend bad "$net $got fF, not in the C-only extraction" } }
        if {$n < 4} { error "only $n nets with capacitance in $co" }
        if {[llength $bad]} { error "$name: [join $bad {; }]" }
    }} $c]
}

# the case c-01: figures made apart from this project (tests/fixtures/c-01/README.md)
proc ::tx::csv {f} {
    set rows [split [string trim [::tx::slurp $f]] \n]
    return [lmap r [lrange $rows 1 end] {split [string trim $r] ,}]
}
proc ::tx::cellkey {name} {
    foreach c $::tx::cells { if {[::tx::name $c] eq $name} { return $c } }
    error "no cell of CELLS is named $name"
}
test extract/c-01/net-totals {
    set rows [::tx::csv [file join $::T(root) tests fixtures c-01 net_capacitance.csv]]
    if {[llength $rows] < 10} { error "net_capacitance.csv: [llength $rows] rows" }
    set bad {}; set stale {}
    foreach r $rows {
        lassign $r name net want
        set c [::tx::cellkey $name]
        set g [::tx::net_totals [file join $::T(build) cells $c $name.rc.spice]]
        set co [::tx::net_totals [file join $::T(build) cells $c extract $name.c.spice]]
        if {![dict exists $co $net] || ![::tx::within [dict get $co $net] $want]} {
            lappend stale "$name $net"
        }
        set got [expr {[dict exists $g $net] ? [dict get $g $net] : 0.0}]
        if {![::tx::within $got $want]} { lappend bad [format "%s %s: %.4f fF in the R+C netlist, %.4f fF in the case" $name $net $got $want] }
    }
    if {[llength $stale]} { lappend bad "the C-only extraction no longer gives the case's figure for [join $stale {, }]: the layout changed, so the case's figures must be made again as its README says" }
    if {[llength $bad]} { error [join $bad \n] }
}
test extract/c-01/liberty-pin-capacitance {
    set rows [::tx::csv [file join $::T(root) tests fixtures c-01 pin_capacitance.csv]]
    set libs [glob -nocomplain -directory [file join $::T(root) lib] *tt_025C_1v80.lib]
    if {[llength $libs] != 1} { error "expected one tt Liberty file in lib/, found [llength $libs]" }
    set t [::tx::slurp [lindex $libs 0]]
    set bad {}
    foreach r $rows {
        lassign $r name pin want
        set cs [string first "cell (\"$name\")" $t]
        if {$cs < 0} { error "the Liberty file has no cell $name" }
        set ps [string first "pin (\"$pin\")" $t $cs]
        if {$ps < 0 || ![regexp -start $ps {\n\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;} $t -> got]} { error "no capacitance of $name $pin" }
        if {abs($got - $want) > 0.10 * $want} {
            lappend bad [format "%s %s: %.6f pF in the Liberty file, %.6f pF in the case (%+.1f %%)" $name $pin $got $want [expr {100.0*($got-$want)/$want}]]
        }
    }
    if {[llength $bad]} { error [join $bad \n] }
}

# the gate's comparison at its limit: 1 fF nets (relative term the larger),
# 0.1 fF nets (absolute term the larger), each side; one net failing among
# several passing
proc ::tx::cmp1 {got want} {
    set w [dict create X [expr {$want*1e-15}] P 1e-15 Q 2e-15]
    set g [dict create X [expr {$got*1e-15}] P 1e-15 Q 2e-15]
    return [rccap::compare $g $w]
}
foreach {tag got want verdict} {
    rel-above-past   1.031 1.0 fail
    rel-above-inside 1.029 1.0 pass
    rel-below-past   0.969 1.0 fail
    rel-below-inside 0.971 1.0 pass
    abs-above-past   0.1105 0.1 fail
    abs-above-inside 0.1095 0.1 pass
    abs-below-past   0.0895 0.1 fail
    abs-below-inside 0.0905 0.1 pass
} {
    test extract/compare-limit/$tag [list apply {{got want verdict} {
        set p [::tx::cmp1 $got $want]
        if {$verdict eq "fail" && ![llength $p]} { error "$got fF against $want fF passed" }
        if {$verdict eq "pass" && [llength $p]} { error "$got fF against $want fF failed: $p" }
        if {$verdict eq "fail" && ([llength $p] != 1 || ![string match "net X:*" [lindex $p 0]])} { error "not exactly net X named: $p" }
        # the independent reader's limit agrees
        if {[::tx::within $got $want] != ($verdict eq "pass")} { error "the test's own limit disagrees" }
    }} $got $want $verdict]
}
test extract/compare-net-missing-fails {
    if {![llength [rccap::compare [dict create P 1e-15] [dict create P 1e-15 X 1e-15]]]} { error "a missing net passed" }
    if {![llength [rccap::compare [dict create P 1e-15 X 1e-15] [dict create P 1e-15]]]} { error "an extra net passed" }
}

# the rebuild on small netlists written here
set ::tx::raw {* raw
.subckt c1 A Z VGND VNB
X0 Z.t0 A.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.t1 100
R1 Z Z.t0 50
C0 A Z 0.1f
C1 A VNB 0.3f
C2 A.t1 VNB 0.6f
C3 Z.t0 VNB 0.2f
C4 Z VNB 0.2f
.ends
}
set ::tx::plain {* plain
.subckt c1 A Z VGND VNB
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Z 0.1f
C1 A VNB 0.2f
C2 Z VGND 0.05f
C3 Z VNB 0.15f
.ends
}
test extract/rebuild-totals-and-placement {
    set t [rccap::rebuild $::tx::raw $::tx::plain c1]
    set tot [rccap::totals $t c1]
    foreach {n want} {A 0.3e-15 Z 0.3e-15 VGND 0.05e-15 VNB 0.35e-15} {
        if {abs([dict get $tot $n] - $want) > 1e-21} { error "net $n: [dict get $tot $n], want $want" }
    }
    # A's substrate capacitance all on A.t1 (the only resistor node with a share), the coupling between the port nodes
    if {![regexp {\nC\d+ A\.t1 VNB 0\.2f} $t]} { error "A's substrate capacitance not on A.t1:\n$t" }
    if {![regexp {\nC\d+ A Z 0\.1f} $t]} { error "the coupling not between the port nodes:\n$t" }
    if {[regexp {\nR0 A A\.t1 100} $t] == 0} { error "resistor lost" }
}
foreach {tag edit} {
    plain-garbled-value    {string map {"C1 A VNB 0.2f" "C1 A VNB zz"} $::tx::plain}
    plain-net-unknown      {string map {"C2 Z VGND" "C2 Q VGND"} $::tx::plain}
    plain-ports-differ     {string map {".subckt c1 A Z VGND VNB" ".subckt c1 Z A VGND VNB"} $::tx::plain}
    plain-no-ends          {string map {".ends" ""} $::tx::plain}
    plain-empty            {string cat ""}
} {
    test extract/rebuild-fails/$tag [list apply {{edit} {
        set p [eval $edit]
        if {![catch {rccap::rebuild $::tx::raw $p c1} msg]} { error "the rebuild passed" }
    }} $edit]
}

# planted bug: the extraction writes Magic's own R+C output (the double
# count); the netlist comparison above must catch it on a real cell
test extract/fault/magic-rc-kept {
    set dir [tree_copy extract-magic-rc-kept]
    apply_case $dir extract/magic_rc_kept.patch
    set b [file join $dir build]
    sh make -s -C $dir --no-print-directory BUILD=$b extract CELL=th23cg
    set name [::tx::name th23cg]
    set g [::tx::net_totals [file join $b cells th23cg $name.rc.spice]]
    set w [::tx::net_totals [file join $b cells th23cg extract $name.c.spice]]
    set bad 0
    dict for {net want} $w { if {$want > 0 && (![dict exists $g $net] || ![::tx::within [dict get $g $net] $want])} { incr bad } }
    if {!$bad} { error "Magic's own R+C netlist passed the comparison" }
}
