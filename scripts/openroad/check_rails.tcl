# check_rails.tcl -- check every supply pin of the routed block against the
# rail it sits on, from the routed DEF (not from the flow's own report).
#   openroad -no_splash -exit check_rails.tcl
# Environment: TECH_LEF KIT_LEF SITE_LEF (LEF views), CELL_LEFS (the library
# cells' LEFs, a space-separated list), RAIL_DEF (the
# routed DEF to check), RAIL_REPORT (report file to write).
# Each VGND/VPWR pin shape of every instance (both VGND rails of a
# double-height cell included) must lie on a met1 rail of its own net and
# touch no rail of the other; VNB/VPB must be on VGND/VPWR; every row boundary
# an instance spans must carry a supply pin shape. Exit 0 only when all pass.
source [file join [file dirname [file normalize [info script]]] .. block railcheck.tcl]
source [file join [file dirname [file normalize [info script]]] .. block whole.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "check_rails: $name is not set"; exit 2
    }
    return $::env($name)
}
foreach v {TECH_LEF KIT_LEF SITE_LEF RAIL_DEF} {
    set f [need $v]
    if {![file exists $f]} { puts stderr "check_rails: missing $v file $f"; exit 2 }
}
foreach f [need CELL_LEFS] {
    if {![file exists $f]} { puts stderr "check_rails: missing cell LEF $f"; exit 2 }
}
set report [need RAIL_REPORT]
if {[catch {def_whole_file $::env(RAIL_DEF)} whole]} {
    puts stderr "check_rails: $::env(RAIL_DEF): $whole"; exit 2
}
foreach v {TECH_LEF KIT_LEF SITE_LEF} { read_lef $::env($v) }
foreach f $::env(CELL_LEFS) { read_lef $f }
if {[catch {read_def $::env(RAIL_DEF)} err]} {
    puts stderr "check_rails: cannot read $::env(RAIL_DEF): $err"; exit 2
}
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} { puts stderr "check_rails: no block in DEF"; exit 2 }
if {[llength [$block getInsts]] != [dict get $whole COMPONENTS]} {
    puts stderr "check_rails: read [llength [$block getInsts]] instances, the DEF declares [dict get $whole COMPONENTS]"; exit 2
}

set row_h 0
foreach lib [[ord::get_db] getLibs] {
    set s [$lib findSite unithd]
    if {$s ne "NULL" && $s ne ""} { set row_h [$s getHeight] }
}

set insts {}
set pins {}
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set bb [$inst getBBox]
    lappend insts [list [$inst getName] [$m getName] [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]]
    foreach it [$inst getITerms] {
        set st [$it getSigType]
        if {$st ne "POWER" && $st ne "GROUND"} continue
        set n [$it getNet]
        set net [expr {$n eq "NULL" ? "(none)" : [$n getName]}]
        set pn [[$it getMTerm] getName]
        foreach g [$it getGeometries] {
            lassign $g layer r
            lappend pins [list [$inst getName] $pn $net [$layer getName] \
                [$r xMin] [$r yMin] [$r xMax] [$r yMax]]
        }
    }
}
set rails {}
foreach net [$block getNets] {
    if {![$net isSpecial]} continue
    foreach sw [$net getSWires] {
        foreach w [$sw getWires] {
            if {[$w isVia]} continue
            lappend rails [list [$net getName] [[$w getTechLayer] getName] \
                [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
        }
    }
}
set expect {VGND VGND VNB VGND VPWR VPWR VPB VPWR}
if {[catch {rail_verdict $insts $pins $rails $expect {met1} $row_h} v]} {
    puts stderr "check_rails: $v"; exit 2
}
set fh [open $report w]
puts $fh "# supply-rail check of $::env(RAIL_DEF)"
puts $fh [join [dict get $v lines] \n]
puts $fh "rails: [llength $insts] instances, [dict get $v checked] supply pin shapes, [dict get $v bad] wrong"
close $fh
puts "rails: [llength $insts] instances, [dict get $v checked] supply pin shapes, [dict get $v bad] wrong"
set shown 0
foreach l [dict get $v lines] {
    if {[string match BAD* $l] && [incr shown] <= 20} { puts $l }
}
if {$shown > 20} { puts "... [expr {$shown-20}] more in $report" }
exit [expr {[dict get $v bad] ? 1 : 0}]
