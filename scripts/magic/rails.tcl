# brthold -- rail check: the two VGND rails of a double-height cell are one
# net inside the cell.
#   env BR_ROOT BR_CELL BR_OUT [BR_MAG]  -> $BR_OUT/<name>.mag (renamed copy),
#                                          $BR_OUT/<name>.rails.spice, rails.txt
# ext2spice joins labels of the same name, so an extraction of the cell as
# drawn shows one VGND even when nothing joins the rails.  This check copies
# the .mag with the upper rail's VGND label renamed to VGND_UPPER, extracts
# the copy, and passes only when the netlist still has one ground net.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) scripts magic railcheck.tcl]
br::main {
    br::definition
    set name [dict get $::cell name]
    if {[info exists ::env(BR_MAG)] && $::env(BR_MAG) ne ""} {
        set mag $::env(BR_MAG)
    } else {
        set mag [file join $::br::root cells [br::env BR_CELL] $name.mag]
    }
    set probs [br_magfile_problems $mag]
    if {[llength $probs]} { br::fail "$mag: [join $probs {; }]" }
    set out [br::outdir]
    if {[file normalize [file dirname $mag]] eq [file normalize $out]} { br::fail "BR_OUT must not hold the source" }
    set fh [open $mag]; set text [read $fh]; close $fh
    lassign [br_rails_rename $text VGND_UPPER] new nren nkept
    if {$nren < 1} { br::fail "no VGND label on the upper rail of $mag" }
    if {$nkept < 1} { br::fail "no VGND label on the lower rail of $mag" }
    set copy [file join $out $name.mag]
    set fh [open $copy w]; puts -nonewline $fh $new; close $fh
    load [file rootname $copy]
    if {[cellname list window] ne $name} { br::fail "could not load $copy" }
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    set sp [file join $out $name.rails.spice]
    file delete -force $sp
    ext2spice -p $out -o $sp
    lassign [br_rails_verdict $sp $name VGND_UPPER] ok msg
    set fh [open [file join $out rails.txt] w]
    puts $fh "rail check of $name: [expr {$ok ? {PASS} : {FAIL}}]: $msg"
    puts $fh "upper VGND labels renamed: $nren, lower kept: $nkept"
    close $fh
    puts "rail check of $name: [expr {$ok ? {PASS} : {FAIL}}]: $msg"
    if {!$ok} { br::fail $msg }
}
