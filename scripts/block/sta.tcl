# sta.tcl -- OpenSTA timing of the routed block at one corner, with the
# corner's OpenRCX parasitics:   sta -no_splash -exit sta.tcl
# Environment: CORNER_TABLE (build/block/corners.txt), CORNER (its name),
# STA_NETLIST (routed Verilog), STA_SDC, STA_SPEF, STA_TOP, STA_SUMMARY (the
# summary the verdict reads), STA_REPORT (the readable report).
# The corner's Liberty files come from the corner table: the kit's, and the
# library's (at ss its tt Liberty stands in; the summary says so).
# The summary has one "endpoint setup|hold PIN SLACK" line an endpoint (ns),
# OpenSTA's own "worst setup|hold WS", limit violation counts, the drivers
# without parasitics, and the NCL paths' delays (ns, from OpenSTA's JSON path
# reports):
#   ncl_path ENDPOINT DELAY SLACK STAGES   the worst max path to each setup
#       endpoint whose path passes a brthold cell: DELAY is its data arrival
#       less the arrival at its first point (the launching flop's Q), STAGES
#       the brthold instances on it (inst:master, comma-separated)
#   ncl_through MASTER ARC INST DELAY SLACK   the worst max path through an
#       output of any instance of MASTER: ARC is that instance's input-to-Z
#       delay on the path, DELAY and SLACK as above
# scripts/block/verdict.tcl judges it.
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"; exit 2
    }
    return $::env($name)
}
foreach v {CORNER_TABLE CORNER STA_NETLIST STA_SDC STA_SPEF STA_TOP STA_SUMMARY STA_REPORT} {
    set $v [need $v]
}
foreach f [list $CORNER_TABLE $STA_NETLIST $STA_SDC $STA_SPEF] {
    if {![file readable $f]} { puts stderr "sta.tcl: cannot read $f"; exit 2 }
}
file delete -force $STA_SUMMARY $STA_REPORT
set row {}
set fh [open $CORNER_TABLE]
foreach line [split [read $fh] \n] {
    if {[lindex $line 0] eq "corner" && [lindex $line 1] eq $CORNER} { set row [lrange $line 2 end] }
}
close $fh
if {$row eq ""} { puts stderr "sta.tcl: corner $CORNER is not in $CORNER_TABLE"; exit 2 }
foreach k {kitlib celllib celllib_corner} {
    if {![dict exists $row $k]} { puts stderr "sta.tcl: corner $CORNER has no $k"; exit 2 }
}
package require json
read_liberty [dict get $row kitlib]
read_liberty [dict get $row celllib]
read_verilog $STA_NETLIST
link_design $STA_TOP
read_sdc $STA_SDC
set_propagated_clock [all_clocks]
read_spef $STA_SPEF

