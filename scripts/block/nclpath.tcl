# nclpath.tcl -- the NCL path figures of the block's timing report. Plain
# Tcl, sourced by scripts/block/sta.tcl inside OpenSTA and by
# tests/t_block.tcl in tclsh on synthetic reports.
#
# The delay of an NCL path is its data arrival less the arrival at its
# launching point (a flip-flop's output, or the input port for a path from
# a port); an NCL path is a max path with at least one brthold stage.
#
# ncl::report_paths TEXT  reads OpenSTA's text report of max paths
#   (report_checks -path_delay max -format full, any -digits) and returns a
#   list of paths in the report's order, each a dict:
#     start, start_kind  the Startpoint line's name and its kind (in ())
#     end_kind           the Endpoint line's kind
#     points  the data path's pin lines, each {pin cell rf time}: rf rise or
#             fall, time the arrival (ns); a port's cell is in or out
#     launch  the index in points of the launching point: the point after
#             the flip-flop's clock pin (its Q), or the input port
#     end     the pin of the last point (the endpoint pin)
#     arrival the data arrival time (ns), slack (ns)
#   Errors on a line it cannot read, a path without points, data arrival or
#   slack, a data arrival that is not the last point's arrival, a
#   startpoint of another kind than an edge-triggered flip-flop or an input
#   port, a max path report that lists no path, and a min path.
# ncl::of_path P  the figures of one path of report_paths: a dict
#   delay   arrival less the launching point's time (ns)
#   slack   ns
#   launch  {pin rf time} of the launching point; end the endpoint pin
#   stages  the brthold instances on the path in order, each
#           {inst master arc}: arc its input-to-output delay on the path
#           (the arrival at its output point less that at the point before,
#           its input), ns
# ncl::agree PATHS OBJS TOL  errors unless OBJS, one {end arrival launch_pin
#   launch_time slack} a path (ns) from OpenSTA's path objects of the same
#   enumeration, name the same endpoints and launching pins in the same
#   order with times within TOL ns of the report's
# ncl::complete PATHS GCAP ECAP  {n most}: the number of paths and the most
#   to one endpoint; errors when n reaches GCAP or most reaches ECAP (the
#   enumeration may then have been cut: nothing proves every path listed)
# ncl::longest PATHS  dict endpoint -> {delay slack launch_pin launch_rf
#   stages}: of the NCL paths to each endpoint, the one of greatest delay
#   (the first listed of equal ones); stages as inst:master
# ncl::through PATHS  dict master -> {arc inst delay slack end}: arc the
#   greatest input-to-output delay of an instance of MASTER on any NCL path,
#   inst that instance; delay, slack, end those of the longest NCL path
#   through an instance of MASTER (the first listed of equal ones)

namespace eval ncl {}

