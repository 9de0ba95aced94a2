# brthold -- Magic DRC, style drc(full), of a cell or of one of its harnesses.
#   env BR_ROOT BR_CELL BR_OUT [BR_MAG]
#       BR_DRC_TARGET   optional: a .mag to check (a harness); default the cell
#       BR_DRC_REPORT   report file to write
#       BR_DRC_CONTROLS optional: the cells (folder names under cells/) of the
#                       lone-cell control; default BR_CELL
# BR_CELL may be empty when BR_DRC_TARGET names a harness of the library (the
# pair harness, scripts/magic/harness_pairs.tcl); the report then names the
# library for the cell, and BR_DRC_CONTROLS must name its cells.
# The target is flattened first (the kit tap cells' own shapes included), so
# errors inside instances count as well as those between them.  The report
# holds
#     # Magic drc style <the style Magic reports after the check>, euclidean on
#     # cell <name>, checked: <target> (flattened)
#     ERROR <rule text> | llx lly urx ury      (um), one line per error
#     CONTROL <cell name> <rule> <count>       the lone-cell control, below
# and ends with "MAGIC_DRC_COUNT <n>"; a report without that last line was
# not finished (scripts/magic/drcreport.tcl reads it).
# drc(full) includes the tap and latch-up rules that drc(fast) skips; a lone
# cell has no taps, so it shows those errors: the gate checks harnesses.
# The control: after the target, each control cell is checked alone,
# flattened, by the same procedure in the same Magic session, and the
# report counts its errors of each rule of spec(magic_drc_control_rules)
# (nwell.4, LU.2, LU.3).  The gates (scripts/magic/drc_gate.tcl,
# drc_pairs.tcl) read a report only when its style is spec(magic_drc_style)
# and every control cell shows every control rule: a session whose DRC does
# not run those rules, whatever its style is called, gives no report that
# counts.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) spec values.tcl]

# Flatten the loaded cell TOP, load the flat copy and check it all; returns
# the errors as br::drc_errors gives them.
proc check_flat {top} {
    select top cell
    flatten -nolabels ${top}__flat
    load ${top}__flat
    select top cell
    drc style drc(full)
    drc euclidean on
    drc check
    set errs [br::drc_errors]
    return $errs
}

br::main {
    if {[info exists ::env(BR_CELL)] && $::env(BR_CELL) ne ""} {
        set name [br::open_cell]
    } else {
        if {![info exists ::env(BR_DRC_TARGET)] || $::env(BR_DRC_TARGET) eq ""} {
            br::fail "neither BR_CELL nor BR_DRC_TARGET is set"
        }
        set name "(library)"
    }
    set report [br::env BR_DRC_REPORT]
    file mkdir [file dirname $report]
    file delete -force $report
    set target ""
    if {[info exists ::env(BR_DRC_TARGET)]} { set target $::env(BR_DRC_TARGET) }
    if {$target ne ""} {
        if {![file exists $target]} { br::fail "no such DRC target: $target" }
        load [file rootname $target]
        if {[cellname list window] ne [file rootname [file tail $target]]} {
            br::fail "could not load $target"
        }
    }
    set top [cellname list window]
    set errs [check_flat $top]
    set style [drc list style]
    # the lone-cell control, in this session, by the same procedure
    set controls {}
    if {[info exists ::env(BR_DRC_CONTROLS)] && $::env(BR_DRC_CONTROLS) ne ""} {
        set keys $::env(BR_DRC_CONTROLS)
    } elseif {[info exists ::env(BR_CELL)] && $::env(BR_CELL) ne ""} {
        set keys [list $::env(BR_CELL)]
    } else {
        br::fail "no cell for the lone-cell control (BR_DRC_CONTROLS or BR_CELL)"
    }
    foreach key $keys {
        # the cell's own .mag as the harness read it (BR_MAG when set)
        if {[info exists ::env(BR_CELL)] && $key eq $::env(BR_CELL)} {
            set lone [br::open_cell]
        } else {
            set lone [br::open_cell $key]
        }
        set cerrs [check_flat $lone]
        foreach rule $::spec(magic_drc_control_rules) {
            set n 0
            foreach e $cerrs {
                if {[string first "($rule)" [lindex $e 0]] >= 0} { incr n }
            }
            lappend controls [list $lone $rule $n]
        }
    }
    set fh [open $report w]
    puts $fh "# Magic drc style $style, euclidean on"
    puts $fh "# cell $name, checked: $top (flattened)"
    foreach e $errs {
        lassign $e why box
        puts $fh "ERROR $why | $box"
    }
    foreach c $controls { puts $fh "CONTROL [join $c { }]" }
    puts $fh "MAGIC_DRC_COUNT [llength $errs]"
    close $fh
    puts "Magic DRC of $top: [llength $errs] errors -> $report"
}