set sum {}
lappend sum "corner $CORNER"
lappend sum "kitlib [file tail [dict get $row kitlib]]"
lappend sum "celllib [file tail [dict get $row celllib]] celllib_corner [dict get $row celllib_corner]"
lappend sum "spef [file tail $STA_SPEF]"
foreach {role mm} {setup max hold min} {
    foreach pe [find_timing_paths -path_delay $mm -group_path_count 100000 \
                    -endpoint_path_count 1 -unique_paths_to_endpoint] {
        set pin [get_full_name [[$pe vertex] pin]]
        lappend sum "endpoint $role $pin [format %.5f [expr {[$pe slack] * 1e9}]]"
    }
    lappend sum "worst $role [format %.5f [worst_slack -$mm]]"
}
# NCL paths: OpenSTA's JSON report of one path (report_checks ARGS)
proc path_json {args} {
    sta::redirect_string_begin
    set code [catch {report_checks {*}$args -path_delay max -format json} err]
    set t [sta::redirect_string_end]
    if {$code} { error "report_checks $args: $err" }
    set checks [dict get [json::json2dict $t] checks]
    if {[llength $checks] != 1} { error "report_checks $args gave [llength $checks] paths, not 1" }
    return [lindex $checks 0]
}
source [file join [file dirname [file normalize [info script]]] nclpath.tcl]
if {[catch {
    set masters {}
    foreach c [get_cells *] {
        set m [get_property $c ref_name]
        if {[string match brthold__* $m] && $m ni $masters} { lappend masters $m }
    }
    set masters [lsort $masters]
    # the endpoints first: report_checks frees the path ends found here
    set eps {}
    foreach pe [find_timing_paths -path_delay max -group_path_count 100000 \
                    -endpoint_path_count 1 -unique_paths_to_endpoint] {
        lappend eps [[$pe vertex] pin]
    }
    foreach pobj $eps {
        set pin [get_full_name $pobj]
        lassign [ncl::of_path [path_json -to $pobj]] delay slack stages
        if {![llength $stages]} continue
        lappend sum [format "ncl_path %s %.5f %.5f %s" $pin $delay $slack [join $stages ,]]
    }
    foreach m $masters {
        set outs [get_pins -of_objects [get_cells -filter "ref_name == $m"] -filter "direction == output"]
        lassign [ncl::of_path [path_json -through $outs]] delay slack stages arcs
        set best [ncl::worst_arc $arcs $m]
        if {$best eq ""} { error "the worst path through $m has no $m stage" }
        lappend sum [format "ncl_through %s %.5f %s %.5f %.5f" $m [lindex $best 1] [lindex $best 0] $delay $slack]
    }
} err]} {
    puts stderr "sta.tcl: NCL path report: $err"; exit 2
}
# limits from the SDC: report_check_types first (the count functions need it)
set rep [open $STA_REPORT w]
puts $rep "# OpenSTA, routed block $STA_TOP, corner $CORNER, parasitics [file tail $STA_SPEF]"
puts $rep "# Liberty: [file tail [dict get $row kitlib]], [file tail [dict get $row celllib]]"
if {[dict get $row celllib_corner] ne $CORNER} {
    puts $rep "# NOTE: no $CORNER Liberty of the brthold cells exists (the slow-corner Liberty is on the"
    puts $rep "# unmet list); its [dict get $row celllib_corner] Liberty stands in, so these figures are not a sign-off figure."
}
close $rep
set rcmd [list report_check_types -max_slew -max_capacitance -max_fanout -violators]
set out [{*}$rcmd]
lappend sum "limit max_slew [sta::max_slew_violation_count]"
lappend sum "limit max_capacitance [sta::max_capacitance_violation_count]"
lappend sum "limit max_fanout [sta::max_fanout_violation_count]"
# drivers left without parasitics: those of nets that have loads count
set unann 0
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set txt [sta::redirect_string_end]
set in_list 0
foreach l [split $txt \n] {
    if {[regexp {^Found (\d+) unannotated drivers} $l]} { set in_list 1; continue }
    if {[regexp {^Found} $l]} { set in_list 0; continue }
    if {!$in_list || [string trim $l] eq ""} continue
    set d [string trim $l]
    set pins [get_pins -quiet $d]
    if {[llength $pins]} {
        set nets [get_nets -quiet -of_objects $pins]
    } else {
        set nets [get_nets -quiet $d]
    }
    set loads 0
    foreach n $nets {
        foreach p [get_pins -quiet -of_objects $n] {
            if {[get_property $p direction] eq "input"} { incr loads }
        }
    }
    if {$loads} { incr unann; lappend sum "unannotated $d" }
}
lappend sum "unannotated_count $unann"
set fh [open $STA_SUMMARY w]
puts $fh [join $sum \n]
close $fh
# the readable report
sta::redirect_file_append_begin $STA_REPORT
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
foreach m $masters {
    puts "\n# worst path through a $m output"
    report_checks -path_delay max -digits 3 -through [get_pins -of_objects [get_cells -filter "ref_name == $m"] -filter "direction == output"]
}
report_check_types -max_slew -max_capacitance -max_fanout
report_parasitic_annotation -report_unannotated
report_tns
report_wns
sta::redirect_file_end
puts "sta.tcl: corner $CORNER done"
