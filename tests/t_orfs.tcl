# The brthold library in OpenROAD-flow-scripts (mk/orfs.mk, orfs/): the demo
# design's flow run on the real tree and each check of its final outputs;
# the planted stock power grid (tests/cases/orfs/stock_pdn.patch), which the
# rail check must catch; each check on a removed or damaged input; the
# config fragment's variables; the CDL writer against the hand schematics;
# the route-report reader on synthetic inputs.
# Runs the flow twice (the real tree, the planted copy): a few minutes.
source [file join $::T(root) scripts orfs checks.tcl]
source [file join $::T(root) scripts lib schematic.tcl]

namespace eval ::torfs {}
set ::torfs::top brt_orfs_demo
set ::torfs::out [file join $::T(root) build orfs]
set ::torfs::res [file join $::torfs::out run results sky130hd $::torfs::top base]
set ::torfs::logs [file join $::torfs::out run logs sky130hd $::torfs::top base]
set ::torfs::reps [file join $::torfs::out run reports sky130hd $::torfs::top base]
set ::torfs::cells [string trim [exec make -s -C $::T(root) --no-print-directory print-cells]]
set ::torfs::views [file join $::T(root) build cells]
proc ::torfs::names {} {
    set n {}
    foreach c $::torfs::cells {
        lappend n [exec tclsh [file join $::T(root) scripts lib cellinfo.tcl] [file join $::T(root) cells $c cell.tcl] name]
    }
    return $n
}
# make TARGET in the real tree with extra variables; mode pass|fail
proc ::torfs::make {target mode args} {
    set cmd [list make -C $::T(root) --no-print-directory $target {*}$args]
    if {$mode eq "pass"} { return [sh {*}$cmd] }
    return [must_fail {*}$cmd]
}
# a scratch folder with copies of the real run's final outputs and route files
proc ::torfs::inputs {name} {
    set d [file join $::T(scratch) orfs $name]
    file delete -force $d
    file mkdir $d
    foreach {src dst} [list \
        [file join $::torfs::res 6_final.gds] 6_final.gds \
        [file join $::torfs::res 6_final.def] 6_final.def \
        [file join $::torfs::res 6_final.odb] 6_final.odb \
        [file join $::torfs::logs 5_2_route.json] 5_2_route.json \
        [file join $::torfs::logs 5_2_route.log] 5_2_route.log \
        [file join $::torfs::reps 5_route_drc.rpt] 5_route_drc.rpt] {
        if {![file exists $src]} { error "no $src: make orfs-flow has not run" }
        file copy $src [file join $d $dst]
    }
    return $d
}
# the check variables pointing at the copies in D
proc ::torfs::vars {d} {
    return [list ORFS_CHECK_DIR=[file join $d check] \
        ORFS_FINAL_GDS=[file join $d 6_final.gds] ORFS_FINAL_DEF=[file join $d 6_final.def] \
        ORFS_FINAL_ODB=[file join $d 6_final.odb] ORFS_ROUTE_JSON=[file join $d 5_2_route.json] \
        ORFS_ROUTE_LOG=[file join $d 5_2_route.log] ORFS_ROUTE_DRC=[file join $d 5_route_drc.rpt]]
}

