# LEF checker procs (plain Tcl), used by scripts/lef/verdict.tcl and tested
# directly by tests/t_lef.tcl on synthetic inputs.
#
#   lef::normalize TEXT        lines with whitespace normalised (see below)
#   lef::compare A B           "" when A and B are equal after lef::normalize,
#                              else the first line that differs
#   lef::parse TEXT            dict of MACROs (see lef::parse)
#   lef::macro_checks M DEF SITEW   list of {term ok detail} on one macro
#   lef::site_size TEXT NAME   {width height} of "SITE NAME ... SIZE w BY h"
#   lef::top_statements TEXT   the statements outside the MACROs
#   lef::file_check TEXT TECHTEXT   {ok detail}: the statements outside the
#                              MACROs against the kit's tech LEF
#   lef::netlist_areas TEXT CELL    gate and diffusion area of each net of a
#                              devices-only SPICE netlist (this file's own reader)
#   lef::netlist_ports TEXT CELL    the ports of its .subckt line
#   lef::antenna_check M NETAREAS DEF TOL PORTS   {ok detail}: each pin's
#                              antenna statements against the netlist's areas
#   lef::boundary_check M BOX  {ok detail}: SIZE and ORIGIN against the cell's
#                              boundary in the GDS (scripts/lib/gdsbox.py)
#
# Whitespace normalisation is the only normalisation: each line has leading and
# trailing blanks removed and each run of blanks inside made one space; empty
# lines are dropped. Anything else (a number written differently, a comment, a
# changed order) is a difference.

namespace eval lef {}

proc lef::normalize {text} {
    set out {}
    foreach l [split [string map {\r ""} $text] \n] {
        set l [regsub -all {[ \t\f\v]+} [string trim $l] " "]
        if {$l ne ""} { lappend out $l }
    }
    return $out
}

proc lef::compare {a b} {
    set la [normalize $a]; set lb [normalize $b]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $la $i]; set y [lindex $lb $i]
        if {$x ne $y} {
            if {$i >= [llength $la]} { return "line [expr {$i+1}] (normalised): only in the second: '$y'" }
            if {$i >= [llength $lb]} { return "line [expr {$i+1}] (normalised): only in the first: '$x'" }
            return "line [expr {$i+1}] (normalised): '$x' vs '$y'"
        }
    }
    return ""
}

# Tokens of a LEF text: words, with ';' a token of its own; quoted strings
# kept as one token; a comment, from a '#' that begins a token (outside
# quotes) to the end of its line, dropped.
proc lef::tokens {text} {
    set toks {}
    foreach l [split [string map {\r ""} $text] \n] {
        foreach w [regexp -all -inline {"[^"]*"|#.*$|[^\s;]+|;} $l] {
            if {[string index $w 0] eq "#"} break
            lappend toks $w
        }
    }
    return $toks
}

