# tclsh scripts/liberty/libname.tcl CORNER -> the corner's name in Liberty file
# names (the kit's: tt_025C_1v80), from spec/values.tcl
source [file join [file dirname [info script]] .. .. spec values.tcl]
foreach {n proc temp vdd rc kitlib} $spec(corners) {
    if {$n eq [lindex $argv 0]} { puts $kitlib; exit 0 }
}
puts stderr "no corner '[lindex $argv 0]' in spec/values.tcl"
exit 1
