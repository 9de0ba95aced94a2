# A Liberty reader and the comparer of two Liberty files (plain Tcl).
#   lp::parse TEXT        -> tree: list of nodes {kind name args body line}
#                            kind: group (body: list of nodes), simple (body:
#                            value), complex (args only). A token or line it
#                            cannot read is an error naming the line.
#   lp::flatten TREE      -> list of {key kind value}: key a path of group
#                            names, arguments and ordinals; kind the entry type
#                            (delay transition cap leak energy, or exact)
#   lp::compare GOT REF TOL -> list of problems (empty: within tolerance, same
#                            structure). TOL: dict kind -> {rel abs}; a numeric
#                            entry passes when |got-ref| <= max(rel*|ref|, abs).
#   lp::worst PROBLEMS... see lp::compare_report
namespace eval lp {}

proc lp::tokens {text} {
    set toks {}
    set i 0
    set n [string length $text]
    set line 1
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr line; incr i; continue }
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\\" } {
            # line continuation: a backslash then only blanks to the end of the line
            if {[regexp -start [expr {$i+1}] -indices {\A[ \t\r]*\n} $text m]} {
                set i [expr {[lindex $m 1]+1}]; incr line; continue
            }
            error "line $line: stray backslash"
        }
        if {$c eq "/" && [string index $text [expr {$i+1}]] eq "*"} {
            set e [string first "*/" $text [expr {$i+2}]]
            if {$e < 0} { error "line $line: comment not closed" }
            incr line [regexp -all {\n} [string range $text $i $e]]
            set i [expr {$e+2}]; continue
        }
        if {$c eq "/" && [string index $text [expr {$i+1}]] eq "/"} {
            error "line $line: '//' comment is not Liberty"
        }
        if {$c eq "\""} {
            set e [string first "\"" $text [expr {$i+1}]]
            if {$e < 0} { error "line $line: string not closed" }
            set s [string range $text [expr {$i+1}] [expr {$e-1}]]
            if {[string first "\n" $s] >= 0} { error "line $line: string runs over a line end" }
            lappend toks [list str $s $line]
            set i [expr {$e+1}]; continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend toks [list $c $c $line]; incr i; continue
        }
        if {[regexp -start $i -indices {\A[A-Za-z0-9_.+\-!]+} $text m]} {
            lappend toks [list word [string range $text {*}$m] $line]
            set i [expr {[lindex $m 1]+1}]; continue
        }
        error "line $line: cannot read '[string range $text $i [expr {$i+10}]]'"
    }
    return $toks
}

