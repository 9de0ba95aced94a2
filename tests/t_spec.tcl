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

# ================================================================ values against the specification
# Each value of spec/values.tcl for which the specification states a figure is
# tied to that figure: the figure is written in tests/lib/spec_ties.tcl beside
# a quote of the specification's own words; the quote must stand in the
# specification, the figure in the quote, and the value must meet the figure
# (spec/tie/KEY, one test a tie). The specification is read where the
# reference documents lie: $BRTHOLD_REFS if set, else ../shared/references
# beside the repository (as in CI); of the documents INDEX.md lists there, the
# one whose title ends "— the specification". A specification that cannot be
# found or read fails each tie (a check that cannot run fails).
source [file join $::T(root) tests lib spec_ties.tcl]
set ::tspec::ties $::spec_ties::rows
# The values of spec/values.tcl that are the project's own choices: the
# specification states no figure for them, and they are out of the ties.
# Every key of spec/values.tcl is tied or listed here, so a new
# value fails spec/tie/every-value-classified until it is put in one of them.
#   corner tables: which corners, their RC decks and kit Liberty files (the
#     corner-RC pairs are compared with the flow's table by make block-spec)
#   the block's SDC and derates (compared with block/ncl_reg4.sdc above)
#   the Liberty grid; the regeneration check's absolute terms of entries that
#     are not times (the specification gives 0.5 ps, a time); the separate
#     bench's absolute energy term (its relative terms are bounded above)
#   the simulation gate's stimulus, sample and hold settings; the study
#     bench's and sizing sweep's settings; the pin-access count
#   the extraction's capacitance tolerance (rc_cap_*: the tolerance of the
#     issue that found the R+C netlist counting wire capacitance twice)
#   the rules a lone cell must show in Magic's DRC session before a report
#     counts (magic_drc_control_rules: the tap and latch-up rules of
#     drc(full); the specification names the style, not these rules)
#   the tolerances of the LEF antenna areas and the Liberty area against their
#     independent sources (lef_antenna_abs, lib_area_abs: the precision of
#     the case c-06's known answers)
# Figures the specification states that no value of spec/values.tcl holds
# (out of these ties): the rows of 2.72 um (the Magic harness scripts check
# each cell's height against two of them).
set ::tspec::own_choices {
    corners process_corners liberty_corners sim_hold_corners
    block_clock_name block_clock_port block_clock_period block_input_delay
    block_output_delay block_input_transition block_load block_derate_early
    block_derate_late block_max_transition block_max_capacitance block_max_fanout
    lib_slews lib_loads lib_max_transition
    lib_regen_abs_cap lib_regen_abs_leak lib_regen_abs_energy lib_indep_energy_abs
    sim_settle sim_logic_frac hold_time_ms sim_step sim_edge sim_load
    sim_hold_step sim_hold_current_na
    study_corners study_slew study_fanout study_load_cell study_step study_gmin
    study_abstol study_drive_cell study_drive_stages study_hold_strength_lo
    study_hold_strength_hi study_hold_strength_steps sweep_l sweep_w
    size_w_min size_finger_max_n size_finger_max_p size_w_ratio size_max_fingers
    size_keeper_l size_seed size_min_gain size_max_points size_column_pitch
    size_site_pitch size_local_gain
    pins_min_access pins_gen_target pins_max_runs
    rc_cap_rel rc_cap_abs magic_drc_control_rules
    lef_antenna_abs lib_area_abs
}

