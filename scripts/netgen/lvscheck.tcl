# LVS checker procs (plain Tcl + tcllib json), used by scripts/netgen/verdict.tcl
# and tested directly by tests/t_lvs.tcl on synthetic inputs.
#
#   lvs::subckt_ports TEXT CELL   ports of the one ".subckt CELL" line (with "+" lines)
#   lvs::port_order WANT GOT      "" when equal, else what differs
#   lvs::report TEXT              dict {final ... unique 0|1 properr 0|1 lines ...}
#   lvs::json TEXT CELLS          list of problems found in netgen's -json output
#   lvs::setup_log TEXT SETUP     list of problems in netgen's stdout about the set-up
#   lvs::strict_log TEXT MODELS   list of problems: parallel merging not shown off
#
# Netgen facts these rest on (netgen 1.5, read from its lvs procedure and seen in
# runs here): `netgen -batch` exits 0 on a mismatch; a missing set-up file is
# skipped silently (defaults are used); each set-up line that raises an error is
# reported as "Error FILE:LINE (ignoring)" and skipped; the -json file has one
# object a compared cell and its "properties" key only when there are property
# errors.
package require json

namespace eval lvs {}

# The ports of ".subckt CELL ..." in a SPICE text, continuation lines joined.
# Parameters (name=value) after the ports are dropped. Errors when the cell has
# no .subckt line or more than one.
proc lvs::subckt_ports {text cell} {
    set lines {}
    foreach l [split [string map {\r ""} $text] \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set found {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string first = $p] >= 0} break
                lappend ports $p
            }
            lappend found $ports
        }
    }
    if {[llength $found] == 0} { error "no .subckt line for $cell" }
    if {[llength $found] > 1} { error "[llength $found] .subckt lines for $cell" }
    return [lindex $found 0]
}

# Compare two port lists in order. Returns "" when equal, else a message naming
# each position that differs.
proc lvs::port_order {want got} {
    set msgs {}
    if {[llength $want] != [llength $got]} {
        lappend msgs "[llength $got] ports, want [llength $want]"
    }
    set n [expr {max([llength $want], [llength $got])}]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $want $i]; set b [lindex $got $i]
        if {$a ne $b} { lappend msgs "position [expr {$i+1}]: '$b', want '$a'" }
    }
    return [join $msgs "; "]
}

# Parse netgen's comparison report (the log file named in `lvs`).
# final: the text after "Final result:" (the rest of that line and, when that is
# empty, the next non-empty line); unique: final is "Circuits match uniquely.";
# properr: the report holds "Property errors were found."; failed: lines that
# name a failure. Errors when there is no "Final result:" line or more than one.
proc lvs::report {text} {
    set lines [split [string map {\r ""} $text] \n]
    set idx [lsearch -all -regexp $lines {^\s*Final result:}]
    if {[llength $idx] == 0} { error "no 'Final result:' line in the report" }
    if {[llength $idx] > 1} { error "[llength $idx] 'Final result:' lines in the report" }
    set i [lindex $idx 0]
    regexp {Final result:\s*(.*)$} [lindex $lines $i] -> final
    set final [string trim $final]
    if {$final eq ""} {
        for {set j [expr {$i+1}]} {$j < [llength $lines]} {incr j} {
            set t [string trim [lindex $lines $j]]
            if {$t ne ""} { set final $t; break }
        }
    }
    set properr [expr {[lsearch -regexp $lines {Property errors were found\.}] >= 0}]
    set failed {}
    foreach l $lines {
        if {[regexp -nocase {do not match|failed (pin )?matching|failed to match|Cannot compare|Cannot find cell} $l]} {
            lappend failed [string trim $l]
        }
    }
    return [dict create final $final unique [expr {$final eq "Circuits match uniquely."}] \
                properr $properr failed $failed]
}

