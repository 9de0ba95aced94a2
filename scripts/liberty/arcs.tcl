# The timing arcs and leakage states of a cell, derived from its definition
# (cells/<cell>/cell.tcl: inputs, outputs, function), not from a table of a
# given gate, so that a new gate needs no change here.
#   source scripts/liberty/arcs.tcl
#   la::compile FUNCTION NAMES   -> a Tcl expression over the array e(NAME)
#   la::eval FUNCTION VALUES     -> 0 or 1 (VALUES: dict name -> 0/1)
#   la::check DEF                -> raises unless the function is one this
#                                   area can characterise (see the proc)
#   la::arcs DEF                 -> dict pin -> {rise ASSIGNMENTS fall ASSIGNMENTS}
#   la::states DEF               -> list of {BITS Z}: every input vector with
#                                   each value of Z the function holds for it
#   la::decks DEF                -> the arc benches: list of dicts
#   la::tag / la::desc ASSIGNMENT -> short name / text of a side assignment
# An ASSIGNMENT is a dict: each input other than the related pin -> 0 or 1.
#
# The output Z may appear in its own function (hysteresis: Z holds). The
# stable values of Z for an input vector x are the z with F(x, z) = z.
#   Z rise through pin P under side assignment S: with P at 0 and the sides
#   at S, Z = 0 is stable (F(P=0, S, Z=0) = 0); with P at 1 it is not
#   (F(P=1, S, Z=0) = 1), so P's rising edge makes Z rise.
#   Z fall through P under S: F(P=1, S, Z=1) = 1 and F(P=0, S, Z=1) = 0.
namespace eval la {}

# Tokens of a Liberty function: names, ( ) ! ' & * | + ^ and blanks. Blanks
# between two operands (Liberty's implicit AND) are refused: write '&'.
proc la::compile {fn names} {
    set out ""
    set i 0
    set n [string length $fn]
    set prev op        ;# op: an operand may follow; val: an operator may follow
    while {$i < $n} {
        set c [string index $fn $i]
        if {[string is space $c]} { incr i; continue }
        if {[regexp -start $i -indices {\A[A-Za-z_][A-Za-z0-9_]*} $fn m]} {
            set name [string range $fn {*}$m]
            if {$name ni $names} { error "function '$fn': '$name' is not a pin of the cell" }
            if {$prev eq "val"} { error "function '$fn': two operands without an operator before '$name'" }
            append out "\$e($name)"
            set i [expr {[lindex $m 1]+1}]
            set prev val
            continue
        }
        switch -- $c {
            ( { if {$prev eq "val"} { error "function '$fn': '(' after an operand" }; append out "(" }
            ) { append out ")"; set prev val; incr i; continue }
            ! { append out "!" }
            ' {
                # postfix NOT of the operand just before (a name or a group)
                if {$prev ne "val"} { error "function '$fn': ' without an operand" }
                set out [la::_postfix_not $out]
                incr i; continue
            }
            & - * { append out " && " }
            | - + { append out " || " }
            ^ { append out " ^ " }
            default { error "function '$fn': cannot read '$c'" }
        }
        set prev op
        incr i
    }
    if {$out eq ""} { error "function is empty" }
    # check the expression once with all names at 0
    array set e {}
    foreach nm $names { set e($nm) 0 }
    if {[catch {expr $out} err]} { error "function '$fn' does not read: $err" }
    return $out
}
proc la::_postfix_not {out} {
    if {[regexp {^(.*)(\$e\([A-Za-z0-9_]+\))$} $out -> head v]} { return "$head!$v" }
    if {[string index $out end] eq ")"} {
        set depth 0
        for {set k [expr {[string length $out]-1}]} {$k >= 0} {incr k -1} {
            set ch [string index $out $k]
            if {$ch eq ")"} { incr depth } elseif {$ch eq "("} { incr depth -1; if {$depth == 0} break }
        }
        return "[string range $out 0 [expr {$k-1}]]!([string range $out $k end])"
    }
    error "' after '$out'"
}

# F under VALUES (dict name -> 0/1); FN is the function text.
proc la::eval {fn values} {
    variable cache
    set names [dict keys $values]
    set key [list $fn [lsort $names]]
    if {![info exists cache($key)]} { set cache($key) [la::compile $fn $names] }
    array set e $values
    return [expr {([expr $cache($key)]) ? 1 : 0}]
}

proc la::_io {def} {
    set inputs [dict get $def inputs]
    set out [lindex [dict get $def outputs] 0]
    if {$out eq "" || ![llength $inputs]} { error "[dict get $def name]: no inputs or no output" }
    return [list $inputs $out [dict get $def function]]
}
# every vector of N bits, first bit the most significant
proc la::vectors {n} {
    set out {}
    for {set v 0} {$v < (1<<$n)} {incr v} {
        set bits {}
        for {set b 0} {$b < $n} {incr b} { lappend bits [expr {($v >> ($n-1-$b)) & 1}] }
        lappend out $bits
    }
    return $out
}
proc la::F {fn inputs bits out z} {
    set vals [dict create]
    foreach q $inputs b $bits { dict set vals $q $b }
    dict set vals $out $z
    return [la::eval $fn $vals]
}