# Parse the MACROs of a LEF text. Returns a dict name -> macro dict:
#   class {CORE ...} foreign NAME origin {x y} size {w h} symmetry {X Y ...}
#   site NAME  pins {name -> {direction D use U shape S antenna {{KIND args} ...}
#                             ports {{layer {x1 y1 x2 y2}} ...} other {...}}}
#   obs {{layer rect} ...}  other {statements not understood}
# KIND of an antenna statement: ANTENNAGATEAREA or ANTENNADIFFAREA; args the
# words after it (a number, or a number and LAYER NAME, which
# lef::antenna_check does not read and fails).
# Errors on a MACRO, PIN or PORT block that does not end, a PORT holding
# something other than LAYER and RECT statements, or a RECT that is not four
# numbers: a pin shape that is not read cannot be checked.
proc lef::parse {text} {
    set t [tokens $text]
    set n [llength $t]
    set macros [dict create]
    set i 0
    # read one statement (tokens up to ';') from index i
    set stmt {apply {{t i} {
        set s {}
        while {$i < [llength $t] && [lindex $t $i] ne ";"} { lappend s [lindex $t $i]; incr i }
        if {$i >= [llength $t]} { error "statement '[string range [join $s] 0 60]' has no ';'" }
        return [list $s [expr {$i+1}]]
    }}}
    while {$i < $n} {
        set w [lindex $t $i]
        if {$w ne "MACRO"} { incr i; continue }
        set mname [lindex $t [expr {$i+1}]]
        if {$mname eq ""} { error "MACRO without a name" }
        set i [expr {$i+2}]
        set m [dict create class {} foreign {} origin {} size {} symmetry {} site {} \
                   pins [dict create] obs {} other {}]
        set closed 0
        while {$i < $n} {
            set w [lindex $t $i]
            if {$w eq "END"} {
                if {[lindex $t [expr {$i+1}]] ne $mname} { error "MACRO $mname: unexpected 'END [lindex $t [expr {$i+1}]]'" }
                set i [expr {$i+2}]; set closed 1; break
            }
            if {$w eq "PIN"} {
                set pname [lindex $t [expr {$i+1}]]
                set i [expr {$i+2}]
                set p [dict create direction {} use {} shape {} antenna {} ports {} other {}]
                set pclosed 0
                while {$i < $n} {
                    set w [lindex $t $i]
                    if {$w eq "END"} {
                        if {[lindex $t [expr {$i+1}]] ne $pname} { error "PIN $pname: unexpected 'END [lindex $t [expr {$i+1}]]'" }
                        set i [expr {$i+2}]; set pclosed 1; break
                    }
                    if {$w eq "PORT"} {
                        incr i
                        set layer {}
                        set portclosed 0
                        while {$i < $n} {
                            set w [lindex $t $i]
                            if {$w eq "END"} { incr i; set portclosed 1; break }
                            lassign [{*}$stmt $t $i] s i
                            switch -- [lindex $s 0] {
                                LAYER { set layer [lindex $s 1] }
                                RECT {
                                    set r [lrange $s 1 end]
                                    if {[lindex $r 0] eq "MASK"} { set r [lrange $r 2 end] }
                                    if {[llength $r] != 4} { error "PIN $pname: RECT '$r' is not four numbers" }
                                    foreach v $r { if {![string is double -strict $v]} { error "PIN $pname: RECT '$r' is not four numbers" } }
                                    if {$layer eq ""} { error "PIN $pname: RECT before any LAYER" }
                                    dict lappend p ports [list $layer $r]
                                }
                                default { error "PIN $pname: PORT holds '[join $s]', which this check does not read" }
                            }
                        }
                        if {!$portclosed} { error "PIN $pname: PORT does not end" }
                        continue
                    }
                    lassign [{*}$stmt $t $i] s i
                    # a statement given twice is kept as not read (the term
                    # "every statement judged" fails on it)
                    set k [string tolower [lindex $s 0]]
                    if {$k in {direction use shape} && [dict get $p $k] ne ""} {
                        dict lappend p other [concat $s {(given twice)}]
                        continue
                    }
                    switch -- [lindex $s 0] {
                        DIRECTION { dict set p direction [lindex $s 1] }
                        USE       { dict set p use [lindex $s 1] }
                        SHAPE     { dict set p shape [lindex $s 1] }
                        ANTENNAGATEAREA - ANTENNADIFFAREA { dict lappend p antenna [list [lindex $s 0] [lrange $s 1 end]] }
                        default   { dict lappend p other $s }
                    }
                }
                if {!$pclosed} { error "PIN $pname does not end" }
                if {[dict exists $m pins $pname]} { error "PIN $pname given twice" }
                dict set m pins $pname $p
                continue
            }
            if {$w eq "OBS"} {
                incr i
                set layer {}
                set oclosed 0
                while {$i < $n} {
                    if {[lindex $t $i] eq "END"} { incr i; set oclosed 1; break }
                    lassign [{*}$stmt $t $i] s i
                    switch -- [lindex $s 0] {
                        LAYER { set layer [lindex $s 1] }
                        RECT  { dict lappend m obs [list $layer [lrange $s 1 end]] }
                        default { dict lappend m other [concat OBS $s] }
                    }
                }
                if {!$oclosed} { error "OBS of $mname does not end" }
                continue
            }
            lassign [{*}$stmt $t $i] s i
            set k [string tolower [lindex $s 0]]
            if {$k in {class foreign origin size symmetry site} && [dict get $m $k] ne ""} {
                dict lappend m other [concat $s {(given twice)}]
                continue
            }
            switch -- [lindex $s 0] {
                CLASS    { dict set m class [lrange $s 1 end] }
                FOREIGN  { dict set m foreign [lindex $s 1] }
                ORIGIN   { dict set m origin [lrange $s 1 2] }
                SIZE     {
                    if {[llength $s] != 4 || [lindex $s 2] ne "BY"} { error "MACRO $mname: SIZE '[join $s]' not read" }
                    dict set m size [list [lindex $s 1] [lindex $s 3]]
                }
                SYMMETRY { dict set m symmetry [lrange $s 1 end] }
                SITE     { dict set m site [lindex $s 1] }
                default  { dict lappend m other $s }
            }
        }
        if {!$closed} { error "MACRO $mname does not end" }
        if {[dict exists $macros $mname]} { error "MACRO $mname given twice" }
        dict set macros $mname $m
    }
    return $macros
}

