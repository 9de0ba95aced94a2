# brthold -- the rail check's pure-Tcl parts (used by scripts/magic/rails.tcl
# and by tests).
#
#   br_rails_rename MAGTEXT NEWNAME  -> {newtext nrenamed nkept}
#       renames each VGND label on metal1 in the upper half of the cell
#       (label bottom at or above half the FIXED_BBOX height) to NEWNAME
#   br_rails_verdict SPICE CELLNAME NEWNAME -> {ok message}
#       reads the netlist extracted from the renamed copy: the rails are one
#       net when exactly one of VGND and NEWNAME is a node of the netlist,
#       and it is a port.  Two separate rails keep both names.

proc br_rails_rename {text newname} {
    set lines [split $text \n]
    set bb ""
    foreach l $lines {
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x0 y0 x1 y1]} {
            set bb [list $x0 $y0 $x1 $y1]
        }
    }
    if {$bb eq ""} { error "no FIXED_BBOX in the .mag" }
    set ymid [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set out {}; set nren 0; set nkept 0
    foreach l $lines {
        if {[regexp {^([fr]label metal1 (?:s )?)(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*) VGND$} $l -> pre x1 y1 x2 y2 mid]} {
            if {$y1 >= $ymid} {
                set l "$pre$x1 $y1 $x2 $y2 $mid $newname"
                incr nren
            } else {
                incr nkept
            }
        }
        lappend out $l
    }
    return [list [join $out \n] $nren $nkept]
}

proc br_rails_verdict {spice cellname newname} {
    if {![file exists $spice]} { return [list 0 "no netlist $spice"] }
    set fh [open $spice]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set ports ""; set nodes [dict create]; set insub 0
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cellname\\s+(.*)$" $line -> p]} {
            set ports [regexp -all -inline {\S+} $p]; set insub 1
            foreach n $ports { dict set nodes $n 1 }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set insub 0 }
        if {$insub && [regexp {^[Xx]\S*\s+(.*)$} $line -> rest]} {
            foreach w [regexp -all -inline {\S+} $rest] {
                if {[string first = $w] >= 0} break
                dict set nodes $w 1
            }
        }
    }
    if {$ports eq ""} { return [list 0 "$spice has no .subckt $cellname"] }
    set hasg [dict exists $nodes VGND]
    set hast [dict exists $nodes $newname]
    if {$hasg && $hast} {
        return [list 0 "the VGND rails are two nets: VGND and $newname both in $spice"]
    }
    if {!$hasg && !$hast} { return [list 0 "neither VGND nor $newname in $spice"] }
    set merged [expr {$hasg ? "VGND" : $newname}]
    if {$merged ni $ports} { return [list 0 "$merged is not a port of $cellname"] }
    return [list 1 "the VGND rails are one net ($merged)"]
}
