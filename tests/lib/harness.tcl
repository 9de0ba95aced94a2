# Test harness for brthold: tiny, plain Tcl, no package needed.
#
#   test NAME BODY        run BODY at global level; an error is a failure
#   sh CMD ...            run a command; its output goes to the test's log;
#                         a non-zero exit raises an error carrying the tail
#   must_fail CMD ...     run a command that must exit non-zero
#   tree_copy NAME        a fresh copy of the project's tracked files in
#                         $::T(scratch)/NAME; returns its path
#   apply_case DIR PATCH  apply a patch from tests/cases to a copy (patch -p1)
#   slurp spit truncate drop_line          read, write and damage files
#   expect_eq / expect_near / expect_true   small assertions
#
# Results: PASS, FAIL, or MISS (a failing case listed in tests/misses.txt,
# which does not fail the run). A listed case that passes is a FAIL: the
# list must say what is true.

namespace eval ::T {}
set ::T(root)    [file normalize [file join [file dirname [info script]] .. ..]]
if {![info exists ::T(build)]} { set ::T(build) [file join $::T(root) build] }
set ::T(scratch) [file join $::T(build) tests]
set ::T(pass) 0; set ::T(fail) 0; set ::T(miss) 0
set ::T(failed) {}; set ::T(missed) {}
set ::T(only) {}
set ::T(current) {}

proc ::T::load_misses {} {
    set ::T(misses) [dict create]
    set f [file join $::T(root) tests misses.txt]
    if {![file exists $f]} return
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set name [lindex [split $line] 0]
        dict set ::T(misses) $name [string trim [string range $line [string length $name] end]]
    }
    close $fh
}

proc ::T::logfile {name} {
    file mkdir [file join $::T(scratch) logs]
    return [file join $::T(scratch) logs [string map {/ _ : _} $name].log]
}

# CPU seconds of this process and of its children that have ended (utime,
# stime, cutime, cstime of /proc/self/stat), or "" where /proc is not there
proc ::T::cpu {} {
    if {[catch {open /proc/self/stat} fh]} { return "" }
    set t [read $fh]; close $fh
    set f [regexp -all -inline {\S+} [string range $t [string last ")" $t]+2 end]]
    return [expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / 100.0}]
}

proc test {name body} {
    if {$::T(only) ne "" && ![string match $::T(only) $name]} return
    set ::T(current) $name
    set log [::T::logfile $name]
    set fh [open $log w]; close $fh
    set t0 [clock milliseconds]
    set c0 [::T::cpu]
    set code [catch {uplevel #0 $body} msg]
    set dt [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    set c1 [::T::cpu]
    # the CPU time of the test and the commands it waited for
    if {$c0 ne "" && $c1 ne ""} { append dt [format " s, cpu %.1f" [expr {$c1 - $c0}]] }
    set listed [dict exists $::T(misses) $name]
    if {$code == 0 || $code == 2} {
        if {$listed} {
            incr ::T(fail); lappend ::T(failed) $name
            puts "FAIL $name ($dt s): listed in tests/misses.txt but passes; take it off the list"
        } else {
            incr ::T(pass); puts "PASS $name ($dt s)"
        }
    } else {
        set msg [string range [string trim $msg] 0 1500]
        if {$listed} {
            incr ::T(miss); lappend ::T(missed) $name
            puts "MISS $name ($dt s): [dict get $::T(misses) $name]\n     now: [lindex [split $msg \n] 0]"
        } else {
            incr ::T(fail); lappend ::T(failed) $name
            puts "FAIL $name ($dt s): $msg\n     log: $log"
        }
    }
    flush stdout
    set ::T(current) {}
}

# Run a command (a list of words, exec syntax). Output appended to the log
# of the current test. Returns the output; raises an error on non-zero exit.
proc sh {args} {
    set log [::T::logfile [expr {$::T(current) eq "" ? "harness" : $::T(current)}]]
    set fh [open $log a]; puts $fh "\$ $args"; close $fh
    set code [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    set fh [open $log a]; puts $fh $out; close $fh
    if {$code} {
        set tail [join [lrange [split $out \n] end-15 end] \n]
        error "command failed: $args\n$tail"
    }
    return $out
}

# A command that must exit non-zero. Returns its output.
proc must_fail {args} {
    set log [::T::logfile [expr {$::T(current) eq "" ? "harness" : $::T(current)}]]
    set fh [open $log a]; puts $fh "\$ (must fail) $args"; close $fh
    set code [catch {exec -ignorestderr {*}$args 2>@1} out]
    set fh [open $log a]; puts $fh $out; close $fh
    if {!$code} { error "expected a failure, but the command passed: $args" }
    return $out
}

# How many jobs a test runs at once: $JOBS where set, else the machine's
# cores (nproc). The runners cap it at the runs they have.
proc ::T::jobs {} {
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0} { return $::env(JOBS) }
    return [exec nproc]
}

proc tree_copy {name} {
    set dst [file join $::T(scratch) copies $name]
    file delete -force $dst
    file mkdir $dst
    set files [exec git -C $::T(root) ls-files --cached --others --exclude-standard]
    foreach f [split $files \n] {
        if {$f eq "" || ![file exists [file join $::T(root) $f]]} continue
        file mkdir [file join $dst [file dirname $f]]
        file copy -force [file join $::T(root) $f] [file join $dst $f]
    }
    return $dst
}

proc apply_case {dir patch} {
    set p [file join $::T(root) tests cases $patch]
    if {![file exists $p]} { error "no such case: tests/cases/$patch" }
    sh patch -d $dir -p1 --no-backup-if-mismatch -i $p
}

# Files of a test, read and written whole (binary, so GDS and text alike):
#   slurp F / spit F TEXT      read / write (spit makes the folder)
#   truncate F                 damage F: keep its first half
#   drop_line F RE             damage a text file: drop the first line matching RE
proc slurp {f} { set fh [open $f]; fconfigure $fh -translation binary; set t [read $fh]; close $fh; return $t }
proc spit {f t} {
    file mkdir [file dirname $f]
    set fh [open $f w]; fconfigure $fh -translation binary; puts -nonewline $fh $t; close $fh
}
proc truncate {f} {
    set t [slurp $f]
    spit $f [string range $t 0 [expr {[string length $t] / 2}]]
}
proc drop_line {f re} {
    set lines [split [slurp $f] \n]
    set i [lsearch -regexp $lines $re]
    if {$i < 0} { error "no line matching $re in $f" }
    spit $f [join [lreplace $lines $i $i] \n]
}

proc expect_eq {got want {what value}} {
    if {$got ne $want} { error "$what: got '$got', want '$want'" }
}
proc expect_true {cond {what condition}} {
    if {![uplevel 1 [list expr $cond]]} { error "$what: false: $cond" }
}
proc expect_near {got want rel abs {what value}} {
    set tol [expr {max(abs($want)*$rel, $abs)}]
    if {abs($got-$want) > $tol} { error "$what: got $got, want $want within $tol" }
}

proc ::T::summary {} {
    puts ""
    if {[llength $::T(failed)]} { puts "failed: [join $::T(failed) {, }]" }
    if {$::T(miss)} {
        puts "$::T(miss) listed misses (failing cases kept in, listed in tests/misses.txt; they do not fail the run): [join $::T(missed) {, }]"
    }
    puts "$::T(pass) passed, $::T(fail) failed"
}
