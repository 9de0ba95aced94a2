#!/usr/bin/env tclsh
# Runs the test files: first every cell's views are built from source, then
# the test files run in lanes that share no build output, one process a lane:
#   lane 1  the cells' sign-off gates and their planted faults
#   lane 2  the Liberty gate, then the faults made from each cell's sources
#           (t_faults judges its Liberty faults against lane 2's fresh
#           characterisation)
#   lane 3  the routed block, the flow drop-in (OpenROAD-flow-scripts), SDC,
#           the cells' pin access
#   lane 4  the study table (the tests of t_study named study/*), the
#           supply-resistance extraction
#   lane 5  the sizing sweep and the local checks after extraction (the
#           tests of t_study named size/*): apart from lane 4, which was the
#           long pole of the run with them (36 of its 36 minutes on 8 cores)
# A lane entry FILE:GLOB runs only the tests of FILE whose names match GLOB
# (the file's own set-up code runs in each lane that names it).
#   tclsh tests/run.tcl                     all lanes, at once
#   tclsh tests/run.tcl -serial             all files, one after another
#   tclsh tests/run.tcl ?-only GLOB? FILE.. these files, in this process
# Ends with "N passed, N failed"; exits non-zero when any case failed.
source [file join [file dirname [info script]] lib harness.tcl]
::T::load_misses
set lanes {
    {t_cell t_extract t_cells t_drc t_lvs t_lef t_xor t_sim}
    {t_liberty t_faults}
    {t_block t_orfs t_spec t_pins}
    {t_study:study/* t_supply}
    {t_study:size/*}
}
set files {}; set result {}; set serial 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -only   { incr i; set ::T(only) [lindex $argv $i] }
        -result { incr i; set result [lindex $argv $i] }
        -serial { set serial 1 }
        default { lappend files $a }
    }
}

proc run_files {files} {
    set only0 $::T(only)
    foreach f $files {
        set ::T(only) $only0
        if {[regexp {^([^:]+):(.+)$} $f -> f glob]} {
            if {$only0 ne ""} { error "a lane entry with a test glob ($f:$glob) and -only at once" }
            set ::T(only) $glob
        }
        set path [file join $::T(root) tests $f.tcl]
        puts "== $f"
        if {![file exists $path]} {
            test $f/exists [list error "test file tests/$f.tcl is missing"]
            continue
        }
        if {[catch {uplevel #0 [list source $path]} err]} {
            set ::T(only) $only0
            test $f/loads [list error "tests/$f.tcl did not load: $err"]
        }
    }
    set ::T(only) $only0
}

proc write_result {path} {
    set fh [open $path w]
    puts $fh [list $::T(pass) $::T(fail) $::T(miss) $::T(failed) $::T(missed)]
    close $fh
}

# the views every lane reads, built once before the lanes start
proc build_views {} {
    set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]
    test build/views [list sh make -s -C $::T(root) --no-print-directory -j$jobs gds extract lef]
}

if {[llength $files] || $serial} {
    if {![llength $files]} { build_views; set files [concat {*}$lanes] }
    run_files $files
    if {$result ne ""} { write_result $result }
    ::T::summary
    exit [expr {$::T(fail) > 0}]
}

# all lanes at once
file mkdir [file join $::T(scratch) lanes]
build_views
set pids {}
set k 0
foreach lane $lanes {
    incr k
    set out [file join $::T(scratch) lanes lane$k.out]
    set res [file join $::T(scratch) lanes lane$k.result]
    file delete -force $out $res
    lappend pids [exec tclsh [info script] -result $res {*}$lane > $out 2>@1 &]
}
puts "lanes started: [llength $lanes] (outputs in build/tests/lanes/)"
flush stdout
foreach pid $pids {
    # wait for each lane process; tclsh has no wait, so poll its /proc entry
    while {[file exists /proc/$pid]} {
        if {![catch {exec ps -o stat= -p $pid} st] && [string match Z* [string trim $st]]} break
        after 2000
    }
}
set k 0
foreach lane $lanes {
    incr k
    set out [file join $::T(scratch) lanes lane$k.out]
    set res [file join $::T(scratch) lanes lane$k.result]
    puts "\n######## lane $k: $lane"
    if {[file exists $out]} {
        set fh [open $out]; puts -nonewline [read $fh]; close $fh
    }
    if {![file exists $res]} {
        incr ::T(fail); lappend ::T(failed) lane$k
        puts "FAIL lane$k: the lane ended without a result (crash or kill)"
        continue
    }
    set fh [open $res]; lassign [read $fh] p f m fl ml; close $fh
    incr ::T(pass) $p; incr ::T(fail) $f; incr ::T(miss) $m
    lappend ::T(failed) {*}$fl; lappend ::T(missed) {*}$ml
}
::T::summary
exit [expr {$::T(fail) > 0}]
