# tests/t_drc.tcl -- the layout area: DRC gate (Magic drc(full) and the kit's
# KLayout deck on the tap harness, the abutment array and the kit-neighbour
# harness of each cell, and on the pair harness of the library), its report
# readers, the kit-neighbour and pair maps, the hvtp edge convention, the
# .mag checks, and the VGND rail check.
#
# End-to-end cases run a cell's own DRC gate (`make drc-<cell>`, the
# per-cell part of `make drc`), `make drc-pairs` (the pair gate, the other
# part) or `make rails` on copies of the project (tree_copy), each damaged
# by one patch from tests/cases/drc/ (apply_case); `make drc` as a whole
# runs on every cell in tests/t_cells.tcl.
# Cases about the cell's own shapes build the kit-neighbour harness with a
# few kit cells (KIT_NEIGHBOURS=$::kit_few), to keep CI short; every cell
# runs the gate with every kit neighbour in tests/t_cells.tcl, and the
# kit-neighbour cases below run the full list where the verdict is about
# which neighbour fails.  The checker procs are also tested directly on
# synthetic inputs.

set ::drc_cell th23st
# kit cells whose npc band runs to both edges (y 0.975..1.345) and not past
set ::kit_few {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1}
source [file join $::T(root) scripts magic magcheck.tcl]
source [file join $::T(root) scripts magic drcreport.tcl]
source [file join $::T(root) scripts magic railcheck.tcl]
source [file join $::T(root) scripts klayout drc_lyrdb.tcl]
source [file join $::T(root) scripts magic drc_gate.tcl]
source [file join $::T(root) scripts lib kitcells.tcl]
set ::kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set ::drc_items {{tap magic} {tap klayout} {array magic} {array klayout} {kit magic} {kit klayout}}

