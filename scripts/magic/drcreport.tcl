# brthold -- read a Magic DRC report written by scripts/magic/drc.tcl (plain
# Tcl, used by the DRC gates and by tests).
#   br_magic_drc_read PATH  -> dict count N errors {{rule box} ...} style S
#                              cell NAME checked TOP controls {{cell rule n} ...}
# Fails (Tcl error) when the file is missing, has no final MAGIC_DRC_COUNT
# line, no "# Magic drc style" or "# cell ..., checked: ..." header, a line
# of another form, or a count that differs from its ERROR lines.
#   br_magic_drc_setup_problems D CELLS  -> the reasons (a list; empty when
#       none) why the report D (as br_magic_drc_read gives it) does not
#       count: its style is not spec(magic_drc_style), or a cell of CELLS
#       (cell names) has no control line of a rule of
#       spec(magic_drc_control_rules), or counts 0 of it, or a control cell
#       is not one of CELLS.  The values come from spec/values.tcl.
namespace eval ::br_drcspec {
    variable spec
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec values.tcl]
}

proc br_magic_drc_read {path} {
    if {![file exists $path]} { error "no Magic DRC report $path" }
    set fh [open $path]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set last [lindex $lines end]
    if {![regexp {^MAGIC_DRC_COUNT (\d+)$} $last -> n]} {
        error "$path: no final MAGIC_DRC_COUNT line (run not finished?)"
    }
    set errs {}
    set controls {}
    set style ""; set cell ""; set checked ""
    foreach line [lrange $lines 0 end-1] {
        if {$line eq ""} continue
        if {[regexp {^# Magic drc style (\S*), euclidean (\S+)$} $line -> s eu]} {
            if {$style ne ""} { error "$path: two style lines" }
            if {$s eq ""} { error "$path: empty style in: $line" }
            set style $s
            continue
        }
        if {[regexp {^# cell (.+), checked: (\S+) \(flattened\)$} $line -> c t]} {
            set cell $c; set checked $t
            continue
        }
        if {[string index $line 0] eq "#"} continue
        if {[regexp {^ERROR (.+) \| (\S+ \S+ \S+ \S+)$} $line -> why box]} {
            lappend errs [list $why $box]
        } elseif {[regexp {^CONTROL (\S+) (\S+) (\d+)$} $line -> cc rule cn]} {
            lappend controls [list $cc $rule $cn]
        } else {
            error "$path: unparsed line: $line"
        }
    }
    if {$style eq ""} { error "$path: no \"# Magic drc style\" line" }
    if {$checked eq ""} { error "$path: no \"# cell ..., checked: ...\" line" }
    if {[llength $errs] != $n} { error "$path: count $n but [llength $errs] ERROR lines" }
    return [dict create count $n errors $errs style $style cell $cell checked $checked controls $controls]
}

proc br_magic_drc_setup_problems {d cells} {
    set want_style $::br_drcspec::spec(magic_drc_style)
    set rules $::br_drcspec::spec(magic_drc_control_rules)
    set p {}
    if {[dict get $d style] ne $want_style} {
        lappend p "Magic ran in the style [dict get $d style], not $want_style"
    }
    set got [dict create]
    foreach c [dict get $d controls] {
        lassign $c cc rule cn
        if {$cc ni $cells} { lappend p "a control of $cc, which is not a cell of this harness"; continue }
        if {[dict exists $got "$cc $rule"]} { lappend p "two control lines of $cc $rule"; continue }
        dict set got "$cc $rule" $cn
    }
    if {![llength $cells]} { lappend p "no control cell named" }
    foreach cc $cells {
        foreach rule $rules {
            if {![dict exists $got "$cc $rule"]} {
                lappend p "no lone-cell control of $rule on $cc"
            } elseif {[dict get $got "$cc $rule"] == 0} {
                lappend p "the lone $cc shows no $rule error: Magic did not run the tap and latch-up rules"
            }
        }
    }
    return $p
}
