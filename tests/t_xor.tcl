# XOR gate (make xor): the central cell against every kit hd cell; kit-equal
# inputs built at test time from the kit's GDS (tests/cases/xor/mkcases.py,
# written under build/ only); the "closest" choice on a synthetic kit in both
# orders; missing, garbled and wrong-kit inputs.
namespace eval ::txor {}
set ::txor::cell th23st
set ::txor::kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set ::txor::mk [file join $::T(root) tests cases xor mkcases.py]
set ::txor::dir [file join $::T(scratch) xor]
proc ::txor::py {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { error "PYTHON_EXE is not set" }
    return $::env(PYTHON_EXE)
}
# Build a case with mkcases.py; returns the GDS path.
proc ::txor::build {name args} {
    file mkdir $::txor::dir
    set out [file join $::txor::dir $name.gds]
    file delete -force $out
    sh [py] $::txor::mk {*}[string map [list @OUT@ $out] $args]
    return $out
}
# Run the gate's comparison on GDS (cell brthold__th23st_1); mode pass|fail.
proc ::txor::run {gds mode args} {
    set cmd [list make -C $::T(root) --no-print-directory xor-run CELL=$::txor::cell \
                 XOR_GDS=$gds XOR_OUTDIR=[file join $::txor::dir out-[file rootname [file tail $gds]]] {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
proc ::txor::expect_line {out pat} {
    if {![regexp -line $pat $out]} { error "output lacks a line matching /$pat/" }
}
proc ::txor::closest {out} {
    if {![regexp -line {^closest: (\S+) place=(\S+) orient=(\S+) xor_area_um2=(\S+)} $out -> c p o a]} {
        error "no 'closest:' line"
    }
    return [list $c $p $o $a]
}
set ::txor::name brthold__th23st_1

# ---------------------------------------------------------------- central cell
test xor/th23st/clean {
    set t0 [clock milliseconds]
    set out [sh make -C $::T(root) --no-print-directory xor CELL=$::txor::cell]
    ::txor::expect_line $out {^XOR verdict: PASS}
    lassign [::txor::closest $out] c p o a
    expect_true {$a > 0} "closest kit cell $c has a non-empty XOR ($a um2)"
    regexp -line {^XOR verdict: .*, ([0-9.]+) s$} $out -> secs
    expect_true {$secs < 60} "the comparison took $secs s, under a minute"
}

# ---------------------------------------------------------------- kit-equal cases
test xor/kit-equal/full-r0 {
    set g [::txor::build full-r0 kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name R0]
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^EQUAL: sky130_fd_sc_hd__maj3_1 place=full orient=R0 }
}
test xor/kit-equal/full-mirrored {
    set g [::txor::build full-my kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name MY]
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^EQUAL: sky130_fd_sc_hd__maj3_1 place=full orient=MY }
}
test xor/kit-equal/full-rotated {
    set g [::txor::build full-r90 kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name R90]
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^EQUAL: sky130_fd_sc_hd__maj3_1 place=full orient=R90 }
}
# The same copy with one shape of one layer moved 5 nm: equal on the two other
# layers, not on this one, so no longer equal (one layer each).
foreach layer {met1 diff poly} {
    test xor/kit-equal/just-off-$layer-passes [list apply {{layer} {
        set g [::txor::build full-off-$layer kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name R0 $layer:5]
        set out [::txor::run $g pass]
        ::txor::expect_line $out {^XOR verdict: PASS}
        lassign [::txor::closest $out] c p o a
        expect_eq $c sky130_fd_sc_hd__maj3_1 "closest kit cell"
        expect_true {$a > 0 && $a < 0.05} "a small XOR area ($a um2)"
        foreach l {met1 diff poly} {
            if {![regexp -line "^closest: .*\\m$l=(\[0-9.\]+)" $out -> v]} { error "no $l area on the closest line" }
            if {$l eq $layer} { expect_true {$v > 0} "$l XOR $v > 0" } else { expect_eq $v 0.000000 "$l XOR" }
        }
    }} $layer]
}
# Double height: a kit cell in one row only. The whole cell equals no kit cell;
# the row comparison must find it.
test xor/kit-equal/lower-row-only {
    set g [::txor::build row0 rows $::txor::kit sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__o211a_1 @OUT@ $::txor::name 2.72 - poly:5]
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^EQUAL: sky130_fd_sc_hd__maj3_1 place=row0 orient=R0 }
    if {[regexp -line {^EQUAL: .* place=(full|row1) } $out]} { error "an equal placement other than row0 was reported" }
}
test xor/kit-equal/upper-row-only {
    set g [::txor::build row1 rows $::txor::kit sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__o211a_1 @OUT@ $::txor::name 2.72 diff:5 -]
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^EQUAL: sky130_fd_sc_hd__o211a_1 place=row1 orient=MX }
    if {[regexp -line {^EQUAL: .* place=(full|row0) } $out]} { error "an equal placement other than row1 was reported" }
}
test xor/kit-equal/rows-just-off-passes {
    set g [::txor::build rows-off rows $::txor::kit sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__o211a_1 @OUT@ $::txor::name 2.72 diff:5 poly:5]
    ::txor::run $g pass
}

