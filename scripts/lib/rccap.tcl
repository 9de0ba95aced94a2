# brthold -- the capacitance of an R+C netlist, made from the C-only extraction.
#   source scripts/lib/rccap.tcl        (plain Tcl: tclsh and Magic alike)
#   rccap::rebuild RAW PLAIN NAME  -> the R+C netlist text: RAW's devices and
#                                     resistors, PLAIN's capacitors
#   rccap::totals TEXT NAME        -> dict net -> total capacitance in F of every
#                                     capacitor between the net and another net
#   rccap::compare GOT WANT        -> list of problems (nets whose totals differ
#                                     by more than spec(rc_cap_rel) or
#                                     spec(rc_cap_abs), whichever is larger)
#
# Why: Magic's extresist adds every coupling capacitance of a net to the net's
# capacitance to substrate, spreads that over the net's resistor nodes, and
# ext2spice keeps the original coupling capacitors (and the port node's lumped
# capacitance) as well (Magic issue 550, open at Magic 8.3.629). On this
# library's cells the R+C netlist so carried 1.47 to 1.78 times the
# capacitance of each port net, and dropped the coupling capacitors of the
# internal nets (their original nodes are killed) after moving them to
# substrate. Here the capacitors of the R+C netlist are thrown away and those
# of the C-only extraction of the same .ext (`ext2spice cthresh 0`, no
# extresist) are put back on the resistor network:
#   - a capacitor between a net with resistor nodes and a net without any
#     (the substrate, the wells, and in our R+C netlist the supplies, which
#     extresist leaves whole) is spread over the first net's resistor nodes in
#     proportion to the substrate capacitance extresist gave each of them (its
#     estimate of each node's share of the wire);
#   - a capacitor between two nets that both have resistor nodes joins their
#     main nodes: the node named as the net (a port) where the netlist has
#     one, else the node of greatest share;
#   - a capacitor between two single-node nets is copied.
# So every net carries exactly the C-only extraction's total, split between
# substrate and each other net as that extraction splits it.
namespace eval rccap {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # declared here: without it, `set spec(...)` in the file would write a
    # global array spec where one exists, not this namespace's
    variable spec
    source [file join $root spec values.tcl]
}

# a SPICE number (with a scale suffix) in SI units
source [file join [file dirname [info script]] spicenum.tcl]
proc rccap::num {s} { return [::spicenum $s] }

# the net of a node: Magic's extresist names sub-nodes NET.t3, NET.n0; the
# C-only extraction writes generated names with a trailing #
proc rccap::net {node} {
    regsub {\.[tn][0-9]+$} $node {} b
    regsub {#$} $b {} b
    return $b
}
proc rccap::is_subnode {node} { return [regexp {\.[tn][0-9]+$} $node] }

# The subcircuit NAME of TEXT: dict ports, lines (every element line between
# .subckt and .ends, continuations joined, comments dropped), head (lines
# before .subckt), tail (lines after .ends).
proc rccap::subckt {text name} {
    regsub -all {\n\+} $text { } text
    set head {}; set tail {}; set lines {}; set ports {}; set state 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $w 0]]
        if {$state == 0} {
            if {$kw eq ".subckt" && [lindex $w 1] eq $name} {
                set state 1
                foreach p [lrange $w 2 end] { if {[string first = $p] >= 0} break; lappend ports $p }
            } else { lappend head $line }
            continue
        }
        if {$state == 1} {
            if {$kw eq ".ends"} { set state 2; continue }
            if {![llength $w] || [string index $kw 0] eq "*"} continue
            lappend lines $line
            continue
        }
        lappend tail $line
    }
    if {$state == 0} { error "no .subckt $name" }
    if {$state == 1} { error ".subckt $name has no .ends" }
    return [dict create ports $ports lines $lines head $head tail $tail]
}

# capacitor lines of a subcircuit: list of {node1 node2 farads}; an
# unreadable capacitor line is an error
proc rccap::caps {lines} {
    set out {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $w 0]]} continue
        if {[llength $w] < 4} { error "capacitor line with fewer than 4 fields: $line" }
        lappend out [list [lindex $w 1] [lindex $w 2] [num [lindex $w 3]]]
    }
    return $out
}

# the nodes each element line touches: X (devices, subcircuits): the fields
# before the model name (the last field without '='); R and C: the two nodes
proc rccap::element_nodes {line} {
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [string index [lindex $w 0] 0]]
    switch -- $k {
        r - c { return [lrange $w 1 2] }
        x {
            set pos {}
            foreach f [lrange $w 1 end] { if {[string first = $f] >= 0} break; lappend pos $f }
            return [lrange $pos 0 end-1]
        }
        default { error "element of a kind this reader does not know: $line" }
    }
}

proc rccap::totals {text name} {
    set sub [subckt $text $name]
    set tot [dict create]
    foreach c [caps [dict get $sub lines]] {
        lassign $c a b v
        set na [net $a]; set nb [net $b]
        if {$na eq $nb} continue
        add tot $na $v
        add tot $nb $v
    }
    return $tot
}