# {width height} of a SITE in a LEF text (a tech LEF). Errors when missing.
proc lef::site_size {text name} {
    set t [tokens $text]
    set i [lsearch -exact $t SITE]
    while {$i >= 0} {
        if {[lindex $t [expr {$i+1}]] eq $name} {
            for {set j [expr {$i+2}]} {$j < [llength $t]} {incr j} {
                if {[lindex $t $j] eq "END"} break
                if {[lindex $t $j] eq "SIZE" && [lindex $t [expr {$j+2}]] eq "BY"} {
                    return [list [lindex $t [expr {$j+1}]] [lindex $t [expr {$j+3}]]]
                }
            }
            error "SITE $name has no SIZE"
        }
        set i [lsearch -exact -start [expr {$i+1}] $t SITE]
    }
    error "no SITE $name"
}

# The statements of a LEF text outside its MACRO blocks, in order: each a
# list of words (up to its ';'), "END LIBRARY" as {END LIBRARY}, the END of
# any other block as {END name}. Errors on a MACRO that does not end.
proc lef::top_statements {text} {
    set t [tokens $text]
    set n [llength $t]
    set out {}
    set i 0
    while {$i < $n} {
        set w [lindex $t $i]
        if {$w eq "MACRO"} {
            set name [lindex $t [expr {$i+1}]]
            set j [expr {$i+2}]
            while {$j < $n-1 && !([lindex $t $j] eq "END" && [lindex $t [expr {$j+1}]] eq $name)} { incr j }
            if {$j >= $n-1} { error "MACRO $name does not end" }
            lappend out [list MACRO $name]
            set i [expr {$j+2}]
            continue
        }
        if {$w eq "END"} {
            lappend out [list END [lindex $t [expr {$i+1}]]]
            incr i 2
            continue
        }
        set s {}
        while {$i < $n && [lindex $t $i] ne ";"} { lappend s [lindex $t $i]; incr i }
        if {$i >= $n} { error "statement '[string range [join $s] 0 60]' has no ';'" }
        incr i
        lappend out $s
    }
    return $out
}

