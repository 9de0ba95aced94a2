# brthold -- write the LEF abstract of a cell from its .mag.
#   env BR_ROOT BR_CELL BR_OUT  ->  $BR_OUT/<name>.lef
# Magic writes the MACRO's SITE from property LEFsite, CLASS from LEFclass and
# SYMMETRY from LEFsymmetry, each pin from its label's port (USE from the
# port use: POWER/GROUND for the supplies) and the rest as OBS.  It writes no
# SITE definition: that is tech/brthold.lef.  The file has no date stamp.
# Magic also writes NOWIREEXTENSIONATPIN, a statement LEF 5.6 made obsolete
# (OpenROAD warns of it at every step that reads the LEF): this step takes it
# out, and fails if any other line would be lost.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
br::main {
    set name [br::open_cell]
    set out [br::outdir]
    set f [file join $out $name.lef]
    file delete -force $f
    lef write $f
    if {![file exists $f]} { br::fail "LEF not written: $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set n [regsub -all -line {^\s*NOWIREEXTENSIONATPIN\s+\S+\s*;\s*\n} $t "" t2]
    if {$n > 1 || [string length $t] - [string length $t2] > 40} { br::fail "$f: unexpected NOWIREEXTENSIONATPIN lines" }
    set t $t2
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    if {[string first NOWIREEXTENSIONATPIN $t] >= 0} { br::fail "$f still holds NOWIREEXTENSIONATPIN" }
    # the facts the flow relies on must be in it
    set site [dict get $::cell site]
    foreach want [list "MACRO $name" "CLASS CORE ;" "SITE $site ;" "SYMMETRY X Y ;" \
                      "USE POWER ;" "USE GROUND ;"] {
        if {[string first $want $t] < 0} { br::fail "$f lacks '$want'" }
    }
    foreach p [dict get $::cell ports] {
        if {![regexp "\n *PIN $p\n" $t]} { br::fail "$f has no PIN $p" }
    }
    puts "wrote $f"
}
