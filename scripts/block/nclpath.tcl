# nclpath.tcl -- the NCL path figures of the block's timing report, from
# OpenSTA's JSON path reports (report_checks -format json, read with tcllib
# json). Plain Tcl, sourced by scripts/block/sta.tcl inside OpenSTA and by
# tests/t_block.tcl in tclsh on synthetic paths.
#
# ncl::of_path P  P: one path of the report's "checks" list (a dict with
#   source_path, a list of points each with instance, cell, pin, arrival (s);
#   data_arrival_time and slack (s)). Returns {delay slack stages arcs}:
#   delay  data arrival less the arrival at the path's first point (the
#          launching flop's Q), ns
#   slack  ns
#   stages the brthold instances on the path, in order, as inst:master
#   arcs   dict inst -> {master delay}: each brthold instance's input-to-
#          output delay on the path (the arrival at its output point less
#          that at its input point just before), ns
#   Errors when the path has no point or a point lacks a field.
# ncl::worst_arc ARCS MASTER  {inst delay} of the greatest arc of an
#   instance of MASTER in ARCS; {} when none.

namespace eval ncl {}

proc ncl::of_path {p} {
    foreach k {source_path data_arrival_time slack} {
        if {![dict exists $p $k]} { error "a path without $k" }
    }
    set pts [dict get $p source_path]
    if {![llength $pts]} { error "a path with no points" }
    foreach pt $pts {
        foreach k {instance cell arrival} {
            if {![dict exists $pt $k]} { error "a path point without $k" }
        }
    }
    set t0 [dict get [lindex $pts 0] arrival]
    set delay [expr {([dict get $p data_arrival_time] - $t0) * 1e9}]
    set stages {}
    set arcs [dict create]
    set prev {}
    foreach pt $pts {
        set cell [dict get $pt cell]
        set inst [dict get $pt instance]
        if {[string match brthold__* $cell] && $prev ne "" && [dict get $prev instance] eq $inst} {
            dict set arcs $inst [list $cell [expr {([dict get $pt arrival] - [dict get $prev arrival]) * 1e9}]]
            lappend stages $inst:$cell
        }
        set prev $pt
    }
    return [list $delay [expr {[dict get $p slack] * 1e9}] $stages $arcs]
}

proc ncl::worst_arc {arcs master} {
    set best {}
    dict for {inst a} $arcs {
        lassign $a am ad
        if {$am eq $master && ($best eq "" || $ad > [lindex $best 1])} { set best [list $inst $ad] }
    }
    return $best
}