# What the benches rely on: all inputs at 0 hold Z at 0 and only there (the
# start of every bench); Z rises with every input at 1 (a bench can set Z);
# the function is positive unate in each input (the file says so); every input
# has at least one Z rise and one Z fall arc.
proc la::check {def} {
    lassign [la::_io $def] inputs out fn
    set n [llength $inputs]
    set zero [lrepeat $n 0]
    if {[la::F $fn $inputs $zero $out 0] != 0 || [la::F $fn $inputs $zero $out 1] != 0} {
        error "[dict get $def name]: with every input at 0, Z must fall to 0 whatever it held"
    }
    if {[la::F $fn $inputs [lrepeat $n 1] $out 0] != 1} {
        error "[dict get $def name]: with every input at 1, Z must rise to 1"
    }
    foreach bits [la::vectors $n] {
        foreach z {0 1} {
            foreach i [lsearch -all $bits 0] {
                set up [lreplace $bits $i $i 1]
                if {[la::F $fn $inputs $bits $out $z] > [la::F $fn $inputs $up $out $z]} {
                    error "[dict get $def name]: the function is not positive unate in [lindex $inputs $i] (at [join $bits {}], Z=$z)"
                }
            }
        }
    }
    dict for {p a} [la::arcs $def] {
        foreach e {rise fall} {
            if {![llength [dict get $a $e]]} { error "[dict get $def name]: no input state lets $p make Z $e" }
        }
    }
    return 1
}

# dict pin -> {rise {A1 A2 ...} fall {...}}; assignments in the order of the
# side inputs' vector read with the first side input as the least significant
# bit (TH23, pin A: B=1 C=0 before B=0 C=1).
proc la::arcs {def} {
    lassign [la::_io $def] inputs out fn
    set res [dict create]
    foreach p $inputs {
        set sides [lsearch -all -inline -not -exact $inputs $p]
        set k [llength $sides]
        set rise {}; set fall {}
        for {set v 0} {$v < (1<<$k)} {incr v} {
            set a [dict create]
            for {set b 0} {$b < $k} {incr b} { dict set a [lindex $sides $b] [expr {($v >> $b) & 1}] }
            set v0 [dict merge $a [dict create $p 0]]
            set v1 [dict merge $a [dict create $p 1]]
            set b0 [lmap q $inputs {dict get $v0 $q}]
            set b1 [lmap q $inputs {dict get $v1 $q}]
            if {[la::F $fn $inputs $b0 $out 0] == 0 && [la::F $fn $inputs $b1 $out 0] == 1} { lappend rise $a }
            if {[la::F $fn $inputs $b1 $out 1] == 1 && [la::F $fn $inputs $b0 $out 1] == 0} { lappend fall $a }
        }
        dict set res $p [dict create rise $rise fall $fall]
    }
    return $res
}

# Every input vector (first input the most significant bit) with each value
# of Z it holds: {BITS Z}, Z ascending.
proc la::states {def} {
    lassign [la::_io $def] inputs out fn
    set res {}
    foreach bits [la::vectors [llength $inputs]] {
        foreach z {0 1} {
            if {[la::F $fn $inputs $bits $out $z] == $z} { lappend res [list $bits $z] }
        }
    }
    return $res
}

# Names of the sides at 1 ("0" when none), and a text "B=1 C=0".
proc la::tag {a} {
    set hi {}
    dict for {q b} $a { if {$b} { lappend hi $q } }
    return [expr {[llength $hi] ? [join $hi ""] : "0"}]
}
proc la::desc {a} {
    set t {}
    dict for {q b} $a { lappend t "$q=$b" }
    return [join $t " "]
}

# The arc benches of a cell. Each bench sets the side inputs for one Z rise
# of a related pin, makes Z rise with the pin, sets the sides for one Z fall
# and makes Z fall with the pin. A pin gets as many benches as it has rise or
# fall assignments (whichever is more); bench j takes rise assignment j and
# fall assignment j, or the last of them, and says which of its two edges
# count (use_rise, use_fall): a bench whose fall repeats an earlier bench's
# ends after its rise. Returns a list of dicts
#   {deck NAME pin P rise A fall A use_rise 0|1 use_fall 0|1}
proc la::decks {def} {
    set res {}
    dict for {p a} [la::arcs $def] {
        set rs [dict get $a rise]; set fs [dict get $a fall]
        set nr [llength $rs]; set nf [llength $fs]
        for {set j 0} {$j < max($nr, $nf)} {incr j} {
            set r [lindex $rs [expr {min($j, $nr-1)}]]
            set f [lindex $fs [expr {min($j, $nf-1)}]]
            set name arc_${p}_[la::tag $r]
            if {[la::tag $f] ne "0"} { append name _f[la::tag $f] }
            if {$j >= $nr} { append name _$j }
            lappend res [dict create deck $name pin $p rise $r fall $f \
                use_rise [expr {$j < $nr}] use_fall [expr {$j < $nf}]]
        }
    }
    return $res
}

# The waveform of one side input q in an arc bench, as a list of
# {time level} steps after t=0 (level 0 at t=0): up at s_up when it is 1 in
# the rise assignment; at s_dn the sides the fall assignment wants at 1 rise,
# and those it wants at 0 fall at s_dn + lag when some side rose at s_dn
# (Z stays 1 throughout: the function is positive unate), else at s_dn.
proc la::side_steps {deck q} {
    set r [dict get $deck rise $q]; set f [dict get $deck fall $q]
    set anyrise 0
    dict for {s b} [dict get $deck fall] { if {$b && ![dict get $deck rise $s]} { set anyrise 1 } }
    set steps {}
    if {$r} { lappend steps [list s_up 1] }
    if {[dict get $deck use_fall]} {
        if {$f && !$r} { lappend steps [list s_dn 1] }
        if {!$f && $r} { lappend steps [list [expr {$anyrise ? "s_dn_lag" : "s_dn"}] 0] }
    }
    return $steps
}
