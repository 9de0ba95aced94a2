# tests/t_drc.tcl -- the layout area: DRC gate (Magic drc(full) and the kit's
# KLayout deck on the tap harness and the abutment array), its report
# readers, the .mag checks, and the VGND rail check.
#
# End-to-end cases run `make drc` / `make rails` on copies of the project
# (tree_copy), each damaged by one patch from tests/cases/drc/ (apply_case).
# The checker procs are also tested directly on synthetic inputs.

set ::drc_cell th23st
source [file join $::T(root) scripts magic magcheck.tcl]
source [file join $::T(root) scripts magic drcreport.tcl]
source [file join $::T(root) scripts magic railcheck.tcl]
source [file join $::T(root) scripts klayout drc_lyrdb.tcl]
source [file join $::T(root) scripts magic drc_gate.tcl]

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
        if {[regexp {^\s+(tap|array)\s+(magic|klayout)\s+(\S+)\s+(pass|FAIL)} $line -> h d n r]} {
            dict set v "$h $d" $r
        }
    }
    if {[dict size $v] != 4} { error "verdict $f has [dict size $v] items, want 4:\n$t" }
    return $v
}
proc expect_items {dir want} {
    set got [drc_verdict $dir]
    foreach k {{tap magic} {tap klayout} {array magic} {array klayout}} {
        expect_eq [dict get $got $k] [dict get $want $k] "verdict item ($k)"
    }
}
set ::allpass {{tap magic} pass {tap klayout} pass {array magic} pass {array klayout} pass}

# ------------------------------------------------------------ end to end

test drc/clean_cell_passes {
    set d [drc_copy drc_clean]
    sh make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d $::allpass
    # the rail check ran as part of make drc
    set fh [open [file join $d build cells $::drc_cell rails rails.txt]]; set t [read $fh]; close $fh
    expect_true {[string match "*PASS*" $t]} "rail check passed"
}

test drc/spacing_below_rule_fails {
    set d [drc_copy drc_li_below li_space_below_rule.patch]
    must_fail make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d {{tap magic} FAIL {tap klayout} FAIL {array magic} FAIL {array klayout} FAIL}
    # both decks name the li1 spacing rule
    set dd [file join $d build cells $::drc_cell drc]
    expect_true {[llength [lsearch -all -glob [br_lyrdb_items $dd/tap.lyrdb] li.3]] > 0} "KLayout li.3"
    set m [br_magic_drc_read $dd/tap.magic.rpt]
    expect_true {[string match "*li.3*" [dict get $m errors]]} "Magic li.3"
}

test drc/spacing_at_rule_passes {
    set d [drc_copy drc_li_at li_space_at_rule.patch]
    sh make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d $::allpass
}

test drc/magic_only_rule_fails_magic_items {
    set d [drc_copy drc_magic_only magic_only_poly_diff.patch]
    must_fail make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d {{tap magic} FAIL {tap klayout} pass {array magic} FAIL {array klayout} pass}
}

test drc/klayout_only_implant_fails_klayout_items {
    set d [drc_copy drc_klayout_only klayout_only_nsdm_edge.patch]
    must_fail make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d {{tap magic} pass {tap klayout} FAIL {array magic} pass {array klayout} FAIL}
    set cats [br_lyrdb_items [file join $d build cells $::drc_cell drc tap.lyrdb]]
    expect_true {"nsdm.1" in $cats} "KLayout nsdm.1 beside the tap"
}

test drc/klayout_only_implant_neck_fails {
    set d [drc_copy drc_nsdm_neck nsdm_top_neck.patch]
    must_fail make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d {{tap magic} pass {tap klayout} FAIL {array magic} pass {array klayout} FAIL}
    set cats [br_lyrdb_items [file join $d build cells $::drc_cell drc tap.lyrdb]]
    expect_true {"nsdm.2" in $cats} "KLayout nsdm.2 (neck) beside the flipped tap"
}

test drc/array_only_poly_fails_array_items {
    set d [drc_copy drc_array_only array_only_poly_top.patch]
    must_fail make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d {{tap magic} pass {tap klayout} pass {array magic} FAIL {array klayout} FAIL}
}

test drc/single_item_array_klayout_fails {
    set d [drc_copy drc_single array_klayout_npc_top.patch]
    must_fail make -C $d -j2 drc CELL=$::drc_cell
    expect_items $d {{tap magic} pass {tap klayout} pass {array magic} pass {array klayout} FAIL}
    set cats [br_lyrdb_items [file join $d build cells $::drc_cell drc array.lyrdb]]
    expect_true {"npc.2" in $cats} "KLayout npc.2 in the array"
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
    foreach h {tap array} {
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

test drc/gate_verdict_items {
    lassign [gate_dir allzero {{tap magic} 0 {tap klayout} 0 {array magic} 0 {array klayout} 0}] pass lines
    expect_eq $pass 1 "all zero passes"
    foreach k {{tap magic} {tap klayout} {array magic} {array klayout}} {
        set items {{tap magic} 0 {tap klayout} 0 {array magic} 0 {array klayout} 0}
        dict set items $k 1
        lassign [gate_dir one $items] pass lines
        expect_eq $pass 0 "one error in ($k) fails the gate"
        expect_eq [llength [lsearch -all -regexp $lines {^\s+\S+\s+\S+\s+\S+\s+FAIL}]] 1 "only ($k) fails: $lines"
        dict set items $k missing
        lassign [gate_dir missing $items] pass lines
        expect_eq $pass 0 "missing report for ($k) fails the gate"
    }
    # a report of the other harness does not count
    gate_dir swapped {{tap magic} 0 {tap klayout} 0 {array magic} 0 {array klayout} 0}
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
