# cells_check.tcl -- the block's Verilog is the source of truth for the
# library cells it uses (gate 7):
#   tclsh cells_check.tcl verilog BLOCK_V ROOT CELL ...   (`make block-cells`)
#   tclsh cells_check.tcl liberty LIB ROOT CELL ...       (`make block-views`)
# CELL ... is the library list $(CELLS) (directories under cells/). Each
# cell's name and site come from ROOT/cells/<cell>/cell.tcl.
# verilog: prints one line a library cell ("cell NAME N instances") and exits
# 1 when the Verilog instances a cell of the library prefix that is not in
# the list, when a cell of the list is not instanced, when the cells do not
# share one site, or when the Verilog cannot be read.
# liberty: exits 1 when the Liberty file has no cell group of a listed cell,
# or its braces do not balance (a cut file).
# The procs are tested directly by tests/t_block.tcl.
#
# bc::verilog_instances TEXT  dict master -> instance count of a structural
#   Verilog text (comments removed; one statement a `;`). Errors when the
#   text has no module, no endmodule, or a statement with unbalanced
#   parentheses.
# bc::cells_verdict USED NAMES PREFIX  reasons for a miss: a master with
#   PREFIX in USED that is not in NAMES, a name of NAMES not in USED.

namespace eval bc {}

proc bc::strip_comments {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    return $text
}

proc bc::verilog_instances {text} {
    set t [bc::strip_comments [string map {\r ""} $text]]
    if {![regexp {(^|\s)module\s+[A-Za-z_]} $t]} { error "no module in the Verilog" }
    if {![regexp {(^|\s)endmodule(\s|$)} $t]} { error "no endmodule in the Verilog (cut short?)" }
    set used [dict create]
    foreach st [split $t ";"] {
        set st [string trim $st]
        # an endmodule ends the statement before the next module's header; an
        # end (of an always block), endcase, endgenerate, join or begin may
        # stand before the next statement too
        regsub {^endmodule\s*} $st "" st
        regsub {^(?:(?:end\w*|begin|join|fork)\s+)+} $st "" st
        if {$st eq ""} continue
        if {[regexp -all {\(} $st] != [regexp -all {\)} $st]} {
            error "unbalanced parentheses in: [string range $st 0 80]"
        }
        if {![regexp {^([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\(} $st -> master inst]} continue
        if {$master in {module macromodule primitive input output inout wire reg assign
                        supply0 supply1 tri wand wor always initial function task}} continue
        dict incr used $master
    }
    return $used
}

# bc::liberty_cells TEXT  the cell group names of a Liberty text; errors
#   when its braces (outside comments) do not balance or there is no library
#   group.
proc bc::liberty_cells {text} {
    regsub -all {/\*.*?\*/} $text " " t
    if {![regexp {(^|\s)library\s*\(} $t]} { error "no library group in the Liberty file" }
    set o [regexp -all {\{} $t]
    set c [regexp -all {\}} $t]
    if {$o != $c} { error "the Liberty file's braces do not balance ($o open, $c closed)" }
    set names {}
    foreach {- n} [regexp -all -inline {(?:^|\s)cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $t] {
        lappend names $n
    }
    return $names
}

proc bc::cells_verdict {used names prefix} {
    set why {}
    if {![llength $names]} { lappend why "the library list is empty" }
    dict for {m n} $used {
        if {[string match ${prefix}* $m] && [lsearch -exact $names $m] < 0} {
            lappend why "$m ($n instances) is not in the library list"
        }
    }
    foreach c $names {
        if {![dict exists $used $c]} { lappend why "$c is in the library list but not instanced" }
    }
    return $why
}

proc bc::cell_defs {root cells} {
    set names {}
    set sites {}
    foreach c $cells {
        set def [file join $root cells $c cell.tcl]
        if {![file readable $def]} { error "no cell definition $def" }
        set i [interp create]
        $i eval [list source $def]
        set d [$i eval {set cell}]
        interp delete $i
        lappend names [dict get $d name]
        dict lappend sites [dict get $d site] [dict get $d name]
    }
    return [list $names $sites]
}

proc bc::slurp {f} {
    if {![file readable $f]} { error "cannot read $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [lindex $argv 0] ni {verilog liberty}} {
        puts "usage: cells_check.tcl verilog|liberty FILE ROOT CELL ..."; exit 2
    }
    lassign $argv mode file root
    set cells [lrange $argv 3 end]
    if {[catch {
        set text [bc::slurp $file]
        lassign [bc::cell_defs $root $cells] names sites
        if {$mode eq "verilog"} {
            set used [bc::verilog_instances $text]
        } else {
            set have [bc::liberty_cells $text]
        }
    } err]} {
        puts "cells_check: MISS: $err"
        exit 1
    }
    if {$mode eq "liberty"} {
        set why {}
        if {![llength $names]} { lappend why "the library list is empty" }
        foreach n $names {
            if {[lsearch -exact $have $n] < 0} { lappend why "no cell group $n" }
        }
        if {[llength $why]} {
            puts "cells_check: MISS: [file tail $file]: [join $why {; }]"
            exit 1
        }
        puts "cells_check: PASS: [file tail $file] has a cell group of each of the [llength $names] library cells"
        exit 0
    }
    set why [bc::cells_verdict $used $names brthold__]
    if {[dict size $sites] > 1} { lappend why "the cells do not share one site: $sites" }
    foreach n $names {
        puts "cell $n [expr {[dict exists $used $n] ? [dict get $used $n] : 0}] instances"
    }
    if {[llength $why]} {
        puts "cells_check: MISS: [join $why {; }]"
        exit 1
    }
    puts "cells_check: PASS: the block instances each of the [llength $names] library cells ([join $names { }]) and no other"
    exit 0
}