# the folder of the reference documents
proc ::tspec::refs {} {
    if {[info exists ::env(BRTHOLD_REFS)] && $::env(BRTHOLD_REFS) ne ""} { return $::env(BRTHOLD_REFS) }
    return [file normalize [file join $::T(root) .. shared references]]
}
proc ::tspec::norm {t} { return [string trim [regsub -all {\s+} $t " "]] }
# The specification's text, white space folded, from the reference folder
# REFS: the document INDEX.md titles "... — the specification". Errors when
# the index, its row or the document is missing or empty.
proc ::tspec::specification {refs} {
    set idx [file join $refs INDEX.md]
    if {![file isfile $idx]} { error "no index of the reference documents at $idx" }
    set fh [open $idx]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    set found {}
    foreach l [split $t \n] {
        set cols [lmap c [split $l |] {string trim $c}]
        if {[llength $cols] < 5} continue
        if {[string match "*\u2014 the specification" [lindex $cols 1]]} {
            lappend found [string trim [lindex $cols 3] "` "]
        }
    }
    if {[llength $found] != 1} { error "the index $idx names [llength $found] documents titled '... \u2014 the specification'" }
    set doc [file join $refs [lindex $found 0]]
    if {![file isfile $doc]} { error "the specification $doc (named by the index) is missing" }
    set fh [open $doc]; fconfigure $fh -encoding utf-8; set s [::tspec::norm [read $fh]]; close $fh
    if {$s eq ""} { error "the specification $doc is empty" }
    return $s
}
# Problems of one tie (an empty list: it holds). DOC: the specification's
# folded text; SPEC: dict of spec/values.tcl.
proc ::tspec::tie_problems {doc spec key kind fig written quote} {
    set p {}
    set q [::tspec::norm $quote]
    if {[string first $q $doc] < 0} { lappend p "the quote is not in the specification: \"$q\"" }
    if {[string first $written $q] < 0} { lappend p "the figure '$written' is not in its quote" }
    if {![dict exists $spec $key]} { lappend p "spec($key) is not set in spec/values.tcl"; return $p }
    set v [dict get $spec $key]
    switch -- $kind {
        equal {
            if {![string is double -strict $v]} {
                lappend p "spec($key) = '$v' is not a number"
            } elseif {abs($v - $fig) > 1e-12*max(1.0, abs($fig))} {
                lappend p "spec($key) = $v, the specification's figure is $fig ($written)"
            }
        }
        below {
            if {![string is double -strict $v]} {
                lappend p "spec($key) = '$v' is not a number"
            } elseif {!($v < $fig)} {
                lappend p "spec($key) = $v, not below $fig (a tolerance of 50 % or more passes an entry halved; the specification wants $written caught)"
            }
        }
        corners {
            set procs [dict create]
            foreach {n pr t vdd} [dict get $spec process_corners] { dict set procs $n $pr }
            set have {}
            foreach c $v {
                if {[dict exists $procs $c]} { lappend have [dict get $procs $c] }
            }
            foreach want $fig {
                if {$want ni $have} { lappend p "spec($key) = {$v} holds no corner of process $want ($written)" }
            }
        }
        match {
            if {![string match $fig $v]} { lappend p "spec($key) = $v does not match $fig ($written)" }
        }
        default { lappend p "unknown kind of tie '$kind'" }
    }
    return $p
}

set ::tspec::tie_names {}
foreach {key kind fig written quote} $::tspec::ties {
    set name spec/tie/$key[expr {$kind eq "equal" ? "" : "/$kind"}]
    lappend ::tspec::tie_names $name
    test $name [list apply {{key kind fig written quote} {
        set doc [::tspec::specification [::tspec::refs]]
        set p [::tspec::tie_problems $doc [::tspec::spec_of $::T(root)] $key $kind $fig $written $quote]
        if {[llength $p]} { error [join $p "\n"] }
    }} $key $kind $fig $written $quote]
}
test spec/tie/every-value-classified {
    set keys [dict keys [::tspec::spec_of $::T(root)]]
    set tied [lsort -unique [lmap {k a b c d} $::tspec::ties {set k}]]
    set p {}
    foreach k [lsort $keys] {
        if {$k ni $tied && $k ni $::tspec::own_choices} { lappend p "spec($k) is neither tied to the specification nor listed as the project's own choice" }
    }
    foreach k $::tspec::own_choices {
        if {$k in $tied} { lappend p "$k is both tied and listed as the project's own choice" }
        if {$k ni $keys} { lappend p "$k is listed as the project's own choice but spec/values.tcl does not set it" }
    }
    if {[llength [lsort -unique $::tspec::own_choices]] != [llength $::tspec::own_choices]} { lappend p "a key is listed twice" }
    if {[llength $p]} { error [join $p "\n"] }
}

