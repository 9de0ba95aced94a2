# Shared procs of the Liberty area (characterisation, writer, gate).
#   source scripts/liberty/common.tcl
# Reads spec/values.tcl (array spec) and scripts/lib/spice.tcl; keeps no numbers
# of its own except the timeline of the benches, the thresholds and the
# leakage decks' options (each documented where it is set).
namespace eval lc {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # ngspice runs at once (one thread each): LIB_JOBS, else 3
    variable maxpar [expr {[info exists ::env(LIB_JOBS)] && [string is integer -strict $::env(LIB_JOBS)] && $::env(LIB_JOBS) > 0 ? $::env(LIB_JOBS) : 3}]
    # The thresholds of the characterisation (% of VDD): a delay from
    # `delay` at the input to `delay` at the output, a transition from
    # `slew_lower` to `slew_upper` (those of the kit's sky130_fd_sc_hd Liberty
    # files, which the gate's attrs check compares the written attributes
    # with); an input ramp's slew_lower-slew_upper time is the grid's input
    # transition. char.tcl measures with them and records them in its raw
    # file; write_lib.tcl writes the *_threshold_pct_* attributes and the
    # header's words from that record.
    variable thresholds {delay 50 slew_lower 20 slew_upper 80}
    # The options of the leakage decks (mode leak of lc::header), recorded in
    # the raw file the same way.
    variable leak_gmin 1e-21
    variable leak_abstol 1e-15
}
source [file join $lc::root scripts lib spice.tcl]
source [file join $lc::root spec values.tcl]
source [file join $lc::root scripts liberty arcs.tcl]

# The cell definition dict of CELL (cells/CELL/cell.tcl).
proc lc::celldef {cellname} {
    variable root
    set def [file join $root cells $cellname cell.tcl]
    if {![file exists $def]} { error "no cell definition $def" }
    set cell {}
    source $def
    return $cell
}

# Read a file whole; a missing file is an error naming it.
proc lc::slurp {path} {
    if {![file exists $path]} { error "missing file: $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}
proc lc::spit {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# Path relative to the project root when it lies inside it (for comments and
# records: no machine paths in tracked files).
proc lc::relpath {path} {
    variable root
    set p [file normalize $path]
    if {[string first "$root/" $p] == 0} { return [string range $p [string length $root]+1 end] }
    return [file tail $p]
}

# A path of the process kit as named from $PDK_ROOT (for the words of a
# written file: no machine path); a path outside it keeps its file name only.
proc lc::pdkpath {path} {
    set p [file normalize $path]
    if {[info exists ::env(PDK_ROOT)]} {
        set r [file normalize $::env(PDK_ROOT)]
        if {[string first "$r/" $p] == 0} { return [string range $p [string length $r]+1 end] }
    }
    return [file tail $p]
}

# The subcircuit line of a netlist: returns its port list, raises if absent.
proc lc::subckt_ports {netlist name} {
    set text [lc::slurp $netlist]
    # join continuation lines
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "netlist $netlist has no .subckt $name"
}

# The deck header of a corner with this area's options.
#   mode tran: default gmin.
#   mode leak: gmin lc::leak_gmin, 1e-21 (the default gmin adds about 1.8 pA
#   a junction; see the ngspice section of the tool-trap notes) and abstol
#   lc::leak_abstol, 1e-15. With abstol
#   1e-22 the operating point of the extracted netlist fails its direct Newton
#   iteration, ngspice falls back to gmin stepping, which drops the .nodeset
#   values: every held state came out with Z=1 in a first run; a transient with
#   abstol 1e-22 stops at its first step ("Timestep too small"). With 1e-15 (and
#   1e-14) the operating point converges directly and keeps each state, and the
#   smallest supply current measured (3e-14 A) is 30 times abstol.
proc lc::header {corner mode} {
    variable leak_gmin
    variable leak_abstol
    if {$mode eq "leak"} {
        set h [spice::header $corner $leak_gmin]
        append h "\n.option abstol=$leak_abstol"
    } else {
        set h [spice::header $corner]
    }
    return $h
}

# A threshold of lc::thresholds (delay, slew_lower, slew_upper) as a fraction
# of VDD.
proc lc::frac {name} {
    variable thresholds
    if {![dict exists $thresholds $name]} { error "no threshold $name" }
    return [expr {[dict get $thresholds $name]/100.0}]
}

# Instance line for the cell: pins by the port order of the netlist's .subckt
# line (map: port -> node).
proc lc::inst {iname cellname ports map} {
    set nodes {}
    foreach p $ports {
        if {![dict exists $map $p]} { error "no node for port $p of $cellname" }
        lappend nodes [dict get $map $p]
    }
    return "X$iname [join $nodes] $cellname"
}

# Check an ngspice log the way spice::run does (error lines, failed measures).
proc lc::check_log {log sp} {
    if {![file exists $log]} { error "ngspice wrote no log for $sp" }
    set text [lc::slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*fatal)} $line] || [regexp {failed} $line]} {
            error "ngspice reported a problem in $sp: $line"
        }
    }
    return $text
}

