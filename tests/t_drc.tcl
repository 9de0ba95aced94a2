# tests/t_drc.tcl -- the layout area: DRC gate (Magic drc(full) and the kit's
# KLayout deck on the tap harness, the abutment array and the kit-neighbour
# harness), its report readers, the kit-neighbour map, the .mag checks, and
# the VGND rail check.
#
# End-to-end cases run `make drc` / `make rails` on copies of the project
# (tree_copy), each damaged by one patch from tests/cases/drc/ (apply_case).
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
# make drc on a copy, with the few kit neighbours unless told otherwise
proc drc_run {how d {kits few}} {
    set nb [expr {$kits eq "few" ? $::kit_few : $kits}]
    $how make -C $d -j4 drc CELL=$::drc_cell "KIT_NEIGHBOURS=$nb"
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
# the same at exactly npc.2: beside every kit neighbour that draws its npc to
# its edge and not past it (all but o32ai_2), the gate passes
test drc/kit_gap_at_rule_passes {
    set d [drc_copy drc_kit_at kit_npc_gap_at_rule.patch]
    set nb {}
    foreach k [dict get [kit::neighbours $::kit_lef] in] {
        if {[lindex $k 0] ne "sky130_fd_sc_hd__o32ai_2"} { lappend nb [lindex $k 0] }
    }
    drc_run sh $d $nb
    expect_items $d $::allpass
}
# the same beside every kit neighbour: only the mirrored o32ai_2, on the
# cell's right, fails (its npc runs 0.005 um past its edge)
test drc/kit_one_neighbour_one_side_fails {
    set d [drc_copy drc_kit_one kit_npc_gap_at_rule.patch]
    drc_run must_fail $d [lmap k [dict get [kit::neighbours $::kit_lef] in] {lindex $k 0}]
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
    lassign [br_drc_gate $dir] pass lines
    expect_eq $pass 0 "gate without the map"
    expect_true {[llength [lsearch -all -regexp $lines {^\s+kit\s+\S+\s+\S+\s+FAIL}]] == 2} "both kit items fail: $lines"
    # a garbled map line
    set fh [open [file join $dir harness_kit.map] w]; puts $fh "seg sky130_fd_sc_hd__inv_1 normal 0 x 1 2 3"; close $fh
    lassign [br_drc_gate $dir] pass lines
    expect_eq $pass 0 "gate with a garbled map"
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

test drc/magic_report_reader {
    set ok [write_scratch m0.rpt "# x\nMAGIC_DRC_COUNT 0\n"]
    expect_eq [dict get [br_magic_drc_read $ok] count] 0 "zero"
    set two [write_scratch m2.rpt "# x\nERROR poly spacing < 0.21um (poly.2) | 0 0 1 1\nERROR li.3 | 1 1 2 2\nMAGIC_DRC_COUNT 2\n"]
    expect_eq [dict get [br_magic_drc_read $two] count] 2 "two"
    foreach {name text} {
        unfinished.rpt "# x\nERROR a | 0 0 1 1\n"
        mismatch.rpt "# x\nERROR a | 0 0 1 1\nMAGIC_DRC_COUNT 0\n"
        strange.rpt "# x\nsomething else\nMAGIC_DRC_COUNT 0\n"
        empty.rpt ""
    } {
        if {![catch {br_magic_drc_read [write_scratch $name $text]} r]} { error "$name read as $r; should fail" }
    }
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
            set t "# cell c, checked: harness_$h (flattened)\n"
            for {set i 0} {$i < $m} {incr i} { append t "ERROR rule x | 0 0 1 1\n" }
            append t "MAGIC_DRC_COUNT $m\n"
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
    return [br_drc_gate $dir]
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
    lassign [br_drc_gate $sw] pass lines
    expect_eq $pass 0 "tap report replaced by the array's fails"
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
