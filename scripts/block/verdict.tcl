# verdict.tcl -- judges the reports of the block flow (gate 7).
# Plain Tcl + tcllib json. The procs are tested directly by tests/t_block.tcl
# on synthetic reports; the command line is what mk/block.mk runs:
#   tclsh verdict.tcl magic-drc REPORT CELLS      (CELLS: one word, space-separated)
#   tclsh verdict.tcl klayout-drc LYRDB TOP
#   tclsh verdict.tcl lvs REPORT JSON DONE CELLS   (CELLS: one word, space-separated)
#   tclsh verdict.tcl sta SUMMARY GATE(0|1)
#   tclsh verdict.tcl rails REPORT
#   tclsh verdict.tcl func LOG
# Each prints one line and exits 0 on a pass, 1 on a miss; a report that is
# missing, empty or has a line it cannot read is a miss.
package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] magic drcreport.tcl]

namespace eval bv {}

proc bv::read_file {path} {
    if {![file exists $path]} { error "no report $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    if {[string trim $t] eq ""} { error "empty report $path" }
    return $t
}

# Magic DRC report written by scripts/block/drc_magic.tcl: "error ..." lines,
# "control CELL RULE N" lines, then one "magic_drc_count N style S" line.
# CELLS: the library's cell names the block holds. Returns N; errors when
# the count line is missing, repeated or disagrees with the error lines, when
# a line is none of these, or when the report does not count by
# br_magic_drc_setup_problems (scripts/magic/drcreport.tcl, the rule of the
# cells' DRC gate): its style is not spec(magic_drc_style), or a cell of
# CELLS checked alone in the same session shows no error of a rule of
# spec(magic_drc_control_rules).
proc bv::magic_drc {text cells} {
    set n_err 0
    set count {}
    set controls {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^error (.+)$} $l]} { incr n_err; continue }
        if {[regexp {^control (\S+) (\S+) (\d+)$} $l -> c r k]} { lappend controls [list $c $r $k]; continue }
        if {[regexp {^magic_drc_count (\d+) style (\S+)$} $l -> n style]} {
            if {$count ne ""} { error "more than one count line" }
            set count $n
            continue
        }
        error "unparsed line in Magic DRC report: $l"
    }
    if {$count eq ""} { error "no count line in Magic DRC report" }
    if {$count != $n_err} { error "count line says $count, report lists $n_err errors" }
    set probs [br_magic_drc_setup_problems [dict create style $style controls $controls] $cells]
    if {[llength $probs]} { error "the Magic DRC report does not count: [join $probs {; }]" }
    return $count
}

# KLayout .lyrdb of sky130A_mr.drc. Returns the number of <item> entries.
# Errors when it is not a report database, names another top cell, or lacks
# the categories of a front-end rule (poly.1a) and a back-end rule (m1.1),
# which show that the feol and beol groups ran.
proc bv::klayout_drc {text top} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "not a complete KLayout report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> t]} { error "no top cell in the report" }
    if {$t ne $top} { error "report is of top cell '$t', not '$top'" }
    foreach rule {poly.1a m1.1} {
        if {![regexp "<name>[string map {. \\.} $rule]</name>" $text]} {
            error "no category $rule: the deck's rule groups did not run"
        }
    }
    set items [regexp -all {<item>} $text]
    set ends  [regexp -all {</item>} $text]
    if {$items != $ends} { error "unbalanced <item> entries ($items open, $ends closed)" }
    return $items
}

# netgen's report of the block comparison. Returns a dict:
#   final   text after "Final result:"
#   unique  1 when final is "Circuits match uniquely."
#   properr 1 when "Property errors were found." occurs, or (a hierarchical
#           comparison, whose final line still says the circuits match)
#           a subcell's "Netlists match uniquely with property errors." or
#           the closing "The following cells had property errors:"
#   flattened  cells netgen flattened because they had no match
# Errors when there is no "Final result:" line or more than one.
proc bv::lvs_report {text} {
    set lines [split [string map {\r ""} $text] \n]
    set idx [lsearch -all -regexp $lines {^\s*Final result:}]
    if {[llength $idx] == 0} { error "no 'Final result:' line in the LVS report" }
    if {[llength $idx] > 1} { error "[llength $idx] 'Final result:' lines in the LVS report" }
    set i [lindex $idx 0]
    regexp {Final result:\s*(.*)$} [lindex $lines $i] -> final
    set final [string trim $final]
    if {$final eq ""} {
        for {set j [expr {$i+1}]} {$j < [llength $lines]} {incr j} {
            set t [string trim [lindex $lines $j]]
            if {$t ne ""} { set final $t; break }
        }
    }
    set flat {}
    foreach l $lines {
        if {[regexp {^Flattening unmatched subcell (\S+)} $l -> c]} { lappend flat $c }
    }
    return [dict create final $final \
        unique [expr {$final eq "Circuits match uniquely."}] \
        properr [expr {[string first "Property errors were found." $text] >= 0
                       || [string first "match uniquely with property errors" $text] >= 0
                       || [string first "had property errors" $text] >= 0}] \
        flattened [lsort -unique $flat]]
}