# The statements outside the MACROs of a cell's LEF TEXT against the kit's
# tech LEF TECHTEXT: VERSION, BUSBITCHARS and DIVIDERCHAR each once, with the
# tech LEF's values (its own first statement of each name); one MACRO; END
# LIBRARY once, last. Any other statement there fails, and so does a missing
# or repeated one. Returns {ok detail}.
proc lef::file_check {text techtext} {
    set bad {}
    if {[catch {top_statements $text} st]} { return [list 0 "not read: $st"] }
    if {[catch {top_statements $techtext} tst]} { return [list 0 "the tech LEF not read: $tst"] }
    set good {}
    foreach k {VERSION BUSBITCHARS DIVIDERCHAR} {
        set kit [lsearch -inline -index 0 $tst $k]
        if {[llength $kit] != 2} { lappend bad "the tech LEF has no $k statement of one value"; continue }
        set got [lsearch -all -inline -index 0 $st $k]
        if {[llength $got] != 1} { lappend bad "[llength $got] $k statements, want 1"; continue }
        set got [lindex $got 0]
        if {$got ne $kit} { lappend bad "'[join $got]', the tech LEF '[join $kit]'" } else { lappend good [join $got] }
    }
    set nm [llength [lsearch -all -index 0 $st MACRO]]
    if {$nm != 1} { lappend bad "$nm MACROs, want 1" }
    set ends [lsearch -all -exact $st {END LIBRARY}]
    if {[llength $ends] != 1 || [lindex $ends 0] != [llength $st]-1} {
        lappend bad "END LIBRARY [expr {[llength $ends] ? "[llength $ends] times, at statement [join [lmap e $ends {expr {$e+1}}] {, }] of [llength $st]" : "missing"}], want once, last"
    }
    foreach x $st {
        if {[lindex $x 0] in {VERSION BUSBITCHARS DIVIDERCHAR MACRO} || $x eq {END LIBRARY}} continue
        lappend bad "not judged by any term: '[join $x]'"
    }
    if {[llength $bad]} { return [list 0 [join $bad "; "]] }
    return [list 1 "[join $good {, }] as the kit's tech LEF; one MACRO; END LIBRARY"]
}

# The DIRECTION of a supply pin: INOUT, as the kit's cell LEF
# (sky130_fd_sc_hd.lef) gives every VPWR, VGND, VPB and VNB pin and Magic's
# `lef write` writes them (tests/t_lef.tcl reads the kit's LEF for it).
proc lef::supply_direction {} { return INOUT }

# What USE a supply kind of the cell definition needs in the LEF.
proc lef::supply_use {kind} {
    switch -- $kind {
        power - nwell  { return POWER }
        ground - pwell { return GROUND }
        default { error "unknown supply kind '$kind'" }
    }
}

# a is an integer multiple of b (um values, compared on a 1 nm grid)
proc lef::multiple_of {a b} {
    set an [expr {round($a*1000)}]; set bn [expr {round($b*1000)}]
    return [expr {$bn > 0 && $an > 0 && $an % $bn == 0}]
}

