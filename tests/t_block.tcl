# Gate 7, the routed block (mk/block.mk): `make block` on the real tree; the
# supply-rail check on planted faults (tests/cases/block/) and synthetic
# inputs; each step on a removed or damaged input; the report parsers
# (scripts/block/verdict.tcl) on synthetic reports.
source [file join $::T(root) scripts block verdict.tcl]
source [file join $::T(root) scripts block railcheck.tcl]
source [file join $::T(root) scripts block whole.tcl]

namespace eval ::tblk {}
proc ::tblk::slurp {f} { set fh [open $f]; fconfigure $fh -translation binary; set t [read $fh]; close $fh; return $t }
proc ::tblk::spit {f t} {
    file mkdir [file dirname $f]
    set fh [open $f w]; fconfigure $fh -translation binary; puts -nonewline $fh $t; close $fh
}
# outputs of `make block` on the real tree
set ::tblk::out [file join $::T(root) build block]
set ::tblk::top th23_block
# our cell's views, built in the real tree (a tree copy has no build folder)
proc ::tblk::views {} {
    set b [file join $::T(root) build cells th23st]
    return [list BLOCK_CELL_LEF=[file join $b brthold__th23st_1.lef] \
                 BLOCK_CELL_GDS=[file join $b brthold__th23st_1.gds]]
}