# GOT and WANT: dicts net -> farads. Every net of WANT with a non-zero total
# must be in GOT within the limit, and GOT may hold no net WANT lacks.
proc rccap::compare {got want} {
    variable spec
    set rel $spec(rc_cap_rel); set abs [expr {$spec(rc_cap_abs) * 1e-15}]
    set probs {}
    dict for {n w} $want {
        if {$w == 0} continue
        if {![dict exists $got $n]} { lappend probs "net $n: [format %.5f [expr {$w*1e15}]] fF in the C-only extraction, none in the R+C netlist"; continue }
        set g [dict get $got $n]
        set lim [expr {max($rel * abs($w), $abs)}]
        if {abs($g - $w) > $lim} {
            lappend probs [format "net %s: %.5f fF in the R+C netlist, %.5f fF in the C-only extraction (limit %.5f fF)" $n [expr {$g*1e15}] [expr {$w*1e15}] [expr {$lim*1e15}]]
        }
    }
    dict for {n g} $got {
        if {$g != 0 && (![dict exists $want $n] || [dict get $want $n] == 0)} {
            lappend probs [format "net %s: %.5f fF in the R+C netlist, none in the C-only extraction" $n [expr {$g*1e15}]]
        }
    }
    return $probs
}

# add V to the float under KEY of the dict variable DVAR (0 when absent)
proc rccap::add {dvar key v} {
    upvar 1 $dvar d
    if {[dict exists $d $key]} { dict set d $key [expr {[dict get $d $key] + $v}] } else { dict set d $key [expr {double($v)}] }
}

proc rccap::fmt {v} { return [format %.6gf [expr {$v * 1e15}]] }

proc rccap::rebuild {raw plain name} {
    set rs [subckt $raw $name]
    set ps [subckt $plain $name]
    if {[dict get $rs ports] ne [dict get $ps ports]} {
        error "ports of the R+C netlist {[dict get $rs ports]} differ from the C-only extraction's {[dict get $ps ports]}"
    }
    # the R+C netlist's nodes, by net
    set keep {}; set nodes [dict create]
    foreach line [dict get $rs lines] {
        foreach n [element_nodes $line] { dict set nodes [net $n] $n 1 }
        if {![string match -nocase c* $line]} { lappend keep $line }
    }
    foreach p [dict get $rs ports] { dict set nodes [net $p] $p 1 }
    set multi [dict create]
    dict for {n ns} $nodes {
        foreach x [dict keys $ns] { if {[is_subnode $x]} { dict set multi $n 1; break } }
    }
    # extresist's share of each resistor node: its capacitors to a net that
    # has no resistor node (one substrate net is expected)
    set share [dict create]; set subs {}
    foreach c [caps [dict get $rs lines]] {
        lassign $c a b v
        foreach {x y} [list $a $b $b $a] {
            if {[is_subnode $x] && ![dict exists $multi [net $y]]} {
                if {[net $y] ni $subs} { lappend subs [net $y] }
                add share $x $v
            }
        }
    }
    if {[llength $subs] > 1} { error "the R+C netlist spreads capacitance to more than one net: $subs" }
    # weights and main node of every net with resistor nodes
    set weights [dict create]; set main [dict create]
    foreach n [dict keys $multi] {
        set w {}; set tot 0.0
        foreach x [lsort [dict keys [dict get $nodes $n]]] {
            if {![is_subnode $x] || ![dict exists $share $x]} continue
            set s [dict get $share $x]
            if {$s > 0} { lappend w $x $s; set tot [expr {$tot + $s}] }
        }
        if {$tot <= 0} {
            # no share known: everything on the main node
            set m [expr {[dict exists $nodes $n $n] ? $n : [lindex [lsort [dict keys [dict get $nodes $n]]] 0]}]
            dict set weights $n [list $m 1.0]; dict set main $n $m
            continue
        }
        set nw {}
        foreach {x s} $w { lappend nw $x [expr {$s / $tot}] }
        dict set weights $n $nw
        if {[dict exists $nodes $n $n]} {
            dict set main $n $n
        } else {
            set best {}; set bs -1
            foreach {x s} $w { if {$s > $bs} { set bs $s; set best $x } }
            dict set main $n $best
        }
    }
    # the C-only extraction's capacitors, placed on the network
    set acc [dict create]
    set order {}
    foreach c [caps [dict get $ps lines]] {
        lassign $c a b v
        set na [net $a]; set nb [net $b]
        if {$v == 0 || $na eq $nb} continue
        foreach x [list $na $nb] {
            if {![dict exists $nodes $x]} { error "net $x of the C-only extraction is not in the R+C netlist" }
        }
        set ma [dict exists $multi $na]; set mb [dict exists $multi $nb]
        if {$ma && $mb} {
            set pieces [list [list [dict get $main $na] [dict get $main $nb] $v]]
        } elseif {$ma || $mb} {
            if {$mb} { lassign [list $na $nb] nb na }
            set pieces {}
            foreach {x f} [dict get $weights $na] { lappend pieces [list $x $nb [expr {$v * $f}]] }
        } else {
            set pieces [list [list $na $nb $v]]
        }
        foreach p $pieces {
            lassign $p x y pv
            set key [list $x $y]
            if {![dict exists $acc $key]} { dict set acc $key 0.0; lappend order $key }
            dict set acc $key [expr {[dict get $acc $key] + $pv}]
        }
    }
    set out [dict get $rs head]
    lappend out "* capacitors: the C-only extraction's (cthresh 0, no extresist), placed on the resistor network by scripts/lib/rccap.tcl"
    lappend out ".subckt $name [join [dict get $rs ports] { }]"
    lappend out {*}$keep
    set i 0
    foreach key $order {
        lassign $key x y
        lappend out "C$i $x $y [fmt [dict get $acc $key]]"
        incr i
    }
    lappend out ".ends"
    lappend out {*}[dict get $rs tail]
    set text [join $out \n]
    # what was written must carry every net's total of the C-only extraction
    set probs [compare [totals $text $name] [totals $plain $name]]
    if {[llength $probs]} { error "the rebuilt R+C netlist differs from the C-only extraction: [join $probs {; }]" }
    return $text
}
