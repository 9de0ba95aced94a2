# The block's SDC, derates, limits and corner-RC pairs against the
# specification file of these values (spec/values.tcl): `make block-spec`
# (scripts/block/spec_check.tcl) on the real tree, on copies with one item
# changed by a patch (tests/cases/spec/), and its procs on synthetic inputs.
source [file join $::T(root) scripts block spec_check.tcl]

namespace eval ::tspec {}
proc ::tspec::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::tspec::spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc ::tspec::spec_of {dir} {
    set i [interp create]
    $i eval [list source [file join $dir spec values.tcl]]
    set d [$i eval {array get spec}]
    interp delete $i
    return $d
}
set ::tspec::pdkpath [file join $::env(PDK_ROOT) sky130A]

# `make block-spec` in tree DIR, output folder in the scratch area. mode pass|fail
proc ::tspec::make_spec {dir mode args} {
    set out [file join $::T(scratch) spec [file tail $dir]]
    file delete -force $out
    set cmd [list make -C $dir --no-print-directory block-spec BLOCK_DIR=$out {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
# items on DIFF lines of the spec check's output
proc ::tspec::diffs {out} {
    set d {}
    foreach l [split $out \n] {
        if {[regexp {^DIFF\s+(\S+(?: (?:rc|deck|kitlib|celllib|celllib_corner))?)\s+got} $l -> item]} {
            lappend d $item
        }
    }
    return [lsort $d]
}

# ---------------------------------------------------------------- real tree
test spec/sdc-parses-and-equals-spec {
    set sdc [sc::sdc_parse [::tspec::slurp [file join $::T(root) block ncl_reg4.sdc]]]
    set rows [sc::sdc_compare $sdc [::tspec::spec_of $::T(root)]]
    expect_eq [llength $rows] 14 "compared items"
    foreach r $rows {
        lassign $r item got want ok
        if {!$ok} { error "$item: SDC $got, spec $want" }
    }
}
test spec/make-block-spec-passes {
    set out [::tspec::make_spec $::T(root) pass]
    expect_true {[regexp {spec_check: 25 items, 0 differ} $out]} "25 items compared, none differ"
}

# ---------------------------------------------------------------- one item off
# case -> the items that must differ (an empty list: the case must pass)
set ::tspec::sdc_cases {
    sdc_period_up          clock_period
    sdc_period_down        clock_period
    sdc_period_same_value  {}
    sdc_clock_name         clock_name
    sdc_clock_port         clock_port
    sdc_input_delay        input_delay
    sdc_output_delay       output_delay
    sdc_io_clock           input_delay_clock
    sdc_input_transition   input_transition
    sdc_load               load
    sdc_derate_early       derate_early
    sdc_derate_late        derate_late
    sdc_derate_swapped     {derate_early derate_late}
    sdc_max_transition     max_transition
    sdc_max_capacitance    max_capacitance
    sdc_max_fanout         max_fanout
    sdc_missing_fanout     max_fanout
}
foreach {case want} $::tspec::sdc_cases {
    test spec/case/$case [list apply {{case want} {
        set dir [tree_copy spec_$case]
        apply_case $dir spec/$case.patch
        if {![llength $want]} {
            set out [::tspec::make_spec $dir pass]
            expect_true {[regexp {0 differ} $out]} "no item differs"
            return
        }
        set out [::tspec::make_spec $dir fail]
        expect_eq [::tspec::diffs $out] [lsort $want] "items that differ"
    }} $case $want]
}

# an SDC the check cannot read, or none, fails
foreach case {sdc_garbled sdc_unread_command} {
    test spec/case/$case [list apply {{case} {
        set dir [tree_copy spec_$case]
        apply_case $dir spec/$case.patch
        set out [::tspec::make_spec $dir fail]
        expect_true {[regexp {spec_check: MISS: SDC does not read} $out]} "the SDC is reported unreadable"
    }} $case]
}
test spec/sdc-removed {
    set dir [tree_copy spec_sdc_removed]
    file delete [file join $dir block ncl_reg4.sdc]
    set out [::tspec::make_spec $dir fail]
    expect_true {[regexp {MISS: cannot read} $out]} "the missing SDC is reported"
}

# the flow's corner table pairs each corner with the wrong deck
test spec/case/corners_rc_pairing {
    set dir [tree_copy spec_corners_rc_pairing]
    apply_case $dir spec/corners_rc_pairing.patch
    set out [::tspec::make_spec $dir fail]
    expect_eq [::tspec::diffs $out] {{ss deck}} "items that differ"
}

# a kit that is not on this machine
test spec/nokit-make {
    set out [::tspec::make_spec $::T(root) fail PDK=nokit]
    expect_true {[regexp {nokit} $out]} "the failure names the kit"
}
# ---------------------------------------------------------------- corner table procs
# A synthetic table made from the spec itself; each mutation changes one item.
proc ::tspec::table {spec {mut {return $lines}}} {
    set lines {}
    set pdk [file tail $::tspec::pdkpath]
    foreach {name process temp vdd rc kc} [dict get $spec corners] {
        set cc [expr {$name in [dict get $spec liberty_corners] ? $name : "tt"}]
        set cl [expr {$cc eq $name ? "brthold__$kc.lib" : "brthold__tt_025C_1v80.lib"}]
        set d [dict create rc $rc \
            deck [file join $::tspec::pdkpath libs.tech openlane rules.openrcx.$pdk.$rc.calibre] \
            kitlib [file join $::tspec::pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$kc.lib] \
            celllib [file join lib $cl] celllib_corner $cc]
        lappend lines [list $name $d]
    }
    set lines [apply [list {lines} $mut] $lines]
    set out {}
    foreach l $lines { lappend out "corner [lindex $l 0] [lindex $l 1]" }
    return [join $out \n]
}
proc ::tspec::bad_rows {table} {
    set rows [sc::corners_compare $table [::tspec::spec_of $::T(root)] \
                  [file tail $::tspec::pdkpath] $::tspec::pdkpath]
    set bad {}
    foreach r $rows { if {![lindex $r 3]} { lappend bad [lindex $r 0] } }
    return [lsort $bad]
}
proc ::tspec::setk {lines i k v} {
    set d [lindex $lines $i 1]; dict set d $k $v; lset lines $i 1 $d; return $lines
}
set ::tspec::pdkname [file tail $::tspec::pdkpath]
set ::tspec::corner_cases [list \
    none           {return $lines} {} \
    tt_rc          {::tspec::setk $lines 0 rc max} {{tt rc}} \
    ss_rc          {::tspec::setk $lines 1 rc nom} {{ss rc}} \
    tt_deck        "::tspec::setk \$lines 0 deck [list [file join $::tspec::pdkpath libs.tech openlane rules.openrcx.$::tspec::pdkname.max.calibre]]" {{tt deck}} \
    ss_deck        "::tspec::setk \$lines 1 deck [list [file join $::tspec::pdkpath libs.tech openlane rules.openrcx.$::tspec::pdkname.nom.calibre]]" {{ss deck}} \
    ss_deck_min    "::tspec::setk \$lines 1 deck [list [file join $::tspec::pdkpath libs.tech openlane rules.openrcx.$::tspec::pdkname.min.calibre]]" {{ss deck}} \
    tt_kitlib      "::tspec::setk \$lines 0 kitlib [list [file join $::tspec::pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]]" {{tt kitlib}} \
    ss_kitlib      "::tspec::setk \$lines 1 kitlib [list [file join $::tspec::pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v40.lib]]" {{ss kitlib}} \
    ss_celllib_corner {::tspec::setk $lines 1 celllib_corner ss} {{ss celllib_corner}} \
    tt_celllib     {::tspec::setk $lines 0 celllib lib/brthold__ss_100C_1v60.lib} {{tt celllib}} \
    corner_missing {lrange $lines 0 0} {corners} \
    corner_order   {lreverse $lines} {corners} \
    corner_extra   {concat $lines [list [list ff [lindex $lines 0 1]]]} {corners} \
]
foreach {case mut want} $::tspec::corner_cases {
    test spec/corners-proc/$case [list apply {{mut want} {
        expect_eq [::tspec::bad_rows [::tspec::table [::tspec::spec_of $::T(root)] $mut]] [lsort $want] "items that differ"
    }} $mut $want]
}
test spec/nokit-compare {
    # the table of this machine's kit, judged as if the kit were nokit
    set tab [::tspec::table [::tspec::spec_of $::T(root)]]
    set rows [sc::corners_compare $tab [::tspec::spec_of $::T(root)] nokit \
                  [file join $::env(PDK_ROOT) nokit]]
    set bad {}
    foreach r $rows { if {![lindex $r 3]} { lappend bad [lindex $r 0] } }
    expect_eq [lsort $bad] [lsort {{tt deck} {tt kitlib} {ss deck} {ss kitlib}}] "items that differ under nokit"
}

test spec/corners-proc/unparsable {
    if {![catch {sc::corners_compare "corner tt rc\nnonsense" [::tspec::spec_of $::T(root)] sky130A $::tspec::pdkpath} e]} {
        error "an unparsable table was accepted"
    }
}
test spec/corners-proc/rc-pairs-swapped {
    # nom and max change places between the corners: both rc rows differ
    set mut {::tspec::setk [::tspec::setk $lines 0 rc max] 1 rc nom}
    expect_eq [::tspec::bad_rows [::tspec::table [::tspec::spec_of $::T(root)] $mut]] [lsort {{tt rc} {ss rc}}] "items that differ"
}

# ---------------------------------------------------------------- SDC parser procs
test spec/sdc-proc/repeated-item-other-value {
    set t "create_clock -name clk -period 10.0 \[get_ports clk\]\ncreate_clock -name clk -period 12.0 \[get_ports clk\]"
    if {![catch {sc::sdc_parse $t} e]} { error "two periods were accepted" }
    expect_true {[string match *twice* $e]} "the error names the repetition"
}
test spec/sdc-proc/derate-without-side {
    if {![catch {sc::sdc_parse "set_timing_derate 1.05"} e]} { error "a derate without -early/-late was accepted" }
}
test spec/sdc-proc/derate-narrowed {
    if {![catch {sc::sdc_parse "set_timing_derate -late -cell_delay 1.05"} e]} { error "a cell-only derate was accepted" }
}
test spec/sdc-proc/not-a-number {
    if {![catch {sc::sdc_parse "set_load abc \[all_outputs\]"} e]} { error "a non-numeric load was accepted" }
}
test spec/sdc-proc/tcl-command-refused {
    if {![catch {sc::sdc_parse "puts hello"} e]} { error "a Tcl command in the SDC was accepted" }
}
test spec/sdc-proc/missing-items {
    set rows [sc::sdc_compare [sc::sdc_parse "set_load 0.005 \[all_outputs\]"] [::tspec::spec_of $::T(root)]]
    set missing 0
    foreach r $rows { if {[lindex $r 1] eq "(missing)" && ![lindex $r 3]} { incr missing } }
    expect_eq $missing 13 "items reported missing"
}
