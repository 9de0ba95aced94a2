#!/usr/bin/env tclsh
# Runs the test files in the order the specification gives for CI: the central
# cells' sign-off gates first, then the routed block, then the rest.
#   tclsh tests/run.tcl ?-only GLOB? ?FILE ...?
source [file join [file dirname [info script]] lib harness.tcl]
::T::load_misses
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-only"} { incr i; set ::T(only) [lindex $argv $i] } else { lappend files $a }
}
if {![llength $files]} {
    # fixed order; a file named here that is missing is a failure
    set files {t_cell t_cells t_drc t_lvs t_lef t_xor t_sim t_liberty t_block t_spec t_study}
}
foreach f $files {
    set path [file join $::T(root) tests $f.tcl]
    puts "== $f"
    if {![file exists $path]} {
        test $f/exists { error "test file tests/$::f.tcl is missing" }
        continue
    }
    if {[catch {source $path} err]} {
        test $f/loads [list error "tests/$f.tcl did not load: $err"]
    }
}
::T::summary
exit [expr {$::T(fail) > 0}]
