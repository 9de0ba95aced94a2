# tclsh scripts/study/rundeck.tcl DIR NAME
# Runs DIR/NAME.sp with ngspice through spice::run (one thread; errors, failed
# measures and a missing log are failures) and exits non-zero on any of them.
# study.tcl starts at most a few of these at once.
lassign $argv dir name
source [file join [file dirname [info script]] .. lib spice.tcl]
set sp [file join $dir $name.sp]
if {![file exists $sp]} { puts stderr "no deck $sp"; exit 1 }
set fh [open $sp]; set deck [read $fh]; close $fh
if {[catch {spice::run $deck $dir $name} err]} {
    puts stderr "rundeck: $err"
    exit 1
}
exit 0