proc drc_copy {name {patch ""}} {
    set d [tree_copy $name]
    if {$patch ne ""} { apply_case $d drc/$patch }
    return $d
}
proc drc_mag {dir} {
    source [file join $dir cells $::drc_cell cell.tcl]
    return [file join $dir cells $::drc_cell [dict get $cell name].mag]
}
# the verdict of a run in a copy: dict "harness deck" -> pass|FAIL
proc drc_verdict {dir} {
    set f [file join $dir build cells $::drc_cell drc verdict.txt]
    if {![file exists $f]} { error "no verdict $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set v [dict create]
    foreach line [split $t \n] {
        if {[regexp {^\s+(tap|array|kit)\s+(magic|klayout)\s+(\S+)\s+(pass|FAIL)} $line -> h d n r]} {
            dict set v "$h $d" $r
        }
    }
    if {[dict size $v] != 6} { error "verdict $f has [dict size $v] items, want 6:\n$t" }
    return $v
}
proc expect_items {dir want} {
    set got [drc_verdict $dir]
    foreach k $::drc_items {
        expect_eq [dict get $got $k] [dict get $want $k] "verdict item ($k)"
    }
}
# a verdict dict: every item pass but those named FAIL
proc items_failing {args} {
    set v {}
    foreach k $::drc_items { dict set v $k [expr {$k in $args ? "FAIL" : "pass"}] }
    return $v
}
set ::allpass [items_failing]
# the cell's own DRC gate on a copy (its three harnesses and the rail
# check; the pair harness has its own cases below), with the few kit
# neighbours unless told otherwise
proc drc_run {how d {kits few}} {
    set nb [expr {$kits eq "few" ? $::kit_few : $kits}]
    $how make -C $d -j4 drc-$::drc_cell "KIT_NEIGHBOURS=$nb"
}
# the kit-neighbour table of a run: dict "KIT orient side" -> count (KLayout)
proc kit_table {dir} {
    set f [file join $dir build cells $::drc_cell drc kit.neighbours.txt]
    if {![file exists $f]} { error "no table $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set tab [dict create]
    foreach line [split $t \n] {
        if {[llength $line] == 5 && [lindex $line 0] eq "klayout"} {
            dict set tab [lrange $line 1 3] [lindex $line 4]
        }
    }
    return $tab
}

# ------------------------------------------------------------ end to end

test drc/clean_cell_passes {
    set d [drc_copy drc_clean]
    drc_run sh $d
    expect_items $d $::allpass
    # the rail check ran as part of make drc
    set fh [open [file join $d build cells $::drc_cell rails rails.txt]]; set t [read $fh]; close $fh
    expect_true {[string match "*PASS*" $t]} "rail check passed"
}

test drc/spacing_below_rule_fails {
    set d [drc_copy drc_li_below li_space_below_rule.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {*}$::drc_items]
    # both decks name the li1 spacing rule
    set dd [file join $d build cells $::drc_cell drc]
    expect_true {[llength [lsearch -all -glob [br_lyrdb_items $dd/tap.lyrdb] li.3]] > 0} "KLayout li.3"
    set m [br_magic_drc_read $dd/tap.magic.rpt]
    expect_true {[string match "*li.3*" [dict get $m errors]]} "Magic li.3"
}

test drc/spacing_at_rule_passes {
    set d [drc_copy drc_li_at li_space_at_rule.patch]
    drc_run sh $d
    expect_items $d $::allpass
}

test drc/magic_only_rule_fails_magic_items {
    set d [drc_copy drc_magic_only magic_only_poly_diff.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {tap magic} {array magic} {kit magic}]
}

test drc/klayout_only_implant_fails_klayout_items {
    set d [drc_copy drc_klayout_only klayout_only_nsdm_edge.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {tap klayout} {array klayout} {kit klayout}]
    set cats [br_lyrdb_items [file join $d build cells $::drc_cell drc tap.lyrdb]]
    expect_true {"nsdm.1" in $cats} "KLayout nsdm.1 beside the tap"
}

test drc/klayout_only_implant_neck_fails {
    set d [drc_copy drc_nsdm_neck nsdm_top_neck.patch]
    drc_run must_fail $d
    # in the kit-neighbour harness a kit row sits above the cell; its nsdm
    # starts 0.19 um below that row, across the whole width, and covers the
    # gap: those items pass
    expect_items $d [items_failing {tap klayout} {array klayout}]
    set cats [br_lyrdb_items [file join $d build cells $::drc_cell drc tap.lyrdb]]
    expect_true {"nsdm.2" in $cats} "KLayout nsdm.2 (neck) beside the flipped tap"
}

# the poly end 0.100 um below the top edge: under the flipped copy in the
# array and under the kit row above the cell in the kit-neighbour harness
# (kit poly starts 0.105 um inside a row), 0.205 um, below poly.2
test drc/poly_top_fails_array_and_kit_items {
    set d [drc_copy drc_array_only array_only_poly_top.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {array magic} {array klayout} {kit magic} {kit klayout}]
}

test drc/single_item_array_klayout_fails {
    set d [drc_copy drc_single array_klayout_npc_top.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {array klayout}]
    set cats [br_lyrdb_items [file join $d build cells $::drc_cell drc array.lyrdb]]
    expect_true {"npc.2" in $cats} "KLayout npc.2 in the array"
}

# the same in drc(fast) with the report's first line still naming drc(full)
# (tests/cases/drc): the style line passes, the lone-cell control (every rule
# at zero) fails each Magic item
test drc/fast_style_named_full_fails {
    set d [drc_copy drc_fast_named_full fast_style_named_full.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {tap magic} {array magic} {kit magic}]
    set dd [file join $d build cells $::drc_cell drc]
    expect_eq [dict get [br_magic_drc_read $dd/tap.magic.rpt] style] drc(full) "the style the copy's report names"
    set v [slurp $dd/verdict.txt]
    expect_true {[string match "*Magic did not run the tap and latch-up rules*" $v]} "the verdict names the control:\n$v"
}

# the lone-cell control of three cells against case c-07's counts (Magic
# with the kit's magicrc on the lone cell, drc(full)): the control checks the
# whole cell as Magic's own run of the case does
test drc/c07_control_counts {
    foreach {key want} {th12 {1 5 5} th22st {1 9 9} th23st {1 13 20}} {
        source [file join $::T(root) cells $key cell.tcl]
        set rpt [file join $::T(build) cells $key drc tap.magic.rpt]
        sh make -s -C $::T(root) --no-print-directory $rpt
        set got {}
        foreach r {nwell.4 LU.2 LU.3} {
            set n {}
            foreach c [dict get [br_magic_drc_read $rpt] controls] {
                if {[lindex $c 0] eq [dict get $cell name] && [lindex $c 1] eq $r} { lappend n [lindex $c 2] }
            }
            if {[llength $n] != 1} { error "$key: [llength $n] control lines of $r" }
            lappend got $n
        }
        expect_eq $got $want "$key: nwell.4, LU.2, LU.3 of the lone cell"
    }
}

# the tap harness drawn without its taps (tests/cases/drc): the cell alone,
# which only Magic's tap and latch-up rules flag; only (tap magic) fails
test drc/tap_harness_without_taps_fails {
    set d [drc_copy drc_no_taps tap_harness_no_taps.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {tap magic}]
    set m [br_magic_drc_read [file join $d build cells $::drc_cell drc tap.magic.rpt]]
    foreach rule {nwell.4 LU.2 LU.3} {
        expect_true {[llength [lsearch -all [dict get $m errors] "*($rule)*"]] > 0} "Magic $rule in the tap harness"
    }
}

# ------------------------------------------------------------ kit neighbours
# the bottom npc band pulled in 0.265 um from the right edge: beside each kit
# cell on the right (its left side; mirrored, its right side turned left)
test drc/kit_gap_below_rule_fails {
    set d [drc_copy drc_kit_below kit_npc_gap_below_rule.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {kit klayout}]
    set tab [kit_table $d]
    set want {}
    foreach k $::kit_few { foreach o {normal mirrored} { lappend want [list $k $o left] } }
    expect_eq [lsort [dict keys $tab]] [lsort $want] "kit neighbours with npc.2"
}
# the same at exactly npc.2, beside every kit neighbour (one run of the gate
# on a copy, read by the two tests below; before, each test ran the whole
# kit-neighbour harness of its own)
proc kit_at_rule_run {} {
    if {[info exists ::kit_at_rule_dir]} { return $::kit_at_rule_dir }
    set d [drc_copy drc_kit_one kit_npc_gap_at_rule.patch]
    drc_run must_fail $d [lmap k [dict get [kit::neighbours $::kit_lef] in] {lindex $k 0}]
    set ::kit_at_rule_dir $d
    return $d
}
# beside every kit neighbour that draws its npc to its edge and not past it
# (all but o32ai_2) no item in either deck: the tap and array harnesses and
# Magic's kit harness pass, and the only kit neighbour with a KLayout item is
# o32ai_2 (the gate's table lists every neighbour and side with an item, both
# decks)
test drc/kit_gap_at_rule_passes {
    set d [kit_at_rule_run]
    set v [drc_verdict $d]
    foreach k {{tap magic} {tap klayout} {array magic} {array klayout} {kit magic}} {
        expect_eq [dict get $v $k] pass "verdict item ($k)"
    }
    set f [file join $d build cells $::drc_cell drc kit.neighbours.txt]
    set fh [open $f]; set t [read $fh]; close $fh
    set others {}
    foreach line [split $t \n] {
        if {[llength $line] == 5 && [lindex $line 0] in {magic klayout} && [lindex $line 1] ne "sky130_fd_sc_hd__o32ai_2"} { lappend others $line }
    }
    if {![regexp -line {^# magic: 0 errors, [1-9][0-9]* kit neighbour places} $t]} { error "the table's Magic line: $t" }
    expect_eq $others {} "kit neighbours other than o32ai_2 with an item"
}
# only the mirrored o32ai_2, on the cell's right, fails (its npc runs
# 0.005 um past its edge)
test drc/kit_one_neighbour_one_side_fails {
    set d [kit_at_rule_run]
    expect_items $d [items_failing {kit klayout}]
    expect_eq [dict keys [kit_table $d]] {{sky130_fd_sc_hd__o32ai_2 mirrored left}} "the one failing neighbour and side"
}
test drc/kit_unknown_neighbour_fails {
    set d [drc_copy drc_kit_unknown]
    set out [must_fail make -C $d drc CELL=$::drc_cell KIT_NEIGHBOURS=sky130_fd_sc_hd__nokit_1]
    expect_true {[string match "*not a logic cell of the kit*" $out]} "the harness names the unknown cell"
}
test drc/kit_map_missing_fails {
    set d [drc_copy drc_kit_nomap]
    drc_run sh $d
    set dir [file join $d build cells $::drc_cell drc]
    file delete [file join $dir harness_kit.map]
    set cn [file rootname [file tail [drc_mag $d]]]
    lassign [br_drc_gate $dir $cn] pass lines
    expect_eq $pass 0 "gate without the map"
    expect_true {[llength [lsearch -all -regexp $lines {^\s+kit\s+\S+\s+\S+\s+FAIL}]] == 2} "both kit items fail: $lines"
    # a garbled map line
    set fh [open [file join $dir harness_kit.map] w]; puts $fh "seg sky130_fd_sc_hd__inv_1 normal 0 x 1 2 3"; close $fh
    lassign [br_drc_gate $dir $cn] pass lines
    expect_eq $pass 0 "gate with a garbled map"
    expect_true {[llength [lsearch -all -regexp $lines {^\s+kit\s+\S+\s+\S+\s+FAIL}]] == 2} "both kit items fail: $lines"
    expect_eq [llength [lsearch -all -regexp $lines {^\s+(tap|array)\s+\S+\s+\S+\s+FAIL}]] 0 "the tap and array items pass: $lines"
    # the gate script without the cell's name
    must_fail tclsh [file join $::T(root) scripts magic drc_gate.tcl] $dir
}

test drc/missing_mag_fails {
    set d [drc_copy drc_no_mag]
    file delete [drc_mag $d]
    must_fail make -C $d drc CELL=$::drc_cell
    must_fail make -C $d rails CELL=$::drc_cell
    must_fail make -C $d gds CELL=$::drc_cell
}

test drc/garbled_mag_fails {
    set d [drc_copy drc_garbled]
    set mag [drc_mag $d]
    set fh [open $mag]; set t [read $fh]; close $fh
    # cut the file in the middle of its geometry
    set fh [open $mag w]; puts -nonewline $fh [string range $t 0 [expr {[string length $t]/2}]]; close $fh
    set out [must_fail make -C $d drc CELL=$::drc_cell]
    expect_true {[string match "*truncated*" $out]} "failure names the truncated file"
    must_fail make -C $d extract CELL=$::drc_cell
}

test rails/strap_cut_fails {
    set d [drc_copy rails_cut rails_strap_cut.patch]
    set out [must_fail make -C $d rails CELL=$::drc_cell]
    expect_true {[string match "*two nets*" $out]} "rail check names the two nets"
}

# ------------------------------------------------------------ checker procs

proc lyrdb_text {items {tail ""}} {
    set t "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <top-cell>harness_tap</top-cell>\n"
    append t " <categories>\n  <category>\n   <name>li.3</name>\n  </category>\n </categories>\n"
    if {$items eq "none"} {
        append t " <items/>\n"
    } elseif {$items ne "missing"} {
        append t " <items>\n"
        foreach c $items {
            append t "  <item>\n   <tags/>\n   <category>'$c'</category>\n   <cell>harness_tap</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"
        }
        append t " </items>\n"
    }
    append t "</report-database>$tail\n"
    return $t
}
proc write_scratch {name text} {
    set f [file join $::T(scratch) unit $name]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

test drc/lyrdb_reader_counts {
    expect_eq [llength [br_lyrdb_items [write_scratch zero.lyrdb [lyrdb_text none]]]] 0 "no items (<items/>)"
    expect_eq [llength [br_lyrdb_items [write_scratch zero2.lyrdb [lyrdb_text {}]]]] 0 "empty items section"
    expect_eq [br_lyrdb_items [write_scratch one.lyrdb [lyrdb_text {li.3}]]] {li.3} "one item"
    set two [br_lyrdb_items [write_scratch two.lyrdb [lyrdb_text {nsdm.1 li.3}]]]
    expect_eq $two {nsdm.1 li.3} "two items"
    expect_eq [br_lyrdb_summary $two] {nsdm.1 1 li.3 1} "summary"
}

test drc/lyrdb_reader_rejects_unreadable {
    foreach {name text} [list \
        empty.lyrdb "" \
        notxml.lyrdb "KLayout failed\n" \
        noitems.lyrdb [lyrdb_text missing] \
        truncated.lyrdb [string range [lyrdb_text {li.3}] 0 300] \
        nocat.lyrdb [string map {<category>'li.3'</category> {}} [lyrdb_text {li.3}]] \
    ] {
        set f [write_scratch $name $text]
        if {![catch {br_lyrdb_items $f} r]} { error "$name read as $r; should fail" }
    }
    if {![catch {br_lyrdb_items [file join $::T(scratch) unit no_such.lyrdb]}]} { error "missing file read" }
}

set ::mhead "# Magic drc style drc(full), euclidean on\n# cell c, checked: harness_tap (flattened)\n"
test drc/magic_report_reader {
    set ok [write_scratch m0.rpt "$::mhead\nMAGIC_DRC_COUNT 0\n"]
    set d [br_magic_drc_read $ok]
    expect_eq [dict get $d count] 0 "zero"
    expect_eq [dict get $d style] drc(full) "style"
    expect_eq [dict get $d cell] c "cell"
    expect_eq [dict get $d checked] harness_tap "checked"
    set two [write_scratch m2.rpt "${::mhead}ERROR poly spacing < 0.21um (poly.2) | 0 0 1 1\nERROR li.3 | 1 1 2 2\nCONTROL c LU.2 5\nMAGIC_DRC_COUNT 2\n"]
    expect_eq [dict get [br_magic_drc_read $two] count] 2 "two"
    expect_eq [dict get [br_magic_drc_read $two] controls] {{c LU.2 5}} "a control line"
    foreach {name text} [list \
        unfinished.rpt "${::mhead}ERROR a | 0 0 1 1\n" \
        mismatch.rpt "${::mhead}ERROR a | 0 0 1 1\nMAGIC_DRC_COUNT 0\n" \
        strange.rpt "${::mhead}something else\nMAGIC_DRC_COUNT 0\n" \
        empty.rpt "" \
        nostyle.rpt "# cell c, checked: harness_tap (flattened)\nMAGIC_DRC_COUNT 0\n" \
        emptystyle.rpt "# Magic drc style , euclidean on\n# cell c, checked: harness_tap (flattened)\nMAGIC_DRC_COUNT 0\n" \
        twostyles.rpt "# Magic drc style drc(fast), euclidean on\n${::mhead}MAGIC_DRC_COUNT 0\n" \
        nochecked.rpt "# Magic drc style drc(full), euclidean on\nMAGIC_DRC_COUNT 0\n" \
        badcontrol.rpt "${::mhead}CONTROL c LU.2 five\nMAGIC_DRC_COUNT 0\n" \
        shortcontrol.rpt "${::mhead}CONTROL c LU.2\nMAGIC_DRC_COUNT 0\n" \
    ] {
        if {![catch {br_magic_drc_read [write_scratch $name $text]} r]} { error "$name read as $r; should fail" }
    }
}

proc proc_report_dict {} {
    return [br_magic_drc_read [write_scratch setup0.rpt "${::mhead}MAGIC_DRC_COUNT 0\n"]]
}
proc ctl {pairs} { set c {}; foreach {cell rule n} $pairs { lappend c [list $cell $rule $n] }; return $c }
# whether a Magic report counts: its style is spec(magic_drc_style) and each
# control cell shows each rule of spec(magic_drc_control_rules); one rule of
# one cell at zero (of two cells, each in both orders), a cell left out, a
# cell not asked for, a line twice, another style: each fails alone
test drc/magic_report_setup {
    expect_eq $::br_drcspec::spec(magic_drc_style) drc(full) "the style the gates require"
    expect_eq $::br_drcspec::spec(magic_drc_control_rules) {nwell.4 LU.2 LU.3} "the control rules"
    set rd [proc_report_dict]
    set full [ctl {a nwell.4 1 a LU.2 5 a LU.3 5 b nwell.4 1 b LU.2 9 b LU.3 9}]
    foreach cells {{a b} {b a}} {
        expect_eq [br_magic_drc_setup_problems [dict replace $rd controls $full] $cells] {} "both cells, all rules ($cells)"
        expect_eq [br_magic_drc_setup_problems [dict replace $rd controls [lreverse $full]] $cells] {} "lines in the other order ($cells)"
        foreach i {0 1 2 3 4 5} {
            set c [lreplace $full $i $i [lreplace [lindex $full $i] 2 2 0]]
            set p [br_magic_drc_setup_problems [dict replace $rd controls $c] $cells]
            expect_eq [llength $p] 1 "control line $i at zero ($cells): $p"
            set c [lreplace $full $i $i [lreplace [lindex $full $i] 2 2 1]]
            expect_eq [br_magic_drc_setup_problems [dict replace $rd controls $c] $cells] {} "control line $i at one ($cells)"
            set c [lreplace $full $i $i]
            expect_eq [llength [br_magic_drc_setup_problems [dict replace $rd controls $c] $cells]] 1 "control line $i missing ($cells)"
        }
    }
    expect_eq [llength [br_magic_drc_setup_problems [dict replace $rd controls $full] {a}]] 3 "a control cell not asked for (3 lines)"
    expect_eq [llength [br_magic_drc_setup_problems [dict replace $rd controls $full] {a b c}]] 3 "a cell without control (3 rules)"
    expect_eq [llength [br_magic_drc_setup_problems [dict replace $rd controls [list {*}$full [lindex $full 0]]] {a b}]] 1 "a line twice"
    expect_eq [llength [br_magic_drc_setup_problems [dict replace $rd controls $full] {}]] 7 "no cell asked for"
    foreach st {drc(fast) drc(routing) drc(full)x} {
        set p [br_magic_drc_setup_problems [dict replace $rd controls $full style $st] {a b}]
        expect_eq [llength $p] 1 "style $st: $p"
    }
}

# the text of a Magic report as scripts/magic/drc.tcl writes it: of cell
# CELL on harness TOP, N errors, control lines CONTROLS ({cell rule n ...};
# by default the lone cell's nwell.4 1, LU.2 5, LU.3 5), in STYLE
proc magic_rpt_text {cell top n {controls default} {style drc(full)}} {
    if {$controls eq "default"} { set controls [list $cell nwell.4 1 $cell LU.2 5 $cell LU.3 5] }
    set t "# Magic drc style $style, euclidean on\n# cell $cell, checked: $top (flattened)\n"
    for {set i 0} {$i < $n} {incr i} { append t "ERROR rule x | 0 0 1 1\n" }
    foreach {c r k} $controls { append t "CONTROL $c $r $k\n" }
    append t "MAGIC_DRC_COUNT $n\n"
    return $t
}

# the gate's verdict on a folder of synthetic reports
proc gate_dir {name spec} {
    set dir [file join $::T(scratch) unit gate_$name]
    file delete -force $dir; file mkdir $dir
    set fh [open [file join $dir harness_kit.map] w]
    puts $fh "seg sky130_fd_sc_hd__inv_1 normal 0 1.00 2.38 0.00 5.44"
    close $fh
    foreach h {tap array kit} {
        set m [dict get $spec "$h magic"]
        if {$m ne "missing"} {
            set t [magic_rpt_text c harness_$h $m]
            set fh [open [file join $dir $h.magic.rpt] w]; puts -nonewline $fh $t; close $fh
        }
        set k [dict get $spec "$h klayout"]
        if {$k ne "missing"} {
            set items {}
            for {set i 0} {$i < $k} {incr i} { lappend items li.3 }
            set t [string map [list harness_tap harness_$h] [lyrdb_text $items]]
            set fh [open [file join $dir $h.lyrdb] w]; puts -nonewline $fh $t; close $fh
        }
    }
    return [br_drc_gate $dir c]
}

set ::zero6 {{tap magic} 0 {tap klayout} 0 {array magic} 0 {array klayout} 0 {kit magic} 0 {kit klayout} 0}
test drc/gate_verdict_items {
    lassign [gate_dir allzero $::zero6] pass lines
    expect_eq $pass 1 "all zero passes"
    foreach k $::drc_items {
        set items $::zero6
        dict set items $k 1
        lassign [gate_dir one $items] pass lines
        expect_eq $pass 0 "one error in ($k) fails the gate"
        expect_eq [llength [lsearch -all -regexp $lines {^\s+\S+\s+\S+\s+\S+\s+FAIL}]] 1 "only ($k) fails: $lines"
        dict set items $k missing
        lassign [gate_dir missing $items] pass lines
        expect_eq $pass 0 "missing report for ($k) fails the gate"
    }
    # a report of the other harness does not count
    gate_dir swapped $::zero6
    set sw [file join $::T(scratch) unit gate_swapped]
    file copy -force [file join $sw array.lyrdb] [file join $sw tap.lyrdb]
    lassign [br_drc_gate $sw c] pass lines
    expect_eq $pass 0 "tap report replaced by the array's fails"
    # a report of another cell does not count
    lassign [br_drc_gate $sw d] pass lines
    expect_eq $pass 0 "reports of cell c judged for cell d"
    # one harness's Magic report in another style, or with a control rule at
    # zero, or without its control: only that item fails
    foreach h {tap array kit} {
        foreach {what text} [list \
            "style drc(fast)" [magic_rpt_text c harness_$h 0 {} drc(fast)] \
            "LU.3 at zero"    [magic_rpt_text c harness_$h 0 {c nwell.4 1 c LU.2 5 c LU.3 0}] \
            "no control"      [magic_rpt_text c harness_$h 0 {}] \
        ] {
            gate_dir setup $::zero6
            set sd [file join $::T(scratch) unit gate_setup]
            spit [file join $sd $h.magic.rpt] $text
            lassign [br_drc_gate $sd c] pass lines
            expect_eq $pass 0 "$h magic, $what: the gate fails"
            set bad [lsearch -all -inline -regexp $lines {^\s+\S+\s+\S+\s+\S+\s+FAIL}]
            expect_eq [llength $bad] 1 "$h magic, $what: one item fails: $lines"
            expect_true {[regexp "^\\s+$h\\s+magic\\s" [lindex $bad 0]]} "$h magic, $what: the item is ($h magic): $bad"
        }
    }
}

test drc/magfile_checks {
    source [file join $::T(root) cells $::drc_cell cell.tcl]
    set mag [file join $::T(root) cells $::drc_cell [dict get $cell name].mag]
    expect_eq [br_magfile_problems $mag] {} "the committed .mag is whole"
    expect_eq [br_ports_problems $mag [file join $::T(root) cells $::drc_cell cell.tcl]] {} "ports as in cell.tcl"
    set fh [open $mag]; set t [read $fh]; close $fh
    set cut [write_scratch cut.mag [string range $t 0 [expr {[string length $t]*2/3}]]]
    expect_true {[llength [br_magfile_problems $cut]] > 0} "truncated .mag"
    set bad [write_scratch bad.mag [string map {"<< poly >>" "<< poly >>\nrect 1 2 x 4"} $t]]
    expect_true {[llength [br_magfile_problems $bad]] > 0} "garbled line"
    expect_true {[llength [br_magfile_problems [file join $::T(scratch) unit none.mag]]] > 0} "missing .mag"
    # a port index swapped
    set sw [write_scratch swapped.mag [string map {"port 1 nsew signal input" "port 2 nsew signal input"} $t]]
    expect_true {[llength [br_ports_problems $sw [file join $::T(root) cells $::drc_cell cell.tcl]]] > 0} "port index"
}

test rails/verdict_proc {
    set sp "* x\n.subckt c A VGND VPWR\nX1 a b VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    expect_eq [lindex [br_rails_verdict [write_scratch r1.spice $sp] c VGND_UPPER] 0] 1 "one net"
    set sp2 "* x\n.subckt c A VGND VGND_UPPER VPWR\nX1 a b VGND VNB m w=1\nX2 a b VGND_UPPER VNB m w=1\n.ends\n"
    expect_eq [lindex [br_rails_verdict [write_scratch r2.spice $sp2] c VGND_UPPER] 0] 0 "two nets"
    set sp3 "* x\n.subckt c A VPWR\nX1 a b VSS VNB m w=1\n.ends\n"
    expect_eq [lindex [br_rails_verdict [write_scratch r3.spice $sp3] c VGND_UPPER] 0] 0 "no ground"
    expect_eq [lindex [br_rails_verdict [file join $::T(scratch) unit none.spice] c VGND_UPPER] 0] 0 "no netlist"
    # the rename touches only the upper VGND label
    set mag "magic\n<< labels >>\nflabel metal1 121 -17 155 17 0 FreeSans 160 0 0 0 VGND\nflabel metal1 121 1071 155 1105 0 FreeSans 160 0 0 0 VGND\n<< properties >>\nstring FIXED_BBOX 0 0 1012 1088\n<< end >>"
    lassign [br_rails_rename $mag VGND_UPPER] new nren nkept
    expect_eq "$nren $nkept" "1 1" "renamed upper, kept lower"
    expect_true {[string match "*1071 155 1105 0 FreeSans 160 0 0 0 VGND_UPPER*" $new]} "upper label renamed"
}

# which kit neighbour a point lies beside: the nearest of two unequal
# distances, in both orders of the map, and the side of the nearer edge
test drc/kitmap_nearest_neighbour {
    set a {sky130_fd_sc_hd__inv_1 normal 0 10.0 11.38 0.0 5.44}
    set b {sky130_fd_sc_hd__buf_1 mirrored 0 15.0 16.38 0.0 5.44}
    foreach segs [list [list $a $b] [list $b $a]] {
        expect_eq [br_kitmap_where $segs 9.9 1.0] "sky130_fd_sc_hd__inv_1 normal left" "left of inv_1"
        expect_eq [br_kitmap_where $segs 11.5 1.0] "sky130_fd_sc_hd__inv_1 normal right" "right of inv_1"
        expect_eq [br_kitmap_where $segs 14.8 1.0] "sky130_fd_sc_hd__buf_1 mirrored left" "left of buf_1 (nearer than inv_1)"
        expect_eq [br_kitmap_where $segs 12.0 1.0] "sky130_fd_sc_hd__inv_1 normal right" "between, nearer inv_1"
        expect_eq [br_kitmap_where $segs 14.0 1.0] "sky130_fd_sc_hd__buf_1 mirrored left" "between, nearer buf_1"
        expect_eq [br_kitmap_where $segs 16.3 1.0] "sky130_fd_sc_hd__buf_1 mirrored right" "inside buf_1, nearer its right"
        expect_eq [br_kitmap_where $segs 30.0 1.0] cell "in the strip, away from every kit cell"
        expect_eq [br_kitmap_where $segs 10.5 7.0] kitrow "above the strip"
    }
}
test drc/kitmap_reader_rejects_bad {
    foreach {name text} {
        empty.map ""
        short.map "seg sky130_fd_sc_hd__inv_1 normal 0 1 2 3\n"
        nan.map "seg sky130_fd_sc_hd__inv_1 normal 0 1 x 3 4\n"
        other.map "row sky130_fd_sc_hd__inv_1 normal 0 1 2 3 4\n"
    } {
        if {![catch {br_kitmap_read [write_scratch $name $text]} r]} { error "$name read as $r; should fail" }
    }
    if {![catch {br_kitmap_read [file join $::T(scratch) unit none.map]}]} { error "missing map read" }
}
# the kit's logic cells: every single-row cell not left out, each left-out
# cell with its reason; a missing LEF or a name outside the list is an error
test drc/kit_neighbour_list {
    set nb [kit::neighbours $::kit_lef]
    set in [lmap k [dict get $nb in] {lindex $k 0}]
    set out [lmap k [dict get $nb out] {lindex $k 0}]
    foreach k {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__xor2_1
               sky130_fd_sc_hd__o32ai_2 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__maj3_1} {
        expect_true {$k in $in} "$k is a neighbour"
    }
    foreach k {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__diode_2} {
        expect_true {$k in $out} "$k is left out"
    }
    foreach o [dict get $nb out] { expect_true {[string length [lindex $o 1]] > 10} "a reason for [lindex $o 0]" }
    expect_eq [expr {[llength $in] + [llength $out]}] [llength [lsearch -all -glob [lmap m [kit::macros $::kit_lef] {lindex $m 0}] sky130_fd_sc_hd__*]] "every kit cell in or out"
    if {![catch {kit::neighbours [file join $::T(scratch) unit none.lef]}]} { error "a missing LEF read" }
    if {![catch {kit::neighbours $::kit_lef sky130_fd_sc_hd__fill_1}]} { error "a left-out cell accepted as a neighbour" }
    expect_eq [lmap k [dict get [kit::neighbours $::kit_lef {sky130_fd_sc_hd__inv_1}] in] {lindex $k 0}] sky130_fd_sc_hd__inv_1 "ONLY keeps one"
}

# ------------------------------------------------------------ the pair harness
# Every cell beside every cell of the library (scripts/magic/harness_pairs.tcl,
# judged by scripts/magic/drc_pairs.tcl; make drc-pairs, part of make drc).
# The end-to-end cases run make drc-pairs: in the project tree for the case
# c-02 (the test run has built the harness's reports in cells/drc-reports,
# so make only judges them), in copies for the planted cases.
source [file join $::T(root) scripts magic drc_pairs.tcl]
source [file join $::T(root) scripts magic draw_lib.tcl]

# the verdict of a pair run: dict "map"|"magic"|"klayout" -> pass|FAIL
proc pair_verdict {dir} {
    set f [file join $dir verdict.txt]
    if {![file exists $f]} { error "no verdict $f" }
    set v [dict create]
    foreach line [split [slurp $f] \n] {
        if {[regexp {^\s+map\s+(pass|FAIL)} $line -> r]} { dict set v map $r }
        if {[regexp {^\s+pairs\s+(magic|klayout)\s+(\S+)\s+(pass|FAIL)} $line -> d n r]} { dict set v $d $r }
    }
    if {[dict size $v] != 3} { error "verdict $f has [dict size $v] items, want 3:\n[slurp $f]" }
    return $v
}
# pairs.places.txt: {placements errors}; placements a dict "orient left
# right" -> {magic N klayout M}, errors a list of {deck orient left right
# side edges count rules}
proc pair_places {dir} {
    set f [file join $dir pairs.places.txt]
    if {![file exists $f]} { error "no placement table $f" }
    set pl [dict create]; set errs {}
    foreach line [split [slurp $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        switch -- [lindex $line 0] {
            placement {
                if {[llength $line] != 8} { error "$f: bad line: $line" }
                dict set pl [lrange $line 1 3] [lrange $line 4 end]
            }
            error {
                set side [lindex $line 5]
                if {$side eq "joint"} {
                    lappend errs [list {*}[lrange $line 1 5] [lindex $line 6] [lindex $line 7] [lindex $line 8]]
                } else {
                    lappend errs [list {*}[lrange $line 1 5] - [lindex $line 6] [lindex $line 7]]
                }
            }
            default { error "$f: bad line: $line" }
        }
    }
    return [list $pl $errs]
}
# the case's rows: {orient left right items_expected}; the file must be
# whole: its header, five fields a row, a known orientation, a whole number
proc c02_rows {} {
    set f [file join $::T(root) tests fixtures c-02 pairs.csv]
    set lines [split [string trim [slurp $f]] \n]
    expect_eq [lindex $lines 0] "left_cell,right_cell,orientation_of_both,items_expected,items_at_c2b3945" "header of $f"
    set rows {}
    foreach line [lrange $lines 1 end] {
        set v [split [string trim $line] ,]
        if {[llength $v] != 5} { error "$f: not five fields: $line" }
        lassign $v a b o want was
        if {$o ni {R0 MX MY R180}} { error "$f: unknown orientation in: $line" }
        if {![string is integer -strict $want] || ![string is integer -strict $was]} { error "$f: not a count in: $line" }
        lappend rows [list $o $a $b $want]
    }
    return $rows
}
# a pair run in a copy with one planted case: must fail; returns the copy's
# pair folder
proc pair_case {name patch} {
    set d [drc_copy $name $patch]
    must_fail make -C $d -j2 drc-pairs
    return [file join $d build pairs drc]
}
# the failing placements of a run: sorted list of {deck orient left right side edges}
proc pair_failing {dir} {
    lassign [pair_places $dir] pl errs
    return [lsort [lmap e $errs {lrange $e 0 5}]]
}
# every placement not in KEEP has zero errors in both decks
proc pair_rest_zero {dir keep} {
    lassign [pair_places $dir] pl errs
    set n 0
    dict for {k c} $pl {
        if {$k in $keep} continue
        expect_eq $c {magic 0 klayout 0} "errors at $k"
        incr n
    }
    return $n
}

# case c-07 (tests/fixtures/c-07, the issue's patch as filed): Magic runs the
# cells' harnesses in drc(fast), which skips the tap and latch-up rules.  The
# copy's cell gate fails in each Magic item (the reports name drc(fast) and
# the lone cell's control shows none of nwell.4, LU.2, LU.3), its KLayout
# items pass, and its pair gate fails in the Magic item.  A patch that no
# longer applies fails the test.
test drc/case_c07_fast_style_fails {
    set d [drc_copy drc_c07]
    sh patch -d $d -p1 --no-backup-if-mismatch -i [file join $::T(root) tests fixtures c-07 drc_fast_style.patch]
    drc_run must_fail $d
    expect_items $d [items_failing {tap magic} {array magic} {kit magic}]
    set dd [file join $d build cells $::drc_cell drc]
    foreach h {tap array kit} {
        set m [br_magic_drc_read $dd/$h.magic.rpt]
        expect_eq [dict get $m style] drc(fast) "$h: the style of the copy's run"
        foreach c [dict get $m controls] { expect_eq [lindex $c 2] 0 "$h: the lone cell's [lindex $c 1] in drc(fast)" }
    }
    set v [slurp $dd/verdict.txt]
    expect_true {[string match "*ran in the style drc(fast), not drc(full)*" $v]} "the verdict names the style:\n$v"
    must_fail make -C $d -j2 drc-pairs
    expect_eq [pair_verdict [file join $d build pairs drc]] {map pass magic FAIL klayout pass} "pair verdict"
}

test drc/pairs_case_c02 {
    sh make -s -C $::T(root) --no-print-directory -j2 drc-pairs
    set dir [file join $::T(build) pairs drc]
    expect_eq [pair_verdict $dir] {map pass magic pass klayout pass} "pair verdict"
    lassign [pair_places $dir] pl errs
    set rows [c02_rows]
    expect_eq [llength $rows] 144 "placements in the case"
    foreach r $rows {
        lassign $r o a b want
        if {![dict exists $pl [list $o $a $b]]} { error "the pair harness has no placement $o $a | $b" }
        expect_eq [dict get $pl [list $o $a $b]] [list magic $want klayout $want] "errors at $o $a | $b"
    }
}

# th12's hvtp reaches its right edge from y 2.77 (tests/cases/drc): only
# where that edge meets th23cglp's left edge (its lower band, 0.375 um
# away) does the KLayout item fail, in the four orientations that bring
# them together; every other placement passes
test drc/pairs_one_right_edge_fails {
    set dir [pair_case drc_pairs_right pairs_th12_right_edge.patch]
    expect_eq [pair_verdict $dir] {map pass magic pass klayout FAIL} "pair verdict"
    set a brthold__th12_1; set b brthold__th23cglp_1
    set want {}
    foreach o {R0 MX} { lappend want [list klayout $o $a $b joint $a.right|$b.left] }
    foreach o {MY R180} { lappend want [list klayout $o $b $a joint $b.left|$a.right] }
    expect_eq [pair_failing $dir] [lsort $want] "failing placements"
    lassign [pair_places $dir] pl errs
    foreach e $errs {
        foreach r [split [lindex $e 7] ,] { expect_true {[string match hvtp.* $r]} "an hvtp rule: $e" }
    }
    expect_eq [pair_rest_zero $dir {{R0 brthold__th12_1 brthold__th23cglp_1} {MX brthold__th12_1 brthold__th23cglp_1}
                                    {MY brthold__th23cglp_1 brthold__th12_1} {R180 brthold__th23cglp_1 brthold__th12_1}}] 284 "placements at zero"
}

# th23ss's hvtp at its left edge from y 2.77: only where that edge meets
# th23cglp's left edge, one of them mirrored beside the other (MY|R0,
# R180|MX, either on the left), does the KLayout item fail
test drc/pairs_one_left_edge_fails {
    set dir [pair_case drc_pairs_left pairs_th23ss_left_edge.patch]
    expect_eq [pair_verdict $dir] {map pass magic pass klayout FAIL} "pair verdict"
    set a brthold__th23ss_1; set b brthold__th23cglp_1
    set want {}; set keep {}
    foreach o {MY|R0 R180|MX} {
        lappend want [list klayout $o $a $b joint $a.left|$b.left] [list klayout $o $b $a joint $b.left|$a.left]
        lappend keep [list $o $a $b] [list $o $b $a]
    }
    expect_eq [pair_failing $dir] [lsort $want] "failing placements"
    expect_eq [pair_rest_zero $dir $keep] 284 "placements at zero"
}

# a fresh copy of the pair gate's inputs from SRC in DIR
proc pairs_fresh {} {
    upvar #0 src src dir dir
    file delete -force $dir; file mkdir $dir
    foreach f {harness_pairs.map pairs.magic.rpt pairs.lyrdb} { file copy [file join $src $f] [file join $dir $f] }
}
# the pair gate on DIR must fail, and the items FAILS with it
proc pairs_gate_fails {names what {fails {map magic klayout}}} {
    upvar #0 dir dir
    lassign [br_drc_pairs_gate $dir $names] pass lines
    expect_eq $pass 0 "$what: gate"
    foreach k $fails {
        set n [llength [lsearch -all -regexp $lines "^\\s+(pairs\\s+)?$k\\s.*FAIL"]]
        if {$n != 1} { error "$what: item $k does not fail:\n[join $lines \n]" }
    }
}

# the gate's inputs removed or garbled: the map, both reports, the cell list
test drc/pairs_gate_inputs_garbled {
    sh make -s -C $::T(root) --no-print-directory -j2 drc-pairs
    set src [file join $::T(build) pairs drc]
    set names [lmap c [split [exec make -s -C $::T(root) --no-print-directory print-cells] " "] {
        source [file join $::T(root) cells $c cell.tcl]; dict get $cell name }]
    set dir [file join $::T(scratch) unit pairs_gate]
    pairs_fresh
    expect_eq [lindex [br_drc_pairs_gate $dir $names] 0] 1 "the reports as made pass"
    file delete [file join $dir harness_pairs.map]; pairs_gate_fails $names "no map"
    pairs_fresh; spit [file join $dir harness_pairs.map] [string map {" 0.000 5.440" " 0.000 5.4z0"} [slurp [file join $dir harness_pairs.map]]]
    pairs_gate_fails $names "a garbled map line"
    pairs_fresh; drop_line [file join $dir harness_pairs.map] {^pair MX }; pairs_gate_fails $names "a placement left out of the map"
    pairs_fresh; set m [slurp [file join $dir harness_pairs.map]]
    spit [file join $dir harness_pairs.map] "$m[lindex [regexp -inline -line {^pair R0 .*$} $m] 0]\n"
    pairs_gate_fails $names "a placement twice in the map"
    pairs_fresh; pairs_gate_fails [lrange $names 1 end] "the harness made for more cells than asked"
    pairs_fresh; pairs_gate_fails [list {*}$names brthold__nokit_1] "a cell left out of the harness"
    pairs_fresh; file delete [file join $dir pairs.lyrdb]; pairs_gate_fails $names "no KLayout report" klayout
    pairs_fresh; truncate [file join $dir pairs.lyrdb]; pairs_gate_fails $names "a truncated KLayout report" klayout
    pairs_fresh; spit [file join $dir pairs.lyrdb] [string map {harness_pairs harness_tap} [slurp [file join $dir pairs.lyrdb]]]
    pairs_gate_fails $names "a KLayout report on another harness" klayout
    pairs_fresh; file delete [file join $dir pairs.magic.rpt]; pairs_gate_fails $names "no Magic report" magic
    pairs_fresh; drop_line [file join $dir pairs.magic.rpt] {^MAGIC_DRC_COUNT}; pairs_gate_fails $names "an unfinished Magic report" magic
    pairs_fresh; spit [file join $dir pairs.magic.rpt] [string map {harness_pairs harness_kit} [slurp [file join $dir pairs.magic.rpt]]]
    pairs_gate_fails $names "a Magic report on another harness" magic
    pairs_fresh; spit [file join $dir pairs.magic.rpt] [string map {"style drc(full)" "style drc(fast)"} [slurp [file join $dir pairs.magic.rpt]]]
    pairs_gate_fails $names "a Magic report in drc(fast)" magic
    pairs_fresh; drop_line [file join $dir pairs.magic.rpt] "^CONTROL [lindex $names end] LU.3 "
    pairs_gate_fails $names "one cell's LU.3 control left out" magic
    pairs_fresh; spit [file join $dir pairs.magic.rpt] [regsub -line "^(CONTROL [lindex $names 0] nwell.4) \\d+$" [slurp [file join $dir pairs.magic.rpt]] {\1 0}]
    pairs_gate_fails $names "one cell's nwell.4 control at zero" magic
    # the script itself: a missing folder, no cell named
    must_fail tclsh [file join $::T(root) scripts magic drc_pairs.tcl] [file join $dir none] brthold__th12_1
    must_fail tclsh [file join $::T(root) scripts magic drc_pairs.tcl] $dir
}

# where an error lies: the placement and side, for two unequal placements in
# both orders of the map
test drc/pairs_where {
    set p1 {R0 brthold__th12_1 brthold__th23st_1 0.46 2.76 8.28 0.0 5.44}
    set p2 {MY|R0 brthold__th23cg_1 brthold__th22st_1 12.42 17.94 20.70 0.0 5.44}
    set p3 {R180 brthold__th12_1 brthold__th12_1 0.46 2.76 5.06 8.16 13.60}
    foreach pl [list [list $p1 $p2 $p3] [list $p3 $p2 $p1]] {
        expect_eq [br_pair_where $pl 2.70 2.72] {R0 brthold__th12_1 brthold__th23st_1 joint} "at the joint"
        expect_eq [br_pair_where $pl 3.70 2.72] {R0 brthold__th12_1 brthold__th23st_1 joint} "1 um right of the joint"
        expect_eq [br_pair_where $pl 3.80 2.72] {R0 brthold__th12_1 brthold__th23st_1 right} "inside the right cell"
        expect_eq [br_pair_where $pl 1.70 2.72] {R0 brthold__th12_1 brthold__th23st_1 left} "inside the left cell"
        expect_eq [br_pair_where $pl 0.10 2.72] {R0 brthold__th12_1 brthold__th23st_1 left-edge} "at the left tap"
        expect_eq [br_pair_where $pl 8.50 2.72] {R0 brthold__th12_1 brthold__th23st_1 right-edge} "at the right tap"
        expect_eq [br_pair_where $pl 17.90 1.0] {MY|R0 brthold__th23cg_1 brthold__th22st_1 joint} "the second placement"
        expect_eq [br_pair_where $pl 2.76 10.0] {R180 brthold__th12_1 brthold__th12_1 joint} "the row above"
        expect_eq [br_pair_where $pl 10.30 2.72] {- - - outside} "between placements"
        expect_eq [br_pair_where $pl 2.76 6.80] {- - - outside} "between rows"
    }
    # which edges meet at the joint, as drawn
    foreach {o want} {R0 a.right|b.left MX a.right|b.left MY a.left|b.right R180 a.left|b.right
                      R0|MY a.right|b.right MY|R0 a.left|b.left MX|R180 a.right|b.right R180|MX a.left|b.left} {
        expect_eq [br_pair_edges $o a b] $want "edges in $o"
    }
    # the map against the cells asked for
    set pl {}
    foreach o $::br_pair_orients { foreach a {x y} { foreach b {x y} { lappend pl [list $o $a $b 0 1 2 0 1] } } }
    expect_eq [br_pairmap_problems $pl {x y}] {} "a whole map"
    expect_eq [br_pairmap_problems [lrange $pl 1 end] {x y}] [list "placement missing: R0 x x"] "one left out"
    expect_eq [br_pairmap_problems [list {*}$pl [lindex $pl 0]] {x y}] [list "placement 2 times: R0 x x"] "one twice"
    expect_true {[llength [br_pairmap_problems $pl {x}]] == 24} "placements not asked for"
}

# the hvtp edge convention (scripts/magic/draw_lib.tcl) on rectangles: each
# state on each side, and the limits of each band just past and just inside
test drc/hvtp_edge_states {
    set W 3.0
    foreach {rects left right} {
        {}                                           none  none
        {{0.38 2.72 2.62 4.19}}                      none  none
        {{0 1.25 3.0 4.19}}                          both  both
        {{0 1.25 0.38 4.19} {0 2.72 2.62 4.19}}      both  none
        {{0 2.775 3.0 4.19}}                         upper upper
        {{0 1.25 2.62 2.395}}                        lower none
        {{0.38 1.25 3.0 2.395} {1.0 2.775 2.0 4.19}} none  lower
        {{0 2.775 1.58 4.19} {0.22 2.775 1.58 3.555}} upper none
    } {
        expect_eq [lindex [hvtp_edge_state $rects $W left] 0] $left "left edge of $rects"
        expect_eq [lindex [hvtp_edge_state $rects $W right] 0] $right "right edge of $rects"
    }
    foreach {rects side} {
        {{0.375 2.72 2.62 4.19}}                  left
        {{0.38 2.72 2.625 4.19}}                  right
        {{0 2.72 3.0 4.19}}                       left
        {{0 1.25 3.0 2.72}}                       right
        {{0 2.77 3.0 4.19}}                       left
        {{0 1.25 3.0 2.40}}                       right
        {{0 1.25 0.37 4.19} {0 2.72 2.62 4.19}}   left
        {{0 2.775 1.58 4.19} {0 1.25 0.38 2.0}}   left
        {{0 2.775 1.58 4.19} {0.22 2.60 1.58 3.5}} left
    } {
        expect_eq [lindex [hvtp_edge_state $rects $W $side] 0] bad "$side edge of $rects"
    }
}