# a scratch output folder holding copies of the named outputs of the real run
proc ::tblk::stepdir {name files} {
    set d [file join $::T(scratch) block $name]
    file delete -force $d
    file mkdir $d
    foreach f $files {
        set src [file join $::tblk::out $f]
        if {![file exists $src]} { error "no $src: make block has not run" }
        file copy $src [file join $d $f]
    }
    return $d
}
# make TARGET on tree DIR with output folder OUT. mode pass|fail
proc ::tblk::make {dir target out mode args} {
    set cmd [list make -C $dir --no-print-directory $target BLOCK_DIR=$out {*}[::tblk::views] {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
# damage a file: keep its first half (text or binary)
proc ::tblk::truncate {f} {
    set t [::tblk::slurp $f]
    ::tblk::spit $f [string range $t 0 [expr {[string length $t] / 2}]]
}
# damage a text file: drop the first line matching RE
proc ::tblk::drop_line {f re} {
    set lines [split [::tblk::slurp $f] \n]
    set i [lsearch -regexp $lines $re]
    if {$i < 0} { error "no line matching $re in $f" }
    ::tblk::spit $f [join [lreplace $lines $i $i] \n]
}

# ================================================================ the real run
test block/make-block {
    set out [sh make -C $::T(root) --no-print-directory block]
    set sum [::tblk::slurp [file join $::tblk::out summary.txt]]
    foreach re {
        {verdict rails: PASS}
        {verdict sta: PASS: STA tt \(gating\)}
        {verdict magic-drc: PASS: Magic DRC drc\(full\): 0 errors}
        {verdict klayout-drc: PASS: KLayout sky130A_mr.drc \(feol beol offgrid\): 0 items}
        {verdict lvs: PASS: LVS: Circuits match uniquely}
        {count brthold__th23st_1 4}
        {route_violations 0}
    } {
        if {![regexp -line $re $sum]} { error "summary lacks /$re/" }
    }
    # the ss figures are reported and say which Liberty stood in
    if {![regexp -line {STA ss \(reported, not gating\).*the brthold Liberty is the tt one} $sum]} {
        error "the ss line does not say the tt Liberty stood in"
    }
}

# ================================================================ rails: planted faults
# pdngen with the double-height rows present: VPWR on every second VGND rail.
# Each TH23 then has one VGND shape on a wrong rail and one on a right one.
test block/rails/pdn-rows-not-hidden {
    set dir [tree_copy block_pdn_unhidden]
    apply_case $dir block/pdn_rows_not_hidden.patch
    set out [file join $::T(scratch) block pdn_unhidden]
    file delete -force $out
    ::tblk::make $dir block-pnr $out pass
    ::tblk::make $dir block-rails $out fail
    set rep [::tblk::slurp [file join $out rails.rpt]]
    set bad [regexp -all -line {^BAD } $rep]
    set ok  [regexp -all -line {^OK } $rep]
    expect_true {$bad > 0 && $ok > $bad} "some supply pins wrong, most right ($bad bad, $ok ok)"
    foreach u {uth0 uth1 uth2 uth3} {
        set b [regexp -all -line "^BAD  $u VGND met1 .*touches rail of VPWR" $rep]
        set g [regexp -all -line "^OK   $u VGND met1 " $rep]
        if {$b != 1 || $g != 1} { error "$u: want one VGND shape on a wrong rail and one right, got $b wrong, $g right" }
    }
}
# one double-height instance moved by one unit row: only its pins are wrong
test block/rails/one-instance-moved {
    set dir [tree_copy block_inst_moved]
    apply_case $dir block/inst_moved_one_row.patch
    set out [file join $::T(scratch) block inst_moved]
    file delete -force $out
    ::tblk::make $dir block-pnr $out pass
    ::tblk::make $dir block-rails $out fail
    set rep [::tblk::slurp [file join $out rails.rpt]]
    set badinst {}
    foreach l [split $rep \n] {
        if {[regexp {^BAD\s+(\S+)} $l -> i]} { lappend badinst $i }
    }
    expect_eq [lsort -unique $badinst] uth0 "instances with a wrong supply pin"
    expect_true {[regexp -all -line {^BAD  uth0 (VGND|VPWR) met1 } $rep] == 3} "uth0's three rail shapes are wrong"
    expect_true {[regexp -all -line {^OK   uth1 VGND met1 } $rep] == 2} "uth1's two VGND shapes pass"
}

# ================================================================ rails: the verdict proc
# Synthetic: two unit rows (VGND y=0, VPWR y=2720, VGND y=5440), a unit cell
# in the lower row and a double-height cell beside it.
proc ::tblk::rails_base {} {
    set rails {
        {VGND met1 0 -240 10000 240}
        {VPWR met1 0 2480 10000 2960}
        {VGND met1 0 5200 10000 5680}
    }
    set insts {
        {u1 kit_cell 0 0 2000 2720}
        {d1 dbl_cell 2000 0 6000 5440}
    }
    set pins {
        {u1 VGND VGND met1 0 -240 2000 240}
        {u1 VPWR VPWR met1 0 2480 2000 2960}
        {u1 VNB VGND pwell 0 100 2000 700}
        {u1 VPB VPWR nwell 0 1300 2000 2900}
        {d1 VGND VGND met1 2000 -240 6000 240}
        {d1 VGND VGND met1 2000 5200 6000 5680}
        {d1 VPWR VPWR met1 2000 2480 6000 2960}
    }
    return [list $insts $pins $rails]
}
set ::tblk::expect {VGND VGND VNB VGND VPWR VPWR VPB VPWR}
proc ::tblk::rv {insts pins rails} {
    return [rail_verdict $insts $pins $rails $::tblk::expect {met1} 2720]
}
proc ::tblk::badlines {v} {
    set b {}
    foreach l [dict get $v lines] { if {[string match BAD* $l]} { lappend b $l } }
    return $b
}
test block/rails-proc/all-right {
    lassign [::tblk::rails_base] i p r
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 0 "wrong pins"
    expect_eq [dict get $v checked] 7 "pin shapes checked"
}
test block/rails-proc/one-pin-on-wrong-rail {
    # the top VGND rail of the double cell carries VPWR over x 4000..6000 only
    lassign [::tblk::rails_base] i p r
    set r [list {VGND met1 0 -240 10000 240} {VPWR met1 0 2480 10000 2960} \
                {VGND met1 0 5200 4000 5680} {VPWR met1 4000 5200 10000 5680}]
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 1 "wrong pins"
    set b [::tblk::badlines $v]
    expect_true {[string match "BAD  d1 VGND met1 (2000 5200 6000 5680)*touches rail of VPWR*" [lindex $b 0]]} "the top VGND of d1 is named: $b"
}
test block/rails-proc/rail-short-by-one {
    # the VGND rail ends 1 dbu before the end of u1's VGND pin: not covered
    lassign [::tblk::rails_base] i p r
    set r [list {VGND met1 0 -240 1999 240} {VGND met1 2000 -240 10000 240} \
                {VPWR met1 0 2480 10000 2960} {VGND met1 0 5200 10000 5680}]
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 1 "wrong pins"
    expect_true {[string match "*u1 VGND*does not cover*" [lindex [::tblk::badlines $v] 0]]} "u1 VGND named"
}
test block/rails-proc/rail-split-but-covering {
    # two abutting VGND segments cover the pin (just inside): passes
    lassign [::tblk::rails_base] i p r
    set r [list {VGND met1 0 -240 1000 240} {VGND met1 1000 -240 10000 240} \
                {VPWR met1 0 2480 10000 2960} {VGND met1 0 5200 10000 5680}]
    expect_eq [dict get [::tblk::rv $i $p $r] bad] 0 "wrong pins"
}
test block/rails-proc/double-cell-top-vgnd-shape-missing {
    # a double-height cell whose LEF has no VGND shape on its top rail
    lassign [::tblk::rails_base] i p r
    set p [lsearch -all -inline -not -exact $p {d1 VGND VGND met1 2000 5200 6000 5680}]
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 1 "misses"
    expect_true {[string match "*d1 (dbl_cell): no supply pin shape on its row boundary y=5440*" [lindex [::tblk::badlines $v] 0]]} "the boundary is named"
}
test block/rails-proc/pin-on-wrong-net {
    lassign [::tblk::rails_base] i p r
    lset p 3 {u1 VPB VGND nwell 0 1300 2000 2900}
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 1 "wrong pins"
    expect_true {[string match "*u1 VPB*expected 'VPWR'*" [lindex [::tblk::badlines $v] 0]]} "u1 VPB named"
}
test block/rails-proc/no-rail-under-pin {
    lassign [::tblk::rails_base] i p r
    set r [lrange $r 0 1]
    set v [::tblk::rv $i $p $r]
    # d1's top VGND shape has no rail
    expect_eq [dict get $v bad] 1 "wrong pins"
    expect_true {[string match "*d1 VGND*no VGND rail under it*" [lindex [::tblk::badlines $v] 0]]} "named"
}
test block/rails-proc/empty-inputs-fail {
    lassign [::tblk::rails_base] i p r
    foreach args [list [list {} $p $r] [list $i {} $r] [list $i $p {}]] {
        if {![catch {::tblk::rv {*}$args}]} { error "empty input accepted" }
    }
    if {![catch {::tblk::rv $i [list {u1 VGND VGND met1 0 x 2000 240}] $r}]} { error "malformed pin accepted" }
}

# ================================================================ DEF wholeness
test block/defcheck/whole-and-damaged {
    set def [file join $::tblk::out $::tblk::top.def]
    set w [def_whole_file $def]
    expect_eq [dict get $w design] $::tblk::top design
    set t [::tblk::slurp $def]
    # one component line dropped
    set lines [split $t \n]
    set i [lsearch -regexp $lines {^\s+- \S+ brthold__th23st_1 }]
    if {![catch {def_whole [join [lreplace $lines $i $i] \n]} e]} { error "a DEF missing a component was accepted" }
    expect_true {[string match "*COMPONENTS declares*" $e]} "component count named: $e"
    if {![catch {def_whole [string range $t 0 [expr {[string length $t]/2}]]}]} { error "a truncated DEF was accepted" }
}

# ================================================================ steps on removed or damaged inputs
# pnr: the block's Verilog
test block/step/pnr-verilog-removed {
    set d [::tblk::stepdir pnr_v_removed {}]
    ::tblk::make $::T(root) block-pnr $d fail BLOCK_V=[file join $d none.v]
}
test block/step/pnr-verilog-garbled {
    set d [::tblk::stepdir pnr_v_garbled {}]
    file copy [file join $::T(root) block th23_block.v] [file join $d th23_block.v]
    ::tblk::truncate [file join $d th23_block.v]
    ::tblk::make $::T(root) block-pnr $d fail BLOCK_V=[file join $d th23_block.v]
}
# rails: the routed DEF
test block/step/rails-def-removed {
    set d [::tblk::stepdir rails_removed {}]
    ::tblk::make $::T(root) block-rails $d fail
}
test block/step/rails-def-truncated {
    set d [::tblk::stepdir rails_trunc [list $::tblk::top.def]]
    ::tblk::truncate [file join $d $::tblk::top.def]
    ::tblk::make $::T(root) block-rails $d fail
}
test block/step/rails-def-component-dropped {
    set d [::tblk::stepdir rails_drop [list $::tblk::top.def]]
    ::tblk::drop_line [file join $d $::tblk::top.def] {^\s+- \S+ brthold__th23st_1 }
    ::tblk::make $::T(root) block-rails $d fail
}
# rcx: the routed database
test block/step/rcx-odb-removed {
    set d [::tblk::stepdir rcx_removed [list corners.txt]]
    ::tblk::make $::T(root) block-rcx $d fail
}
test block/step/rcx-odb-truncated {
    set d [::tblk::stepdir rcx_trunc [list corners.txt $::tblk::top.odb]]
    ::tblk::truncate [file join $d $::tblk::top.odb]
    ::tblk::make $::T(root) block-rcx $d fail
}
test block/step/rcx-corner-table-removed {
    set d [::tblk::stepdir rcx_nocorners [list $::tblk::top.odb]]
    ::tblk::make $::T(root) block-rcx $d fail
}
# sta: netlist and parasitics
set ::tblk::sta_files [list corners.txt $::tblk::top.v $::tblk::top.tt.spef $::tblk::top.ss.spef]
test block/step/sta-netlist-removed {
    set d [::tblk::stepdir sta_nonet [lrange $::tblk::sta_files 0 0]]
    file copy [file join $::tblk::out $::tblk::top.tt.spef] [file join $::tblk::out $::tblk::top.ss.spef] $d
    ::tblk::make $::T(root) block-sta $d fail
}
test block/step/sta-netlist-truncated {
    set d [::tblk::stepdir sta_trunc $::tblk::sta_files]
    ::tblk::truncate [file join $d $::tblk::top.v]
    ::tblk::make $::T(root) block-sta $d fail
}
test block/step/sta-tt-spef-removed {
    set d [::tblk::stepdir sta_nospef [lreplace $::tblk::sta_files 2 2]]
    ::tblk::make $::T(root) block-sta $d fail
}
test block/step/sta-tt-spef-truncated {
    set d [::tblk::stepdir sta_spef_trunc $::tblk::sta_files]
    ::tblk::truncate [file join $d $::tblk::top.tt.spef]
    ::tblk::make $::T(root) block-sta $d fail
}
# gds: the routed DEF
test block/step/gds-def-removed {
    set d [::tblk::stepdir gds_removed {}]
    ::tblk::make $::T(root) block-gds $d fail
}
test block/step/gds-def-truncated {
    set d [::tblk::stepdir gds_trunc [list $::tblk::top.def]]
    ::tblk::truncate [file join $d $::tblk::top.def]
    ::tblk::make $::T(root) block-gds $d fail
}
test block/step/gds-def-component-dropped {
    set d [::tblk::stepdir gds_drop [list $::tblk::top.def]]
    ::tblk::drop_line [file join $d $::tblk::top.def] {^\s+- \S+ sky130_fd_sc_hd__dfxtp_1 }
    ::tblk::make $::T(root) block-gds $d fail
}
# drc: the merged GDS, each tool
foreach tool {magic klayout} {
    test block/step/drc-$tool-gds-removed [list apply {{tool} {
        set d [::tblk::stepdir drc_${tool}_removed {}]
        ::tblk::make $::T(root) block-drc-$tool $d fail
    }} $tool]
    test block/step/drc-$tool-gds-truncated [list apply {{tool} {
        set d [::tblk::stepdir drc_${tool}_trunc [list $::tblk::top.gds]]
        ::tblk::truncate [file join $d $::tblk::top.gds]
        ::tblk::make $::T(root) block-drc-$tool $d fail
    }} $tool]
}
# lvs: the merged GDS and the routed netlist with supply pins
test block/step/lvs-netlist-removed {
    set d [::tblk::stepdir lvs_nonet [list $::tblk::top.gds]]
    ::tblk::make $::T(root) block-lvs $d fail
}
test block/step/lvs-netlist-truncated {
    set d [::tblk::stepdir lvs_trunc [list $::tblk::top.gds ${::tblk::top}_pwr.v]]
    ::tblk::truncate [file join $d ${::tblk::top}_pwr.v]
    ::tblk::make $::T(root) block-lvs $d fail
}
test block/step/lvs-netlist-two-inputs-swapped {
    # rin0 and rin1 take each other's input: a netlist that reads, but differs
    set d [::tblk::stepdir lvs_swap [list $::tblk::top.gds ${::tblk::top}_pwr.v]]
    set f [file join $d ${::tblk::top}_pwr.v]
    set t [::tblk::slurp $f]
    set n [regsub {(sky130_fd_sc_hd__dfxtp_1 rin0 \([^;]*?\.D\()din\[0\]} $t {\1@SWAP@} t]
    incr n [regsub {(sky130_fd_sc_hd__dfxtp_1 rin1 \([^;]*?\.D\()din\[1\]} $t {\1din[0]} t]
    set t [string map {@SWAP@ din[1]} $t]
    expect_eq $n 2 "substitutions"
    ::tblk::spit $f $t
    set out [::tblk::make $::T(root) block-lvs $d fail]
    expect_true {[regexp {verdict lvs: MISS} $out]} "the LVS verdict is a miss"
}
test block/step/lvs-gds-removed {
    set d [::tblk::stepdir lvs_nogds [list ${::tblk::top}_pwr.v]]
    ::tblk::make $::T(root) block-lvs $d fail
}

# ================================================================ report parsers
# Magic DRC report
test block/parse/magic-zero {
    expect_eq [bv::magic_drc "# x\nmagic_drc_count 0 style drc(full)\n"] 0 count
}
test block/parse/magic-one {
    expect_eq [bv::magic_drc "error Metal1 spacing < 0.14um (met1.2) 1.0 1.0 1.1 1.1\nmagic_drc_count 1 style drc(full)\n"] 1 count
    set f [file join $::T(scratch) block parse magic1.rpt]
    ::tblk::spit $f "error Metal1 spacing < 0.14um (met1.2) 1.0 1.0 1.1 1.1\nmagic_drc_count 1 style drc(full)\n"
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] magic-drc $f
}
test block/parse/magic-unparsable {
    foreach t [list "garbage\nmagic_drc_count 0 style drc(full)" "" \
                   "# only a comment" "magic_drc_count 0 style drc(fast)" \
                   "error x\nmagic_drc_count 0 style drc(full)" \
                   "magic_drc_count 0 style drc(full)\nmagic_drc_count 0 style drc(full)"] {
        if {![catch {bv::magic_drc $t}]} { error "accepted: [string range $t 0 60]" }
    }
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] magic-drc [file join $::T(scratch) block parse none.rpt]
}
# KLayout report database
proc ::tblk::lyrdb {items {cats {poly.1a m1.1}} {top th23_block}} {
    set c ""
    foreach n $cats { append c "  <category>\n   <name>$n</name>\n  </category>\n" }
    set it ""
    for {set k 0} {$k < $items} {incr k} {
        append it "  <item>\n   <category>'m1.1'</category>\n   <cell>$top</cell>\n  </item>\n"
    }
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <top-cell>$top</top-cell>\n <categories>\n$c </categories>\n <items>\n$it </items>\n</report-database>\n"
}
test block/parse/klayout-zero { expect_eq [bv::klayout_drc [::tblk::lyrdb 0] th23_block] 0 items }
test block/parse/klayout-one {
    expect_eq [bv::klayout_drc [::tblk::lyrdb 1] th23_block] 1 items
    set f [file join $::T(scratch) block parse k1.lyrdb]
    ::tblk::spit $f [::tblk::lyrdb 1]
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] klayout-drc $f th23_block
}
test block/parse/klayout-unparsable {
    foreach t [list "not xml at all" [string range [::tblk::lyrdb 0] 0 80] \
                   [::tblk::lyrdb 0 {m1.1}] [::tblk::lyrdb 0 {poly.1a}] \
                   [::tblk::lyrdb 0 {poly.1a m1.1} other_top]] {
        if {![catch {bv::klayout_drc $t th23_block}]} { error "accepted: [string range $t 0 80]" }
    }
}
# netgen report and JSON
set ::tblk::lvs_ok "Flattening unmatched subcell sky130_fd_sc_hd__fill_1 in circuit th23_block (1)(3 instances)\nNetlists match uniquely.\n\nFinal result: Circuits match uniquely.\n.\n"
set ::tblk::json_ok {[{"name": ["th23_block", "th23_block"], "devices": [[], []], "nets": [1, 1], "badnets": [], "badelements": [], "pins": [[], []]}]}
test block/parse/lvs-match {
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $::tblk::json_ok brthold__th23st_1] {} reasons
}
test block/parse/lvs-no-match {
    set r [bv::lvs_verdict "Netlists do not match.\nFinal result: Netlists do not match.\n" $::tblk::json_ok brthold__th23st_1]
    expect_eq [llength $r] 1 reasons
}
test block/parse/lvs-property-errors {
    set r [bv::lvs_verdict "Final result: Circuits match uniquely.\nProperty errors were found.\n" $::tblk::json_ok brthold__th23st_1]
    expect_eq $r {{property errors}} reasons
}
test block/parse/lvs-cell-flattened {
    set r [bv::lvs_verdict "Flattening unmatched subcell brthold__th23st_1 in circuit th23_block (1)(4 instances)\nFinal result: Circuits match uniquely.\n" $::tblk::json_ok brthold__th23st_1]
    expect_eq $r {{brthold__th23st_1 was flattened as unmatched}} reasons
}
test block/parse/lvs-json-bad {
    set j {[{"name": ["th23_block", "th23_block"], "badnets": [[["a"],["b"]]], "badelements": []}]}
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $j brthold__th23st_1] {{th23_block: badnets 1}} reasons
    set j {[{"name": ["th23_block", "th23_block"], "badnets": [], "badelements": [], "properties": [{"a": 1}]}]}
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $j brthold__th23st_1] {{th23_block: property errors}} reasons
}
test block/parse/lvs-unparsable {
    foreach {rep json} [list "no final line" $::tblk::json_ok \
                            "Final result: Circuits match uniquely.\nFinal result: Circuits match uniquely.\n" $::tblk::json_ok \
                            $::tblk::lvs_ok "not json" \
                            $::tblk::lvs_ok {[]} \
                            $::tblk::lvs_ok {[{"pins": [[], []]}]}] {
        if {![catch {bv::lvs_verdict $rep $json brthold__th23st_1}]} { error "accepted: $rep / $json" }
    }
}
test block/parse/lvs-not-returned {
    # netgen never got back from lvs: no .done file
    set d [file join $::T(scratch) block parse lvsnd]
    file mkdir $d
    ::tblk::spit [file join $d lvs.rpt] $::tblk::lvs_ok
    ::tblk::spit [file join $d lvs.json] $::tblk::json_ok
    file delete -force [file join $d lvs.rpt.done]
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] lvs [file join $d lvs.rpt] [file join $d lvs.json] [file join $d lvs.rpt.done] brthold__th23st_1
}
# STA summary
proc ::tblk::stasum {setup hold {limits {0 0 0}} {unann 0} {cc tt}} {
    set t "corner tt\nkitlib k.lib\ncelllib c.lib celllib_corner $cc\nspef x.spef\n"
    set ws 1e9
    foreach {p s} $setup { append t "endpoint setup $p $s\n"; set ws [expr {min($ws,$s)}] }
    append t "worst setup $ws\n"
    set wh 1e9
    foreach {p s} $hold { append t "endpoint hold $p $s\n"; set wh [expr {min($wh,$s)}] }
    append t "worst hold $wh\n"
    lassign $limits a b c
    append t "limit max_slew $a\nlimit max_capacitance $b\nlimit max_fanout $c\nunannotated_count $unann\n"
    return $t
}
test block/parse/sta-least-slack-either-order {
    foreach order {{a 1.0 b 0.5} {b 0.5 a 1.0}} {
        set s [bv::sta_summary [::tblk::stasum $order {a 0.3 b 0.2}]]
        expect_eq [dict get $s setup] 0.5 "least setup slack ($order)"
        expect_eq [dict get $s worst_setup_pin] b "worst setup endpoint ($order)"
    }
    foreach order {{a 0.3 b 0.2} {b 0.2 a 0.3}} {
        set s [bv::sta_summary [::tblk::stasum {a 1.0} $order]]
        expect_eq [dict get $s hold] 0.2 "least hold slack ($order)"
    }
}
test block/parse/sta-worst-disagrees {
    set t [string map {"worst setup 0.5" "worst setup 1.0"} [::tblk::stasum {a 1.0 b 0.5} {a 0.2}]]
    if {![catch {bv::sta_summary $t}]} { error "a summary whose worst slack is not the least was accepted" }
}
test block/parse/sta-limits-of-slack {
    # just inside (0) passes; just past (-0.00001 ns) fails, for setup and hold
    expect_eq [bv::sta_verdict [bv::sta_summary [::tblk::stasum {a 0.00000} {a 0.00000}]]] {} "zero slack"
    expect_eq [llength [bv::sta_verdict [bv::sta_summary [::tblk::stasum {a -0.00001 b 1} {a 0.1}]]]] 1 "setup just past"
    expect_eq [llength [bv::sta_verdict [bv::sta_summary [::tblk::stasum {a 1} {a 0.1 b -0.00001}]]]] 1 "hold just past"
}
test block/parse/sta-one-limit-or-annotation {
    foreach lim {{1 0 0} {0 1 0} {0 0 1}} {
        expect_eq [llength [bv::sta_verdict [bv::sta_summary [::tblk::stasum {a 1} {a 1} $lim]]]] 1 "limits $lim"
    }
    expect_eq [llength [bv::sta_verdict [bv::sta_summary [::tblk::stasum {a 1} {a 1} {0 0 0} 1]]]] 1 "an unannotated driver"
    expect_eq [llength [bv::sta_verdict [bv::sta_summary [::tblk::stasum {a 1} {a 1} {0 0 0} 0 ss]]]] 1 "a stand-in Liberty"
}
test block/parse/sta-unparsable {
    foreach t [list "" "corner tt\nnonsense line\n" [string map {"limit max_fanout 0\n" ""} [::tblk::stasum {a 1} {a 1}]] \
                   [string map {"endpoint hold a 1\n" ""} [::tblk::stasum {a 1} {a 1}]]] {
        if {![catch {bv::sta_summary $t}]} { error "accepted: [string range $t 0 60]" }
    }
}
# rail report
test block/parse/rails-report {
    set r [bv::rails_report "# h\nOK   a VGND met1 (0 0 1 1) net=VGND\nBAD  b VPWR met1 (0 0 1 1) net=VPWR: x\nrails: 2 instances, 2 supply pin shapes, 1 wrong\n"]
    expect_eq [dict get $r bad] 1 bad
    foreach t [list "" "OK a\n" "OK a\nrails: 1 instances, 1 supply pin shapes, 1 wrong\n" \
                   "what\nrails: 1 instances, 1 supply pin shapes, 0 wrong\n" \
                   "rails: 0 instances, 0 supply pin shapes, 0 wrong\n"] {
        if {![catch {bv::rails_report $t}]} { error "accepted: $t" }
    }
}