# ================================================================ the real run
test orfs/flow {
    set o [::torfs::make orfs-flow pass]
    expect_true {[regexp {orfs-flow: flow took \d+ s} $o]} "flow time line"
    foreach f {6_final.gds 6_final.def 6_final.odb} {
        expect_true {[file size [file join $::torfs::res $f]] > 0} "$f written"
    }
    # each library cell is placed in the final design
    set def [slurp [file join $::torfs::res 6_final.def]]
    foreach n [::torfs::names] {
        expect_true {[regexp -line "^\\s*- \\S+ $n \\+ PLACED" $def]} "$n placed"
    }
    # the double-height rows are in the final DEF, in both orientations
    expect_true {[regexp -line {^ROW \S+ brthold_dbl \d+ \d+ N } $def]} "an N brthold_dbl row"
    expect_true {[regexp -line {^ROW \S+ brthold_dbl \d+ \d+ FS } $def]} "an FS brthold_dbl row"
    # the grid was built with the rows hidden, and they came back
    set pdnlog [slurp [file join $::torfs::logs 2_4_floorplan_pdn.log]]
    expect_true {[regexp {brt_rows: hid (\d+) rows.*brt_rows: restored \1 rows} $pdnlog]} "rows hidden and restored in the pdn step"
}
test orfs/check-route {
    set o [::torfs::make orfs-check-route pass]
    expect_true {[regexp {verdict orfs-route: PASS: 0 route violations \(metrics 0, report 0, log 0\)} $o]} "route verdict"
}
test orfs/check-rails {
    set o [::torfs::make orfs-check-rails pass]
    expect_true {[regexp {verdict rails: PASS: rails: (\d+) instances, (\d+) supply pin shapes, 0 wrong} $o -> ni ns]} "rails verdict"
    # every library cell's pins were judged: both VGND rails and the VPWR rail
    set rpt [slurp [file join $::torfs::out check rails.rpt]]
    foreach i {u_th23st u_th23ss u_th23cg u_th23cglp u_th22st u_th12} {
        set b [regexp -all -line "^OK   $i \\(\\S+\\): boundary y=\\d+ has " $rpt]
        expect_eq $b 3 "$i: row boundaries with a supply pin"
    }
}
test orfs/check-klayout {
    set o [::torfs::make orfs-check-klayout pass]
    expect_true {[regexp {verdict klayout-drc: PASS: KLayout sky130A_mr.drc \(feol beol offgrid\): 0 items} $o]} "KLayout verdict"
}
test orfs/check-lvs {
    set o [::torfs::make orfs-check-lvs pass]
    expect_true {[regexp "verdict lvs: PASS: LVS: Circuits match uniquely, no property errors, [llength $::torfs::cells] library cells compared as subcircuits" $o]} "LVS verdict"
}

# ================================================================ planted: the stock power grid
# The platform's pdn.tcl used as is: the flow may finish or stop at its own
# power-grid analysis; the final DEF is written either way, the router's
# count stays 0, and the rail check must fail on ground pins under the power
# net's rails, library cells among them.
test orfs/stock-pdn {
    set dir [tree_copy orfs_stock_pdn]
    apply_case $dir orfs/stock_pdn.patch
    set out [file join $::T(scratch) orfs stock_pdn]
    file delete -force $out
    set v [list ORFS_DIR=$out ORFS_VIEWS=$::torfs::views]
    catch {exec make -C $dir --no-print-directory orfs-flow {*}$v 2>@1} flow
    set fh [open [::T::logfile orfs/stock-pdn] a]; puts $fh $flow; close $fh
    set def [file join $out run results sky130hd $::torfs::top base 6_final.def]
    expect_true {[file exists $def]} "the planted run wrote its final DEF"
    set pdnlog [slurp [file join $out run logs sky130hd $::torfs::top base 2_4_floorplan_pdn.log]]
    expect_true {![regexp {brt_rows:} $pdnlog]} "no rows hidden in the planted run"
    sh make -C $dir --no-print-directory orfs-check-route {*}$v
    set o [must_fail make -C $dir --no-print-directory orfs-check-rails {*}$v]
    expect_true {[regexp {verdict rails: MISS: rails: \d+ instances, \d+ supply pin shapes, ([1-9]\d*) wrong} $o]} "pins on the wrong rail counted"
    set rpt [slurp [file join $out check rails.rpt]]
    expect_true {[regexp -line {^BAD  u_th\S+ VGND met1 .*touches rail of VPWR} $rpt]} "a library cell's VGND rail under VPWR"
}

# orfs/pdn.tcl without its restore step (POST_PDN_TCL unset): the flow stops
# at the power-grid step with orfs/pdn.tcl's own message
test orfs/no-post-pdn {
    set dir [tree_copy orfs_no_post_pdn]
    apply_case $dir orfs/no_post_pdn.patch
    set out [file join $::T(scratch) orfs no_post_pdn]
    file delete -force $out
    set o [must_fail make -C $dir --no-print-directory orfs-flow ORFS_DIR=$out ORFS_VIEWS=$::torfs::views]
    set log [file join $out run logs sky130hd $::torfs::top base 2_4_floorplan_pdn.log]
    expect_true {[file exists $log]} "the flow reached its pdn step"
    expect_true {[string match "*POST_PDN_TCL must be*" [slurp $log]]} "orfs/pdn.tcl names the missing restore step"
    expect_true {![file exists [file join $out run results sky130hd $::torfs::top base 6_final.def]]} "no final DEF"
}