# the tie's procs on synthetic inputs: each kind just off its figure, both
# sides; a quote or figure not found; no specification
test spec/tie-proc/each-kind-both-sides {
    set doc "It ends within 60 minutes. one arc within 5% of it."
    set q "one arc within 5% of it."
    foreach {v want} {0.05 0 0.0500001 1 0.0499999 1 0.10 1 abc 1} {
        set n [llength [::tspec::tie_problems $doc [dict create k $v] k equal 0.05 "5%" $q]]
        expect_eq $n $want "equal 0.05, value $v"
    }
    foreach {v want} {0.49 0 0.4999999 0 0.5 1 0.51 1} {
        set n [llength [::tspec::tie_problems $doc [dict create k $v] k below 0.5 "5%" $q]]
        expect_eq $n $want "below 0.5, value $v"
    }
    set pc {tt tt 25 1.8 ss ss 100 1.6 ff ff -40 1.95}
    foreach {v want} {{tt ss} 0 {ss tt ff} 0 {tt} 1 {ss} 1 {tt ff} 1 {} 1} {
        set n [llength [::tspec::tie_problems $doc [dict create k $v process_corners $pc] k corners {tt ss} "5%" $q]]
        expect_eq [expr {$n > 0}] $want "corners {tt ss}, value {$v}"
    }
    foreach {v want} {sky130_fd_sc_hd__maj3_1 0 sky130_fd_sc_hd__maj3_2 0 sky130_fd_sc_hd__and3_1 1 nokit__maj3_1 1} {
        set n [llength [::tspec::tie_problems $doc [dict create k $v] k match sky130_fd_sc_hd__maj3_* "5%" $q]]
        expect_eq $n $want "match, value $v"
    }
    # the quote, its figure, the key
    expect_eq [llength [::tspec::tie_problems $doc [dict create k 0.05] k equal 0.05 "5%" "one arc within 5% of that."]] 1 "a quote not in the text"
    expect_eq [llength [::tspec::tie_problems $doc [dict create k 0.05] k equal 0.05 "2 ps" $q]] 1 "a figure not in the quote"
    expect_eq [llength [::tspec::tie_problems $doc [dict create j 0.05] k equal 0.05 "5%" $q]] 1 "a key not set"
    # white space folded as ::tspec::specification folds the document's: a
    # quote across a line break is found
    expect_eq [::tspec::tie_problems [::tspec::norm "one arc\n  within 5% of it."] [dict create k 0.05] k equal 0.05 "5%" $q] {} "a quote across a line break"
}
test spec/tie-proc/specification-missing-or-garbled {
    set dir [file join $::T(scratch) spec_refs]
    file delete -force $dir; file mkdir $dir
    if {![catch {::tspec::specification $dir} e]} { error "no index: read" }
    set real [::tspec::refs]
    file copy [file join $real INDEX.md] [file join $dir INDEX.md]
    if {![catch {::tspec::specification $dir} e]} { error "index without its document: read" }
    expect_true {[string match "*is missing*" $e]} "the missing document is named: $e"
    # the document present with the sentence of the 5 % / 2 ps limit garbled
    set doc [::tspec::specification $real]
    set fh [open [file join $real INDEX.md]]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    regexp {\u2014 the specification \|[^|]*\| `([^`]+)`} $t -> fname
    set fh [open [file join $real $fname]]; fconfigure $fh -encoding utf-8; set s [read $fh]; close $fh
    set g [string map {"within 5% or 2 ps" "within 5 or 2"} $s]
    expect_true {$g ne $s} "the sentence was garbled"
    set fh [open [file join $dir $fname] w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $g; close $fh
    set gdoc [::tspec::specification $dir]
    foreach {key kind fig written quote} $::tspec::ties {
        set bad [llength [::tspec::tie_problems $gdoc [::tspec::spec_of $::T(root)] $key $kind $fig $written $quote]]
        expect_eq [expr {$bad > 0}] [string match {*5%*2 ps*} $quote] "$key $kind against the garbled specification"
    }
    # an index naming two documents the specification
    set fh [open [file join $dir INDEX.md] a]; fconfigure $fh -encoding utf-8
    puts $fh "| Another \u2014 the specification | x | `$fname` |"; close $fh
    if {![catch {::tspec::specification $dir} e]} { error "an index with two specifications: read" }
    file delete -force $dir
}

# case c-04 (tests/fixtures/c-04/): each patch loosens one limit of
# spec/values.tcl; on a copy so patched the ties (run there by the copy's own
# test runner) fail, the loosened value's tie alone
foreach {patch fails} {
    resim_limit_10pct.patch spec/tie/lib_resim_rel
    resim_abs_4ps.patch     spec/tie/lib_resim_abs
} {
    test spec/c-04/[file rootname $patch] [list apply {{patch fails} {
        set t0 [clock milliseconds]
        set dir [tree_copy spec_c04_[file rootname $patch]]
        sh patch -d $dir -p1 --no-backup-if-mismatch -i [file join $::T(root) tests fixtures c-04 $patch]
        set had [info exists ::env(BRTHOLD_REFS)]
        if {$had} { set old $::env(BRTHOLD_REFS) }
        set ::env(BRTHOLD_REFS) [::tspec::refs]
        set code [catch {must_fail tclsh [file join $dir tests run.tcl] -only spec/tie/* t_spec} out]
        if {$had} { set ::env(BRTHOLD_REFS) $old } else { unset ::env(BRTHOLD_REFS) }
        if {$code} { error $out }
        if {![regexp {(?n)^failed: (.*)$} $out -> failed]} { error "no list of failed cases in the copy's run:\n$out" }
        expect_eq $failed $fails "cases that failed on the copy"
        expect_true {[regexp {(?n)^(\d+) passed, 1 failed$} $out -> np] && $np >= [llength $::tspec::tie_names]} "the other ties pass on the copy"
        set dt [expr {([clock milliseconds]-$t0)/1000.0}]
        expect_true {$dt < 60} "within a minute ($dt s)"
    }} $patch $fails]
}
