# Small ngspice helpers shared by the simulation, Liberty and study benches.
#   source scripts/lib/spice.tcl
#   spice::corner tt            -> dict {name tt process tt temp 25 vdd 1.80 rc nom kitlib tt_025C_1v80}
#                                  (rc and kitlib only for a block corner of spec(corners))
#   spice::header tt            -> deck lines: models of the corner, temperature, options
#   spice::run DECK DIR ?NAME?  -> runs ngspice in batch in DIR (one thread), returns the
#                                  log text; raises an error on a non-zero exit, an
#                                  "Error" line, a failed .meas or a missing log
#   spice::measures LOG         -> dict name value of every ".meas" result in the log
# The model file is the kit's combined library (it loads several times faster than
# the ngspice/ one); its path comes from $PDK_ROOT and the PDK name.
namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # declared here: without it, `set spec(...)` in the file would write a
    # global array spec where one exists, not this namespace's
    variable spec
    source [file join $root spec values.tcl]
}

proc spice::modelfile {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set f [file join $::env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
    if {![file exists $f]} { error "no model library for process kit '$pdk': $f" }
    return $f
}

# A corner of spec(process_corners); one that is also a block corner of
# spec(corners) carries its rc deck and kit Liberty corner too (and must agree
# with it on process, temperature and supply).
proc spice::corner {name} {
    variable spec
    foreach {n proc temp vdd} $spec(process_corners) {
        if {$n ne $name} continue
        set d [dict create name $n process $proc temp $temp vdd $vdd]
        foreach {bn bproc btemp bvdd rc kitlib} $spec(corners) {
            if {$bn ne $name} continue
            if {$bproc ne $proc || $btemp != $temp || $bvdd != $vdd} {
                error "corner $name: spec(corners) has $bproc $btemp C $bvdd V, spec(process_corners) $proc $temp C $vdd V"
            }
            dict set d rc $rc; dict set d kitlib $kitlib
        }
        return $d
    }
    error "no corner '$name' in spec(process_corners) of spec/values.tcl"
}

# Deck header for a corner. gmin: pass a small value (e.g. 1e-21) for leakage runs.
proc spice::header {cname {gmin 1e-12}} {
    set c [corner $cname]
    set lines {}
    lappend lines ".lib \"[modelfile]\" [dict get $c process]"
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".param vdd=[dict get $c vdd]"
    lappend lines ".option gmin=$gmin"
    return [join $lines \n]
}

proc spice::run {deck dir {name deck}} {
    set dir [file normalize $dir]
    file mkdir $dir
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $sp w]; puts $fh $deck; close $fh
    file delete -force $log
    # one thread an ngspice run; several runs may go at once
    set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
    set code [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b -o '$log' '$name.sp'" 2>@1} out]
    if {![file exists $log]} { error "ngspice wrote no log for $sp: $out" }
    set fh [open $log]; set text [read $fh]; close $fh
    if {$code} { error "ngspice failed on $sp (see $log): $out" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|.*fatal)} $line] || [regexp {failed} $line]} {
            error "ngspice reported a problem in $sp: $line"
        }
    }
    return $text
}

proc spice::measures {text} {
    set m [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> k v]} {
            if {[string is double -strict $v]} { dict set m [string tolower $k] $v }
        }
    }
    return $m
}