# ================================================================ removed or damaged inputs
test orfs/input/route-metrics-removed {
    set d [::torfs::inputs route_nojson]
    file delete [file join $d 5_2_route.json]
    set o [::torfs::make orfs-check-route fail {*}[::torfs::vars $d]]
    expect_true {[regexp {MISS: no file} $o]} "named as missing"
}
test orfs/input/route-metrics-garbled {
    set d [::torfs::inputs route_badjson]
    truncate [file join $d 5_2_route.json]
    ::torfs::make orfs-check-route fail {*}[::torfs::vars $d]
}
test orfs/input/route-log-cut {
    set d [::torfs::inputs route_logcut]
    set t [slurp [file join $d 5_2_route.log]]
    spit [file join $d 5_2_route.log] [string range $t 0 [string first "Number of violations" $t]-1]
    ::torfs::make orfs-check-route fail {*}[::torfs::vars $d]
}
test orfs/input/rails-def-garbled {
    set d [::torfs::inputs rails_defline]
    # one component line dropped: OpenROAD would read the rest
    drop_line [file join $d 6_final.def] {^\s*- u_th12 }
    set o [::torfs::make orfs-check-rails fail {*}[::torfs::vars $d]]
    expect_true {[regexp {COMPONENTS declares \d+ items, holds \d+} $o]} "the dropped line is found"
}
# each check with one input removed or cut in half: the check must fail
foreach {name check file damage} {
    route-report-removed   orfs-check-route    5_route_drc.rpt  removed
    rails-def-removed      orfs-check-rails    6_final.def      removed
    rails-def-cut          orfs-check-rails    6_final.def      cut
    klayout-gds-removed    orfs-check-klayout  6_final.gds      removed
    klayout-gds-cut        orfs-check-klayout  6_final.gds      cut
    lvs-gds-removed        orfs-check-lvs      6_final.gds      removed
} {
    test orfs/input/$name [list apply {{name check file damage} {
        set d [::torfs::inputs $name]
        if {$damage eq "removed"} { file delete [file join $d $file] } else { truncate [file join $d $file] }
        ::torfs::make $check fail {*}[::torfs::vars $d]
    }} $name $check $file $damage]
}
test orfs/input/lvs-gds-cut {
    set d [::torfs::inputs lvs_gdscut]
    truncate [file join $d 6_final.gds]
    set o [::torfs::make orfs-check-lvs fail {*}[::torfs::vars $d]]
    expect_true {[regexp {cut short|bad record length} $o]} "the cut GDS is named as such"
}
test orfs/input/lvs-odb-garbled {
    set d [::torfs::inputs lvs_badodb]
    truncate [file join $d 6_final.odb]
    ::torfs::make orfs-check-lvs fail {*}[::torfs::vars $d]
}
# the umbrella target fails when one check fails, and still runs the others
test orfs/input/check-all-one-missing {
    set d [::torfs::inputs all_nogds]
    file delete [file join $d 6_final.gds]
    set o [::torfs::make orfs-check fail {*}[::torfs::vars $d]]
    expect_true {[regexp {verdict orfs-route: PASS} $o]} "route still judged"
    expect_true {[regexp {verdict rails: PASS} $o]} "rails still judged"
    expect_true {[regexp {orfs-check: MISS at orfs-check-klayout} $o]} "klayout named"
    expect_true {[regexp {orfs-check: MISS at orfs-check-lvs} $o]} "lvs named"
}