# Checks of one macro against the cell definition (a dict as in cell.tcl).
# sitew: width of the kit's unit site, of which the width must be a multiple.
# Returns a list of {term ok detail}.
proc lef::macro_checks {m def sitew} {
    set r {}
    set site [dict get $def site]
    lappend r [list "SITE $site" [expr {[dict get $m site] eq $site}] "SITE '[dict get $m site]'"]
    lappend r [list "CLASS CORE" [expr {[dict get $m class] eq "CORE"}] "CLASS '[dict get $m class]'"]
    set sym [dict get $m symmetry]
    set symok [expr {[llength $sym] > 0 && "X" in $sym && "Y" in $sym}]
    foreach s $sym { if {$s ni {X Y R90}} { set symok 0 } }
    lappend r [list "SYMMETRY (X and Y)" $symok "SYMMETRY '$sym'"]
    lappend r [list "FOREIGN name" [expr {[dict get $m foreign] eq [dict get $def name]}] "FOREIGN '[dict get $m foreign]'"]
    set org [dict get $m origin]
    set orgok [expr {[llength $org] == 2 && [string is double -strict [lindex $org 0]] && [string is double -strict [lindex $org 1]] && [lindex $org 0] == 0 && [lindex $org 1] == 0}]
    lappend r [list "ORIGIN 0 0" $orgok "ORIGIN '$org'"]
    lassign [dict get $m size] w h
    set szok [expr {[string is double -strict $w] && [string is double -strict $h]}]
    if {$szok} {
        set szok [expr {abs($h - [dict get $def height]) < 0.0005 && [multiple_of $w $sitew]}]
    }
    lappend r [list "SIZE" $szok "SIZE '$w BY $h', want height [dict get $def height] and width a multiple of $sitew"]
    # pins: the same set as the definition's ports
    set pins [dict keys [dict get $m pins]]
    set ports [dict get $def ports]
    set missing {}; set extra {}
    foreach p $ports { if {$p ni $pins} { lappend missing $p } }
    foreach p $pins { if {$p ni $ports} { lappend extra $p } }
    lappend r [list "pins = ports" [expr {![llength $missing] && ![llength $extra]}] \
                   "pins {$pins}; missing {$missing}; not ports {$extra}"]
    # pins in the definition's port order (cell.tcl: the LEF keeps that order)
    set inorder {}
    foreach p $pins { if {$p in $ports} { lappend inorder $p } }
    set want {}
    foreach p $ports { if {$p in $pins} { lappend want $p } }
    lappend r [list "pin order = port order" [expr {$inorder eq $want}] "pins in order {$inorder}"]
    # each pin has geometry
    set empty {}
    foreach p $pins { if {![llength [dict get $m pins $p ports]]} { lappend empty $p } }
    lappend r [list "pins have shapes" [expr {![llength $empty]}] "no RECT: {$empty}"]
    # supplies: USE POWER/GROUND
    set bad {}
    foreach {s kind} [dict get $def supplies] {
        if {![dict exists $m pins $s]} { lappend bad "$s missing"; continue }
        set want [supply_use $kind]
        set got [dict get $m pins $s use]
        if {$got ne $want} { lappend bad "$s USE '$got', want $want" }
    }
    lappend r [list "supplies USE POWER/GROUND" [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : [dict get $def supplies]}]]
    # supplies: DIRECTION INOUT
    set bad {}
    foreach {s kind} [dict get $def supplies] {
        if {![dict exists $m pins $s]} { lappend bad "$s missing"; continue }
        set got [dict get $m pins $s direction]
        if {$got ne [supply_direction]} { lappend bad "$s DIRECTION '$got', want [supply_direction]" }
    }
    lappend r [list "supply pin directions" [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "supplies DIRECTION [supply_direction]"}]]
    # directions of signal pins
    set bad {}
    foreach p [dict get $def inputs] {
        if {[dict exists $m pins $p] && [dict get $m pins $p direction] ne "INPUT"} { lappend bad "$p [dict get $m pins $p direction]" }
    }
    foreach p [dict get $def outputs] {
        if {[dict exists $m pins $p] && [dict get $m pins $p direction] ne "OUTPUT"} { lappend bad "$p [dict get $m pins $p direction]" }
    }
    lappend r [list "signal pin directions" [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "inputs INPUT, outputs OUTPUT"}]]
    # USE of signal pins (the definition's inputs and outputs)
    set bad {}
    foreach p [concat [dict get $def inputs] [dict get $def outputs]] {
        if {[dict exists $m pins $p] && [dict get $m pins $p use] ne "SIGNAL"} { lappend bad "$p USE '[dict get $m pins $p use]'" }
    }
    lappend r [list "signal pins USE SIGNAL" [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "inputs and outputs USE SIGNAL"}]]
    # every statement is read by a term: the macro's statements not listed
    # above, a pin's SHAPE and its statements other than DIRECTION, USE, PORT
    # and the antenna statements (lef::antenna_check) fail here, so a
    # statement the writer starts to write is not passed unread
    set bad [lmap s [dict get $m other] {join $s}]
    dict for {p pd} [dict get $m pins] {
        if {[dict get $pd shape] ne ""} { lappend bad "PIN $p SHAPE [dict get $pd shape]" }
        foreach s [dict get $pd other] { lappend bad "PIN $p [join $s]" }
    }
    lappend r [list "every statement judged" [expr {![llength $bad]}] \
                   [expr {[llength $bad] ? "not judged by any term: [join $bad { | }]" : "no statement outside the terms"}]]
    return $r
}