# ================================================================ DRC: planted faults
# pnr + merged GDS of a patched copy in a scratch folder
proc ::tblk::patched_gds {case} {
    set dir [tree_copy block_$case]
    apply_case $dir block/$case.patch
    set out [file join $::T(scratch) block $case]
    file delete -force $out
    ::tblk::make $dir block-pnr $out pass
    ::tblk::make $dir block-gds $out pass
    return [list $dir $out]
}
test block/drc/met3-spacing-both-decks {
    lassign [::tblk::patched_gds drc_met3_spacing] dir out
    set m [::tblk::make $dir block-drc-magic $out fail]
    expect_true {[regexp {error Metal3 spacing[^\n]*\(met3\.2\)} $m]} "Magic names met3.2"
    ::tblk::make $dir block-drc-klayout $out fail
    set k [::tblk::slurp [file join $out drc klayout.lyrdb]]
    expect_true {[regexp {<category>'m3\.2'</category>} $k]} "KLayout names m3.2"
}
test block/drc/untapped-nwell-magic-only {
    lassign [::tblk::patched_gds drc_untapped_nwell] dir out
    set m [::tblk::make $dir block-drc-magic $out fail]
    expect_true {[regexp {\(nwell\.4\)} $m]} "Magic names nwell.4"
    # the KLayout deck has no tap rules: this deck passes, the other fails
    ::tblk::make $dir block-drc-klayout $out pass
}
test block/drc/klayout-without-feol {
    set dir [tree_copy block_klayout_no_feol]
    apply_case $dir block/klayout_no_feol.patch
    set d [::tblk::stepdir klayout_no_feol [list $::tblk::top.gds]]
    set k [::tblk::make $dir block-drc-klayout $d fail]
    expect_true {[regexp {no category poly\.1a} $k]} "the missing front-end rules are named"
    ::tblk::make $dir block-drc-magic $d pass
}
test block/drc/magic-fast-style {
    set dir [tree_copy block_magic_fast_style]
    apply_case $dir block/magic_fast_style.patch
    set d [::tblk::stepdir magic_fast_style [list $::tblk::top.gds]]
    ::tblk::make $dir block-drc-magic $d fail
}

# a kit that is not on this machine
test block/step/pnr-nokit {
    set d [::tblk::stepdir pnr_nokit {}]
    set out [::tblk::make $::T(root) block-pnr $d fail PDK=nokit]
    expect_true {[regexp {nokit} $out]} "the failure names the kit path"
}
