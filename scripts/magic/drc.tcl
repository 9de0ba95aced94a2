# brthold -- Magic DRC, style drc(full), of a cell or of one of its harnesses.
#   env BR_ROOT BR_CELL BR_OUT [BR_MAG]
#       BR_DRC_TARGET   optional: a .mag to check (a harness); default the cell
#       BR_DRC_REPORT   report file to write
# BR_CELL may be empty when BR_DRC_TARGET names a harness of the library (the
# pair harness, scripts/magic/harness_pairs.tcl); the report then names the
# library for the cell.
# The target is flattened first (the kit tap cells' own shapes included), so
# errors inside instances count as well as those between them.  The report
# holds one line per error,
#     ERROR <rule text> | llx lly urx ury      (um)
# and ends with "MAGIC_DRC_COUNT <n>"; a report without that last line was
# not finished (scripts/magic/drcreport.tcl reads it).
# drc(full) includes the tap and latch-up rules that drc(fast) skips; a lone
# cell has no taps, so it shows those errors: the gate checks harnesses.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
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
    select top cell
    flatten -nolabels ${top}__flat
    load ${top}__flat
    select top cell
    drc style drc(full)
    drc euclidean on
    drc check
    set errs [br::drc_errors]
    set fh [open $report w]
    puts $fh "# Magic drc style [drc list style], euclidean on"
    puts $fh "# cell $name, checked: $top (flattened)"
    foreach e $errs {
        lassign $e why box
        puts $fh "ERROR $why | $box"
    }
    puts $fh "MAGIC_DRC_COUNT [llength $errs]"
    close $fh
    puts "Magic DRC of $top: [llength $errs] errors -> $report"
}
