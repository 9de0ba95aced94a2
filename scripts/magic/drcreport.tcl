# brthold -- read a Magic DRC report written by scripts/magic/drc.tcl (plain
# Tcl, used by the DRC gate and by tests).
#   br_magic_drc_read PATH  -> dict count N errors {{rule box} ...}
# Fails (Tcl error) when the file is missing, has no final MAGIC_DRC_COUNT
# line, has a line of another form, or its count differs from its ERROR lines.
proc br_magic_drc_read {path} {
    if {![file exists $path]} { error "no Magic DRC report $path" }
    set fh [open $path]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set last [lindex $lines end]
    if {![regexp {^MAGIC_DRC_COUNT (\d+)$} $last -> n]} {
        error "$path: no final MAGIC_DRC_COUNT line (run not finished?)"
    }
    set errs {}
    foreach line [lrange $lines 0 end-1] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^ERROR (.+) \| (\S+ \S+ \S+ \S+)$} $line -> why box]} {
            lappend errs [list $why $box]
        } else {
            error "$path: unparsed line: $line"
        }
    }
    if {[llength $errs] != $n} { error "$path: count $n but [llength $errs] ERROR lines" }
    return [dict create count $n errors $errs]
}
