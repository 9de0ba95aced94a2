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
    # the log's error lines say more than ngspice's banner
    set why {}
    set log [file join $dir $name.log]
    if {[file exists $log]} {
        set fh [open $log]
        foreach l [split [read $fh] \n] {
            if {[regexp -nocase {error|failed|too small} $l] && [llength $why] < 3} { lappend why [string trim $l] }
        }
        close $fh
    }
    puts stderr "rundeck: [lindex [split $err \n] 0]"
    if {[llength $why]} { puts stderr "  log: [join $why "\n  log: "]" }
    exit 1
}
exit 0