# ---------------------------------------------------------------- closest = least
# A synthetic kit of two cells P and Q; the test cell is one of them with one
# rectangle moved. The closest must be the near one whatever the kit's order.
foreach {order near} {PQ P QP P PQ Q QP Q} {
    test xor/closest/$order-near-$near [list apply {{order near} {
        file mkdir $::txor::dir
        set k [file join $::txor::dir synth-kit-$order.gds]
        set g [file join $::txor::dir synth-cell-$order-$near.gds]
        sh [::txor::py] $::txor::mk synth $k $g $order $near
        set out [::txor::run $g pass XOR_KIT=$k]
        lassign [::txor::closest $out] c p o a
        expect_eq $c synthetic_$near "closest cell"
        expect_true {$a > 0 && $a < 0.02} "closest XOR area $a um2 (one rectangle moved 10 nm)"
    }} $order $near]
}

# closest() itself on made-up results, in both orders, with a tie
test xor/closest/proc-both-orders {
    set code {
import sys
sys.path.insert(0, sys.argv[1])
import xor
def r(c, d, p, m):
    return {"cell": c, "place": "full", "orient": "R0", "areas": {"diff": d, "poly": p, "met1": m}}
a, b, t = r("A", 1.0, 0.0, 0.5), r("B", 0.25, 0.25, 0.0), r("T", 0.5, 0.0, 0.0)
for rs, want in (([a, b], "B"), ([b, a], "B"), ([b, t], "B"), ([t, b], "T"), ([], None)):
    got = xor.closest(rs)
    got = got and got["cell"]
    assert got == want, (rs, got, want)
print("ok")
}
    set out [sh [::txor::py] -c $code [file join $::T(root) scripts klayout]]
    expect_eq [string trim $out] ok "closest()"
}

# ---------------------------------------------------------------- bad inputs
test xor/input/missing-gds {
    set out [::txor::run [file join $::txor::dir nosuch.gds] fail]
    ::txor::expect_line $out {^XOR verdict: FAIL \(could not run\)}
}
test xor/input/garbled-gds {
    file mkdir $::txor::dir
    set g [file join $::txor::dir garbled.gds]
    set fh [open $g w]; puts $fh "this is not a GDS stream"; close $fh
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^XOR verdict: FAIL \(could not run\)}
}
test xor/input/no-such-cell {
    set g [::txor::build other-name kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ not_the_cell R0]
    set out [::txor::run $g fail]
    ::txor::expect_line $out {^XOR verdict: FAIL \(could not run\)}
}
test xor/input/layer-missing {
    # a cell with no poly: a compared layer empty is a failure, not a pass
    file mkdir $::txor::dir
    set k [file join $::txor::dir synth-kit-PQ.gds]
    set g [file join $::txor::dir synth-cell-PQ-P.gds]
    sh [::txor::py] $::txor::mk synth $k $g PQ P
    set g2 [file join $::txor::dir nopoly.gds]
    sh [::txor::py] -c "import klayout.db as db, sys
ly = db.Layout(); ly.read(sys.argv\[1\]); li = ly.find_layer(66, 20)
ly.clear_layer(li); ly.write(sys.argv\[2\])" $g $g2
    set out [::txor::run $g2 fail XOR_KIT=$k]
    ::txor::expect_line $out {has no poly shapes}
}
test xor/input/wrong-kit-nokit {
    set g [::txor::build nokit kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name R0 met1:5]
    ::txor::run $g fail PDK=nokit
    must_fail make -C $::T(root) --no-print-directory xor CELL=$::txor::cell PDK=nokit
}
test xor/input/kit-without-cells {
    file mkdir $::txor::dir
    set k [file join $::txor::dir empty-kit.gds]
    sh [::txor::py] -c "import klayout.db as db, sys
ly = db.Layout(); ly.create_cell('empty'); ly.write(sys.argv\[1\])" $k
    set g [::txor::build nokitcells kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name R0 met1:5]
    set out [::txor::run $g fail XOR_KIT=$k]
    ::txor::expect_line $out {^xor: no kit cell}
}
test xor/input/no-python {
    set g [::txor::build nopython kitcopy $::txor::kit sky130_fd_sc_hd__maj3_1 @OUT@ $::txor::name R0 met1:5]
    ::txor::run $g fail PYTHON_EXE=/nonexistent/python3
}