# netgen's -json output: a list of objects, one a compared cell. Returns the
# problems found (bad nets, bad elements, property errors, and each cell of
# CELLS that was not compared as its own subcircuit: no entry named
# [cell, cell]); an empty list when none. Errors when the text is not a
# non-empty JSON list.
proc bv::lvs_json {text {cells {}}} {
    if {[catch {json::json2dict $text} d]} { error "LVS JSON does not parse: $d" }
    if {![llength $d]} { error "LVS JSON is empty" }
    set probs {}
    set compared 0
    foreach c $d {
        if {[catch {dict size $c}]} { error "LVS JSON entry is not an object" }
        if {[dict exists $c name]} { incr compared }
        set nm [expr {[dict exists $c name] ? [lindex [dict get $c name] 0] : "?"}]
        foreach k {badnets badelements} {
            if {[dict exists $c $k] && [llength [dict get $c $k]]} {
                lappend probs "$nm: $k [llength [dict get $c $k]]"
            }
        }
        if {[dict exists $c properties] && [llength [dict get $c properties]]} {
            lappend probs "$nm: property errors"
        }
    }
    if {!$compared} { error "LVS JSON names no compared cell" }
    foreach cell $cells {
        set found 0
        foreach c $d {
            if {[dict exists $c name] && [dict get $c name] eq [list $cell $cell]} { set found 1 }
        }
        if {!$found} { lappend probs "$cell was not compared as its own subcircuit" }
    }
    return $probs
}

# The pass rule of the block LVS: unique match, no property error, nothing in
# the JSON, and each library cell of CELLS compared as its own subcircuit
# (not flattened because it had no match on one side). Returns a list of
# reasons for a miss. Errors when CELLS is empty.
proc bv::lvs_verdict {report json cells} {
    if {![llength $cells]} { error "no library cells named for the LVS verdict" }
    set r [bv::lvs_report $report]
    set why {}
    if {![dict get $r unique]} { lappend why "final result: [dict get $r final]" }
    if {[dict get $r properr]} { lappend why "property errors" }
    foreach cell $cells {
        if {[lsearch -exact [dict get $r flattened] $cell] >= 0} {
            lappend why "$cell was flattened as unmatched"
        }
    }
    lappend why {*}[bv::lvs_json $json $cells]
    return $why
}

