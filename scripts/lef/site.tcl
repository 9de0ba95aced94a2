#!/usr/bin/env tclsh
# tclsh scripts/lef/site.tcl TECHLEF SITE width|height
# Prints one dimension (um) of a SITE of a tech LEF; exits 1 when it is missing.
source [file join [file dirname [info script]] lefcheck.tcl]
lassign $argv f site which
if {[llength $argv] != 3 || $which ni {width height}} {
    puts stderr "usage: site.tcl TECHLEF SITE width|height"; exit 2
}
if {[catch {open $f} fh]} { puts stderr "cannot read $f"; exit 1 }
set t [read $fh]; close $fh
if {[catch {lef::site_size $t $site} sz]} { puts stderr "$f: $sz"; exit 1 }
puts [lindex $sz [expr {$which eq "width" ? 0 : 1}]]
