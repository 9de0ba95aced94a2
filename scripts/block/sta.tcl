# sta.tcl -- OpenSTA timing of the routed block at one corner, with the
# corner's OpenRCX parasitics:   sta -no_splash -exit sta.tcl
# Environment: CORNER_TABLE (build/block/corners.txt), CORNER (its name),
# STA_NETLIST (routed Verilog), STA_SDC, STA_SPEF, STA_TOP, STA_SUMMARY (the
# summary the verdict reads), STA_REPORT (the readable report),
# STA_GROUP_CAP and STA_ENDPOINT_CAP (the path counts of the enumeration
# below: report_checks -group_path_count, -endpoint_path_count).
# The corner's Liberty files come from the corner table: the kit's, and the
# library's (at ss its tt Liberty stands in; the summary says so).
# The summary has one "endpoint setup|hold PIN SLACK" line an endpoint (ns;
# the least slack of the paths to PIN), OpenSTA's own "worst setup|hold WS"
# (its worst slack), limit violation counts, the drivers without
# parasitics, and the NCL paths' figures (ns). The delay of an NCL path is
# its data arrival less the arrival at its launching point (the launching
# flop's Q; an input port for a path from a port); an NCL path is a max path
# that passes a brthold cell. Every max path is listed (report_checks
# -path_delay max with the two counts above, read by
# scripts/block/nclpath.tcl, each path's endpoint, launching pin, data
# arrival, launch arrival and slack compared with OpenSTA's path objects of
# the same enumeration); the step fails when the paths listed reach either
# count, since nothing then proves that every path was listed:
#   max_paths N group_cap G endpoint_cap E most_to_one_endpoint K
#       N max paths listed, K of them to one endpoint (the most)
#   ncl_path ENDPOINT DELAY SLACK LAUNCH EDGE STAGES   for each endpoint
#       reached by an NCL path, the longest NCL path to it: DELAY its delay,
#       SLACK its slack, LAUNCH and EDGE its launching pin and transition
#       (rise|fall), STAGES the brthold instances on it (inst:master,
#       comma-separated)
#   ncl_through MASTER ARC INST DELAY SLACK ENDPOINT   for each brthold
#       master the block instances: ARC the greatest input-to-output delay
#       of an instance of MASTER on any NCL path (its arrival at the output
#       point less that at the input point before), INST that instance;
#       DELAY, SLACK and ENDPOINT those of the longest NCL path through an
#       instance of MASTER (not always the path of the greatest arc)
# scripts/block/verdict.tcl judges it.
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"; exit 2
    }
    return $::env($name)
}
foreach v {CORNER_TABLE CORNER STA_NETLIST STA_SDC STA_SPEF STA_TOP STA_SUMMARY STA_REPORT
           STA_GROUP_CAP STA_ENDPOINT_CAP} {
    set $v [need $v]
}
foreach v {STA_GROUP_CAP STA_ENDPOINT_CAP} {
    if {![string is integer -strict [set $v]] || [set $v] < 1} { puts stderr "sta.tcl: $v is not a count"; exit 2 }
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
# one path an endpoint (its least slack); the group count caps the
# endpoints listed, and reaching it fails as below
foreach {role mm} {setup max hold min} {
    set pes [find_timing_paths -path_delay $mm -group_path_count $STA_GROUP_CAP \
                 -endpoint_path_count 1 -unique_paths_to_endpoint]
    if {[llength $pes] >= $STA_GROUP_CAP} {
        puts stderr "sta.tcl: [llength $pes] $role endpoints, the group count $STA_GROUP_CAP: the enumeration may have been cut"
        exit 2
    }
    foreach pe $pes {
        set pin [get_full_name [[$pe vertex] pin]]
        lappend sum "endpoint $role $pin [format %.5f [expr {[$pe slack] * 1e9}]]"
    }
    lappend sum "worst $role [format %.5f [worst_slack -$mm]]"
}
source [file join [file dirname [file normalize [info script]]] nclpath.tcl]
if {[catch {
    set masters {}
    foreach c [get_cells *] {
        set m [get_property $c ref_name]
        if {[string match brthold__* $m] && $m ni $masters} { lappend masters $m }
    }
    set masters [lsort $masters]
    set enum [list -path_delay max -group_path_count $STA_GROUP_CAP -endpoint_path_count $STA_ENDPOINT_CAP]
    # every max path as OpenSTA's path objects first (a later report_checks
    # frees them): endpoint, data arrival, launching pin and its arrival,
    # slack (ns)
    set objs {}
    foreach pe [find_timing_paths {*}$enum] {
        set sp [[$pe path] start_path]
        lappend objs [list [get_full_name [$pe pin]] [expr {[$pe data_arrival_time] * 1e9}] \
                          [get_full_name [$sp pin]] [expr {[$sp arrival] * 1e9}] [expr {[$pe slack] * 1e9}]]
    }
    # the same enumeration as text, each point's arrival to 1e-6 ns
    sta::redirect_string_begin
    set code [catch {report_checks {*}$enum -format full -fields {input_pins} -digits 6} err]
    set txt [sta::redirect_string_end]
    if {$code} { error "report_checks: $err" }
    set paths [ncl::report_paths $txt]
    ncl::agree $paths $objs 1e-5
    lassign [ncl::complete $paths $STA_GROUP_CAP $STA_ENDPOINT_CAP] n most
    lappend sum "max_paths $n group_cap $STA_GROUP_CAP endpoint_cap $STA_ENDPOINT_CAP most_to_one_endpoint $most"
    set long [ncl::longest $paths]
    # longest first, equal ones by endpoint name
    set order {}
    dict for {e v} $long { lappend order [list $e [lindex $v 0]] }
    foreach ev [lsort -real -decreasing -index 1 [lsort -index 0 $order]] {
        set e [lindex $ev 0]
        lassign [dict get $long $e] delay slack lpin lrf stages
        lappend sum [format "ncl_path %s %.5f %.5f %s %s %s" $e $delay $slack $lpin $lrf [join $stages ,]]
    }
    set thr [ncl::through $paths]
    foreach m $masters {
        if {![dict exists $thr $m]} { error "no max path passes an instance of $m" }
        lassign [dict get $thr $m] arc inst delay slack end
        lappend sum [format "ncl_through %s %.5f %s %.5f %.5f %s" $m $arc $inst $delay $slack $end]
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
    puts "\n# the path of least slack through a $m output (report_checks -through; the"
    puts "# longest NCL path through it is the summary's ncl_through line)"
    report_checks -path_delay max -digits 3 -through [get_pins -of_objects [get_cells -filter "ref_name == $m"] -filter "direction == output"]
}
report_check_types -max_slew -max_capacitance -max_fanout
report_parasitic_annotation -report_unannotated
report_tns
report_wns
sta::redirect_file_end
puts "sta.tcl: corner $CORNER done"