# ================================================================ the config fragment
proc ::torfs::orfs_print {var args} {
    set work [file join $::T(scratch) orfs print]
    file mkdir $work
    set o [sh make -s -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $::T(root) orfs design config.mk] WORK_HOME=$work {*}$args print-$var]
    if {![regexp -line "^$var: (.*)$" $o -> v]} { error "no '$var: ' line in: $o" }
    return [string trim $v]
}
test orfs/config/variables {
    set lefs [::torfs::orfs_print ADDITIONAL_LEFS]
    set want [list [file join $::T(root) tech brthold.lef]]
    foreach c $::torfs::cells n [::torfs::names] { lappend want [file join $::torfs::views $c $n.lef] }
    expect_eq [lrange $lefs 0 [llength $want]-1] $want "ADDITIONAL_LEFS: the site LEF first, then each cell"
    set gds [::torfs::orfs_print ADDITIONAL_GDS]
    foreach c $::torfs::cells n [::torfs::names] {
        expect_true {[lsearch -exact $gds [file join $::torfs::views $c $n.gds]] >= 0} "$n GDS"
    }
    expect_eq [::torfs::orfs_print ADDITIONAL_SITES] brthold_dbl "ADDITIONAL_SITES"
    expect_eq [::torfs::orfs_print ADDITIONAL_LIBS] [file join $::T(root) lib brthold__tt_025C_1v80.lib] "ADDITIONAL_LIBS"
    expect_eq [::torfs::orfs_print PDN_TCL] [file join $::T(root) orfs pdn.tcl] "PDN_TCL"
    expect_eq [::torfs::orfs_print POST_PDN_TCL] [file join $::T(root) orfs pdn_post.tcl] "POST_PDN_TCL"
}
# one cell fewer in the list: that cell's views are left out
test orfs/config/cell-list {
    set short [lrange $::torfs::cells 0 end-1]
    set lefs [::torfs::orfs_print ADDITIONAL_LEFS BRTHOLD_CELLS=$short]
    expect_eq [llength [lsearch -all $lefs *brthold__*]] [llength $short] "one LEF a listed cell"
}
test orfs/config/views-missing {
    set work [file join $::T(scratch) orfs print]
    set o [must_fail make -s -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $::T(root) orfs design config.mk] WORK_HOME=$work \
        BRTHOLD_VIEWS=[file join $::T(scratch) orfs noviews] print-ADDITIONAL_LEFS]
    expect_true {[regexp {brthold: missing views} $o]} "missing views named"
}
test orfs/design/cells-listed {
    ::torfs::make orfs-design-cells pass
    ::torfs::make orfs-design-cells fail CELLS=[lrange $::torfs::cells 1 end]
}

# ================================================================ CDL
test orfs/cdl/against-schematics {
    set out [file join $::T(scratch) orfs cdl brthold.cdl]
    file mkdir [file dirname $out]
    sh make -C $::T(root) --no-print-directory orfs-cdl ORFS_CDL=$out
    # read the CDL back: one .SUBCKT a cell; ports, terminals, model, W, L
    set text [slurp $out]
    foreach c $::torfs::cells n [::torfs::names] {
        set sch [schematic::load [file join $::T(root) cells $c $n.spice] $n]
        if {![regexp "\\.SUBCKT $n (\[^\n\]*)\n\\*\\.PININFO (\[^\n\]*)\n(.*?)\n\\.ENDS $n" $text -> ports info body]} {
            error "no .SUBCKT $n in the CDL"
        }
        source [file join $::T(root) cells $c cell.tcl]
        expect_eq $ports [dict get $cell ports] "$n ports"
        foreach p [dict get $cell ports] {
            set dir [expr {$p in [dict get $cell outputs] ? "O" : "I"}]
            expect_true {[lsearch -exact $info $p:$dir] >= 0} "$n PININFO $p:$dir"
        }
        set lines [split $body \n]
        expect_eq [llength $lines] [dict size [dict get $sch devices]] "$n device count"
        foreach l $lines {
            if {![regexp {^M(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) m=1 w=(\S+) l=(\S+) mult=1$} $l -> d n1 n2 n3 n4 m w ll]} {
                error "$n: device line not in the kit's form: $l"
            }
            set s [dict get $sch devices $d]
            expect_eq [list $n1 $n2 $n3 $n4] [dict get $s nets] "$n $d terminals"
            expect_eq sky130_fd_pr__$m [dict get $s model] "$n $d model"
            expect_near $w [dict get $s w] 0 1e-9 "$n $d W"
            expect_near $ll [dict get $s l] 0 1e-9 "$n $d L"
        }
    }
}
# a schematic whose port order differs from its definition: the writer fails
test orfs/cdl/schematic-ports-swapped {
    set root [file join $::T(scratch) orfs cdl_swapped]
    file delete -force $root
    set c [lindex $::torfs::cells 0]
    set n [lindex [::torfs::names] 0]
    file mkdir [file join $root cells $c]
    file copy [file join $::T(root) cells $c cell.tcl] [file join $root cells $c cell.tcl]
    set t [slurp [file join $::T(root) cells $c $n.spice]]
    expect_eq [regsub "(\\.subckt $n) A B " $t {\1 B A } t] 1 "ports swapped"
    spit [file join $root cells $c $n.spice] $t
    set o [must_fail tclsh [file join $::T(root) scripts orfs cdl.tcl] [file join $root out.cdl] $root $c]
    expect_true {[regexp {differ from the definition} $o]} "named"
    expect_true {![file exists [file join $root out.cdl]]} "nothing written"
}
test orfs/cdl/schematic-removed {
    set root [file join $::T(scratch) orfs cdl_nospice]
    file delete -force $root
    set c [lindex $::torfs::cells 0]
    file mkdir [file join $root cells $c]
    file copy [file join $::T(root) cells $c cell.tcl] [file join $root cells $c cell.tcl]
    must_fail tclsh [file join $::T(root) scripts orfs cdl.tcl] [file join $root out.cdl] $root $c
}