# The summary written by scripts/block/sta.tcl for one corner. Returns a dict:
#   corner, celllib_corner, setup/hold (least endpoint slack, computed here),
#   ws_setup/ws_hold (OpenSTA's worst_slack), n_setup/n_hold (endpoints),
#   worst_setup_pin/worst_hold_pin (the endpoint of least slack), limits
#   (dict), unannotated, max_paths ({n group_cap endpoint_cap most}),
#   ncl_paths (list of {endpoint delay slack launch edge stages}: the
#   longest NCL path to each endpoint), ncl_through (dict master -> {arc
#   inst delay slack endpoint}), ncl_longest ({endpoint delay launch edge}:
#   the ncl_path of greatest delay, the first of equal ones). The delay of an
#   NCL path is its data arrival less its launching point's arrival.
# Errors on a line it cannot read, a missing item, no NCL path or NCL
# through line, two lines of one endpoint or master, no max_paths line or
# one whose counts reach their caps (the enumeration may have been cut), or
# when the least endpoint slack and OpenSTA's worst slack differ by more
# than 0.0001 ns.
proc bv::sta_summary {text} {
    set s [dict create limits {} n_setup 0 n_hold 0 ncl_paths {} ncl_through {}]
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            corner - spef { dict set s [lindex $w 0] [lindex $w 1] }
            kitlib { dict set s kitlib [lindex $w 1] }
            celllib {
                if {[llength $w] != 4 || [lindex $w 2] ne "celllib_corner"} { error "bad line: $l" }
                dict set s celllib [lindex $w 1]
                dict set s celllib_corner [lindex $w 3]
            }
            endpoint {
                lassign $w - role pin slack
                if {[llength $w] != 4 || $role ni {setup hold} || ![string is double -strict $slack]} {
                    error "bad line: $l"
                }
                dict incr s n_$role
                if {![dict exists $s $role] || $slack < [dict get $s $role]} {
                    dict set s $role $slack
                    dict set s worst_${role}_pin $pin
                }
            }
            worst {
                lassign $w - role ws
                if {[llength $w] != 3 || $role ni {setup hold} || ![string is double -strict $ws]} {
                    error "bad line: $l"
                }
                dict set s ws_$role $ws
            }
            limit {
                lassign $w - kind n
                if {[llength $w] != 3 || ![string is integer -strict $n]} { error "bad line: $l" }
                dict set s limits $kind $n
            }
            max_paths {
                if {[llength $w] != 8 || [lindex $w 2] ne "group_cap" || [lindex $w 4] ne "endpoint_cap"
                    || [lindex $w 6] ne "most_to_one_endpoint"} { error "bad line: $l" }
                lassign $w - n - gcap - ecap - most
                foreach v [list $n $gcap $ecap $most] {
                    if {![string is integer -strict $v] || $v < 0} { error "bad line: $l" }
                }
                if {[dict exists $s max_paths]} { error "two max_paths lines" }
                if {$n >= $gcap || $most >= $ecap} {
                    error "the path enumeration reached its cap ($l): nothing proves every path was listed"
                }
                dict set s max_paths [list $n $gcap $ecap $most]
            }
            ncl_path {
                lassign $w - ep delay slack launch edge stages
                if {[llength $w] != 7 || ![string is double -strict $delay] || ![string is double -strict $slack]
                    || $edge ni {rise fall}} {
                    error "bad line: $l"
                }
                foreach p [dict get $s ncl_paths] {
                    if {[lindex $p 0] eq $ep} { error "two ncl_path lines of $ep" }
                }
                dict lappend s ncl_paths [list $ep $delay $slack $launch $edge [split $stages ,]]
                if {![dict exists $s ncl_longest] || $delay > [lindex [dict get $s ncl_longest] 1]} {
                    dict set s ncl_longest [list $ep $delay $launch $edge]
                }
            }
            ncl_through {
                lassign $w - m arc inst delay slack ep
                if {[llength $w] != 7 || ![string is double -strict $arc] || ![string is double -strict $delay]
                    || ![string is double -strict $slack]} {
                    error "bad line: $l"
                }
                if {[dict exists $s ncl_through $m]} { error "two ncl_through lines of $m" }
                dict set s ncl_through $m [list $arc $inst $delay $slack $ep]
            }
            unannotated { }
            unannotated_count {
                if {![string is integer -strict [lindex $w 1]]} { error "bad line: $l" }
                dict set s unannotated [lindex $w 1]
            }
            default { error "unparsed line in STA summary: $l" }
        }
    }
    foreach k {corner celllib_corner ws_setup ws_hold unannotated max_paths} {
        if {![dict exists $s $k]} { error "STA summary has no $k" }
    }
    foreach role {setup hold} {
        if {[dict get $s n_$role] == 0} { error "STA summary has no $role endpoint" }
        if {abs([dict get $s $role] - [dict get $s ws_$role]) > 1e-4} {
            error "least $role endpoint slack [dict get $s $role] differs from OpenSTA's worst slack [dict get $s ws_$role]"
        }
    }
    foreach k {max_slew max_capacitance max_fanout} {
        if {![dict exists $s limits $k]} { error "STA summary has no $k limit count" }
    }
    if {![llength [dict get $s ncl_paths]]} { error "STA summary has no NCL path" }
    if {![dict size [dict get $s ncl_through]]} { error "STA summary has no ncl_through line" }
    return $s
}

# Reasons for a timing miss at a gating corner: negative setup or hold slack,
# a limit violation, a driver without parasitics, or a Liberty that stands in
# for another corner.
proc bv::sta_verdict {s} {
    set why {}
    if {[dict get $s setup] < 0} { lappend why "setup slack [dict get $s setup] ns at [dict get $s worst_setup_pin]" }
    if {[dict get $s hold] < 0}  { lappend why "hold slack [dict get $s hold] ns at [dict get $s worst_hold_pin]" }
    dict for {k n} [dict get $s limits] {
        if {$n != 0} { lappend why "$n $k violations" }
    }
    if {[dict get $s unannotated] != 0} { lappend why "[dict get $s unannotated] drivers without parasitics" }
    if {[dict get $s celllib_corner] ne [dict get $s corner]} {
        lappend why "the brthold Liberty is the [dict get $s celllib_corner] one, not [dict get $s corner]"
    }
    return $why
}

