#!/usr/bin/env tclsh
# checks.tcl -- the route verdict of the OpenROAD-flow-scripts run (`make
# orfs-check-route`), from the flow's own outputs. Plain Tcl + tcllib json;
# the procs are tested directly by tests/t_orfs.tcl on synthetic inputs.
#   tclsh scripts/orfs/checks.tcl route METRICS_JSON DRC_REPORT ROUTE_LOG
# METRICS_JSON  the flow's metrics of the detailed route step (5_2_route.json):
#               detailedroute__route__drc_errors
# DRC_REPORT    the router's violation report (detailed_route -output_drc,
#               5_route_drc.rpt): one "violation type:" line a violation;
#               empty when there is none, but it must exist
# ROUTE_LOG     the step's log (5_2_route.log): its last "Number of
#               violations = N." line is the router's final count
# Prints one line; exits 0 when all three say 0, 1 otherwise (a missing or
# unreadable input, or counts that disagree, are a miss).
package require json

namespace eval orfsck {}

proc orfsck::read_file {path {may_be_empty 0}} {
    if {![file exists $path]} { error "no file $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    if {!$may_be_empty && [string trim $t] eq ""} { error "empty file $path" }
    return $t
}

# the router's count in the metrics JSON
proc orfsck::route_json {text} {
    if {[catch {json::json2dict $text} d]} { error "route metrics do not parse as JSON: $d" }
    if {[catch {dict size $d}]} { error "route metrics are not a JSON object" }
    set k detailedroute__route__drc_errors
    if {![dict exists $d $k]} { error "route metrics have no $k" }
    set n [dict get $d $k]
    if {![string is integer -strict $n] || $n < 0} { error "route metrics: $k is '$n', not a count" }
    return $n
}

# violations listed in the router's report: each starts with a
# "violation type:" line, followed by indented srcs/bbox/congestion lines
proc orfsck::route_report {text} {
    set n 0
    set inside 0
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^violation type:\s*\S} $l]} { incr n; set inside 1; continue }
        if {$inside && [regexp {^\s+(srcs:|bbox\s*=|congestion information:|comment:)} $l]} continue
        error "unparsed line in the route report: $l"
    }
    return $n
}

# the last "Number of violations = N." of the detailed route log; errors
# when there is none or the log does not show the router finishing
proc orfsck::route_log {text} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {![llength $counts]} { error "no 'Number of violations' line in the route log" }
    if {![regexp {Total wire length = } $text]} { error "the route log does not reach the router's wire-length summary" }
    return [lindex $counts end]
}

# verdict: dict with ok (1 when every count is 0 and they agree), msg
proc orfsck::route_verdict {json rpt log} {
    set j [orfsck::route_json $json]
    set r [orfsck::route_report $rpt]
    set g [orfsck::route_log $log]
    set fig "metrics $j, report $r, log $g"
    if {$j != $r || $j != $g} { error "route violation counts disagree ($fig)" }
    return [dict create ok [expr {$j == 0}] n $j msg "$j route violations ($fig)"]
}

proc orfsck::main {argv} {
    set mode [lindex $argv 0]
    if {[catch {
        switch -- $mode {
            route {
                lassign [lrange $argv 1 end] jf rf lf
                if {$jf eq "" || $rf eq "" || $lf eq ""} { error "usage: checks.tcl route JSON REPORT LOG" }
                set v [orfsck::route_verdict [orfsck::read_file $jf] [orfsck::read_file $rf 1] [orfsck::read_file $lf]]
            }
            default { error "unknown mode '$mode'" }
        }
    } err]} {
        puts "verdict orfs-$mode: MISS: $err"
        return 1
    }
    puts "verdict orfs-$mode: [expr {[dict get $v ok] ? "PASS" : "MISS"}]: [dict get $v msg]"
    return [expr {![dict get $v ok]}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [orfsck::main $::argv]
}
