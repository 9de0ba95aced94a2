# brthold -- checks on a Magic .mag source file, in plain Tcl (sourced by the
# Magic batch scripts before they load a cell, and by tests under tclsh).
#
#   br_magfile_problems PATH      list of problems; empty when the file is whole
#   br_magfile_ports PATH         dict: port name -> sorted list of indices
#   br_ports_problems PATH DEF    problems of the ports against cells/<c>/cell.tcl
#
# Magic reads a truncated or damaged .mag without complaint (it keeps what it
# could parse) and creates an empty cell when the file is missing, so every
# step checks the file first.

proc br_magfile_problems {path} {
    set p {}
    if {![file exists $path]} { return [list "no such file: $path"] }
    if {![file readable $path]} { return [list "cannot read $path"] }
    set fh [open $path]; set text [read $fh]; close $fh
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines] || [string trim $text] eq ""} { return [list "$path is empty"] }
    if {[lindex $lines 0] ne "magic"} { lappend p "first line is not 'magic'" }
    if {[lsearch -exact $lines "tech sky130A"] < 0} { lappend p "no 'tech sky130A' line" }
    if {[lsearch -exact $lines "magscale 1 2"] < 0} { lappend p "no 'magscale 1 2' line" }
    if {[lindex $lines end] ne "<< end >>"} { lappend p "last line is not '<< end >>' (file truncated?)" }
    if {[lsearch -exact $lines "<< labels >>"] < 0} { lappend p "no labels section" }
    if {[lsearch -glob $lines "string FIXED_BBOX *"] < 0} { lappend p "no FIXED_BBOX property" }
    # every line must have one of the forms Magic writes
    set n 0
    foreach line $lines {
        incr n
        if {$line eq ""} continue
        set ok [expr {
            [regexp {^magic$} $line] ||
            [regexp {^tech \S+$} $line] ||
            [regexp {^magscale \d+ \d+$} $line] ||
            [regexp {^timestamp \d+$} $line] ||
            [regexp {^<< [A-Za-z0-9_]+ >>$} $line] ||
            [regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $line] ||
            [regexp {^tri -?\d+ -?\d+ -?\d+ -?\d+ [sn][ew]$} $line] ||
            [regexp {^[fr]label \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ .+$} $line] ||
            [regexp {^port \d+ \S+( \S+)*$} $line] ||
            [regexp {^string \S+( .*)?$} $line] ||
            [regexp {^use \S+ \S+( \S+)?$} $line] ||
            [regexp {^transform -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$} $line] ||
            [regexp {^box -?\d+ -?\d+ -?\d+ -?\d+$} $line] ||
            [regexp {^array( -?\d+)+$} $line] ||
            [regexp {^parameters \S+.*$} $line]
        }]
        if {!$ok} { lappend p "line $n not in Magic's format: [string range $line 0 60]" }
    }
    # a rect line must follow a layer header
    set inlayer 0
    foreach line $lines {
        if {[regexp {^<< ([A-Za-z0-9_]+) >>$} $line -> sec]} {
            set inlayer [expr {$sec ni {labels properties end}}]
            continue
        }
        if {[string match "rect *" $line] && !$inlayer} { lappend p "rect outside a layer section"; break }
    }
    return $p
}

# Ports as Magic writes them: a label line, then "port INDEX ..." on the next.
proc br_magfile_ports {path} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set ports [dict create]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set l [lindex $lines $i]
        if {![regexp {^[fr]label } $l]} continue
        set next [lindex $lines [expr {$i+1}]]
        if {![regexp {^port (\d+) (\S+)(.*)$} $next -> idx dirs rest]} continue
        set name [lindex $l end]
        set rest [string trim $rest]
        dict lappend ports $name [list $idx $rest]
    }
    return $ports
}

# Compare the ports of a .mag with the definition: every port of the
# definition present, with index = its position (1-based), no other port,
# the supplies with use power/ground.
proc br_ports_problems {path def} {
    set p {}
    source $def
    set want [dict get $cell ports]
    set got [br_magfile_ports $path]
    set i 0
    foreach name $want {
        incr i
        if {![dict exists $got $name]} { lappend p "port $name missing"; continue }
        foreach entry [dict get $got $name] {
            lassign $entry idx rest
            if {$idx != $i} { lappend p "port $name has index $idx, want $i" }
            if {[dict exists $cell supplies] && [dict exists [dict get $cell supplies] $name]} {
                set kind [dict get [dict get $cell supplies] $name]
                set use [expr {$kind in {power nwell} ? "power" : "ground"}]
                if {[lindex $rest 0] ne $use} { lappend p "port $name use '[lindex $rest 0]', want $use" }
            }
        }
    }
    foreach name [dict keys $got] {
        if {$name ni $want} { lappend p "port $name is not in the definition" }
    }
    return $p
}