# Check netgen's -json output. CELLS is {layout_cell schematic_cell}.
# Returns a list of problems (empty: all cells compared have empty badnets,
# badelements and properties, and the top entry names the two cells).
proc lvs::json {text cells} {
    if {[string trim $text] eq ""} { return [list "empty JSON file"] }
    if {[catch {::json::json2dict $text} d]} { return [list "JSON does not parse: $d"] }
    if {[catch {llength $d} n] || $n == 0} { return [list "JSON holds no compared cell"] }
    set probs {}
    set named 0
    foreach c $d {
        if {[catch {dict size $c}]} { lappend probs "JSON entry is not an object: [string range $c 0 80]"; continue }
        if {[dict exists $c name]} {
            set nm [dict get $c name]
            foreach k {badnets badelements} {
                if {![dict exists $c $k]} { lappend probs "JSON entry $nm has no '$k'"; continue }
                if {[llength [dict get $c $k]]} {
                    lappend probs "$k not empty for $nm: [string range [dict get $c $k] 0 300]"
                }
            }
            if {[dict exists $c properties] && [llength [dict get $c properties]]} {
                lappend probs "properties not empty for $nm: [string range [dict get $c properties] 0 300]"
            }
            if {$nm eq $cells} { incr named }
        } else {
            # an entry without a name holds only pin lists of a device class
            foreach k [dict keys $c] {
                if {$k ne "pins"} { lappend probs "unnamed JSON entry with key '$k'" }
            }
        }
    }
    if {!$named} { lappend probs "no JSON entry compares [lindex $cells 0] with [lindex $cells 1]" }
    return $probs
}

# Problems in netgen's stdout about the set-up file: it must say it read SETUP,
# and no set-up line may have raised an error.
proc lvs::setup_log {text setup} {
    set probs {}
    set found 0
    foreach l [split $text \n] {
        if {[regexp {^Reading setup file (.*)$} [string trim $l] -> f]} {
            if {[file normalize $f] eq [file normalize $setup]} { incr found }
        }
        if {[regexp {^Error .*\(ignoring\)} [string trim $l]] ||
            [string match "*errors reading the setup file*" $l] ||
            [string match "*Cannot read the setup file*" $l]} {
            lappend probs "set-up: [string trim $l]"
        }
    }
    if {!$found} { lappend probs "netgen did not say it read the set-up file $setup" }
    return $probs
}

# Problems in the strict run's stdout: for each device model in MODELS there must
# be a line "BRTHOLD strict: -circuitN MODEL parallel=0" for both circuits
# that hold it (written by the strict set-up after it turned merging off).
proc lvs::strict_log {text models} {
    set seen [dict create]
    foreach l [split $text \n] {
        if {[regexp {^BRTHOLD strict: (-circuit[12]) (\S+) parallel=(\S+)} [string trim $l] -> c m v]} {
            dict lappend seen $m "$c=$v"
        }
    }
    set probs {}
    if {![llength $models]} { lappend probs "no device models to check" }
    foreach m $models {
        if {![dict exists $seen $m]} { lappend probs "strict run: no line shows parallel merging off for $m"; continue }
        foreach cv [dict get $seen $m] {
            if {![string match *=0 $cv]} { lappend probs "strict run: $m still merges in parallel ($cv)" }
        }
    }
    return $probs
}

# Device models (sky130_fd_pr__*) used by X lines in a SPICE text.
proc lvs::models {text} {
    set ms {}
    foreach l [split $text \n] {
        foreach w [regexp -all -inline {\S+} $l] {
            if {[regexp {^sky130_fd_pr__\w+$} $w] && [string toupper [string index $l 0]] eq "X"} {
                if {$w ni $ms} { lappend ms $w }
            }
        }
    }
    return [lsort $ms]
}

# Tolerances {w TOL l TOL} the kit's netgen set-up gives a device model: read
# from its text, where each block lists models with `lappend devices NAME` and
# then sets `property ... tolerance {w T} {l T}` in a loop over them. Errors when
# the model has no tolerance there.
proc lvs::kit_tolerance {text model} {
    set devs {}
    set tol [dict create]
    foreach l [split $text \n] {
        set l [string trim $l]
        if {[regexp {^set devices \{\}} $l]} { set devs {} ; continue }
        if {[regexp {^lappend devices (.+)$} $l -> names]} { lappend devs {*}$names; continue }
        if {[regexp {tolerance\s+(.*)$} $l -> rest] && $model in $devs} {
            foreach pair [regexp -all -inline {\{[^\}]*\}} $rest] {
                set pair [string trim $pair "{}"]
                dict set tol [lindex $pair 0] [lindex $pair 1]
            }
        }
    }
    foreach k {w l} {
        if {![dict exists $tol $k]} { error "no tolerance on $k for $model in the set-up" }
    }
    return $tol
}