proc lp::parse {text} {
    variable T
    variable P
    set T [lp::tokens $text]
    set P 0
    set tree [lp::statements 1]
    if {$P < [llength $T]} { error "line [lindex $T $P 2]: text after the end of the library" }
    if {[llength $tree] != 1 || [lindex $tree 0 0] ne "group" || [lindex $tree 0 1] ne "library"} {
        error "the file is not one library group"
    }
    return $tree
}
proc lp::peek {{k 0}} {
    variable T; variable P
    return [lindex $T [expr {$P+$k}]]
}
proc lp::take {type} {
    variable T; variable P
    set t [lindex $T $P]
    if {$t eq ""} { error "unexpected end of file (wanted '$type')" }
    if {$type ne "" && [lindex $t 0] ne $type} {
        error "line [lindex $t 2]: wanted '$type', found '[lindex $t 1]'"
    }
    incr P
    return $t
}
proc lp::statements {top} {
    variable T; variable P
    set nodes {}
    while {$P < [llength $T]} {
        set t [lp::peek]
        if {[lindex $t 0] eq "\}"} {
            if {$top} { error "line [lindex $t 2]: '\}' without a group" }
            break
        }
        set name [lindex [lp::take word] 1]
        set line [lindex $t 2]
        set nt [lp::peek]
        switch -- [lindex $nt 0] {
            : {
                lp::take :
                set v [lp::take ""]
                if {[lindex $v 0] ni {str word}} { error "line [lindex $v 2]: attribute $name has no value" }
                lp::take \;
                lappend nodes [list simple $name {} [lindex $v 1] $line]
            }
            ( {
                lp::take (
                set args {}
                if {[lindex [lp::peek] 0] ne ")"} {
                    while 1 {
                        set v [lp::take ""]
                        if {[lindex $v 0] ni {str word}} { error "line [lindex $v 2]: bad argument of $name" }
                        lappend args [lindex $v 1]
                        set s [lindex [lp::peek] 0]
                        if {$s eq ","} { lp::take ,; continue }
                        break
                    }
                }
                lp::take )
                set s [lindex [lp::peek] 0]
                if {$s eq "\{"} {
                    lp::take \{
                    set body [lp::statements 0]
                    lp::take \}
                    lappend nodes [list group $name $args $body $line]
                } else {
                    lp::take \;
                    lappend nodes [list complex $name $args {} $line]
                }
            }
            default { error "line [lindex $nt 2]: after '$name' wanted ':' or '(', found '[lindex $nt 1]'" }
        }
    }
    return $nodes
}

# Entry type of an attribute, from its name and its group's name.
proc lp::kind {group attr} {
    if {$attr eq "values"} {
        switch -- $group {
            cell_rise - cell_fall { return delay }
            rise_transition - fall_transition { return transition }
            rise_power - fall_power { return energy }
        }
        return exact
    }
    switch -- $attr {
        capacitance - rise_capacitance - fall_capacitance { return cap }
        cell_leakage_power { return leak }
        value { if {$group eq "leakage_power"} { return leak } }
    }
    return exact
}

proc lp::flatten {tree {path ""} {group ""}} {
    set out {}
    array set seen {}
    foreach node $tree {
        lassign $node kind name args body line
        set id "$name\([join $args ,]\)"
        if {[info exists seen($id)]} { incr seen($id) } else { set seen($id) 0 }
        set key "$path/$id#$seen($id)"
        switch -- $kind {
            group {
                lappend out [list $key group ""]
                lappend out {*}[lp::flatten $body $key $name]
            }
            simple {
                lappend out [list "$path/$name#$seen($id)" [lp::kind $group $name] $body]
            }
            complex {
                set k [lp::kind $group $name]
                if {$k eq "exact"} {
                    lappend out [list "$path/$name#$seen($id)" exact $args]
                } else {
                    # table values: one list of numbers (rows joined)
                    set nums {}
                    foreach a $args { foreach x [split $a ,] { lappend nums [string trim $x] } }
                    lappend out [list "$path/$name#$seen($id)" $k $nums]
                }
            }
        }
    }
    return $out
}

# Compare GOT with REF (two texts or two trees). Problems are strings; the
# last element of the result is the largest |got-ref|/tolerance over all
# numeric entries (0 when none), as {ratio key index got ref}.
proc lp::compare {got ref tol} {
    if {[llength [lindex $got 0]] != 5} { set got [lp::parse $got] }
    if {[llength [lindex $ref 0]] != 5} { set ref [lp::parse $ref] }
    set fg [lp::flatten $got]
    set fr [lp::flatten $ref]
    set problems {}
    set worst [list 0 "" "" "" ""]
    set kg [lmap e $fg {lindex $e 0}]
    set kr [lmap e $fr {lindex $e 0}]
    if {$kg ne $kr} {
        foreach k $kr { if {$k ni $kg} { lappend problems "missing: $k" } }
        foreach k $kg { if {$k ni $kr} { lappend problems "extra: $k" } }
        if {![llength $problems]} { lappend problems "entries in another order" }
        return [list $problems $worst]
    }
    foreach eg $fg er $fr {
        lassign $eg key kind vg
        lassign $er -   kr vr
        if {$kind ne $kr} { lappend problems "$key: kind $kind vs $kr"; continue }
        if {$kind in {exact group}} {
            if {$vg ne $vr} { lappend problems "$key: '$vg' vs '$vr'" }
            continue
        }
        if {![dict exists $tol $kind]} { error "no tolerance for entries of kind $kind" }
        lassign [dict get $tol $kind] rel abs
        if {[llength $vg] != [llength $vr]} { lappend problems "$key: [llength $vg] values vs [llength $vr]"; continue }
        set i 0
        foreach a $vg b $vr {
            if {![string is double -strict $a] || ![string is double -strict $b]} {
                lappend problems "$key\[$i\]: not a number ('$a' vs '$b')"
                incr i; continue
            }
            set t [expr {max($rel*abs($b), $abs)}]
            set d [expr {abs($a-$b)}]
            set ratio [expr {$t > 0 ? $d/$t : ($d > 0 ? 1e300 : 0)}]
            if {$ratio > [lindex $worst 0]} { set worst [list $ratio $key $i $a $b] }
            if {$d > $t} { lappend problems "$key\[$i\] ($kind): $a vs $b, off by [format %.4g $d], tolerance [format %.4g $t]" }
            incr i
        }
    }
    return [list $problems $worst]
}

# Find a group by path of {name args} pairs from the library group down.
proc lp::find {tree args} {
    set nodes $tree
    set found {}
    foreach {name a} $args {
        set found {}
        foreach nd $nodes {
            if {[lindex $nd 1] eq $name && ($a eq "*" || [lindex $nd 2] eq $a)} { set found $nd; break }
        }
        if {$found eq ""} { error "no group $name ($a)" }
        set nodes [lindex $found 3]
    }
    return $found
}
# The attribute value of a node's body (simple: the value, complex: the args).
proc lp::attr {node name} {
    foreach nd [lindex $node 3] {
        if {[lindex $nd 1] eq $name} {
            return [expr {[lindex $nd 0] eq "simple" ? [lindex $nd 3] : [lindex $nd 2]}]
        }
    }
    error "group [lindex $node 1] has no attribute $name"
}
# Child groups of a node named NAME.
proc lp::groups {node name} {
    set out {}
    foreach nd [lindex $node 3] { if {[lindex $nd 0] eq "group" && [lindex $nd 1] eq $name} { lappend out $nd } }
    return $out
}
# A table group -> {index_1 index_2 matrix}
proc lp::table {node} {
    set i1 [lmap x [split [lindex [lp::attr $node index_1] 0] ,] {string trim $x}]
    set i2 [lmap x [split [lindex [lp::attr $node index_2] 0] ,] {string trim $x}]
    set m {}
    foreach r [lp::attr $node values] { lappend m [lmap x [split $r ,] {string trim $x}] }
    if {[llength $m] != [llength $i1]} { error "table [lindex $node 1]: [llength $m] rows, index_1 has [llength $i1]" }
    foreach r $m { if {[llength $r] != [llength $i2]} { error "table [lindex $node 1]: a row of [llength $r], index_2 has [llength $i2]" } }
    return [list $i1 $i2 $m]
}
# The timing group of OUTPIN related to PIN, and a table of it.
proc lp::arc_table {tree cell outpin pin table} {
    set c [lp::find [lindex $tree 0 3] cell $cell]
    set o [lp::find [lindex $c 3] pin $outpin]
    foreach tg [concat [lp::groups $o timing] [lp::groups $o internal_power]] {
        if {[lp::attr $tg related_pin] ne $pin} continue
        foreach g [lindex $tg 3] {
            if {[lindex $g 0] eq "group" && [lindex $g 1] eq $table} { return [lp::table $g] }
        }
    }
    error "cell $cell pin $outpin: no $table related to $pin"
}