# Run decks in parallel, at most lc::maxpar at once (each ngspice one thread).
#   jobs: list of {name dir decktext ?then?}; a job's key is DIR/NAME (decks
#   of several cells may share a name). THEN, when given, is a command called
#   with the job's key and result when it ends; it returns more jobs, which
#   join the queue (the whole queue is kept longest first, lc::order).
# lc::run_pool returns dict key -> {ok LOGTEXT} or {error MESSAGE}, after all
# have ended; lc::run_decks returns dict key -> log text and raises on any
# failure.
proc lc::run_pool {jobs} {
    variable maxpar
    variable done
    variable status
    variable ended
    set done 0
    set ended {}
    array unset status
    set queue [lc::order $jobs]
    set all $jobs
    set running 0
    set results [dict create]
    while {[llength $queue] || $running} {
        while {$running < $maxpar && [llength $queue]} {
            set queue [lassign $queue job]
            lassign $job name dir deck
            set key [file join $dir $name]
            file mkdir $dir
            lc::spit [file join $dir $name.sp] $deck
            lc::spit [file join $dir .spiceinit] "set num_threads=1\n"
            file delete -force [file join $dir $name.log]
            set cmd [list sh -c "cd '$dir' && exec ngspice -b -o '$name.log' '$name.sp'"]
            set ch [open |[concat $cmd [list 2>@1]] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list lc::_reader $ch $key]
            incr running
        }
        vwait lc::done
        while {[llength $ended]} {
            set ended [lassign $ended key]
            incr running -1
            set job [lsearch -inline -exact -index 0 [lmap j $all {list [file join [lindex $j 1] [lindex $j 0]] $j}] $key]
            set job [lindex $job 1]
            set sp $key.sp
            if {$status($key) ne ""} {
                set r [list error "ngspice failed on $sp: $status($key)"]
            } elseif {[catch {lc::check_log $key.log $sp} text]} {
                set r [list error $text]
            } else {
                set r [list ok $text]
            }
            dict set results $key $r
            if {[llength $job] > 3 && [lindex $job 3] ne ""} {
                if {[catch {{*}[lindex $job 3] $key $r} more]} {
                    puts stderr "liberty: after $key: $more"
                    set more {}
                }
                lappend all {*}$more
                set queue [lc::order [concat $queue $more]]
            }
        }
    }
    # results in the order the jobs were given (and added)
    set out [dict create]
    foreach j $all { set k [file join [lindex $j 1] [lindex $j 0]]; dict set out $k [dict get $results $k] }
    return $out
}
proc lc::run_decks {jobs} {
    set errors {}
    set out [dict create]
    dict for {k r} [lc::run_pool $jobs] {
        lassign $r st text
        if {$st ne "ok"} { lappend errors $text } else { dict set out $k $text }
    }
    if {[llength $errors]} { error [join $errors \n] }
    return $out
}
proc lc::_reader {ch key} {
    variable status
    variable done
    variable ended
    read $ch
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        if {[catch {close $ch} err]} { set status($key) $err } else { set status($key) "" }
        lappend ended $key
        incr done
    }
}

# Write a results dict (meta, decks) as a Tcl file setting VAR.
proc lc::write_dict {path var title d} {
    set s "# $title\nset $var {\n"
    dict for {k v} $d {
        if {$k eq "decks"} {
            append s "  decks {\n"
            dict for {dn dv} $v { append s "    $dn {$dv}\n" }
            append s "  }\n"
        } else {
            append s "  $k {$v}\n"
        }
    }
    append s "}\n"
    lc::spit $path $s
}

# Command-line options that name one value a cell: -opt {v1 v2 ...} with as
# many values as cells (one value for one cell).
proc lc::percell {cells optname values} {
    if {[llength $values] != [llength $cells]} {
        error "$optname has [llength $values] values for [llength $cells] cells ($cells)"
    }
    return $values
}

# Measures of a log (names lower case). Raises on a measure the deck asked for
# that has no value.
proc lc::measures {text want} {
    set m [spice::measures $text]
    foreach w $want {
        if {![dict exists $m [string tolower $w]]} { error "measure $w has no value in the log" }
    }
    return $m
}

# Bilinear interpolation (and extrapolation from the edge cells) of a table
# values(i1 row, i2 column) at (x1, x2), the way NLDM tables are read.
proc lc::interp2 {idx1 idx2 values x1 x2} {
    lassign [lc::_bracket $idx1 $x1] i a
    lassign [lc::_bracket $idx2 $x2] j b
    set v00 [lindex $values $i $j];       set v01 [lindex $values $i [expr {$j+1}]]
    set v10 [lindex $values [expr {$i+1}] $j]; set v11 [lindex $values [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$a)*(1-$b)*$v00 + (1-$a)*$b*$v01 + $a*(1-$b)*$v10 + $a*$b*$v11}]
}
proc lc::_bracket {idx x} {
    set n [llength $idx]
    if {$n < 2} { error "an index needs two points" }
    set i 0
    while {$i < $n-2 && $x > [lindex $idx [expr {$i+1}]]} { incr i }
    set x0 [lindex $idx $i]; set x1 [lindex $idx [expr {$i+1}]]
    return [list $i [expr {($x-$x0)/double($x1-$x0)}]]
}

# Jobs in the order to start them (lsort is stable): the longest first, so that the pool's last
# runs are short ones. The weights are rough run times of the kinds of deck in
# first runs (an arc bench with both edges about twice one with its rise only).
proc lc::weight {job} {
    lassign $job name dir deck
    switch -glob -- $name {
        probe { return 100 }
        arc_* { return [expr {[string first "meas tran df_" $deck] >= 0 ? 30 : 16}] }
        drive_* { return 25 }
        capac { return 12 }
        incap { return 10 }
        hold { return 9 }
        leak { return 6 }
    }
    return 1
}
proc lc::order {jobs} {
    set w {}
    set i 0
    foreach j $jobs { lappend w [list [lc::weight $j] $i $j]; incr i }
    return [lmap x [lsort -integer -decreasing -index 0 $w] {lindex $x 2}]
}

# A copy of NETLIST in DIR that every deck of one run includes (the layout
# areas may extract a cell again while the decks run); returns its path.
proc lc::snapshot {netlist dir} {
    file mkdir $dir
    set copy [file join $dir [file tail $netlist]]
    file copy -force $netlist $copy
    return $copy
}