# The rail check's report (scripts/openroad/check_rails.tcl). Returns a dict
# ok, bad, shapes from its lines; errors without the summary line or when
# the OK/BAD lines disagree with it.
proc bv::rails_report {text} {
    set ok 0; set bad 0; set sum {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[string match "OK *" $l]} { incr ok; continue }
        if {[string match "BAD *" $l]} { incr bad; continue }
        if {[regexp {^rails: (\d+) instances, (\d+) supply pin shapes, (\d+) wrong$} $l -> ni ns nb]} {
            if {$sum ne ""} { error "more than one summary line" }
            set sum [list $ni $ns $nb]
            continue
        }
        error "unparsed line in rail report: $l"
    }
    if {$sum eq ""} { error "no summary line in the rail report" }
    lassign $sum ni ns nb
    if {$nb != $bad} { error "summary says $nb wrong, report lists $bad" }
    if {$ni == 0 || $ns == 0} { error "rail report judged nothing" }
    return [dict create ok $ok bad $bad shapes $ns instances $ni]
}

# The functional check's log (block/<top>_tb.v run by vvp): "FUNC steps N",
# "FUNC bits NB" (the register's bit count), one "FUNC step I ok|MISMATCH
# LABEL ..." line a step (I = 0..N-1 in order), and "FUNC done steps N
# mismatches M". Returns a dict steps, bits, mismatches, bad (the MISMATCH
# lines), labels (each step's label, in order). Errors when a line is
# missing, repeated, out of order, disagrees with the counts, or the run did
# not reach its end.
proc bv::func_log {text} {
    set steps {}
    set bits {}
    set next 0
    set bad {}
    set labels {}
    set done {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {![string match "FUNC *" $l]} continue
        if {[regexp {^FUNC steps (\d+)$} $l -> n]} {
            if {$steps ne ""} { error "two 'FUNC steps' lines" }
            set steps $n
        } elseif {[regexp {^FUNC bits (\d+)$} $l -> nb]} {
            if {$bits ne ""} { error "two 'FUNC bits' lines" }
            if {$steps eq "" || $next > 0} { error "the 'FUNC bits' line is not right after 'FUNC steps'" }
            set bits $nb
        } elseif {[regexp {^FUNC step (\d+) (ok|MISMATCH) (\S+)} $l -> i v label]} {
            if {$steps eq ""} { error "a step before the 'FUNC steps' line" }
            if {$i != $next} { error "step $i where step $next was due" }
            incr next
            lappend labels $label
            if {$v eq "MISMATCH"} { lappend bad $l }
        } elseif {[regexp {^FUNC done steps (\d+) mismatches (\d+)$} $l -> n m]} {
            if {$done ne ""} { error "two 'FUNC done' lines" }
            set done [list $n $m]
        } else {
            error "unparsed line in the functional log: $l"
        }
    }
    if {$steps eq ""} { error "no 'FUNC steps' line (the simulation did not start)" }
    if {$bits eq ""} { error "no 'FUNC bits' line (the register's bit count)" }
    if {$done eq ""} { error "no 'FUNC done' line (the simulation did not end)" }
    if {$steps == 0} { error "the sequence has no step" }
    if {$bits == 0} { error "the register has no bit" }
    lassign $done n m
    if {$n != $steps || $next != $steps} { error "$next step lines, $steps steps declared, done line says $n" }
    if {$m != [llength $bad]} { error "done line says $m mismatches, log lists [llength $bad]" }
    if {[llength [lsort -unique $labels]] != [llength $labels]} { error "two steps with one label" }
    return [dict create steps $steps bits $bits mismatches $m bad $bad labels $labels]
}

# The completion steps the functional check must hold (the kinds of
# block/<top>_tb.v), for each bit of the register's BITS bits alone and every
# proper set of more: for each bit b and each data word w of BITS bits, a
# step labelled bit<b>_w<w>_<kind>; for each set m of 2 .. BITS-1 bits and
# each word w, a step labelled set<m>_w<w>_<kind> (m and w in binary, BITS
# digits, bit BITS-1 first); each for every kind below. Returns the labels
# that LABELS lacks (empty when every set is tried under every word). Errors
# when BITS is more than 8: the steps, 8 x (2^BITS - 2) x 2^BITS, are not
# enumerated (the block has 4 bits).
set bv::func_kinds {data_missing data_missing_rfn data_refused data_complete
                    null_missing null_missing_rfd null_refused null_complete}