# Gate and diffusion area of each net of the cell CNAME in a devices-only
# SPICE netlist (Magic's ext2spice output, `<name>.lvs.spice`): dict net ->
# {gate G diff D} in um2. G is the sum of W x L of the transistors whose gate
# is on the net; D the sum of AD of those whose drain is on it and AS of those
# whose source is on it. Element lines are "Xn D G S B MODEL ad= pd= as= ps=
# w= l=" with W, L in um and AD, AS in um2 (the kit's magicrc sets ext2spice
# scale off); '+' lines continue the one before. Errors, so that the check
# fails, on: no .subckt CNAME, an element that is not one of the kit's fets
# (sky130_fd_pr__nfet_* / pfet_*), a value that is not a number, a parameter
# missing or one this reader does not know (a multiplier would change the
# sums), a dot line other than .ends inside the subcircuit.
proc lef::netlist_areas {text cname} {
    regsub -all {\n\+} [string map {\r ""} $text] { } text
    set in 0; set found 0; set n 0
    set areas [dict create]
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        set w0 [string tolower [lindex $w 0]]
        if {!$in} {
            if {$w0 eq ".subckt" && [lindex $w 1] eq $cname} { set in 1; set found 1 }
            continue
        }
        if {$w0 eq ".ends"} { set in 0; continue }
        if {[string index $w0 0] eq "."} { error "netlist line not read inside .subckt $cname: '$l'" }
        if {[string index $w0 0] ne "x" || [llength $w] < 6} { error "netlist element not read: '$l' (only the kit's fets, X lines, are read)" }
        lassign $w name d g s b model
        if {![regexp {^sky130_fd_pr__[np]fet_\S+$} $model]} { error "netlist element $name: model '$model' is not one of the kit's fets" }
        set pr [dict create]
        foreach kv [lrange $w 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $kv -> k v]} { error "netlist element $name: '$kv' not read" }
            set k [string tolower $k]
            if {$k ni {ad pd as ps w l}} { error "netlist element $name: parameter '$k' is not one this reader takes" }
            if {![string is double -strict $v]} { error "netlist element $name: $k=$v is not a number" }
            dict set pr $k $v
        }
        foreach k {ad as w l} { if {![dict exists $pr $k]} { error "netlist element $name has no $k=" } }
        foreach net [list $d $g $s] { if {![dict exists $areas $net]} { dict set areas $net [dict create gate 0.0 diff 0.0] } }
        dict set areas $g gate [expr {[dict get $areas $g gate] + [dict get $pr w]*[dict get $pr l]}]
        dict set areas $d diff [expr {[dict get $areas $d diff] + [dict get $pr ad]}]
        dict set areas $s diff [expr {[dict get $areas $s diff] + [dict get $pr as]}]
        incr n
    }
    if {!$found} { error "the netlist has no .subckt $cname" }
    if {$in} { error ".subckt $cname does not end" }
    if {!$n} { error ".subckt $cname holds no transistor" }
    return $areas
}

# The ports of the .subckt CNAME line of a netlist ('+' lines continue it).
# Errors when there is none.
proc lef::netlist_ports {text cname} {
    regsub -all {\n\+} [string map {\r ""} $text] { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cname} {
            return [lmap x [lrange $w 2 end] {expr {[string first = $x] < 0 ? $x : [continue]}}]
        }
    }
    error "the netlist has no .subckt $cname"
}