# ================================================================ the route reader, synthetic
test orfs/route-proc/json {
    expect_eq [orfsck::route_json {{"detailedroute__route__drc_errors": 0}}] 0 "zero"
    expect_eq [orfsck::route_json {{"a": 1, "detailedroute__route__drc_errors": 3}}] 3 "three"
    set cut [string range {{"detailedroute__route__drc_errors": 0}} 0 20]
    foreach bad [list {{"a": 0}} {{"detailedroute__route__drc_errors": "x"}} \
                     {{"detailedroute__route__drc_errors": -1}} {[0]} $cut] {
        if {![catch {orfsck::route_json $bad}]} { error "accepted: $bad" }
    }
}
test orfs/route-proc/report {
    expect_eq [orfsck::route_report ""] 0 "empty report"
    set two "violation type: Short\n\tsrcs: net1 net2 \n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\nviolation type: Metal Spacing\n\tsrcs: net3 \n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n"
    expect_eq [orfsck::route_report $two] 2 "two violations"
    foreach bad [list "something else\n" "\tsrcs: net1\n" "$two garbage line\n"] {
        if {![catch {orfsck::route_report $bad}]} { error "accepted: $bad" }
    }
}
# the last count of the log is the router's result, whichever is larger
test orfs/route-proc/log-last-count {
    set tail "\nTotal wire length = 10 um.\n"
    expect_eq [orfsck::route_log "Number of violations = 7.\nNumber of violations = 0.$tail"] 0 "7 then 0"
    expect_eq [orfsck::route_log "Number of violations = 0.\nNumber of violations = 7.$tail"] 7 "0 then 7"
    if {![catch {orfsck::route_log "Total wire length = 1 um."}]} { error "a log without counts was accepted" }
    if {![catch {orfsck::route_log "Number of violations = 0."}]} { error "a log without the summary was accepted" }
}
test orfs/route-proc/verdict {
    set j0 {{"detailedroute__route__drc_errors": 0}}
    set j1 {{"detailedroute__route__drc_errors": 1}}
    set r1 "violation type: Short\n\tsrcs: a b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    set l0 "Number of violations = 0.\nTotal wire length = 1 um.\n"
    set l1 "Number of violations = 1.\nTotal wire length = 1 um.\n"
    expect_eq [dict get [orfsck::route_verdict $j0 "" $l0] ok] 1 "all zero passes"
    expect_eq [dict get [orfsck::route_verdict $j1 $r1 $l1] ok] 0 "one violation fails"
    # counts that disagree are a miss whichever source says 0
    foreach {j r l} [list $j0 $r1 $l0  $j1 "" $l1  $j1 $r1 $l0  $j0 "" $l1] {
        if {![catch {orfsck::route_verdict $j $r $l}]} { error "disagreeing counts accepted" }
    }
}
