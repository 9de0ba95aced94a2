# corners.tcl -- the block flow's corners, from spec/values.tcl:
#   tclsh corners.tcl SPEC PDKPATH LIBDIR OUT
# Writes OUT, the corner table every later step of the block flow reads (RC
# extraction takes each corner's deck from it, OpenSTA each corner's Liberty
# files), one line a corner:
#   corner NAME rc RC deck FILE kitlib FILE celllib FILE celllib_corner C
# deck: the kit's OpenRCX rule deck rules.openrcx.<PDK>.<rc>.calibre;
# kitlib: the kit's sky130_fd_sc_hd__<liberty corner>.lib; celllib: the library's
# Liberty at that corner when spec(liberty_corners) has it, else our tt
# Liberty, named as a stand-in (celllib_corner tt) -- the slow-corner Liberty
# is on the unmet list, and the timing report says so.
# Exits non-zero when a file a corner needs is missing.
proc fail {msg} { puts stderr "corners: $msg"; exit 1 }
if {[llength $argv] != 4} { fail "usage: corners.tcl SPEC PDKPATH LIBDIR OUT" }
lassign $argv specf pdkpath libdir out
if {![file readable $specf]} { fail "cannot read $specf" }
source $specf
foreach k {corners liberty_corners} {
    if {![info exists spec($k)]} { fail "spec($k) is not set in $specf" }
}
set pdk [file tail [file normalize $pdkpath]]
set lines {}
set celllibs [dict create]
foreach {name process temp vdd rc kitcorner} $spec(corners) {
    dict set celllibs $name $kitcorner
}
foreach c $spec(liberty_corners) {
    if {![dict exists $celllibs $c]} { fail "liberty corner $c is not a corner of spec(corners)" }
}
if {[lsearch -exact $spec(liberty_corners) tt] < 0} { fail "spec(liberty_corners) has no tt" }
set tt_lib [file join $libdir brthold__[dict get $celllibs tt].lib]
foreach {name process temp vdd rc kitcorner} $spec(corners) {
    set deck [file join $pdkpath libs.tech openlane rules.openrcx.$pdk.$rc.calibre]
    set kitlib [file join $pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$kitcorner.lib]
    if {[lsearch -exact $spec(liberty_corners) $name] >= 0} {
        set celllib [file join $libdir brthold__$kitcorner.lib]
        set cc $name
    } else {
        set celllib $tt_lib
        set cc tt
    }
    foreach f [list $deck $kitlib $celllib] {
        if {![file readable $f]} { fail "corner $name: missing $f" }
    }
    lappend lines "corner $name rc $rc deck $deck kitlib $kitlib celllib $celllib celllib_corner $cc"
}
if {![llength $lines]} { fail "no corners in spec(corners)" }
file mkdir [file dirname $out]
set fh [open $out w]
puts $fh [join $lines \n]
close $fh
puts "corners: wrote [llength $lines] corners to $out"