# The antenna statements of a macro against the areas of a devices-only
# netlist (lef::netlist_areas) and the ports of its .subckt line PORTS. Each
# signal pin of the definition (its inputs and outputs) must be a port and a
# net of the netlist (a pin whose net is missing or renamed is not read as
# area 0), each input must have gate area there and each output diffusion
# area (every input of a cell drives a gate, every output a drain). For each
# signal pin of the macro: ANTENNAGATEAREA once, within TOL um2 of the gate
# area of its net, when that area is not 0, and none when it is 0;
# ANTENNADIFFAREA the same with the diffusion area. Supply pins carry none
# (Magic writes none for them, and the flow judges no antenna rule on supply
# nets). A statement with more than one number (a LAYER) is not read, and
# fails. Returns {ok detail}.
proc lef::antenna_check {m netareas def tol ports} {
    set bad {}; set good {}
    set signals [concat [dict get $def inputs] [dict get $def outputs]]
    foreach p $signals {
        if {$p ni $ports} { lappend bad "$p is no port of the netlist's .subckt (ports {$ports})" }
        if {![dict exists $netareas $p]} { lappend bad "no device of the netlist is on a net $p"; continue }
        if {$p in [dict get $def inputs] && !([dict get $netareas $p gate] > 0)} { lappend bad "input $p: no gate area on its net in the netlist" }
        if {$p in [dict get $def outputs] && !([dict get $netareas $p diff] > 0)} { lappend bad "output $p: no diffusion area on its net in the netlist" }
    }
    dict for {p pd} [dict get $m pins] {
        set st [dict get $pd antenna]
        if {$p ni $signals} {
            if {[llength $st]} { lappend bad "$p (not a signal pin) carries [join [lmap x $st {join $x}] {, }]" }
            continue
        }
        if {![dict exists $netareas $p]} continue
        foreach {kind key} {ANTENNAGATEAREA gate ANTENNADIFFAREA diff} {
            set want [dict get $netareas $p $key]
            set got [lmap x $st {expr {[lindex $x 0] eq $kind ? [lindex $x 1] : [continue]}}]
            if {$want == 0} {
                if {[llength $got]} { lappend bad "$p $kind [join $got {, }], but no $key area on net $p in the netlist" }
                continue
            }
            if {[llength $got] != 1} {
                lappend bad "$p [expr {[llength $got] ? "[llength $got] $kind statements" : "no $kind"}], netlist $key area [format %.6f $want] um2"
                continue
            }
            set v [lindex $got 0]
            if {[llength $v] != 1 || ![string is double -strict $v]} { lappend bad "$p $kind '$v' not read (one number wanted)"; continue }
            if {abs($v - $want) > $tol} {
                lappend bad "$p $kind $v, netlist $key area [format %.6f $want] um2 (off by [format %.6f [expr {$v-$want}]], limit $tol)"
            } else {
                lappend good "$p $key $v"
            }
        }
    }
    if {[llength $bad]} { return [list 0 [join $bad "; "]] }
    return [list 1 "[join $good {, }] (within $tol um2 of the netlist)"]
}

# SIZE and ORIGIN of a macro against the cell's boundary BOX {x1 y1 x2 y2}
# (um) in the GDS: SIZE is the boundary's width and height, and ORIGIN moves
# the boundary's lower left corner to 0 0; each to 0.0005 um (the LEF's last
# digit is 0.001 um). Returns {ok detail}.
proc lef::boundary_check {m box} {
    lassign $box x1 y1 x2 y2
    lassign [dict get $m size] w h
    lassign [dict get $m origin] ox oy
    set bad {}
    foreach {what v want} [list "SIZE width" $w [expr {$x2-$x1}] "SIZE height" $h [expr {$y2-$y1}] \
                               "ORIGIN x" $ox [expr {-$x1}] "ORIGIN y" $oy [expr {-$y1}]] {
        if {![string is double -strict $v]} { lappend bad "$what '$v' not read"; continue }
        if {!(abs($v - $want) < 0.0005)} { lappend bad "$what $v, boundary gives [format %.4f $want]" }
    }
    set d "SIZE '$w BY $h', ORIGIN '$ox $oy'; GDS boundary {$box}"
    if {[llength $bad]} { return [list 0 "[join $bad {; }] ($d)"] }
    return [list 1 $d]
}