# the sets of 2 .. BITS-1 bits, as BITS binary digits, in increasing order
proc bv::func_sets {bits} {
    set r {}
    for {set m 1} {$m < (1 << $bits)} {incr m} {
        set ms [format %0${bits}b $m]
        set a [regexp -all 1 $ms]
        if {$a >= 2 && $a <= $bits - 1} { lappend r $ms }
    }
    return $r
}
proc bv::func_coverage {bits labels} {
    if {$bits > 8} { error "the log says $bits bits: the completion steps of more than 8 bits are not enumerated" }
    set have [dict create]
    foreach l $labels { dict set have $l 1 }
    set sets {}
    for {set b 0} {$b < $bits} {incr b} { lappend sets bit$b }
    foreach ms [bv::func_sets $bits] { lappend sets set$ms }
    set lack {}
    foreach s $sets {
        for {set w 0} {$w < (1 << $bits)} {incr w} {
            set ws [format %0${bits}b $w]
            foreach k $bv::func_kinds {
                if {![dict exists $have ${s}_w${ws}_$k]} { lappend lack ${s}_w${ws}_$k }
            }
        }
    }
    return $lack
}

proc bv::main {argv} {
    set mode [lindex $argv 0]
    set a [lrange $argv 1 end]
    if {[catch {
        switch -- $mode {
            magic-drc {
                if {[llength $a] != 2} { error "usage: verdict.tcl magic-drc REPORT CELLS" }
                set n [bv::magic_drc [bv::read_file [lindex $a 0]] [lindex $a 1]]
                set msg "Magic DRC drc(full): $n errors"
                set ok [expr {$n == 0}]
            }
            klayout-drc {
                set n [bv::klayout_drc [bv::read_file [lindex $a 0]] [lindex $a 1]]
                set msg "KLayout sky130A_mr.drc (feol beol offgrid): $n items"
                set ok [expr {$n == 0}]
            }
            lvs {
                lassign $a rep json done cells
                if {![file exists $done]} { error "netgen did not return from lvs (no $done)" }
                set why [bv::lvs_verdict [bv::read_file $rep] [bv::read_file $json] $cells]
                set ok [expr {![llength $why]}]
                set msg [expr {$ok ? "LVS: Circuits match uniquely, no property errors, [llength $cells] library cells compared as subcircuits" : "LVS: [join $why {; }]"}]
            }
            sta {
                lassign $a sumf gate
                set s [bv::sta_summary [bv::read_file $sumf]]
                lassign [dict get $s ncl_longest] lep ldelay llaunch ledge
                set fig "setup slack [dict get $s setup] ns ([dict get $s worst_setup_pin]), hold slack [dict get $s hold] ns ([dict get $s worst_hold_pin]), limits [dict get $s limits], longest NCL path $ldelay ns ($llaunch $ledge to $lep; data arrival less launch arrival, greatest of [lindex [dict get $s max_paths] 0] max paths)"
                set why [bv::sta_verdict $s]
                if {$gate} {
                    set ok [expr {![llength $why]}]
                    set msg "STA [dict get $s corner] (gating): $fig[expr {$ok ? "" : " -- MISS: [join $why {; }]"}]"
                } else {
                    set ok 1
                    set msg "STA [dict get $s corner] (reported, not gating): $fig[expr {[llength $why] ? " -- [join $why {; }]" : ""}]"
                }
            }
            func {
                set r [bv::func_log [bv::read_file [lindex $a 0]]]
                set lack [bv::func_coverage [dict get $r bits] [dict get $r labels]]
                set ok [expr {[dict get $r mismatches] == 0 && ![llength $lack]}]
                set msg "functional: [dict get $r steps] NCL handshake steps, [dict get $r mismatches] mismatches"
                if {[llength $lack]} {
                    append msg "; the sequence lacks [llength $lack] completion steps: [join [lrange $lack 0 7] { }][expr {[llength $lack] > 8 ? " ..." : ""}]"
                } else {
                    append msg "; completion tried on every set of missing bits ([dict get $r bits] bits alone, [llength [bv::func_sets [dict get $r bits]]] larger proper sets), under every data word"
                }
            }
            rails {
                set r [bv::rails_report [bv::read_file [lindex $a 0]]]
                set ok [expr {[dict get $r bad] == 0}]
                set msg "rails: [dict get $r instances] instances, [dict get $r shapes] supply pin shapes, [dict get $r bad] wrong"
            }
            default { error "unknown mode '$mode'" }
        }
    } err]} {
        puts "verdict $mode: MISS: $err"
        return 1
    }
    puts "verdict $mode: [expr {$ok ? "PASS" : "MISS"}]: $msg"
    return [expr {!$ok}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bv::main $::argv]
}