proc ncl::report_paths {text} {
    set num {-?\d+(?:\.\d+)?}
    set paths {}
    set p {}
    set state none
    set n 0
    foreach l [split [string map {\r ""} $text] \n] {
        incr n
        if {[string trim $l] eq ""} {
            if {$state eq "data"} { error "report line $n: a blank line inside a data path" }
            continue
        }
        if {[regexp {^Startpoint: (\S+) \((.+)\)$} $l -> name kind]} {
            if {$state ni {none done}} { error "report line $n: a path that did not end: $l" }
            set p [dict create start $name start_kind $kind points {}]
            set state head
            continue
        }
        if {[regexp {^No paths found\.?$} [string trim $l]]} { error "the report lists no path" }
        switch -- $state {
            none - done { error "report line $n: unparsed line: $l" }
            head {
                if {[regexp {^Endpoint: (\S+) \((.+)\)$} $l -> - kind]} {
                    dict set p end_kind $kind
                } elseif {[regexp {^Path Group: \S+$} $l]} {
                } elseif {[regexp {^Path Type: (\S+)$} $l -> t]} {
                    if {$t ne "max"} { error "report line $n: a $t path, not max" }
                    dict set p type $t
                } elseif {[regexp {^\s*Delay\s+Time\s+Description\s*$} $l]} {
                } elseif {[regexp {^-+$} $l]} {
                    foreach k {end_kind type} {
                        if {![dict exists $p $k]} { error "report line $n: a path without its $k" }
                    }
                    set state data
                } else { error "report line $n: unparsed line: $l" }
            }
            data {
                if {[regexp "^\\s*($num)\\s+($num) (\[\\^v\]) (\\S+) \\((\\S+)\\)\\s*\$" $l -> - t rf pin cell]} {
                    dict lappend p points [list $pin $cell [expr {$rf eq "^" ? "rise" : "fall"}] $t]
                } elseif {[regexp "^\\s*($num)\\s+($num) \[\\^v \] (clock \\S+ \\((rise|fall) edge\\)|clock network delay \\((propagated|ideal)\\)|input external delay)\\s*\$" $l]} {
                } elseif {[regexp "^\\s*($num)\\s+data arrival time\\s*\$" $l -> t]} {
                    set pts [dict get $p points]
                    if {![llength $pts]} { error "report line $n: a path without points" }
                    if {$t != [lindex $pts end 3]} {
                        error "report line $n: data arrival $t is not the last point's arrival [lindex $pts end 3]"
                    }
                    dict set p arrival $t
                    dict set p end [lindex $pts end 0]
                    dict set p launch [ncl::launch_index $p]
                    set state req
                } else { error "report line $n: unparsed line in a data path: $l" }
            }
            req {
                if {[regexp "^\\s*($num)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $l -> s]} {
                    dict set p slack $s
                    lappend paths $p
                    set state done
                } elseif {[regexp {^-+$} $l]} {
                } elseif {[regexp "^\\s*(?:$num\\s+)?$num (?:\[\\^v \] )?\\s*\\S.*\$" $l]} {
                } else { error "report line $n: unparsed line: $l" }
            }
        }
    }
    if {$state ne "done"} {
        if {$state eq "none"} { error "the report lists no path" }
        error "the report ends inside a path"
    }
    return $paths
}

# the launching point of a parsed path (see report_paths)
proc ncl::launch_index {p} {
    set pts [dict get $p points]
    set s [dict get $p start]
    set kind [dict get $p start_kind]
    if {[regexp {edge-triggered flip-flop} $kind]} {
        if {[llength $pts] < 2} { error "a path from flip-flop $s without its output point" }
        foreach i {0 1} {
            if {![string equal -length [string length $s/] $s/ [lindex $pts $i 0]]} {
                error "a path from flip-flop $s whose point $i is [lindex $pts $i 0], not a pin of $s"
            }
        }
        return 1
    }
    if {[regexp {^input port} $kind]} {
        if {[lindex $pts 0 0] ne $s} { error "a path from port $s whose first point is [lindex $pts 0 0]" }
        return 0
    }
    error "startpoint $s is a '$kind': only edge-triggered flip-flops and input ports are read"
}

proc ncl::inst_of {pin} {
    set i [string last / $pin]
    if {$i < 1} { return "" }
    return [string range $pin 0 [expr {$i - 1}]]
}

proc ncl::of_path {p} {
    foreach k {points launch arrival slack end} {
        if {![dict exists $p $k]} { error "a path without $k" }
    }
    set pts [dict get $p points]
    set li [dict get $p launch]
    if {$li < 0 || $li >= [llength $pts]} { error "a path whose launching point is not on it" }
    lassign [lindex $pts $li] lpin - lrf lt
    set stages {}
    set prev [lindex $pts $li]
    foreach pt [lrange $pts [expr {$li + 1}] end] {
        lassign $pt pin cell - t
        set inst [ncl::inst_of $pin]
        if {[string match brthold__* $cell] && $inst ne "" && [ncl::inst_of [lindex $prev 0]] eq $inst} {
            lappend stages [list $inst $cell [expr {$t - [lindex $prev 3]}]]
        }
        set prev $pt
    }
    return [dict create delay [expr {[dict get $p arrival] - $lt}] slack [dict get $p slack] \
                launch [list $lpin $lrf $lt] end [dict get $p end] stages $stages]
}

proc ncl::agree {paths objs tol} {
    if {[llength $paths] != [llength $objs]} {
        error "the report lists [llength $paths] paths, the path objects [llength $objs]"
    }
    set i 0
    foreach p $paths o $objs {
        incr i
        lassign $o oend oarr olpin olt oslack
        set f [ncl::of_path $p]
        lassign [dict get $f launch] lpin - lt
        if {$oend ne [dict get $f end] || $olpin ne $lpin} {
            error "path $i: the report has $lpin -> [dict get $f end], the path object $olpin -> $oend"
        }
        foreach {what a b} [list "data arrival" [dict get $p arrival] $oarr "launch arrival" $lt $olt \
                                slack [dict get $p slack] $oslack] {
            if {![string is double -strict $b] || abs($a - $b) > $tol} {
                error "path $i ($lpin -> $oend): $what $a in the report, $b in the path object"
            }
        }
    }
}

proc ncl::complete {paths gcap ecap} {
    set per [dict create]
    foreach p $paths { dict incr per [dict get $p end] }
    set most 0
    dict for {e k} $per { if {$k > $most} { set most $k } }
    set n [llength $paths]
    if {$n >= $gcap} { error "$n max paths listed, the group count $gcap: the enumeration may have been cut" }
    if {$most >= $ecap} { error "$most max paths to one endpoint, the endpoint count $ecap: the enumeration may have been cut" }
    return [list $n $most]
}

proc ncl::longest {paths} {
    set best [dict create]
    foreach p $paths {
        set f [ncl::of_path $p]
        if {![llength [dict get $f stages]]} continue
        set e [dict get $f end]
        set d [dict get $f delay]
        if {![dict exists $best $e] || $d > [lindex [dict get $best $e] 0]} {
            set st {}
            foreach s [dict get $f stages] { lappend st [lindex $s 0]:[lindex $s 1] }
            lassign [dict get $f launch] lpin lrf
            dict set best $e [list $d [dict get $f slack] $lpin $lrf $st]
        }
    }
    return $best
}

proc ncl::through {paths} {
    set arc [dict create]
    set long [dict create]
    foreach p $paths {
        set f [ncl::of_path $p]
        set d [dict get $f delay]
        set seen {}
        foreach s [dict get $f stages] {
            lassign $s inst m a
            if {![dict exists $arc $m] || $a > [lindex [dict get $arc $m] 0]} { dict set arc $m [list $a $inst] }
            if {$m in $seen} continue
            lappend seen $m
            if {![dict exists $long $m] || $d > [lindex [dict get $long $m] 0]} {
                dict set long $m [list $d [dict get $f slack] [dict get $f end]]
            }
        }
    }
    set r [dict create]
    foreach m [lsort [dict keys $arc]] {
        dict set r $m [concat [dict get $arc $m] [dict get $long $m]]
    }
    return $r
}
