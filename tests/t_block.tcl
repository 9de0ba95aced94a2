# Gate 7, the routed block (mk/block.mk): `make block` on the real tree (the
# 4-bit dual-rail NCL register block/ncl_reg4.v over every cell of $(CELLS));
# the library-list check, the supply-rail check and the functional check on
# planted faults (tests/cases/block/) and synthetic inputs; each step on a
# removed or damaged input; the report parsers (scripts/block/verdict.tcl,
# scripts/block/cells_check.tcl, scripts/block/nclpath.tcl) on synthetic
# reports; the STA summary's NCL path figures at both corners against the
# case c-08 (tests/fixtures/c-08), read by this file's own reader.
# The library list is the top Makefile's $(CELLS) (or CELLS from the
# environment): the block gate fails while a cell the block instances is not
# in it.
source [file join $::T(root) scripts block verdict.tcl]
source [file join $::T(root) scripts block railcheck.tcl]
source [file join $::T(root) scripts block whole.tcl]
source [file join $::T(root) scripts block cells_check.tcl]
source [file join $::T(root) scripts block nclpath.tcl]

namespace eval ::tblk {}
# outputs of `make block` on the real tree
set ::tblk::out [file join $::T(root) build block]
set ::tblk::top ncl_reg4
set ::tblk::v [file join $::T(root) block ncl_reg4.v]
# the library list make uses, and the brthold instances of the block's Verilog
set ::tblk::cells [string trim [exec make -s -C $::T(root) --no-print-directory print-cells]]
set ::tblk::used [bc::verilog_instances [slurp $::tblk::v]]
set ::tblk::brt_insts {}
foreach l [split [slurp $::tblk::v] \n] {
    if {[regexp {^\s*(brthold__\S+)\s+(\S+)\s*\(} $l -> m i]} { lappend ::tblk::brt_insts $i }
}
# the cells' built views, in the real tree (a tree copy has no build folder)
proc ::tblk::views {} {
    return [list BLOCK_VIEWS=[file join $::T(root) build cells]]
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

# ================================================================ the real run
test block/make-block {
    set out [sh make -C $::T(root) --no-print-directory block]
    set sum [slurp [file join $::tblk::out summary.txt]]
    # the functional run of the routed netlist: the fixed table's 18 steps
    # and the completion steps of every non-empty proper set of the 4 bits
    # (4 bits alone and 10 sets of 2 or 3 bits, 14 sets x 16 words x 8
    # kinds = 1792): 1810
    foreach re {
        {cells_check: PASS}
        {verdict rails: PASS}
        {verdict func: PASS: functional: 1810 NCL handshake steps, 0 mismatches; completion tried on every set of missing bits \(4 bits alone, 10 larger proper sets\), under every data word}
        {verdict sta: PASS: STA tt \(gating\)}
        {verdict magic-drc: PASS: Magic DRC drc\(full\): 0 errors}
        {verdict klayout-drc: PASS: KLayout sky130A_mr.drc \(feol beol offgrid\): 0 items}
        {verdict lvs: PASS: LVS: Circuits match uniquely}
        {route_violations 0}
    } {
        if {![regexp -line $re $sum]} { error "summary lacks /$re/" }
    }
    # every library cell of the list is placed as often as the Verilog instances it
    set n 0
    dict for {m k} $::tblk::used {
        if {![string match brthold__* $m]} continue
        incr n
        if {![regexp -line "^count $m $k\$" $sum]} { error "summary lacks 'count $m $k'" }
        foreach c {tt ss} {
            if {![regexp -line "^$c: ncl_through $m " $sum]} { error "summary has no NCL path through $m at $c" }
        }
    }
    expect_eq $n [llength $::tblk::cells] "library cells in the block"
    expect_true {[regexp -line "LVS: .* $n library cells compared as subcircuits" $sum]} "LVS names the $n cells"
    foreach c {tt ss} {
        expect_true {[regexp -line "^$c: ncl_path rko/D " $sum]} "the completion path to ko is reported at $c"
        expect_true {[regexp -line "^$c: max_paths \\d+ group_cap " $sum]} "the count of max paths is reported at $c"
    }
    # the ss figures are reported and say which Liberty stood in
    if {![regexp -line {STA ss \(reported, not gating\).*the brthold Liberty is the tt one} $sum]} {
        error "the ss line does not say the tt Liberty stood in"
    }
}

# ================================================================ the library list
test block/cells/listed-cells-pass {
    set d [::tblk::stepdir cells_pass {}]
    set out [::tblk::make $::T(root) block-cells $d pass]
    expect_true {[regexp {cells_check: PASS} $out]} "pass line"
}
# the block's Verilog leaves one cell of the list unused: the block gate fails
# at its first step, naming the cell
test block/cells/one-cell-unused {
    set dir [tree_copy block_cell_unused]
    apply_case $dir block/cell_unused.patch
    set out [file join $::T(scratch) block cell_unused]
    file delete -force $out
    set o [::tblk::make $dir block $out fail]
    expect_true {[regexp {block: MISS at block-cells} $o]} "the chain stops at block-cells"
    expect_true {[regexp {brthold__th23ss_1 is in the library list but not instanced} $o]} "th23ss named"
    expect_true {![file exists [file join $out $::tblk::top.odb]]} "nothing was routed"
}
# the list lacks a cell the Verilog instances: fails, naming the cell
test block/cells/one-cell-not-listed {
    set d [::tblk::stepdir cells_not_listed {}]
    set short [lsearch -all -inline -not -exact $::tblk::cells th23cg]
    expect_eq [llength $short] [expr {[llength $::tblk::cells] - 1}] "th23cg left out of the list"
    set o [::tblk::make $::T(root) block-cells $d fail CELLS=$short]
    expect_true {[regexp {brthold__th23cg_1 \(1 instances?\) is not in the library list} $o]} "th23cg named"
}
test block/cells/empty-list {
    set d [::tblk::stepdir cells_empty {}]
    ::tblk::make $::T(root) block-cells $d fail CELLS=
}
test block/cells/verilog-removed-or-cut {
    set d [::tblk::stepdir cells_v {}]
    ::tblk::make $::T(root) block-cells $d fail BLOCK_V=[file join $d none.v]
    file copy $::tblk::v [file join $d cut.v]
    truncate [file join $d cut.v]
    set o [::tblk::make $::T(root) block-cells $d fail BLOCK_V=[file join $d cut.v]]
    expect_true {[regexp {no endmodule} $o]} "the cut file is named as such"
}
# procs on synthetic Verilog
test block/cells-proc/instances {
    set t "// brthold__th12_1 ux (.A(a));\nmodule m (a, z);\n  input a; output z;\n  /* brthold__th22st_1 uy (.A(a)); */\n  brthold__th23st_1 u0 (.A(a), .B(a), .C(a), .Z(z));\n  brthold__th23st_1 \\u1\[0\]  (.A(a), .B(a), .C(a), .Z());\n  sky130_fd_sc_hd__inv_1 i0 (.A(a), .Y());\n  wire w;\n  assign w = a;\nendmodule\n"
    set u [bc::verilog_instances $t]
    expect_eq [lsort -stride 2 -index 0 $u] {brthold__th23st_1 2 sky130_fd_sc_hd__inv_1 1} "instances (comments left out)"
    # an instance after a behavioural block (after its end, endcase or join)
    set t2 "module m (clk, a, z);\n input clk, a; output z; reg q;\n always @(posedge clk) begin\n  case (a) 1'b1: q <= 1'b1; default: q <= 1'b0; endcase\n end\n brthold__th12_1 u2 (.A(q), .B(a), .Z(z));\n sky130_fd_sc_hd__inv_1 i1 (.A(a), .Y());\nendmodule\n"
    expect_eq [lsort -stride 2 -index 0 [bc::verilog_instances $t2]] {brthold__th12_1 1 sky130_fd_sc_hd__inv_1 1} "instances after an always block"
    foreach bad [list "module m (a);\n brthold__th12_1 u (.A(a);\nendmodule\n" \
                     "module m (a);\n brthold__th12_1 u (.A(a));\n" "brthold__th12_1 u (.A(a));\nendmodule\n"] {
        if {![catch {bc::verilog_instances $bad}]} { error "accepted: $bad" }
    }
}
test block/cells-proc/verdict {
    set u [dict create brthold__a_1 2 brthold__b_1 1 sky130_fd_sc_hd__inv_1 1]
    expect_eq [bc::cells_verdict $u {brthold__a_1 brthold__b_1} brthold__] {} "all listed, all used"
    expect_eq [bc::cells_verdict $u {brthold__a_1 brthold__b_1 brthold__c_1} brthold__] \
        {{brthold__c_1 is in the library list but not instanced}} "one unused"
    expect_eq [bc::cells_verdict $u {brthold__a_1} brthold__] \
        {{brthold__b_1 (1 instances) is not in the library list}} "one not listed"
    expect_eq [llength [bc::cells_verdict $u {} brthold__]] 3 "empty list"
}
test block/cells-proc/liberty {
    set lib "/* cell (\"brthold__x_1\") \{ in a comment */\nlibrary (l) {\n cell (\"brthold__a_1\") {\n  pin (A) { }\n }\n cell (brthold__b_1) { }\n}\n"
    expect_eq [bc::liberty_cells $lib] {brthold__a_1 brthold__b_1} "cell groups"
    if {![catch {bc::liberty_cells [string range $lib 0 end-3]}]} { error "a cut Liberty was accepted" }
    if {![catch {bc::liberty_cells "cell (a) { }"}]} { error "a text without a library group was accepted" }
}
# the library's Liberty lacks one listed cell: block-views' Liberty check fails
test block/cells/liberty-lacks-one-cell {
    set d [file join $::T(scratch) block liberty_lacks]
    file delete -force $d; file mkdir $d
    set lib [file join $::T(root) lib brthold__tt_025C_1v80.lib]
    if {[info exists ::env(BLOCK_LIBDIR)]} { set lib [file join $::env(BLOCK_LIBDIR) brthold__tt_025C_1v80.lib] }
    set t [slurp $lib]
    set cs [file join $::T(root) scripts block cells_check.tcl]
    sh tclsh $cs liberty $lib $::T(root) {*}$::tblk::cells
    expect_eq [regsub {cell \("brthold__th12_1"\)} $t {cell ("brthold__th12x_1")} t] 1 "renamed cell groups"
    spit [file join $d l.lib] $t
    set o [must_fail tclsh $cs liberty [file join $d l.lib] $::T(root) {*}$::tblk::cells]
    expect_true {[regexp {no cell group brthold__th12_1} $o]} "th12 named"
}

# block-views: one cell's hand schematic missing; the Liberty cut short
test block/step/views-schematic-removed {
    set d [::tblk::stepdir views_nospice {}]
    set spices {}
    foreach c $::tblk::cells {
        set n [exec tclsh [file join $::T(root) scripts lib cellinfo.tcl] [file join $::T(root) cells $c cell.tcl] name]
        lappend spices [file join $::T(root) cells $c $n.spice]
    }
    lset spices 1 [file join $d none.spice]
    set o [::tblk::make $::T(root) block-views $d fail BLOCK_CELL_SPICES=$spices]
    expect_true {[regexp {block-views: missing \S*none\.spice} $o]} "the missing schematic is named"
}
test block/step/views-liberty-cut {
    set d [::tblk::stepdir views_libcut {}]
    set lib [file join $::T(root) lib brthold__tt_025C_1v80.lib]
    if {[info exists ::env(BLOCK_LIBDIR)]} { set lib [file join $::env(BLOCK_LIBDIR) brthold__tt_025C_1v80.lib] }
    file mkdir [file join $d lib]
    file copy $lib [file join $d lib brthold__tt_025C_1v80.lib]
    truncate [file join $d lib brthold__tt_025C_1v80.lib]
    ::tblk::make $::T(root) block-views $d fail BLOCK_LIBDIR=[file join $d lib]
}

# ================================================================ rails: planted faults
# pdngen with the double-height rows present: VPWR on every second VGND rail.
# Each double-height brthold instance then has one VGND shape on a wrong rail
# and one on a right one.
test block/rails/pdn-rows-not-hidden {
    set dir [tree_copy block_pdn_unhidden]
    apply_case $dir block/pdn_rows_not_hidden.patch
    set out [file join $::T(scratch) block pdn_unhidden]
    file delete -force $out
    ::tblk::make $dir block-pnr $out pass
    ::tblk::make $dir block-rails $out fail
    set rep [slurp [file join $out rails.rpt]]
    set bad [regexp -all -line {^BAD } $rep]
    set ok  [regexp -all -line {^OK } $rep]
    expect_true {$bad > 0 && $ok > $bad} "some supply pins wrong, most right ($bad bad, $ok ok)"
    expect_eq [llength $::tblk::brt_insts] 19 "brthold instances of the block"
    foreach u $::tblk::brt_insts {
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
    set rep [slurp [file join $out rails.rpt]]
    set badinst {}
    foreach l [split $rep \n] {
        if {[regexp {^BAD\s+(\S+)} $l -> i]} { lappend badinst $i }
    }
    expect_eq [lsort -unique $badinst] um0t "instances with a wrong supply pin"
    expect_true {[regexp -all -line {^BAD  um0t (VGND|VPWR) met1 } $rep] == 3} "um0t's three rail shapes are wrong"
    expect_true {[regexp -all -line {^OK   um0f VGND met1 } $rep] == 2} "um0f's two VGND shapes pass"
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
# a VPWR strap of a pin from the middle rail into the cell (as the complex-gate
# TH23 has), abutting the rail and touching no other rail: an inner shape, OK
test block/rails-proc/inner-strap-passes {
    lassign [::tblk::rails_base] i p r
    lappend p {d1 VPWR VPWR met1 3000 1855 3230 2480}
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 0 "wrong pins"
    expect_true {[lsearch -glob [dict get $v lines] "OK   d1 VPWR met1 (3000 1855 3230 2480)*inner shape*"] >= 0} "reported as an inner shape"
}
# the same strap reaching 1 dbu into the VGND rail at y=240: it touches VGND
test block/rails-proc/inner-strap-touches-other-rail {
    lassign [::tblk::rails_base] i p r
    lappend p {d1 VPWR VPWR met1 3000 239 3230 2480}
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 1 "wrong pins"
    expect_true {[string match "BAD  d1 VPWR met1 (3000 239 3230 2480)*touches rail of VGND*" [lindex [::tblk::badlines $v] 0]]} "named"
}
# an off-rail shape of a pin on the wrong net is still a miss
test block/rails-proc/inner-strap-wrong-net {
    lassign [::tblk::rails_base] i p r
    lappend p {d1 VPWR VGND met1 3000 1855 3230 2480}
    set v [::tblk::rv $i $p $r]
    expect_eq [dict get $v bad] 1 "wrong pins"
}
test block/rails-proc/empty-inputs-fail {
    lassign [::tblk::rails_base] i p r
    foreach args [list [list {} $p $r] [list $i {} $r] [list $i $p {}]] {
        if {![catch {::tblk::rv {*}$args}]} { error "empty input accepted" }
    }
    if {![catch {::tblk::rv $i [list {u1 VGND VGND met1 0 x 2000 240}] $r}]} { error "malformed pin accepted" }
    if {![catch {::tblk::rv $i [list {zz VGND VGND met1 0 -240 2000 240}] $r}]} { error "a pin of an unknown instance was accepted" }
}

# ================================================================ DEF wholeness
test block/defcheck/whole-and-damaged {
    set def [file join $::tblk::out $::tblk::top.def]
    set w [def_whole_file $def]
    expect_eq [dict get $w design] $::tblk::top design
    set t [slurp $def]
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
    file copy $::tblk::v [file join $d ncl_reg4.v]
    truncate [file join $d ncl_reg4.v]
    ::tblk::make $::T(root) block-pnr $d fail BLOCK_V=[file join $d ncl_reg4.v]
}
# pnr: one cell's LEF missing from the list of LEFs
test block/step/pnr-cell-lef-removed {
    set d [::tblk::stepdir pnr_lef_removed {}]
    set lefs {}
    foreach c $::tblk::cells {
        set n [exec tclsh [file join $::T(root) scripts lib cellinfo.tcl] [file join $::T(root) cells $c cell.tcl] name]
        lappend lefs [file join $::T(root) build cells $c $n.lef]
    }
    lset lefs end [file join $d none.lef]
    ::tblk::make $::T(root) block-pnr $d fail BLOCK_CELL_LEFS=$lefs
}
# rails: the routed DEF
test block/step/rails-def-removed {
    set d [::tblk::stepdir rails_removed {}]
    ::tblk::make $::T(root) block-rails $d fail
}
test block/step/rails-def-truncated {
    set d [::tblk::stepdir rails_trunc [list $::tblk::top.def]]
    truncate [file join $d $::tblk::top.def]
    ::tblk::make $::T(root) block-rails $d fail
}
test block/step/rails-def-component-dropped {
    set d [::tblk::stepdir rails_drop [list $::tblk::top.def]]
    drop_line [file join $d $::tblk::top.def] {^\s+- \S+ brthold__th23st_1 }
    ::tblk::make $::T(root) block-rails $d fail
}
# func: the routed netlist, the test bench, a cell model
set ::tblk::func_files [list $::tblk::top.v]
test block/step/func-netlist-removed {
    set d [::tblk::stepdir func_nonet {}]
    ::tblk::make $::T(root) block-func $d fail
}
test block/step/func-netlist-truncated {
    set d [::tblk::stepdir func_trunc $::tblk::func_files]
    truncate [file join $d $::tblk::top.v]
    ::tblk::make $::T(root) block-func $d fail
}
test block/step/func-netlist-instance-dropped {
    # the completion tree's last TH22 is gone: the netlist still compiles
    # (its output net is left undriven) and ko is wrong
    set d [::tblk::stepdir func_drop $::tblk::func_files]
    set f [file join $d $::tblk::top.v]
    set t [slurp $f]
    expect_eq [regsub {\n\s*brthold__th22st_1 ucall \([^;]*;} $t "" t] 1 "instance removed"
    spit $f $t
    set o [::tblk::make $::T(root) block-func $d fail]
    expect_true {[regexp {verdict func: MISS} $o]} "the functional verdict is a miss"
}
test block/step/func-tb-removed {
    set d [::tblk::stepdir func_notb $::tblk::func_files]
    ::tblk::make $::T(root) block-func $d fail BLOCK_TB=[file join $d none_tb.v]
}
test block/step/func-cell-model-removed {
    set d [::tblk::stepdir func_nomodel $::tblk::func_files]
    set models {}
    foreach c $::tblk::cells {
        set n [exec tclsh [file join $::T(root) scripts lib cellinfo.tcl] [file join $::T(root) cells $c cell.tcl] name]
        lappend models [file join $::T(root) cells $c $n.v]
    }
    lset models 0 [file join $d none.v]
    ::tblk::make $::T(root) block-func $d fail BLOCK_CELL_MODELS=$models
}
# the rails of one bit swapped in the block's Verilog: routes, fails the
# functional check (and only on the steps where bit 2 holds DATA)
test block/func/rails-swapped {
    set dir [tree_copy block_func_rails_swapped]
    apply_case $dir block/func_rails_swapped.patch
    set out [file join $::T(scratch) block func_rails_swapped]
    file delete -force $out
    ::tblk::make $dir block-pnr $out pass
    set o [::tblk::make $dir block-func $out fail]
    # the steps where bit 2 holds DATA: 8 of the fixed table's 18; of the 8
    # kinds of each set m (4 bits alone, 10 sets of 2 or 3 bits) under each
    # of 16 words, 4: when bit 2 is in m, data_complete and the three where
    # m alone still holds DATA (null_missing, null_missing_rfd,
    # null_refused); when it is not, the three where all bits but m hold
    # DATA (data_missing, data_missing_rfn, data_refused) and data_complete:
    # 8 + 14 x 16 x 4 = 904 of 18 + 14 x 16 x 8 = 1810
    expect_true {[regexp {verdict func: MISS: functional: 1810 NCL handshake steps, 904 mismatches} $o]} "904 of 1810 steps miss"
    set log [slurp [file join $out func func.log]]
    foreach l [split $log \n] {
        if {[regexp {MISMATCH \S+ got q_t=(\S+) q_f=(\S+) ko=(\S) mj=(\S) want q_t=(\S+) q_f=(\S+) ko=(\S) mj=(\S)} $l -> gt gf gk gm wt wf wk wm]} {
            # only bit 2 differs
            foreach {g w} [list $gt $wt $gf $wf] {
                if {[string replace $g 1 1 .] ne [string replace $w 1 1 .]} { error "a bit other than bit 2 differs: $l" }
            }
            if {$gk ne $wk || $gm ne $wm} { error "ko or mj differs: $l" }
        }
    }
}

# ================================================================ func: completion, bit by bit and set by set
# The functional check on the block's structural Verilog (block/ncl_reg4.v
# of a tree copy, patched, as BLOCK_NETLIST): the sequence's outputs do not
# depend on placement, so no place and route is run for these. The routed
# netlist runs the same testbench in block/make-block.
# the register's bit count, from the block's Verilog (output [N-1:0] q_t)
proc ::tblk::nbits {} {
    if {![regexp {\n\s*output\s+\[(\d+):0\]\s+q_t\s*;} [slurp $::tblk::v] -> m]} { error "no q_t port in $::tblk::v" }
    return [expr {$m + 1}]
}
# the per-bit labels of a register of NB bits: for the bits in BITS (all when
# empty) and the kinds KINDS, every word W for which COND (an expression of
# $w, the word as an integer, and $m, the bit as a set, 1 << b) holds
proc ::tblk::bit_labels_of {nb bits kinds {cond 1}} {
    if {![llength $bits]} { for {set b 0} {$b < $nb} {incr b} { lappend bits $b } }
    set r {}
    foreach b $bits {
        set m [expr {1 << $b}]
        for {set w 0} {$w < (1 << $nb)} {incr w} {
            if {![expr $cond]} continue
            foreach k $kinds { lappend r bit${b}_w[format %0${nb}b $w]_$k }
        }
    }
    return $r
}
# the labels of the sets of 2 .. NB-1 bits of a register of NB bits: for the
# sets in SETS (masks as integers; all such sets when empty) and the kinds
# KINDS, every word W for which COND (an expression of $w, the word, and $m,
# the set, as integers) holds
proc ::tblk::set_labels_of {nb sets kinds {cond 1}} {
    if {![llength $sets]} { foreach ms [bv::func_sets $nb] { lappend sets [expr 0b$ms] } }
    set r {}
    foreach m $sets {
        set ms [format %0${nb}b $m]
        set a [regexp -all 1 $ms]
        if {$a < 2 || $a > $nb - 1} { error "set $ms is not one of 2 .. [expr {$nb - 1}] bits" }
        for {set w 0} {$w < (1 << $nb)} {incr w} {
            if {![expr $cond]} continue
            foreach k $kinds { lappend r set${ms}_w[format %0${nb}b $w]_$k }
        }
    }
    return $r
}
# the number of steps of the functional check on a register of NB bits: the
# fixed table's 18, and 8 kinds for each bit alone and each set of 2 .. NB-1
# bits under each word
proc ::tblk::func_steps {nb} {
    return [expr {18 + ($nb + [llength [bv::func_sets $nb]]) * (1 << $nb) * [llength $bv::func_kinds]}]
}
# make block-func on a tree copy with PATCH (a path under tests/: cases/...
# through apply_case, fixtures/... with patch) applied, its Verilog as the
# netlist. Returns {output log}.
proc ::tblk::func_rtl {name mode {patch {}}} {
    set dir [tree_copy block_func_$name]
    if {[string match cases/* $patch]} {
        apply_case $dir [string range $patch 6 end]
    } elseif {$patch ne ""} {
        set p [file join $::T(root) tests $patch]
        if {![file exists $p]} { error "no such fixture: tests/$patch" }
        sh patch -d $dir -p1 --no-backup-if-mismatch -i $p
    }
    set out [file join $::T(scratch) block func_$name]
    file delete -force $out
    set o [::tblk::make $dir block-func $out $mode BLOCK_NETLIST=[file join $dir block $::tblk::top.v]]
    set log [file join $out func func.log]
    return [list $o [expr {[file exists $log] ? [slurp $log] : ""}]]
}
# the steps of a functional log that missed: dict label -> {got want}, each
# {q_t q_f ko mj}
proc ::tblk::func_misses {log} {
    set m [dict create]
    foreach l [split $log \n] {
        if {![string match "FUNC step * MISMATCH *" $l]} continue
        if {![regexp {^FUNC step \d+ MISMATCH (\S+) got q_t=(\S+) q_f=(\S+) ko=(\S) mj=(\S) want q_t=(\S+) q_f=(\S+) ko=(\S) mj=(\S)$} $l -> lab gt gf gk gm wt wf wk wm]} {
            error "unread MISMATCH line: $l"
        }
        dict set m $lab [list [list $gt $gf $gk $gm] [list $wt $wf $wk $wm]]
    }
    return $m
}
# the missed labels that match GLOB, sorted
proc ::tblk::missed {m glob} { return [lsort [lsearch -all -inline -glob [dict keys $m] $glob]] }
# the missed labels of the fixed table (not bit<b>_... or set<m>_...), sorted
proc ::tblk::missed_table {m} { return [lsort [lsearch -all -inline -not -regexp [dict keys $m] {^(bit\d+|set[01]+)_}]] }
proc ::tblk::bit_labels {bits kinds {cond 1}} {
    return [lsort [::tblk::bit_labels_of [::tblk::nbits] $bits $kinds $cond]]
}
proc ::tblk::set_labels {sets kinds {cond 1}} {
    return [lsort [::tblk::set_labels_of [::tblk::nbits] $sets $kinds $cond]]
}
# the labels of every bit alone and every larger set, with KINDS, for the
# words where COND holds ($w; $m is the set as an integer, 1 << b for a bit)
proc ::tblk::all_labels {kinds {cond 1}} {
    set nb [::tblk::nbits]
    set r [::tblk::set_labels_of $nb {} $kinds $cond]
    for {set b 0} {$b < $nb} {incr b} {
        lappend r {*}[::tblk::bit_labels_of $nb $b $kinds $cond]
    }
    return [lsort $r]
}
# the kinds of step in which ko must wait for the bit or set
set ::tblk::wait_kinds {data_missing data_missing_rfn data_refused null_missing null_missing_rfd null_refused}

# the unchanged tree passes, with every step of each of its bits and sets
test block/func/rtl-passes {
    lassign [::tblk::func_rtl rtl pass] o log
    set nb [::tblk::nbits]
    set ns [llength [bv::func_sets $nb]]
    expect_true {[regexp "verdict func: PASS: functional: (\\d+) NCL handshake steps, 0 mismatches; completion tried on every set of missing bits \\($nb bits alone, $ns larger proper sets\\), under every data word" $o -> n]} "pass line: $o"
    expect_eq $ns [expr {(1 << $nb) - 2 - $nb}] "sets of 2 .. NB-1 bits: the non-empty proper sets but the bits alone"
    expect_eq $n [::tblk::func_steps $nb] "steps: the table's 18, and 8 kinds of step for each bit and set under each word"
    expect_true {[regexp -line "^FUNC bits $nb\$" $log]} "the log says $nb bits"
    expect_eq [bv::func_coverage $nb [dict get [bv::func_log $log] labels]] {} "per-bit steps lacking"
}
# Case c-03 (tests/fixtures/c-03): the completion TH12 of bit I reads the
# rails of bit I+1, so ko does not wait for bit I. Each of the four copies
# fails the functional check, and only on the steps where ko must wait for
# bit I alone (every word), only on ko; the fixed table's step 11 (bit 3
# missing) also misses for bit 3. No larger set misses: it holds a bit other
# than I, for which ko waits.
set ::tblk::c03 [lsort [glob -nocomplain -directory [file join $::T(root) tests fixtures c-03] drop_bit*.patch]]
test block/func/c03-one-patch-a-bit {
    expect_eq [llength $::tblk::c03] [::tblk::nbits] "c-03 patches, one a bit"
}
foreach p $::tblk::c03 {
    regexp {drop_bit(\d+)} [file tail $p] -> b
    test block/func/c03-drop-bit$b [list apply {{b} {
        lassign [::tblk::func_rtl c03_drop_bit$b fail fixtures/c-03/drop_bit$b.patch] o log
        expect_true {[regexp {verdict func: MISS: functional: \d+ NCL handshake steps, \d+ mismatches} $o]} "the functional verdict is a miss"
        set m [::tblk::func_misses $log]
        expect_eq [::tblk::missed $m bit*] [::tblk::bit_labels $b $::tblk::wait_kinds] "per-bit steps that miss"
        expect_eq [::tblk::missed $m set*] {} "steps of larger sets that miss"
        expect_eq [::tblk::missed_table $m] [expr {$b == 3 ? "partial_data_bit3_missing_ko_high" : ""}] "steps of the fixed table that miss"
        dict for {lab gw} $m {
            lassign $gw g w
            if {[lrange $g 0 1] ne [lrange $w 0 1] || [lindex $g 3] ne [lindex $w 3]} { error "$lab: more than ko differs: $gw" }
        }
    }} $b]
}

# Planted completion faults (tests/cases/block/completion_*.patch and one
# register fault), each on the structural Verilog: each fails, and on the
# steps named in its test (worked out from the fault and the register's
# rule; a word condition is an expression of $w, the word as an integer).
proc ::tblk::func_case {case} {
    lassign [::tblk::func_rtl $case fail cases/block/$case.patch] o log
    if {![regexp {verdict func: MISS: functional: \d+ NCL handshake steps, \d+ mismatches} $o]} {
        error "not a functional miss: $o"
    }
    return [::tblk::func_misses $log]
}
test block/func/completion-ko-stuck-high {
    set m [::tblk::func_case completion_ko_stuck_high]
    # ko never falls: every complete DATA word misses (ko 1), of each bit
    # and set, and no step where ko must be 1 does
    expect_eq [::tblk::missed $m *_data_complete] [::tblk::all_labels data_complete] "complete DATA steps that miss"
    dict for {lab gw} $m { if {[lindex $gw 0 2] ne "1" || [lindex $gw 1 2] ne "0"} { error "$lab: not ko 1 for 0: $gw" } }
}
test block/func/completion-ko-stuck-low {
    set m [::tblk::func_case completion_ko_stuck_low]
    expect_eq [::tblk::missed $m *_data_missing] [::tblk::all_labels data_missing] "partial DATA steps that miss"
    dict for {lab gw} $m { if {[lindex $gw 0 2] ne "0" || [lindex $gw 1 2] ne "1"} { error "$lab: not ko 0 for 1: $gw" } }
}
test block/func/completion-ko-inverted {
    set m [::tblk::func_case completion_ko_inverted]
    set nb [::tblk::nbits]
    expect_eq [dict size $m] [::tblk::func_steps $nb] "every step misses"
}
test block/func/completion-rail-dropped {
    # uc2 reads o_f2 twice: ko does not fall on a word with bit 2 = 1, and
    # falls on every word with bit 2 = 0 (after each bit and set)
    set m [::tblk::func_case completion_rail_dropped]
    expect_eq [::tblk::missed $m *_data_complete] [::tblk::all_labels data_complete {($w >> 2) & 1}] "complete DATA steps that miss"
}
test block/func/completion-rail-crossed {
    # uc0 reads o_t0 and o_f3: with bit 0 missing ko falls when bit 3 is 0
    # (with a larger set missing, another missing bit holds ko); ko does not
    # fall on a word with bit 0 = 0 and bit 3 = 1
    set m [::tblk::func_case completion_rail_crossed]
    expect_eq [::tblk::missed $m bit0_*_data_missing] [::tblk::bit_labels 0 data_missing {!(($w >> 3) & 1)}] "bit 0 missing: the steps that miss"
    expect_eq [::tblk::missed $m set*_data_missing] {} "larger sets missing: the steps that miss"
    expect_eq [::tblk::missed $m *_data_complete] [::tblk::all_labels data_complete {!($w & 1) && (($w >> 3) & 1)}] "complete DATA steps that miss"
    expect_eq [::tblk::missed_table $m] {} "steps of the fixed table that miss"
}
test block/func/completion-tree-th12 {
    # c01 = c0 OR c1: ko falls with bit 0 or bit 1 missing, on every word;
    # nothing else misses (with both missing c01 is 0, with bit 2 or 3
    # missing c23 holds ko)
    set m [::tblk::func_case completion_tree_th12]
    expect_eq [::tblk::missed $m *] [::tblk::bit_labels {0 1} {data_missing data_missing_rfn data_refused}] "the steps that miss"
}
test block/func/completion-from-register-inputs {
    # c2 from bit 2's register inputs: ko follows the refused wavefronts of
    # bit 2 (every word), nothing else misses
    set m [::tblk::func_case completion_from_register_inputs]
    expect_eq [::tblk::missed $m *] [::tblk::bit_labels 2 {data_refused null_refused}] "the steps that miss"
}
test block/func/register-rail-ignores-ki {
    # ur2f takes x_f[6] whatever ki asks: the refused steps of bit 2 and of
    # each set that holds it, with bit 2 = 0
    set m [::tblk::func_case func_rail_ignores_ki]
    expect_eq [::tblk::missed $m *] [::tblk::all_labels {data_refused null_refused} {(($m >> 2) & 1) && !(($w >> 2) & 1)}] "the steps that miss"
}
test block/func/completion-two-bits {
    # c0 reads bit 1's absence and c1 bit 0's, each with c23: ko falls with
    # bits 0 and 1 missing together while bits 2 and 3 hold DATA (set 0011,
    # every word), on ko only; each bit alone and every other set pass
    set m [::tblk::func_case completion_two_bits]
    expect_eq [::tblk::missed $m *] [::tblk::set_labels 3 {data_missing data_missing_rfn data_refused}] "the steps that miss"
    dict for {lab gw} $m {
        lassign $gw g w
        if {[lrange $g 0 1] ne [lrange $w 0 1] || [lindex $g 3] ne [lindex $w 3] || [lindex $g 2] ne "0"} { error "$lab: not ko 0 for 1 alone: $gw" }
    }
}
# the testbench's own guards: a step that moves ki and a bit's inputs in
# opposite directions at once, and a bit count that is not the register's,
# stop the run, and the check fails
test block/func/tb-race-step {
    lassign [::tblk::func_rtl tb_race fail cases/block/func_tb_race_step.patch] o log
    expect_true {[regexp {verdict func: MISS: no 'FUNC done' line} $o]} "the run did not end: $o"
    expect_true {[regexp {rule: ki falls as DATA arrives on bit 0} $log]} "the race is named"
}
test block/func/tb-bit-count-wrong {
    lassign [::tblk::func_rtl tb_nb fail cases/block/func_tb_bit_count_wrong.patch] o log
    expect_true {[regexp {verdict func: MISS: no 'FUNC steps' line} $o]} "the run did not start: $o"
    expect_true {[regexp {the register has 4 bits, the sequence is made for NB = 3} $log]} "the widths are named"
}
test block/step/func-tb-truncated {
    set d [::tblk::stepdir func_tbcut $::tblk::func_files]
    file copy [file join $::T(root) block ${::tblk::top}_tb.v] [file join $d tb.v]
    truncate [file join $d tb.v]
    ::tblk::make $::T(root) block-func $d fail BLOCK_TB=[file join $d tb.v]
}

# rcx: the routed database
test block/step/rcx-odb-removed {
    set d [::tblk::stepdir rcx_removed [list corners.txt]]
    ::tblk::make $::T(root) block-rcx $d fail
}
test block/step/rcx-odb-truncated {
    set d [::tblk::stepdir rcx_trunc [list corners.txt $::tblk::top.odb]]
    truncate [file join $d $::tblk::top.odb]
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
    truncate [file join $d $::tblk::top.v]
    ::tblk::make $::T(root) block-sta $d fail
}
test block/step/sta-tt-spef-removed {
    set d [::tblk::stepdir sta_nospef [lreplace $::tblk::sta_files 2 2]]
    ::tblk::make $::T(root) block-sta $d fail
}
test block/step/sta-tt-spef-truncated {
    set d [::tblk::stepdir sta_spef_trunc $::tblk::sta_files]
    truncate [file join $d $::tblk::top.tt.spef]
    ::tblk::make $::T(root) block-sta $d fail
}

# ================================================================ sta: case c-08
# The case c-08 (tests/fixtures/c-08, made apart from this project): its
# sta_paths.tcl, run unchanged from the tree's root after make block, lists
# every max path of the routed block at one corner (OpenSTA report_checks
# -group_path_count 5000 -endpoint_path_count 500 -digits 4, text). The
# reader below (this file's own, not scripts/block/nclpath.tcl) takes for
# each path through a brthold cell its data arrival less the arrival at the
# launching flop's Q (at the port for a path from an input port). The
# block's summary must give the longest of them (figure, launching pin and
# endpoint) and the STA summary of the corner the longest to each endpoint,
# within 0.0005 ns.
set ::tblk::c08_dir [file join $::T(root) tests fixtures c-08]
# the routed block of `make block` at commit 5d729b9 on this machine
# (2026-12-18): md5 of the routed Verilog and of each corner's SPEF with its
# *DATE line left out (a second place-and-route and extraction of the same
# tree gave the same sums); the case's table is for that block
set ::tblk::c08_routed {
    ncl_reg4.v       c70d1b09f0d83f4eb295d0428830a802
    ncl_reg4.tt.spef 232fa77b8a428889a0f2afb6d98dbd31
    ncl_reg4.ss.spef d79e4de2396de41cb0461a42b4352d48
}
# the case's table (tests/fixtures/c-08/README.md): longest NCL path, its
# launching pin and endpoint
set ::tblk::c08_table {tt {1.2420 rxf3/Q rko/D} ss {1.2756 rxf3/Q rko/D}}

# The case's text output -> a list of paths {endpoint launch delay ncl}:
# endpoint the last pin of the data path, launch the flop's Q pin (or the
# input port), delay the data arrival less the launch arrival (ns), ncl 1
# when a point is a pin of a brthold cell. Errors on an unread line, a
# path without launch point, data arrival or slack, a min path, an output
# that ends inside a path or lists no path, and when the paths reach the
# case's counts (5000 in all, 500 to one endpoint).
proc ::tblk::c08_read {text} {
    set paths {}
    set st out
    foreach l [split $text \n] {
        switch -- $st {
            out {
                if {[regexp {^Startpoint: (\S+) \((.*)\)$} $l -> start kind]} {
                    set st head; set pins {}; set type ""
                } elseif {[string trim $l] ne "" && ![string match "Warning *" $l]} {
                    error "c-08 output: unread line: $l"
                }
            }
            head {
                if {[regexp {^Path Type: (\S+)$} $l -> type]} {
                    if {$type ne "max"} { error "c-08 output: a $type path" }
                } elseif {[regexp {^-+$} $l]} {
                    if {$type eq ""} { error "c-08 output: a path without its type" }
                    set st data
                } elseif {![regexp {^(Endpoint: |Path Group: |\s*Delay\s+Time\s+Description|\s*$)} $l]} {
                    error "c-08 output: unread line: $l"
                }
            }
            data {
                if {[regexp {^\s+(\d+\.\d+)\s+data arrival time$} $l -> arr]} {
                    if {![llength $pins]} { error "c-08 output: a path without points" }
                    set want [expr {[string match "input port*" $kind] ? $start : "$start/Q"}]
                    set launch ""
                    set ncl 0
                    foreach p $pins {
                        lassign $p pin cell t
                        if {$launch eq "" && $pin eq $want} { set launch $t }
                        if {[string match brthold__* $cell]} { set ncl 1 }
                    }
                    if {$launch eq ""} { error "c-08 output: the path from $start has no point $want" }
                    set rec [list [lindex $pins end 0] $want [expr {$arr - $launch}] $ncl]
                    set st req
                } elseif {[regexp {^\s*-?\d+\.\d+\s+(-?\d+\.\d+) [\^v] (\S+) \((\S+)\)$} $l -> t pin cell]} {
                    lappend pins [list $pin $cell $t]
                } elseif {![regexp {^\s*-?\d+\.\d+\s+-?\d+\.\d+ [\^v ] (clock |input external delay$)} $l]} {
                    error "c-08 output: unread line in a data path: $l"
                }
            }
            req {
                if {[regexp {^\s+-?\d+\.\d+\s+slack \((MET|VIOLATED)\)$} $l]} {
                    lappend paths $rec
                    set st out
                }
            }
        }
    }
    if {$st ne "out"} { error "c-08 output: it ends inside a path" }
    if {![llength $paths]} { error "c-08 output: no path" }
    set per [dict create]
    foreach p $paths { dict incr per [lindex $p 0] }
    set most [tcl::mathfunc::max {*}[dict values $per]]
    if {[llength $paths] >= 5000 || $most >= 500} {
        error "c-08 output: [llength $paths] paths, $most to one endpoint: the case's counts reached"
    }
    return $paths
}
# the case's output at a corner (run once a corner)
proc ::tblk::c08_output {corner} {
    if {![info exists ::tblk::c08_out($corner)]} {
        foreach f [list [file join $::tblk::out $::tblk::top.v] [file join $::tblk::out $::tblk::top.$corner.spef]] {
            if {![file exists $f]} { error "no $f: make block has not run" }
        }
        set ::tblk::c08_out($corner) [sh sh -c {cd "$1" && CORNER="$2" exec sta -no_splash -exit "$3" < /dev/null} \
                                          sh $::T(root) $corner [file join $::tblk::c08_dir sta_paths.tcl]]
    }
    return $::tblk::c08_out($corner)
}
# the longest NCL path of the case's paths: {delay {launch endpoint} ...}
# of every path within 0.0005 ns of the longest; and per endpoint the
# longest NCL path's delay (dict)
proc ::tblk::c08_longest {paths} {
    set per [dict create]
    foreach p $paths {
        lassign $p e l d ncl
        if {$ncl && (![dict exists $per $e] || $d > [dict get $per $e])} { dict set per $e $d }
    }
    if {![dict size $per]} { error "c-08 output: no path through a brthold cell" }
    set g [tcl::mathfunc::max {*}[dict values $per]]
    set near {}
    foreach p $paths {
        lassign $p e l d ncl
        if {$ncl && abs($d - $g) <= 0.0005} { lappend near [list $l $e] }
    }
    return [list $g $near $per]
}
# the block's figures at CORNER against the case's paths: the summary's
# verdict line (SUMMARY, summary.txt) and the ncl_path lines of the
# corner's STA summary (STASUM). Returns the differences; errors when a
# figure is not found.
proc ::tblk::c08_compare {corner paths summary stasum} {
    lassign [::tblk::c08_longest $paths] g near per
    if {![regexp -line "^verdict sta: \\S+: STA $corner \\(\[^)\]*\\): .*, longest NCL path (\\S+) ns \\((\\S+) (?:rise|fall) to (\\S+);" $summary -> d lpin ep]} {
        error "the block summary has no longest NCL path at $corner"
    }
    set diffs {}
    if {![string is double -strict $d] || abs($d - $g) > 0.0005} {
        lappend diffs "longest NCL path: the summary's $d ns, the case's reading [format %.4f $g] ns"
    }
    if {[list $lpin $ep] ni $near} {
        lappend diffs "the summary's longest NCL path $lpin to $ep is not one of the case's longest ($near)"
    }
    set sp [dict create]
    foreach l [split $stasum \n] {
        if {[regexp {^ncl_path (\S+) (\S+) } $l -> e dd]} { dict set sp $e $dd }
    }
    if {[lsort [dict keys $sp]] ne [lsort [dict keys $per]]} {
        lappend diffs "endpoints of NCL paths: the summary's [lsort [dict keys $sp]], the case's [lsort [dict keys $per]]"
    }
    dict for {e dd} $per {
        if {[dict exists $sp $e] && abs([dict get $sp $e] - $dd) > 0.0005} {
            lappend diffs "$e: the summary's [dict get $sp $e] ns, the case's reading [format %.4f $dd] ns"
        }
    }
    return $diffs
}
# 1 when the routed block is that of 5d729b9 (::tblk::c08_routed)
proc ::tblk::c08_same_block {} {
    foreach {f sum} $::tblk::c08_routed {
        set t [regsub -all -line {^\*DATE .*\n} [slurp [file join $::tblk::out $f]] ""]
        if {[lindex [exec md5sum << $t] 0] ne $sum} { return 0 }
    }
    return 1
}
test block/sta/c08-longest-ncl-path {
    set summary [slurp [file join $::tblk::out summary.txt]]
    foreach c {tt ss} {
        set paths [::tblk::c08_read [::tblk::c08_output $c]]
        set d [::tblk::c08_compare $c $paths $summary [slurp [file join $::tblk::out sta_$c.sum]]]
        if {[llength $d]} { error "$c: [join $d {; }]" }
    }
}
# the case's table holds for the routed block of 5d729b9 only: this test fails
# when the routed block is another (md5 of its Verilog or SPEF files), and
# must then be listed in tests/misses.txt with that reason, not dropped
test block/sta/c08-case-table {
    if {![::tblk::c08_same_block]} {
        error "the routed block is not that of 5d729b9 (md5 of its Verilog or SPEF): the case's table does not apply to it"
    }
    foreach c {tt ss} {
        lassign [dict get $::tblk::c08_table $c] want lpin ep
        lassign [::tblk::c08_longest [::tblk::c08_read [::tblk::c08_output $c]]] g near
        expect_near $g $want 0 0.0005 "$c: the case's table"
        expect_true {[list $lpin $ep] in $near} "$c: the case's path $lpin to $ep is a longest one ($near)"
    }
}
# the reader and the comparison on damaged inputs: each must fail
test block/sta/c08-reader-damaged {
    set ok [::tblk::c08_output ss]
    set paths [::tblk::c08_read $ok]
    foreach t [list "" "Error: cannot read build/block/ncl_reg4.v\n" \
                   [string range $ok 0 [expr {[string length $ok] / 2}]] \
                   [regsub {\n[^\n]*data arrival time} $ok ""] \
                   [regsub {\n[^\n]*rxf3/Q[^\n]*} $ok ""] \
                   [string map {"Path Type: max" "Path Type: min"} $ok] \
                   [regsub {\n(\s+\d+\.\d+\s+\d+\.\d+ [\^v] \S+ )\(} $ok "\n\\1 ("]] {
        if {![catch {::tblk::c08_read $t}]} { error "accepted: [string range $t 0 80]" }
    }
    # a summary without the corner's verdict line, or with no figure
    set summary [slurp [file join $::tblk::out summary.txt]]
    set sum [slurp [file join $::tblk::out sta_ss.sum]]
    foreach s [list "" [regsub -all -line {^verdict sta: .*STA ss .*$} $summary ""] \
                   [regsub -all {longest NCL path \S+ ns} $summary "longest NCL path ns"]] {
        if {![catch {::tblk::c08_compare ss $paths $s $sum}]} { error "a summary without the ss figure accepted" }
    }
    # one endpoint's ncl_path line dropped, or its figure moved by 0.0006 ns
    set d [::tblk::c08_compare ss $paths $summary [regsub -line {^ncl_path rqf1/D .*$} $sum ""]]
    expect_true {[llength $d] == 1} "one endpoint dropped: $d"
    regexp -line {^ncl_path rqf1/D (\S+) } $sum -> v
    set d [::tblk::c08_compare ss $paths $summary [string map [list "ncl_path rqf1/D $v " "ncl_path rqf1/D [format %.5f [expr {$v + 0.0006}]] "] $sum]]
    expect_true {[llength $d] == 1} "one endpoint off by 0.0006 ns: $d"
    set d [::tblk::c08_compare ss $paths $summary [string map [list "ncl_path rqf1/D $v " "ncl_path rqf1/D [format %.5f [expr {$v + 0.0004}]] "] $sum]]
    expect_eq $d {} "one endpoint off by 0.0004 ns"
}
# the planted bug: the STA step takes the least-slack NCL path to each
# endpoint (tests/cases/block/sta_ncl_least_slack.patch). At ss its longest
# NCL path is then rki/Q to rko/D, 0.43 ns short of the case's.
test block/sta/c08-least-slack-patch {
    set dir [tree_copy block_sta_least_slack]
    apply_case $dir block/sta_ncl_least_slack.patch
    set out [::tblk::stepdir sta_least_slack $::tblk::sta_files]
    ::tblk::make $dir block-sta $out pass
    set summary [slurp [file join $out summary.txt]]
    set d [::tblk::c08_compare ss [::tblk::c08_read [::tblk::c08_output ss]] $summary [slurp [file join $out sta_ss.sum]]]
    expect_true {[llength $d] > 0} "the c-08 reading disagrees at ss"
    expect_true {[regexp {longest NCL path: the summary's 0\.84\d+ ns, the case's reading 1\.27\d+ ns} [join $d \n]]} "the least-slack figure is named: $d"
}
# the path counts on the real block: a cap equal to the paths listed (in
# all, or to one endpoint) fails; one above passes
test block/sta/path-count-cap {
    set n 0; set most 0
    foreach c {tt ss} {
        set sum [slurp [file join $::tblk::out sta_$c.sum]]
        if {![regexp -line {^max_paths (\d+) group_cap \d+ endpoint_cap \d+ most_to_one_endpoint (\d+)$} $sum -> cn cm]} {
            error "sta_$c.sum has no max_paths line"
        }
        set n [expr {max($n, $cn)}]; set most [expr {max($most, $cm)}]
    }
    foreach {g e mode} [list $n 100000 fail [expr {$n + 1}] 100000 pass 100000 $most fail 100000 [expr {$most + 1}] pass] {
        set out [::tblk::stepdir sta_cap $::tblk::sta_files]
        set o [::tblk::make $::T(root) block-sta $out $mode BLOCK_STA_GROUP_CAP=$g BLOCK_STA_ENDPOINT_CAP=$e]
        if {$mode eq "fail"} {
            expect_true {[regexp {the enumeration may have been cut} $o]} "caps $g $e: the failure names the cap"
        }
    }
}
# gds: the routed DEF
test block/step/gds-def-removed {
    set d [::tblk::stepdir gds_removed {}]
    ::tblk::make $::T(root) block-gds $d fail
}
test block/step/gds-def-truncated {
    set d [::tblk::stepdir gds_trunc [list $::tblk::top.def]]
    truncate [file join $d $::tblk::top.def]
    ::tblk::make $::T(root) block-gds $d fail
}
test block/step/gds-def-component-dropped {
    set d [::tblk::stepdir gds_drop [list $::tblk::top.def]]
    drop_line [file join $d $::tblk::top.def] {^\s+- \S+ sky130_fd_sc_hd__dfxtp_1 }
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
        truncate [file join $d $::tblk::top.gds]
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
    truncate [file join $d ${::tblk::top}_pwr.v]
    ::tblk::make $::T(root) block-lvs $d fail
}
test block/step/lvs-netlist-two-inputs-swapped {
    # rxt0 and rxt1 take each other's input: a netlist that reads, but differs
    set d [::tblk::stepdir lvs_swap [list $::tblk::top.gds ${::tblk::top}_pwr.v]]
    set f [file join $d ${::tblk::top}_pwr.v]
    set t [slurp $f]
    set n [regsub {(sky130_fd_sc_hd__dfxtp_1 rxt0 \([^;]*?\.D\()x_t\[0\]} $t {\1@SWAP@} t]
    incr n [regsub {(sky130_fd_sc_hd__dfxtp_1 rxt1 \([^;]*?\.D\()x_t\[1\]} $t {\1x_t[0]} t]
    set t [string map {@SWAP@ x_t[1]} $t]
    expect_eq $n 2 "substitutions"
    spit $f $t
    set out [::tblk::make $::T(root) block-lvs $d fail]
    expect_true {[regexp {verdict lvs: MISS} $out]} "the LVS verdict is a miss"
}
# one library cell's schematic differs (one device twice as wide): that
# cell's subcircuit comparison fails while the other cells match
test block/step/lvs-one-cell-schematic-changed {
    set d [::tblk::stepdir lvs_one_cell [list $::tblk::top.gds ${::tblk::top}_pwr.v]]
    set spices {}
    foreach c $::tblk::cells {
        set n [exec tclsh [file join $::T(root) scripts lib cellinfo.tcl] [file join $::T(root) cells $c cell.tcl] name]
        set f [file join $::T(root) cells $c $n.spice]
        if {$c eq "th12"} {
            set t [slurp $f]
            # the first nfet line: its w doubled
            set lines [split $t \n]
            set i [lsearch -regexp $lines {(?i)^X\S+ .*sky130_fd_pr__nfet_01v8 .*w=}]
            if {$i < 0} { error "no nfet line in $f" }
            set l [lindex $lines $i]
            if {![regexp -nocase {w=([0-9.]+)} $l -> w]} { error "no w= in $l" }
            regsub -nocase {w=[0-9.]+} $l "w=[expr {2*$w}]" l
            lset lines $i $l
            set f [file join $d $n.spice]
            spit $f [join $lines \n]
        }
        lappend spices $f
    }
    set out [::tblk::make $::T(root) block-lvs $d fail BLOCK_CELL_SPICES=$spices]
    expect_true {[regexp {verdict lvs: MISS} $out]} "the LVS verdict is a miss"
    set j [json::json2dict [slurp [file join $d lvs lvs.json]]]
    set badcells {}
    foreach c $j {
        if {![dict exists $c name]} continue
        set probs 0
        foreach k {badnets badelements properties} {
            if {[dict exists $c $k] && [llength [dict get $c $k]]} { set probs 1 }
        }
        if {$probs} { lappend badcells [lindex [dict get $c name] 0] }
    }
    expect_true {[lsearch -exact $badcells brthold__th12_1] >= 0} "brthold__th12_1 has a difference (cells with one: $badcells)"
    foreach c $badcells {
        if {[string match brthold__* $c] && $c ne "brthold__th12_1"} { error "another library cell differs: $c" }
    }
}
test block/step/lvs-gds-removed {
    set d [::tblk::stepdir lvs_nogds [list ${::tblk::top}_pwr.v]]
    ::tblk::make $::T(root) block-lvs $d fail
}

# ================================================================ report parsers
# Magic DRC report: the counts, the style and the lone-cell control
proc ::tblk::mctl {cells {zero {}}} {
    set t ""
    foreach c $cells {
        foreach r {nwell.4 LU.2 LU.3} { append t "control $c $r [expr {"$c $r" in $zero ? 0 : 5}]\n" }
    }
    return $t
}
test block/parse/magic-zero {
    expect_eq [bv::magic_drc "# x\n[::tblk::mctl {a b}]magic_drc_count 0 style drc(full)\n" {a b}] 0 count
    expect_eq [bv::magic_drc "# x\n[::tblk::mctl {b a}]magic_drc_count 0 style drc(full)\n" {a b}] 0 "count, control lines in the other order"
}
test block/parse/magic-one {
    expect_eq [bv::magic_drc "error Metal1 spacing < 0.14um (met1.2) 1.0 1.0 1.1 1.1\n[::tblk::mctl {a}]magic_drc_count 1 style drc(full)\n" {a}] 1 count
    set f [file join $::T(scratch) block parse magic1.rpt]
    spit $f "error Metal1 spacing < 0.14um (met1.2) 1.0 1.0 1.1 1.1\n[::tblk::mctl {a}]magic_drc_count 1 style drc(full)\n"
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] magic-drc $f a
    set f0 [file join $::T(scratch) block parse magic0.rpt]
    spit $f0 "[::tblk::mctl {a}]magic_drc_count 0 style drc(full)\n"
    sh tclsh [file join $::T(root) scripts block verdict.tcl] magic-drc $f0 a
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] magic-drc $f0
}
test block/parse/magic-unparsable {
    set c [::tblk::mctl {a}]
    foreach t [list "garbage\n${c}magic_drc_count 0 style drc(full)" "" \
                   "# only a comment" "${c}magic_drc_count 0 style drc(fast)" \
                   "error x\n${c}magic_drc_count 0 style drc(full)" \
                   "${c}magic_drc_count 0 style drc(full)\nmagic_drc_count 0 style drc(full)" \
                   "control a LU.2 five\n${c}magic_drc_count 0 style drc(full)"] {
        if {![catch {bv::magic_drc $t {a}}]} { error "accepted: [string range $t 0 60]" }
    }
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] magic-drc [file join $::T(scratch) block parse none.rpt] a
}
# the control: one rule of one cell at zero (of two cells, in both orders),
# a cell without control lines, no control at all: each fails
test block/parse/magic-control {
    foreach cells {{a b} {b a}} {
        foreach c {a b} {
            foreach r {nwell.4 LU.2 LU.3} {
                set t "[::tblk::mctl $cells [list "$c $r"]]magic_drc_count 0 style drc(full)\n"
                if {![catch {bv::magic_drc $t $cells} e]} { error "$c $r at zero accepted ($cells)" }
                expect_true {[string match "*$c shows no $r*" $e]} "the failure names $c $r: $e"
            }
        }
    }
    if {![catch {bv::magic_drc "[::tblk::mctl {a}]magic_drc_count 0 style drc(full)\n" {a b}}]} { error "cell b without control accepted" }
    if {![catch {bv::magic_drc "magic_drc_count 0 style drc(full)\n" {a}}]} { error "no control accepted" }
    if {![catch {bv::magic_drc "[::tblk::mctl {a}]magic_drc_count 0 style drc(full)\n" {}}]} { error "no cell named accepted" }
}
# KLayout report database
proc ::tblk::lyrdb {items {cats {poly.1a m1.1}} {top ncl_reg4}} {
    set c ""
    foreach n $cats { append c "  <category>\n   <name>$n</name>\n  </category>\n" }
    set it ""
    for {set k 0} {$k < $items} {incr k} {
        append it "  <item>\n   <category>'m1.1'</category>\n   <cell>$top</cell>\n  </item>\n"
    }
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <top-cell>$top</top-cell>\n <categories>\n$c </categories>\n <items>\n$it </items>\n</report-database>\n"
}
test block/parse/klayout-zero { expect_eq [bv::klayout_drc [::tblk::lyrdb 0] ncl_reg4] 0 items }
test block/parse/klayout-one {
    expect_eq [bv::klayout_drc [::tblk::lyrdb 1] ncl_reg4] 1 items
    set f [file join $::T(scratch) block parse k1.lyrdb]
    spit $f [::tblk::lyrdb 1]
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] klayout-drc $f ncl_reg4
}
test block/parse/klayout-unparsable {
    foreach t [list "not xml at all" [string range [::tblk::lyrdb 0] 0 80] \
                   [::tblk::lyrdb 0 {m1.1}] [::tblk::lyrdb 0 {poly.1a}] \
                   [::tblk::lyrdb 0 {poly.1a m1.1} other_top]] {
        if {![catch {bv::klayout_drc $t ncl_reg4}]} { error "accepted: [string range $t 0 80]" }
    }
}
# netgen report and JSON
set ::tblk::lvs_ok "Flattening unmatched subcell sky130_fd_sc_hd__fill_1 in circuit ncl_reg4 (1)(3 instances)\nNetlists match uniquely.\n\nFinal result: Circuits match uniquely.\n.\n"
set ::tblk::json_ok {[{"name": ["brthold__th23st_1", "brthold__th23st_1"], "badnets": [], "badelements": []}, {"name": ["brthold__th12_1", "brthold__th12_1"], "badnets": [], "badelements": []}, {"name": ["ncl_reg4", "ncl_reg4"], "devices": [[], []], "nets": [1, 1], "badnets": [], "badelements": [], "pins": [[], []]}]}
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
test block/parse/lvs-subcell-property-errors {
    # netgen's hierarchical report: a subcell matched with property errors,
    # the final line still "Circuits match uniquely."
    foreach t [list "Netlists match uniquely with property errors.\nFinal result: Circuits match uniquely.\n" \
                   "Final result: Circuits match uniquely.\n\nThe following cells had property errors:\n brthold__th12_1\n"] {
        expect_eq [bv::lvs_verdict $t $::tblk::json_ok brthold__th23st_1] {{property errors}} reasons
    }
}
test block/parse/lvs-cell-flattened {
    set r [bv::lvs_verdict "Flattening unmatched subcell brthold__th23st_1 in circuit ncl_reg4 (1)(4 instances)\nFinal result: Circuits match uniquely.\n" $::tblk::json_ok brthold__th23st_1]
    expect_eq $r {{brthold__th23st_1 was flattened as unmatched}} reasons
}
test block/parse/lvs-several-cells {
    # both cells compared: pass; a cell with no comparison of its own: miss
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $::tblk::json_ok {brthold__th23st_1 brthold__th12_1}] {} reasons
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $::tblk::json_ok {brthold__th23st_1 brthold__th12_1 brthold__th22st_1}] \
        {{brthold__th22st_1 was not compared as its own subcircuit}} reasons
    # one of two cells flattened (the other compared)
    set r [bv::lvs_verdict "Flattening unmatched subcell brthold__th12_1 in circuit ncl_reg4 (1)(4 instances)\nFinal result: Circuits match uniquely.\n" \
               $::tblk::json_ok {brthold__th23st_1 brthold__th12_1}]
    expect_eq $r {{brthold__th12_1 was flattened as unmatched}} reasons
    # one cell's comparison has a bad element, the other's none
    set j [string map {{"name": ["brthold__th12_1", "brthold__th12_1"], "badnets": [], "badelements": []} {"name": ["brthold__th12_1", "brthold__th12_1"], "badnets": [], "badelements": [[1]]}} $::tblk::json_ok]
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $j {brthold__th23st_1 brthold__th12_1}] {{brthold__th12_1: badelements 1}} reasons
    if {![catch {bv::lvs_verdict $::tblk::lvs_ok $::tblk::json_ok {}}]} { error "an empty cell list was accepted" }
}
test block/parse/lvs-json-bad {
    set c {{"name": ["brthold__th23st_1", "brthold__th23st_1"], "badnets": [], "badelements": []}}
    set j "\[$c, {\"name\": \[\"ncl_reg4\", \"ncl_reg4\"\], \"badnets\": \[\[\[\"a\"\],\[\"b\"\]\]\], \"badelements\": \[\]}\]"
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $j brthold__th23st_1] {{ncl_reg4: badnets 1}} reasons
    set j "\[$c, {\"name\": \[\"ncl_reg4\", \"ncl_reg4\"\], \"badnets\": \[\], \"badelements\": \[\], \"properties\": \[{\"a\": 1}\]}\]"
    expect_eq [bv::lvs_verdict $::tblk::lvs_ok $j brthold__th23st_1] {{ncl_reg4: property errors}} reasons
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
    spit [file join $d lvs.rpt] $::tblk::lvs_ok
    spit [file join $d lvs.json] $::tblk::json_ok
    file delete -force [file join $d lvs.rpt.done]
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] lvs [file join $d lvs.rpt] [file join $d lvs.json] [file join $d lvs.rpt.done] brthold__th23st_1
}
# STA summary
proc ::tblk::stasum {setup hold {limits {0 0 0}} {unann 0} {cc tt} {ncl {rko/D 1.8 rqt0/D 0.4}} {maxp {156 100000 10000 48}}} {
    set t "corner tt\nkitlib k.lib\ncelllib c.lib celllib_corner $cc\nspef x.spef\n"
    set ws 1e9
    foreach {p s} $setup { append t "endpoint setup $p $s\n"; set ws [expr {min($ws,$s)}] }
    append t "worst setup $ws\n"
    set wh 1e9
    foreach {p s} $hold { append t "endpoint hold $p $s\n"; set wh [expr {min($wh,$s)}] }
    append t "worst hold $wh\n"
    lassign $limits a b c
    append t "limit max_slew $a\nlimit max_capacitance $b\nlimit max_fanout $c\nunannotated_count $unann\n"
    lassign $maxp n g e m
    append t "max_paths $n group_cap $g endpoint_cap $e most_to_one_endpoint $m\n"
    foreach {ep d} $ncl { append t "ncl_path $ep $d 7.0 rx$ep/Q fall ur0t:brthold__th22st_1,uc0:brthold__th12_1\n" }
    append t "ncl_through brthold__th22st_1 0.35 ur0t 1.8 7.8 rko/D\n"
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
# the longest NCL path of the summary: the greatest ncl_path delay, in both
# orders, where the longest has neither the least nor the greatest slack
test block/parse/sta-longest-ncl-path-either-order {
    set lines {
        "ncl_path rqt0/D 0.40000 7.50000 rxt0/Q fall um0t:brthold__th23st_1"
        "ncl_path rko/D 1.80000 8.00000 rxf3/Q fall um1f:brthold__th23cglp_1"
        "ncl_path rqf1/D 0.60000 9.00000 rki/Q rise ur1f:brthold__th22st_1"
    }
    set base [regsub -all -line {^ncl_path .*\n} [::tblk::stasum {a 1} {a 1}] ""]
    foreach order [list $lines [lreverse $lines]] {
        set s [bv::sta_summary "$base[join $order \n]\n"]
        expect_eq [dict get $s ncl_longest] {rko/D 1.80000 rxf3/Q fall} "longest NCL path ([lindex $order 0 1] first)"
        expect_eq [llength [dict get $s ncl_paths]] 3 "NCL paths read"
    }
}
# the enumeration's counts: a count that reaches its cap fails (just past
# the limit), one below it passes, for the group count and the endpoint count
test block/parse/sta-path-count-cap {
    foreach {maxp ok} {{99 100 10 9} 1 {100 100 10 9} 0 {101 100 10 9} 0 {99 100 10 10} 0 {5 100 10 11} 0} {
        set t [::tblk::stasum {a 1} {a 1} {0 0 0} 0 tt {rko/D 1.8} $maxp]
        set code [catch {bv::sta_summary $t} err]
        if {$ok && $code} { error "counts $maxp refused: $err" }
        if {!$ok && !$code} { error "counts $maxp (the cap reached) accepted" }
    }
}
test block/parse/sta-unparsable {
    set ok [::tblk::stasum {a 1} {a 1}]
    foreach t [list "" "corner tt\nnonsense line\n" [string map {"limit max_fanout 0\n" ""} $ok] \
                   [string map {"endpoint hold a 1\n" ""} $ok] \
                   [::tblk::stasum {a 1} {a 1} {0 0 0} 0 tt {}] \
                   [regsub -all -line {^ncl_through .*$} $ok ""] \
                   [regsub -all -line {^max_paths .*$} $ok ""] \
                   [string map {"group_cap 100000" "group_cap x"} $ok] \
                   [string map {"ncl_path rko/D 1.8" "ncl_path rko/D x1.8"} $ok] \
                   [string map {"rxrko/D/Q fall" "rxrko/D/Q up"} $ok] \
                   [string map {"rxrko/D/Q fall " ""} $ok] \
                   [string map {" 7.8 rko/D" " 7.8"} $ok] \
                   "$ok[regsub -all -line {^(?!ncl_path rko).*$} $ok {}]" \
                   "$ok[regsub -all -line {^(?!max_paths).*$} $ok {}]" \
                   "$ok[regsub -all -line {^(?!ncl_through).*$} $ok {}]"] {
        if {![catch {bv::sta_summary $t}]} { error "accepted: [string range $t 0 60]" }
    }
}

# NCL path figures from OpenSTA's text report (scripts/block/nclpath.tcl),
# on synthetic reports in the format of report_checks -format full -fields
# {input_pins} -digits 6. A path: {START KIND SLACK POINTS}, POINTS each
# {pin cell rise|fall time}; a flip-flop start's first point is its clock pin.
proc ::tblk::rpt {paths} {
    set t ""
    foreach p $paths {
        lassign $p start kind slack pts
        set endpin [lindex $pts end 0]
        set endname [expr {[string first / $endpin] > 0 ? [ncl::inst_of $endpin] : $endpin}]
        set ekind [expr {[string first / $endpin] > 0 ? "rising edge-triggered flip-flop clocked by clk" : "output port clocked by clk"}]
        append t "Startpoint: $start ($kind)\nEndpoint: $endname ($ekind)\nPath Group: clk\nPath Type: max\n\n"
        append t "      Delay        Time   Description\n[string repeat - 65]\n"
        append t [format "%11.6f %11.6f   clock clk (rise edge)\n" 0 0]
        append t [format "%11.6f %11.6f   clock network delay (propagated)\n" 0.6 0.6]
        set prev 0.6
        if {[string match "input port*" $kind]} {
            append t [format "%11.6f %11.6f v input external delay\n" 2.0 2.6]
            set prev 2.6
        }
        foreach pt $pts {
            lassign $pt pin cell rf tm
            append t [format "%11.6f %11.6f %s %s (%s)\n" [expr {$tm - $prev}] $tm [expr {$rf eq "rise" ? "^" : "v"}] $pin $cell]
            set prev $tm
        }
        append t [format "            %11.6f   data arrival time\n\n" $prev]
        set req [expr {$prev + $slack}]
        append t [format "%11.6f %11.6f   clock clk (rise edge)\n" 10 10]
        append t [format "%11.6f %11.6f   clock network delay (propagated)\n" 0.5 10.5]
        append t [format "            %11.6f ^ %s/CLK (sky130_fd_sc_hd__dfxtp_1)\n" 10.5 $endname]
        append t [format "%11.6f %11.6f   library setup time\n" [expr {$req - 10.5}] $req]
        append t [format "            %11.6f   data required time\n%s\n" $req [string repeat - 65]]
        append t [format "            %11.6f   data required time\n" $req]
        append t [format "            %11.6f   data arrival time\n%s\n" [expr {-$prev}] [string repeat - 65]]
        append t [format "            %11.6f   slack (MET)\n\n\n" $slack]
    }
    return $t
}
# a path from flip-flop FROM (Q transition RF at TQ) through HOPS (each {inst
# cell tin tout}: its input A at tin, output Z at tout) to END {pin time}
proc ::tblk::fpath {from rf tq hops end slack} {
    set ff sky130_fd_sc_hd__dfxtp_1
    set pts [list [list $from/CLK $ff rise 0.6] [list $from/Q $ff $rf $tq]]
    foreach h $hops {
        lassign $h inst cell tin tout
        lappend pts [list $inst/A $cell $rf $tin] [list $inst/Z $cell $rf $tout]
    }
    lappend pts [list [lindex $end 0] $ff $rf [lindex $end 1]]
    return [list $from "rising edge-triggered flip-flop clocked by clk" $slack $pts]
}
# Paths to rko/D, listed by slack as OpenSTA lists them: A has the least
# slack (delay 0.85), B is the longest (1.28), C the shortest with the
# greatest slack (0.50); D is longer still (2.00) but passes no brthold cell.
# The th22st arc is greatest on C (0.30), not on the longest path B.
proc ::tblk::pathset {} {
    set m22 brthold__th22st_1; set m12 brthold__th12_1; set mcg brthold__th23cglp_1
    return [list \
        [::tblk::fpath rki rise 1.70 [list [list ur1t $m22 1.70 1.90] [list uc1 $m12 1.90 2.05]] {rko/D 2.55} 7.80] \
        [::tblk::fpath rxf3 fall 1.28 [list [list um1f $mcg 1.28 1.70] [list ur1f $m22 1.70 1.90] [list uc1 $m12 1.90 2.00]] {rko/D 2.56} 7.90] \
        [::tblk::fpath rx9 rise 1.50 [list [list uq $m22 1.50 1.80]] {rko/D 2.00} 8.50] \
        [::tblk::fpath rz rise 0.60 {} {rko/D 2.60} 8.60] \
        [::tblk::fpath rxt0 fall 1.30 [list [list ur0t $m22 1.30 1.45]] {rqt0/D 1.60} 8.00]]
}
test block/parse/ncl-report-read {
    set ps [ncl::report_paths [::tblk::rpt [::tblk::pathset]]]
    expect_eq [llength $ps] 5 "paths read"
    set f [ncl::of_path [lindex $ps 1]]
    expect_near [dict get $f delay] 1.28 1e-9 1e-9 "NCL delay: data arrival less the launch Q arrival"
    expect_near [dict get $f slack] 7.90 1e-9 1e-9 slack
    expect_eq [lrange [dict get $f launch] 0 1] {rxf3/Q fall} "the launching point"
    expect_eq [dict get $f end] rko/D endpoint
    expect_eq [lmap s [dict get $f stages] {lindex $s 0}] {um1f ur1f uc1} stages
    expect_near [lindex [dict get $f stages] 2 2] 0.10 1e-9 1e-9 "uc1's arc"
    # a path from an input port launches at the port
    set pp [list x_t0 "input port clocked by clk" 8.0 [list [list x_t0 in rise 2.6] [list ua/A brthold__th12_1 rise 2.61] [list ua/Z brthold__th12_1 rise 2.9] [list rxt0/D sky130_fd_sc_hd__dfxtp_1 rise 2.91]]]
    set f [ncl::of_path [lindex [ncl::report_paths [::tblk::rpt [list $pp]]] 0]]
    expect_eq [lrange [dict get $f launch] 0 1] {x_t0 rise} "a port's launching point"
    expect_near [dict get $f delay] 0.31 1e-9 1e-9 "its delay"
}
# the longest NCL path to each endpoint, in both orders of the list: not the
# least slack (A), not the shortest or greatest slack (C), not a path
# without a brthold cell (D)
test block/parse/ncl-longest-either-order {
    set ps [ncl::report_paths [::tblk::rpt [::tblk::pathset]]]
    foreach order [list $ps [lreverse $ps]] {
        set l [ncl::longest $order]
        expect_eq [lsort [dict keys $l]] {rko/D rqt0/D} "endpoints with an NCL path"
        lassign [dict get $l rko/D] d s lpin lrf st
        expect_near $d 1.28 1e-9 1e-9 "longest NCL path to rko/D"
        expect_near $s 7.90 1e-9 1e-9 "its slack"
        expect_eq [list $lpin $lrf] {rxf3/Q fall} "its launch"
        expect_eq $st {um1f:brthold__th23cglp_1 ur1f:brthold__th22st_1 uc1:brthold__th12_1} "its stages"
    }
}
# per master: the greatest arc over all paths (th22st: 0.30 on C) and the
# longest path through it (B, 1.28), in both orders
test block/parse/ncl-through-either-order {
    set ps [ncl::report_paths [::tblk::rpt [::tblk::pathset]]]
    foreach order [list $ps [lreverse $ps]] {
        set t [ncl::through $order]
        expect_eq [dict keys $t] {brthold__th12_1 brthold__th22st_1 brthold__th23cglp_1} masters
        lassign [dict get $t brthold__th22st_1] arc inst d s e
        expect_near $arc 0.30 1e-9 1e-9 "greatest th22st arc"
        expect_eq $inst uq "its instance"
        expect_near $d 1.28 1e-9 1e-9 "longest path through th22st"
        expect_eq $e rko/D "its endpoint"
        lassign [dict get $t brthold__th12_1] arc inst
        expect_near $arc 0.15 1e-9 1e-9 "greatest th12 arc (uc1 on A)"
        lassign [dict get $t brthold__th23cglp_1] arc inst d
        expect_near $d 1.28 1e-9 1e-9 "longest path through th23cglp"
    }
}
# the enumeration reaching its counts fails: 5 paths, 4 to rko/D
test block/parse/ncl-path-count-cap {
    set ps [ncl::report_paths [::tblk::rpt [::tblk::pathset]]]
    # the paths as listed and in the other order (the endpoint with most
    # paths first, then last)
    foreach order [list $ps [lreverse $ps]] {
        expect_eq [ncl::complete $order 6 5] {5 4} "counts below both caps"
        foreach {g e} {5 5 6 4 4 10} {
            if {![catch {ncl::complete $order $g $e}]} { error "caps $g $e reached and accepted" }
        }
    }
}
# the report against OpenSTA's path objects: the same paths pass; a
# different count, endpoint, launching pin or a time off by more than the
# tolerance fails
test block/parse/ncl-report-agrees-with-objects {
    set ps [ncl::report_paths [::tblk::rpt [::tblk::pathset]]]
    set objs {}
    foreach p $ps {
        set f [ncl::of_path $p]
        lappend objs [list [dict get $f end] [dict get $p arrival] [lindex [dict get $f launch] 0] [lindex [dict get $f launch] 2] [dict get $p slack]]
    }
    ncl::agree $ps $objs 1e-5
    foreach {i k v} {1 0 rqt0/D 1 2 rki/Q 1 1 2.56002 1 3 1.28002 1 4 7.90002} {
        set bad [lreplace $objs $i $i [lreplace [lindex $objs $i] $k $k $v]]
        if {![catch {ncl::agree $ps $bad 1e-5}]} { error "object $i with item $k = $v accepted" }
    }
    if {![catch {ncl::agree $ps [lrange $objs 0 end-1] 1e-5}]} { error "one path object fewer accepted" }
}
test block/parse/ncl-report-malformed {
    set ok [::tblk::rpt [::tblk::pathset]]
    set half [string range $ok 0 [expr {[string length $ok] / 2}]]
    set latch [list rl "positive level-sensitive latch clocked by clk" 8.0 [list [list rl/D sky130_fd_sc_hd__dlxtp_1 rise 1.0] [list rl/Q sky130_fd_sc_hd__dlxtp_1 rise 1.2] [list ry/D sky130_fd_sc_hd__dfxtp_1 rise 1.3]]]
    foreach t [list "" "No paths found.\n" $half \
                   [string map {"Path Type: max" "Path Type: min"} $ok] \
                   [string map {"   clock network delay (propagated)\n" "   clock network delay (propagated)\n  what is this\n"} $ok] \
                   [regsub {(\n\s*)2\.550000(\s+data arrival time)} $ok {\12.560000\2}] \
                   [regsub {\n[^\n]*slack \(MET\)} $ok ""] \
                   [regsub {\n[^\n]*rxf3/Q[^\n]*} $ok ""] \
                   [::tblk::rpt [list $latch]]] {
        if {![catch {ncl::report_paths $t} err]} { error "accepted: [string range $t 0 80]" }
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

# functional log: NHAND fixed-table steps (labels s0, s1, ...), then the
# steps of each of BITS bits alone and (when SETS is 1) of each set of 2 ..
# BITS-1 bits (every kind of bv::func_kinds under every word); BAD the
# indices of the steps that miss; DONE replaces the done line; BITSLINE
# replaces the "FUNC bits" line
proc ::tblk::funclog {nhand {bad {}} {done {}} {bits 1} {bitsline {}} {sets 1}} {
    set labels {}
    for {set i 0} {$i < $nhand} {incr i} { lappend labels s$i }
    lappend labels {*}[::tblk::bit_labels_of $bits {} $bv::func_kinds]
    if {$sets} { lappend labels {*}[::tblk::set_labels_of $bits {} $bv::func_kinds] }
    set n [llength $labels]
    if {$bitsline eq ""} { set bitsline "FUNC bits $bits" }
    set t "VCD info: none\nFUNC steps $n\n$bitsline\n"
    set i 0
    foreach lab $labels {
        if {$i in $bad} {
            append t "FUNC step $i MISMATCH $lab got q_t=0001 q_f=0000 ko=1 mj=0 want q_t=0000 q_f=0000 ko=1 mj=0\n"
        } else {
            append t "FUNC step $i ok $lab\n"
        }
        incr i
    }
    if {$done eq ""} { set done "FUNC done steps $n mismatches [llength $bad]" }
    append t "$done\n"
    return $t
}
proc ::tblk::verdict_func {name text} {
    set f [file join $::T(scratch) block parse $name.log]
    spit $f $text
    return $f
}
test block/parse/func-all-ok {
    set t [::tblk::funclog 18]
    set r [bv::func_log $t]
    expect_eq [dict get $r mismatches] 0 mismatches
    expect_eq [dict get $r steps] 34 "steps: 18 of the table, 2 words x 8 kinds of one bit"
    expect_eq [dict get $r bits] 1 bits
    expect_eq [bv::func_coverage 1 [dict get $r labels]] {} "nothing lacking"
    set o [sh tclsh [file join $::T(root) scripts block verdict.tcl] func [::tblk::verdict_func ok $t]]
    expect_true {[regexp {verdict func: PASS: functional: 34 NCL handshake steps, 0 mismatches; completion tried on every set of missing bits \(1 bits alone, 0 larger proper sets\), under every data word} $o]} "pass line: $o"
    # 3 bits: 3 alone and the 3 sets of 2 bits, 6 x 8 words x 8 kinds = 384
    set t [::tblk::funclog 2 {} {} 3]
    set r [bv::func_log $t]
    expect_eq [dict get $r steps] 386 "steps: 2 of the table, 384 of the bits and sets"
    expect_eq [bv::func_coverage 3 [dict get $r labels]] {} "nothing lacking (3 bits)"
    set o [sh tclsh [file join $::T(root) scripts block verdict.tcl] func [::tblk::verdict_func ok3 $t]]
    expect_true {[regexp {verdict func: PASS: functional: 386 NCL handshake steps, 0 mismatches; completion tried on every set of missing bits \(3 bits alone, 3 larger proper sets\), under every data word} $o]} "pass line (3 bits): $o"
}
test block/parse/func-one-step-wrong {
    # one step of 34 misses (of the table, or of the per-bit steps), the rest
    # pass: the verdict is a miss
    foreach k {0 9 17 18 25 33} {
        set f [::tblk::verdict_func func1 [::tblk::funclog 18 $k]]
        expect_eq [dict get [bv::func_log [slurp $f]] mismatches] 1 "mismatches (step $k)"
        set o [must_fail tclsh [file join $::T(root) scripts block verdict.tcl] func $f]
        expect_true {[regexp {MISS: functional: 34 NCL handshake steps, 1 mismatches; completion tried} $o]} "the miss is the step's: $o"
    }
}
# The log of a BITS-bit register with step LAB's label changed (every count
# right): the coverage names LAB alone as lacking, and the verdict is a miss
# naming it.
proc ::tblk::one_step_lacking {bits lab} {
        set ok [::tblk::funclog 3 {} {} $bits]
        set t [string map [list " $lab\n" " ${lab}x\n"] $ok]
        expect_true {$t ne $ok} "$lab is in the log"
        set r [bv::func_log $t]
        expect_eq [bv::func_coverage $bits [dict get $r labels]] [list $lab] "the lacking step"
        set o [must_fail tclsh [file join $::T(root) scripts block verdict.tcl] func [::tblk::verdict_func lack $t]]
        expect_true {[regexp -line "MISS: functional: \\d+ NCL handshake steps, 0 mismatches; the sequence lacks 1 completion steps: $lab\$" $o]} "named: $o"
}

# the per-bit completion steps: one lacking (its label changed, every count
# right), the rest there: the verdict is a miss naming it; for the first,
# a middle and the last per-bit step, and on a register of 2 bits
test block/parse/func-one-per-bit-step-lacking {
    foreach {bits lab} {1 bit0_w0_data_missing 1 bit0_w1_data_complete 1 bit0_w1_null_complete
                        2 bit1_w10_null_refused 2 bit0_w11_data_missing_rfn} {
        ::tblk::one_step_lacking $bits $lab
    }
    # a log whose bits line says 3 while its steps try 2 bits: every step of
    # 3 bits lacks (3 bits alone and 3 sets of 2 bits, x 8 words x 8 kinds)
    set t [::tblk::funclog 3 {} {} 2 "FUNC bits 3"]
    expect_eq [llength [bv::func_coverage 3 [dict get [bv::func_log $t] labels]]] 384 "lacking steps (every step of 3 bits: 6 x 8 words x 8 kinds)"
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] func [::tblk::verdict_func lack2 $t]
}
# the steps of the sets of 2 .. NB-1 bits: one lacking (its label changed,
# every count right), the rest there: a miss naming it, for the first, a
# middle and the last step of the sets of a 3-bit register and a step of a
# 4-bit one; and a log with the bits alone but no larger set (the sequence
# before sets were tried): every step of the sets lacks
test block/parse/func-one-set-step-lacking {
    foreach {bits lab} {3 set011_w000_data_missing 3 set101_w010_null_refused 3 set110_w111_null_complete
                        4 set1011_w0110_data_refused} {
        ::tblk::one_step_lacking $bits $lab
    }
    foreach {bits n} {3 192 4 1280} {
        # 3 bits: 3 sets x 8 words x 8 kinds; 4 bits: 10 sets x 16 x 8
        set t [::tblk::funclog 3 {} {} $bits {} 0]
        set lack [bv::func_coverage $bits [dict get [bv::func_log $t] labels]]
        expect_eq [llength $lack] $n "lacking steps of the sets ($bits bits)"
        expect_eq [lsearch -all -inline -not -glob $lack set*] {} "only the sets' steps lack ($bits bits)"
        set o [must_fail tclsh [file join $::T(root) scripts block verdict.tcl] func [::tblk::verdict_func lack3 $t]]
        expect_true {[regexp "MISS: functional: \\d+ NCL handshake steps, 0 mismatches; the sequence lacks $n completion steps: set" $o]} "a miss: $o"
    }
    # a bit count past what the verdict enumerates (9): a miss naming it,
    # not a long run; at 8 it enumerates (no step given: every step lacks)
    set t [::tblk::funclog 3 {} {} 1 "FUNC bits 9"]
    set o [must_fail tclsh [file join $::T(root) scripts block verdict.tcl] func [::tblk::verdict_func bits9 $t]]
    expect_true {[regexp {verdict func: MISS: the log says 9 bits: the completion steps of more than 8 bits are not enumerated} $o]} "named: $o"
    expect_eq [llength [bv::func_coverage 8 {}]] [expr {8 * ((1 << 8) - 2) * (1 << 8)}] "8 bits: every step lacks"
}
test block/parse/func-unparsable {
    set ok [::tblk::funclog 4]
    foreach t [list "" "nothing\n" [::tblk::funclog 4 {} " "] \
                   [string map {"FUNC step 2 ok s2\n" ""} $ok] \
                   [string map {"FUNC step 1 ok s1\nFUNC step 2 ok s2\n" "FUNC step 2 ok s2\nFUNC step 1 ok s1\n"} $ok] \
                   [::tblk::funclog 4 {} "FUNC done steps 20 mismatches 1"] \
                   [::tblk::funclog 4 {} "FUNC done steps 21 mismatches 0"] \
                   [string map {"FUNC steps 20\n" ""} $ok] \
                   [string map {"FUNC bits 1\n" ""} $ok] \
                   [string map {"FUNC bits 1\n" "FUNC bits 1\nFUNC bits 1\n"} $ok] \
                   [string map {"FUNC bits 1\nFUNC step 0 ok s0\n" "FUNC step 0 ok s0\nFUNC bits 1\n"} $ok] \
                   [::tblk::funclog 4 {} {} 1 "FUNC bits 0"] \
                   [::tblk::funclog 4 {} {} 1 "FUNC bits x"] \
                   [string map {" ok s3\n" " ok s2\n"} $ok] \
                   "FUNC steps 0\nFUNC bits 1\nFUNC done steps 0 mismatches 0\n" \
                   "$ok\nFUNC garbage\n"] {
        if {![catch {bv::func_log $t}]} { error "accepted: [string range $t 0 80]" }
    }
    must_fail tclsh [file join $::T(root) scripts block verdict.tcl] func [file join $::T(scratch) block parse none.log]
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
    set k [slurp [file join $out drc klayout.lyrdb]]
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
# drc(fast) with the report still naming drc(full): only the lone-cell
# control shows it, and the step must fail on it
test block/drc/magic-fast-named-full {
    set dir [tree_copy block_magic_fast_named_full]
    apply_case $dir block/magic_fast_named_full.patch
    set d [::tblk::stepdir magic_fast_named_full [list $::tblk::top.gds]]
    set out [::tblk::make $dir block-drc-magic $d fail]
    expect_true {[string match "*Magic did not run the tap and latch-up rules*" $out]} "the failure names the control: $out"
}

# a kit that is not on this machine
test block/step/pnr-nokit {
    set d [::tblk::stepdir pnr_nokit {}]
    set out [::tblk::make $::T(root) block-pnr $d fail PDK=nokit]
    expect_true {[regexp {nokit} $out]} "the failure names the kit path"
}

# A router that stalls is a failure within a limit, never a wait: the same
# place-and-route step with a 2 s limit must fail, saying it stopped.
test block/step/pnr-time-limit-fails {
    set d [::tblk::stepdir pnr_limit {}]
    set o [::tblk::make $::T(root) block-pnr $d fail BLOCK_PNR_TIMEOUT=2]
    expect_true {[regexp {step failed} $o]} "the step names its failure"
}
