# Checks of the Liberty gate as procs (tested directly by tests/t_liberty.tcl).
#   source scripts/liberty/checks.tcl   (after common.tcl and libparse.tcl)
namespace eval lg {}

# Tolerances of the regeneration check, by entry type: {rel abs}. Times use the
# specification's lib_regen_rel and lib_regen_abs; other types the same rel and
# an abs in their own unit (spec/values.tcl, Liberty area).
proc lg::regen_tol {} {
    global spec
    set r $spec(lib_regen_rel)
    return [dict create \
        delay      [list $r $spec(lib_regen_abs)] \
        transition [list $r $spec(lib_regen_abs)] \
        cap        [list $r $spec(lib_regen_abs_cap)] \
        leak       [list $r $spec(lib_regen_abs_leak)] \
        energy     [list $r $spec(lib_regen_abs_energy)]]
}
# Tolerances of the comparison with the separate bench, by entry type.
proc lg::indep_tol {} {
    global spec
    return [dict create \
        delay      [list $spec(lib_resim_rel) $spec(lib_resim_abs)] \
        transition [list $spec(lib_resim_rel) $spec(lib_resim_abs)] \
        energy     [list $spec(lib_indep_energy_rel) $spec(lib_indep_energy_abs)] \
        cap        [list $spec(lib_indep_cap_rel) 0.0] \
        leak       [list $spec(lib_indep_leak_rel) 0.0]]
}

# The entry of greatest value among {key value ...}: returns {key value}.
# Used for the side input that gives the worst (greatest) rise.
proc lg::greatest {pairs} {
    set bk ""; set bv ""
    foreach {k v} $pairs {
        if {$bv eq "" || $v > $bv} { set bk $k; set bv $v }
    }
    if {$bk eq ""} { error "lg::greatest of nothing" }
    return [list $bk $bv]
}

# One comparison row: {what table bench tol ok at}. AT names the Liberty
# entry the table value was read from (a dict; empty when not given):
#   kind delay|transition|energy table T pin P slew S load L  (T read at S, L)
#   kind cap pin P attr A                                      (pin P's attribute A)
#   kind leak when W | kind leak attr cell_leakage_power
proc lg::row {what table bench rel abs {at {}}} {
    set t [expr {max($rel*abs($bench), $abs)}]
    set ok [expr {abs($table-$bench) <= $t}]
    return [list $what $table $bench $t $ok $at]
}

# Compare the Liberty tree with the separate bench's measures.
# Returns a list of rows {what table bench tol ok at} (lg::row).
proc lg::indep_rows {tree indep} {
    set tol [lg::indep_tol]
    set meta [dict get $indep meta]
    set decks [dict get $indep decks]
    set cname [dict get $meta cell]
    set vdd [dict get $meta vdd]
    set cellnode [lp::find [lindex $tree 0 3] cell $cname]
    set inputs {}
    foreach pn [lp::groups $cellnode pin] {
        if {[lp::attr $pn direction] eq "input"} { lappend inputs [lindex $pn 2] }
    }
    set outpin ""
    foreach pn [lp::groups $cellnode pin] {
        if {[lp::attr $pn direction] eq "output"} { set outpin [lindex $pn 2] }
    }
    if {[llength $inputs] < 2 || $outpin eq ""} { error "cell $cname: no inputs or no output in the Liberty file" }
    set rows {}
    set insts [dict get $meta instances]
    foreach {pt wn csh load} [dict get $meta points] {
        set m [dict get $decks drive_$pt]
        foreach p [dict get $meta pins] {
            set tabs [dict create]
            foreach t {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
                dict set tabs $t [lp::arc_table $tree $cname $outpin $p $t]
            }
            # per instance: {rise-desc fall-desc dr tr er slr df tf ef slf}
            set per {}
            foreach in $insts {
                if {[dict get $in pin] ne $p} continue
                set k [dict get $in key]
                foreach z {zlo zhi zend} want {lo hi lo} {
                    set v [dict get $m ${z}_$k]
                    if {($want eq "lo" && $v > 0.1*$vdd) || ($want eq "hi" && $v < 0.9*$vdd)} {
                        error "separate bench $pt, $p with [la::desc [dict get $in rise]]: Z at the wrong level ($z = $v)"
                    }
                }
                lappend per [list [la::desc [dict get $in rise]] [la::desc [dict get $in fall]] \
                    [expr {[dict get $m dr_$k]*1e9}] [expr {[dict get $m tr_$k]*1e9}] \
                    [expr {-[dict get $m qr_$k]*$vdd*1e12 - $load*$vdd*$vdd}] [expr {[dict get $m slr_$k]*1e9}] \
                    [expr {[dict get $m df_$k]*1e9}] [expr {[dict get $m tf_$k]*1e9}] \
                    [expr {-[dict get $m qf_$k]*$vdd*1e12}] [expr {[dict get $m slf_$k]*1e9}]]
            }
            if {![llength $per]} { error "the separate bench has no instance related to $p" }
            set rdescs [lsort -unique [lmap x $per {lindex $x 0}]]
            set fdescs [lsort -unique [lmap x $per {lindex $x 1}]]
            # fall: for each rise that came before, the worst (greatest) over
            # the fall assignments (one in TH12, TH22, TH23: each is checked)
            foreach rd $rdescs {
                set sub [lsearch -all -inline -exact -index 0 $per $rd]
                foreach {t idx kind} {cell_fall 6 delay fall_transition 7 transition fall_power 8 energy} {
                    set lst {}
                    foreach x $sub { lappend lst [list [lindex $x 1] [lindex $x 9]] [lindex $x $idx] }
                    lassign [lg::greatest $lst] fs v
                    lassign $fs fd slf
                    lassign [dict get $tabs $t] i1 i2 vals
                    lassign [dict get $tol $kind] rel abs
                    lappend rows [lg::row "$pt $p $t (with $fd, after a rise with $rd) slew [format %.4f $slf] load $load" \
                        [lc::interp2 $i1 $i2 $vals $slf $load] $v $rel $abs \
                        [dict create kind $kind table $t pin $p slew $slf load $load]]
                }
            }
            # rise: the table holds the worst of the rise assignments
            foreach fd $fdescs {
                set sub [lsearch -all -inline -exact -index 1 $per $fd]
                foreach {t idx kind} {cell_rise 2 delay rise_transition 3 transition rise_power 4 energy} {
                    set lst {}
                    foreach x $sub { lappend lst [list [lindex $x 0] [lindex $x 5]] [lindex $x $idx] }
                    lassign [lg::greatest $lst] rs v
                    lassign $rs rd slr
                    lassign [dict get $tabs $t] i1 i2 vals
                    lassign [dict get $tol $kind] rel abs
                    lappend rows [lg::row "$pt $p $t (worst side $rd) slew [format %.4f $slr] load $load" \
                        [lc::interp2 $i1 $i2 $vals $slr $load] $v $rel $abs \
                        [dict create kind $kind table $t pin $p slew $slr load $load]]
                }
            }
        }
    }
    # capacitance: mean of the small-signal values over the bias levels
    set c [dict get $decks capac]
    lassign [dict get $tol cap] rel abs
    foreach p $inputs {
        set sum 0.0; set n 0
        # Z stays 0 at every level where the input alone does not set it;
        # else it is 0 at the lowest level and 1 at the highest
        set lvs [dict get $meta levels $p]
        set z1 [dict get $meta zalone $p]
        foreach lv $lvs {
            set k ${p}_[string map {. p} $lv]
            set vz [dict get $c vz_$k]
            set want [expr {$z1 ? ($lv == [lindex $lvs 0] ? 0 : ($lv == [lindex $lvs end] ? 1 : "")) : 0}]
            if {($want eq "0" && $vz > 0.1*$vdd) || ($want eq "1" && $vz < 0.9*$vdd)} {
                error "separate bench capac: Z at $vz V with $p at $lv V"
            }
            set sum [expr {$sum + [dict get $c c_$k]}]; incr n
        }
        set cb [expr {$sum/$n*1e12}]
        set pn [lp::find [lindex $cellnode 3] pin $p]
        foreach a {capacitance rise_capacitance fall_capacitance} {
            lappend rows [lg::row "pin $p $a" [lp::attr $pn $a] $cb $rel $abs [dict create kind cap pin $p attr $a]]
        }
    }
    # leakage of each held state, and the mean
    set h [dict get $decks hold]
    lassign [dict get $tol leak] rel abs
    set lk [dict create]
    foreach lg [lp::groups $cellnode leakage_power] { dict set lk [lp::attr $lg when] [lp::attr $lg value] }
    set sum 0.0; set n 0
    foreach st [dict get $meta states] {
        lassign $st k bits z
        set vz [dict get $h vz_$k]
        if {($z && $vz < 0.9*$vdd) || (!$z && $vz > 0.1*$vdd)} { error "separate bench hold: state $bits Z=$z ends with Z at $vz V" }
        set pw [expr {-$vdd*([dict get $h ipwr_$k]+[dict get $h ipb_$k])*1e9}]
        set when [join [concat [lmap q $inputs b $bits {expr {$b ? $q : "!$q"}}] [list [expr {$z ? $outpin : "!$outpin"}]]] &]
        if {![dict exists $lk $when]} { error "the Liberty file has no leakage_power when \"$when\"" }
        lappend rows [lg::row "leakage $when" [dict get $lk $when] $pw $rel $abs [dict create kind leak when $when]]
        set sum [expr {$sum+$pw}]; incr n
    }
    if {$n != [dict size $lk]} { error "the Liberty file has [dict size $lk] leakage states, the bench $n" }
    lappend rows [lg::row "cell_leakage_power (mean)" [lp::attr $cellnode cell_leakage_power] [expr {$sum/$n}] $rel $abs \
                      [dict create kind leak attr cell_leakage_power]]
    return $rows
}

# OpenSTA's report_lib_cell text -> dict "FROM TO" -> list of edges ("^ -> ^")
proc lg::sta_arcs {text} {
    set arcs [dict create]
    set in 0
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^Timing arcs} $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^ (\S+) -> (\S+)\s*$} $line -> a b]} { set cur "$a $b"; dict set arcs $cur {}; continue }
        if {$cur ne "" && [regexp {^  ([\^v]) -> ([\^v])\s*$} $line -> e1 e2]} { dict lappend arcs $cur "$e1 -> $e2"; continue }
        if {[regexp {^  [a-z_]+\s*$} $line]} continue
        if {[string trim $line] eq ""} { set in 0; continue }
    }
    return $arcs
}
# Expected arcs of a positive-unate cell: each input -> output, rise and fall.
proc lg::sta_check {text inputs outpin} {
    set problems {}
    if {![regexp {Timing arcs} $text]} { return [list "no 'Timing arcs' section in the OpenSTA report"] }
    set arcs [lg::sta_arcs $text]
    foreach p $inputs {
        if {![dict exists $arcs "$p $outpin"]} { lappend problems "no arc $p -> $outpin"; continue }
        set e [lsort [dict get $arcs "$p $outpin"]]
        if {$e ne [lsort {{^ -> ^} {v -> v}}]} { lappend problems "arc $p -> $outpin has edges {$e}, want rise->rise and fall->fall" }
    }
    dict for {k v} $arcs {
        lassign $k a b
        if {$a ni $inputs || $b ne $outpin} { lappend problems "unexpected arc $a -> $b" }
    }
    return $problems
}
# OpenSTA's report_dcalc text -> list of {from edge to edge delay slew}
proc lg::sta_dcalc {text} {
    set out {}
    set cur ""
    set d ""
    foreach line [split $text \n] {
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$} $line -> a ea b eb]} { set cur [list $a $ea $b $eb]; set d ""; continue }
        if {$cur ne "" && [regexp {^Delay = ([-0-9.eE+]+)} $line -> d]} continue
        if {$cur ne "" && $d ne "" && [regexp {^Slew = ([-0-9.eE+]+)} $line -> s]} { lappend out [concat $cur [list $d $s]]; set cur "" }
    }
    return $out
}

# The specify block of a Verilog model -> dict pin -> {rise fall} (typ values).
# The block lies between "// BEGIN specify" and "// END specify".
proc lg::verilog_delays {text} {
    set in 0
    set d [dict create]
    set seen 0
    foreach line [split $text \n] {
        if {[regexp {^\s*// BEGIN specify} $line]} { set in 1; set seen 1; continue }
        if {[regexp {^\s*// END specify} $line]} { set in 0; continue }
        if {!$in} continue
        if {[regexp {^\s*\(\s*(\w+)\s*\+?=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,]+),\s*([^)]+)\)\s*;} $line -> a b r f]} {
            set rt [split [string trim $r] :]; set ft [split [string trim $f] :]
            set rv [lindex $rt [expr {[llength $rt] == 3 ? 1 : 0}]]
            set fv [lindex $ft [expr {[llength $ft] == 3 ? 1 : 0}]]
            dict set d $a [list $rv $fv [string trim $r] [string trim $f]]
        }
    }
    if {!$seen} { error "no '// BEGIN specify' block in the Verilog model" }
    return $d
}

# The comment that opens a model's specify block: the lines from "// BEGIN
# specify" to the line before "specify", as scripts/liberty/specify.tcl writes
# them and the Liberty gate's verilog check requires them. LIBREL: the
# Liberty file as named from the tree's root; SLEW (ns) and LOAD (pF): the
# middle point of the tables (lg::lib_mid).
proc lg::specify_comment {librel slew load} {
    return [list \
        "// BEGIN specify -- written by scripts/liberty/specify.tcl (make liberty-commit)" \
        "// from $librel: for each input, the cell_rise and" \
        "// cell_fall (ns) of its arc to the output at the table point of the middle" \
        "// input transition ([format %g $slew] ns) and the middle load ([format %g $load] pF), as" \
        "// ( min:typ:max rise , min:typ:max fall ), the same value three times" \
        "// (the file is one corner)."]
}

# The lines of the comment that opens the specify block of the model TEXT
# (from "// BEGIN specify" to the line before "specify"); errors when the
# block or its "specify" line is missing.
proc lg::specify_comment_of {text} {
    set got {}; set in 0
    foreach line [split $text \n] {
        if {!$in && [regexp {^\s*// BEGIN specify} $line]} { set in 1 }
        if {$in && [regexp {^\s*specify\s*$} $line]} { return $got }
        if {$in} { lappend got $line }
    }
    error "no '// BEGIN specify' comment followed by a 'specify' line in the Verilog model"
}

# Liberty values written to the Verilog model: the table point of the middle
# slew and the middle load. Returns dict pin -> {rise fall}.
proc lg::lib_mid {tree cname outpin inputs} {
    set d [dict create]
    foreach p $inputs {
        lassign [lp::arc_table $tree $cname $outpin $p cell_rise] i1 i2 r
        lassign [lp::arc_table $tree $cname $outpin $p cell_fall] - - f
        set a [expr {[llength $i1]/2}]; set b [expr {[llength $i2]/2}]
        dict set d $p [list [lindex $r $a $b] [lindex $f $a $b] [lindex $i1 $a] [lindex $i2 $b]]
    }
    return $d
}

# The cells of a library in the writer's fixed order (by name), each once.
# Returns a list of problems.
proc lg::cell_order {names} {
    set p {}
    if {[llength [lsort -unique $names]] != [llength $names]} { lappend p "a cell is in the file more than once: $names" }
    if {$names ne [lsort $names]} { lappend p "the cells are not in the order of their names: $names" }
    return $p
}

# Compare one cell of two Liberty trees, with the library's own entries
# (everything but the cell groups): {problems worst} as lp::compare.
proc lg::regen_compare {got ref cname tol} {
    set sub {}
    foreach t [list $got $ref] {
        set lib [lindex $t 0]
        set body {}
        set found 0
        foreach nd [lindex $lib 3] {
            if {[lindex $nd 0] eq "group" && [lindex $nd 1] eq "cell"} {
                if {[lindex $nd 2] eq $cname} { lappend body $nd; incr found }
                continue
            }
            lappend body $nd
        }
        lappend sub [list [lreplace $lib 3 3 $body]] $found
    }
    lassign $sub g ng r nr
    if {$nr != 1} { return [list [list "the fresh regeneration holds $nr cell groups $cname"] {0 "" "" "" ""}] }
    if {$ng != 1} { return [list [list "the committed file holds $ng cell groups $cname"] {0 "" "" "" ""}] }
    return [lp::compare $g $r $tol]
}

# ---------------------------------------------------------------- figures no simulation gives
# The Liberty figures that no ngspice run gives, each against a source the
# writer did not make (gate.tcl's checks area and attrs; the regeneration
# check compares them only with the same writer's output):
#   area              the cell's boundary in its GDS (scripts/lib/gdsbox.py)
#   cell_footprint    the cell's name less its drive suffix (cell.tcl drive)
#   dont_use          true (every cell: instanced by name, see the header)
#   leakage when      the states the function of cell.tcl holds (own evaluator)
#   pg_pin            the supplies of cell.tcl and their kinds
#   pin names, direction, related_power_pin / related_ground_pin,
#   power_down_function   the ports and supplies of cell.tcl
#   function          the truth table of cell.tcl's function (which the
#                     simulation gate checks the extracted cell and the
#                     Verilog model against)
#   timing related_pin, timing_sense, timing_type; internal_power related_pin
#                     the inputs of cell.tcl and the unateness of its function
#   max_capacitance, max_transition, table and template grids, template
#                     variables      spec/values.tcl (the characterisation grid)
#   library units, thresholds, defaults, operating conditions, voltage_map
#                     a fixed set, each once (lg::lib_simple, lg::lib_complex,
#                     lg::lib_oc_attrs), against the kit's Liberty file of the
#                     same corner, and the corner of spec/values.tcl
# An attribute or group these procs do not know is a problem: a figure the
# writer starts to write is not passed unread. One they want that is missing
# or given twice is a problem too: a figure the writer stops writing fails. The numbers of the timing,
# power, capacitance and leakage entries are the separate bench's (indep).

# The boundary {x1 y1 x2 y2} (um) of cell CNAME in GDS, by scripts/lib/gdsbox.py
# under $PYTHON_EXE (the python with the klayout module). Errors when it
# cannot be read.
proc lg::gds_box {gds cname} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { error "PYTHON_EXE is not set (python with the klayout module)" }
    if {$gds eq "" || ![file exists $gds]} { error "the cell's GDS is missing: '$gds'" }
    set py [file join $::lg::root scripts lib gdsbox.py]
    set code [catch {exec -ignorestderr $::env(PYTHON_EXE) $py $gds $cname 2>@1} out]
    if {$code || ![regexp {^boundary (\S+) (\S+) (\S+) (\S+)$} [string trim $out] -> a b c d]} {
        error "the boundary of $cname in $gds did not read (gdsbox.py exit $code): [string trim $out]"
    }
    return [list $a $b $c $d]
}
set ::lg::root [file normalize [file join [file dirname [info script]] .. ..]]

# The area of cell CNAME in TREE against the boundary BOX: within TOL um2 of
# its width x height. Returns {ok detail}.
proc lg::area_check {tree cname box tol} {
    lassign $box x1 y1 x2 y2
    set want [expr {($x2-$x1)*($y2-$y1)}]
    set c [lp::find [lindex $tree 0 3] cell $cname]
    set as [lmap nd [lindex $c 3] {expr {[lindex $nd 1] eq "area" ? [lindex $nd 3] : [continue]}}]
    if {[llength $as] != 1} { return [list 0 "[llength $as] area attributes"] }
    set a [lindex $as 0]
    if {![string is double -strict $a]} { return [list 0 "area '$a' is not a number"] }
    set geo "GDS boundary [format %.4f [expr {$x2-$x1}]] x [format %.4f [expr {$y2-$y1}]] = [format %.4f $want] um2"
    if {abs($a - $want) > $tol} {
        return [list 0 "area $a, $geo (off by [format %.6f [expr {$a-$want}]], limit $tol)"]
    }
    return [list 1 "area $a, $geo"]
}

# A function of cell.tcl or of a Liberty file as a Tcl expression over the
# array v. Reads names, & | ! and brackets only (cell.tcl's and this
# library's spelling); anything else is an error.
proc lg::fn_expr {fn names} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $fn] {
        switch -- $tok {
            & { append e " && " }
            | { append e " || " }
            ! - ( - ) { append e $tok }
            default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $tok]} { error "function '$fn': '$tok' is not read (names, & | ! and brackets only)" }
                if {$tok ni $names} { error "function '$fn' names '$tok', which is no pin of the cell" }
                append e "\$v($tok)"
            }
        }
    }
    if {[catch {lg::fn_eval $e [concat {*}[lmap n $names {list $n 0}]]} err]} { error "function '$fn' not read: $err" }
    return $e
}
proc lg::fn_eval {e vals} {
    array set v $vals
    return [expr {[expr $e] ? 1 : 0}]
}
# Every assignment of NAMES: a list of {name bit ...} lists, the first name
# the most significant.
proc lg::assignments {names} {
    set n [llength $names]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        for {set i 0} {$i < $n} {incr i} { lappend a [lindex $names $i] [expr {($k >> ($n-1-$i)) & 1}] }
        lappend out $a
    }
    return $out
}
# The truth table of a function over NAMES (a list of 0/1).
proc lg::truth {fn names} {
    set e [lg::fn_expr $fn $names]
    return [lmap a [lg::assignments $names] {lg::fn_eval $e $a}]
}
# The held states of a cell definition as Liberty `when` texts: each input
# vector with each value z of the output for which the function, with the
# output at z, gives z.
proc lg::held_whens {def} {
    set ins [dict get $def inputs]; set out [lindex [dict get $def outputs] 0]
    set e [lg::fn_expr [dict get $def function] [concat $ins [list $out]]]
    set w {}
    foreach a [lg::assignments $ins] {
        set lits [lmap {n b} $a {expr {$b ? $n : "!$n"}}]
        foreach z {0 1} {
            if {[lg::fn_eval $e [concat $a [list $out $z]]] == $z} {
                lappend w [join [concat $lits [list [expr {$z ? $out : "!$out"}]]] &]
            }
        }
    }
    return $w
}
# The timing sense of PIN in the function of DEF (the output read as a
# state input): positive_unate, negative_unate, non_unate, or none when the
# function does not depend on the pin.
proc lg::sense {def pin} {
    set ins [dict get $def inputs]; set out [lindex [dict get $def outputs] 0]
    set names [concat $ins [list $out]]
    set e [lg::fn_expr [dict get $def function] $names]
    set others [lsearch -all -inline -not -exact $names $pin]
    set up 0; set down 0
    foreach a [lg::assignments $others] {
        set f0 [lg::fn_eval $e [concat $a [list $pin 0]]]
        set f1 [lg::fn_eval $e [concat $a [list $pin 1]]]
        if {$f1 > $f0} { set up 1 }
        if {$f1 < $f0} { set down 1 }
    }
    if {$up && $down} { return non_unate }
    if {$up} { return positive_unate }
    if {$down} { return negative_unate }
    return none
}

# The supply of each kind in a definition: dict kind -> name (one of each).
proc lg::supplies {def} {
    set s [dict create]
    foreach {n k} [dict get $def supplies] {
        if {[dict exists $s $k]} { error "two supplies of kind $k in the definition" }
        dict set s $k $n
    }
    foreach k {power ground nwell pwell} { if {![dict exists $s $k]} { error "the definition has no supply of kind $k" } }
    return $s
}

# Library-level entries of the kit's Liberty file KITLIB (the text before its
# first cell), as a parsed library node.
proc lg::kit_header {kitlib} {
    if {$kitlib eq "" || ![file exists $kitlib]} { error "the kit's Liberty file is missing: '$kitlib'" }
    set fh [open $kitlib]; set t [read $fh 400000]; close $fh
    set i [string first "\n    cell (" $t]
    if {$i < 0} { error "no cell group in the first 400000 characters of $kitlib" }
    return [lindex [lp::parse "[string range $t 0 $i]\}\n"] 0]
}

# Two Liberty values equal: as numbers when both are, else as texts.
proc lg::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {abs($a-$b) <= 1e-9*max(1.0,abs($b))}] }
    return [expr {$a eq $b}]
}
proc lg::same_list {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {![lg::same $x $y]} { return 0 } }
    return 1
}
# A quoted list of numbers ("0.01, 0.05") as a list
proc lg::nums {arg} { return [lmap x [split [join $arg ,] ,] {string trim $x}] }

# The library-level entries a file of this library must hold, each exactly
# once (a fixed set, not read from the writer: an entry the writer stops
# writing is missing here). Each simple and complex one is also in the kit's
# Liberty file of the corner and must have its value there:
#   simple   the units, delay_model, revision, the default_* entries, the
#            threshold percentages, slew_derate_from_library, nom_process,
#            nom_temperature, nom_voltage
#   complex  technology, capacitive_load_unit; voltage_map once for each
#            supply of the cell definition (lg::library_problems)
#   groups   operating_conditions (<the corner's kit name>) holding exactly
#            voltage, process, temperature, tree_type; one lu_table_template
#            and one power_lut_template (their contents: spec/values.tcl)
proc lg::lib_simple {} {
    return {
        delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit revision
        default_cell_leakage_power default_fanout_load default_inout_pin_cap
        default_input_pin_cap default_output_pin_cap default_leakage_power_density
        default_max_transition default_operating_conditions
        nom_process nom_temperature nom_voltage
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
        slew_derate_from_library
    }
}
proc lg::lib_complex {} { return {technology capacitive_load_unit} }
proc lg::lib_oc_attrs {} { return {voltage process temperature tree_type} }

# Problems of the library-level entries of TREE (everything but the cell
# groups) against the fixed set above, the kit's header KIT (lg::kit_header),
# the corner CORNER {name process temp vdd rc kitlib} of spec(corners) and
# the supplies SUP (lg::supplies). Every missing, repeated or unknown entry
# is a problem. Returns a list of problems.
proc lg::library_problems {tree kit corner sup} {
    global spec
    lassign $corner - - temp vdd - kitlib
    set lib [lindex $tree 0]
    set p {}
    if {[lindex $lib 2] ne "brthold__$kitlib"} { lappend p "library '[lindex $lib 2]', want brthold__$kitlib" }
    set ksimple [dict create]; set kcomplex [dict create]; set kgroups [dict create]
    foreach nd [lindex $kit 3] {
        lassign $nd kind name args body
        switch -- $kind {
            simple  { dict set ksimple $name $body }
            complex { dict lappend kcomplex $name $args }
            group   { dict set kgroups "$name [join $args]" $nd }
        }
    }
    # how often each entry of the fixed set is there
    set count [dict create]
    foreach n [concat [lg::lib_simple] [lg::lib_complex]] { dict set count $n 0 }
    foreach n [dict values $sup] { dict set count "voltage_map $n" 0 }
    foreach n {operating_conditions lu_table_template power_lut_template} { dict set count $n 0 }
    set vmap [dict create]
    foreach nd [lindex $lib 3] {
        lassign $nd kind name args body
        switch -- $kind {
            simple {
                if {$name ni [lg::lib_simple]} { lappend p "$name : $body is no entry of the library's fixed set, and no other source judges it"; continue }
                dict incr count $name
                if {![dict exists $ksimple $name]} { lappend p "$name : $body is not in the kit's file"; continue }
                if {![lg::same $body [dict get $ksimple $name]]} { lappend p "$name : $body, the kit's file [dict get $ksimple $name]" }
                switch -- $name {
                    nom_voltage { if {![lg::same $body $vdd]} { lappend p "nom_voltage $body, the corner's $vdd V" } }
                    nom_temperature { if {![lg::same $body $temp]} { lappend p "nom_temperature $body, the corner's $temp C" } }
                    default_max_transition { if {![lg::same $body $spec(lib_max_transition)]} { lappend p "default_max_transition $body, spec(lib_max_transition) $spec(lib_max_transition)" } }
                    default_operating_conditions { if {$body ne $kitlib} { lappend p "default_operating_conditions $body, want $kitlib" } }
                }
            }
            complex {
                if {$name eq "voltage_map"} {
                    lassign $args sn v
                    if {![dict exists $count "voltage_map $sn"]} { lappend p "voltage_map $sn: no supply of the cell definition"; continue }
                    dict incr count "voltage_map $sn"
                    dict set vmap $sn $v
                    set want ""
                    dict for {k n} $sup { if {$n eq $sn} { set want [expr {$k in {power nwell} ? $vdd : 0.0}] } }
                    if {![lg::same $v $want]} { lappend p "voltage_map $sn $v, want $want" }
                    set kv [lmap a [expr {[dict exists $kcomplex voltage_map] ? [dict get $kcomplex voltage_map] : {}}] {expr {[lindex $a 0] eq $sn ? [lindex $a 1] : [continue]}}]
                    if {[llength $kv] != 1 || ![lg::same $v [lindex $kv 0]]} { lappend p "voltage_map $sn $v, the kit's file {$kv}" }
                    continue
                }
                if {$name ni [lg::lib_complex]} { lappend p "$name ([join $args {, }]) is no entry of the library's fixed set, and no other source judges it"; continue }
                dict incr count $name
                if {![dict exists $kcomplex $name]} { lappend p "$name ([join $args {, }]) is not in the kit's file"; continue }
                set hit 0
                foreach ka [dict get $kcomplex $name] { if {[lg::same_list $args $ka]} { set hit 1 } }
                if {!$hit} { lappend p "$name ([join $args {, }]), the kit's file [join [dict get $kcomplex $name] { / }]" }
            }
            group {
                switch -- $name {
                    cell continue
                    operating_conditions {
                        dict incr count $name
                        if {$args ne [list $kitlib]} { lappend p "operating_conditions ($args), want $kitlib"; continue }
                        if {![dict exists $kgroups "operating_conditions $kitlib"]} { lappend p "the kit's file has no operating_conditions ($kitlib)"; continue }
                        set kg [dict get $kgroups "operating_conditions $kitlib"]
                        set seen {}
                        foreach a [lindex $nd 3] {
                            lassign $a ak an - av
                            if {$ak ne "simple"} { lappend p "operating_conditions: $an not read"; continue }
                            lappend seen $an
                            if {$an ni [lg::lib_oc_attrs]} { lappend p "operating_conditions: $an is no entry of its fixed set"; continue }
                            if {[catch {lp::attr $kg $an} kv]} { lappend p "operating_conditions: $an is not in the kit's group"; continue }
                            if {![lg::same $av $kv]} { lappend p "operating_conditions $an $av, the kit's file $kv" }
                            if {$an eq "voltage" && ![lg::same $av $vdd]} { lappend p "operating_conditions voltage $av, the corner's $vdd" }
                            if {$an eq "temperature" && ![lg::same $av $temp]} { lappend p "operating_conditions temperature $av, the corner's $temp" }
                        }
                        foreach an [lg::lib_oc_attrs] {
                            set k [llength [lsearch -all -exact $seen $an]]
                            if {$k != 1} { lappend p "operating_conditions ($kitlib) holds $an $k times, want once" }
                        }
                    }
                    lu_table_template - power_lut_template {
                        dict incr count $name
                        set want [expr {$name eq "lu_table_template" ? {input_net_transition total_output_net_capacitance} : {input_transition_time total_output_net_capacitance}}]
                        set seen {}
                        foreach a [lindex $nd 3] {
                            lassign $a ak an aa av
                            lappend seen $an
                            switch -- $an {
                                variable_1 { if {$av ne [lindex $want 0]} { lappend p "$name $args: variable_1 $av, want [lindex $want 0]" } }
                                variable_2 { if {$av ne [lindex $want 1]} { lappend p "$name $args: variable_2 $av, want [lindex $want 1]" } }
                                index_1 { if {![lg::same_list [lg::nums $aa] $spec(lib_slews)]} { lappend p "$name $args: index_1 {[lg::nums $aa]}, spec(lib_slews) {$spec(lib_slews)}" } }
                                index_2 { if {![lg::same_list [lg::nums $aa] $spec(lib_loads)]} { lappend p "$name $args: index_2 {[lg::nums $aa]}, spec(lib_loads) {$spec(lib_loads)}" } }
                                default { lappend p "$name $args: $an not judged" }
                            }
                        }
                        if {[lsort $seen] ne {index_1 index_2 variable_1 variable_2}} { lappend p "$name $args holds {$seen}, want variable_1 variable_2 index_1 index_2 once each" }
                    }
                    default { lappend p "group $name ($args) not judged" }
                }
            }
        }
    }
    dict for {n k} $count {
        if {$k == 0} {
            lappend p "no $n[expr {$n eq "operating_conditions" ? " ($kitlib)" : ""}] among the library's entries"
        } elseif {$k > 1} {
            lappend p "$n $k times among the library's entries, want once"
        }
    }
    return $p
}

# A group's entries: {simple-names complex-names group-nodes}
proc lg::entries {node} {
    set s {}; set c {}; set g {}
    foreach nd [lindex $node 3] {
        switch -- [lindex $nd 0] {
            simple { lappend s [lindex $nd 1] }
            complex { lappend c [lindex $nd 1] }
            group { lappend g $nd }
        }
    }
    return [list $s $c $g]
}
# The simple attributes of NODE are exactly WANT (each once), and it has no
# complex attribute; problems are added to the list named PV.
proc lg::exact_attrs {node want what pv} {
    upvar 1 $pv p
    lassign [lg::entries $node] s c
    if {[lsort $s] ne [lsort $want]} { lappend p "$what has attributes {[lsort $s]}, want {[lsort $want]} once each" }
    if {[llength $c]} { lappend p "$what: {$c} not judged" }
}
# A table group of a timing or internal_power group: its template is one of
# the library's TEMPLATES of KIND, its grid that of spec/values.tcl, its
# values a full table (positive where POSITIVE).
proc lg::table_problems {tg templates kind positive what pv} {
    global spec
    upvar 1 $pv p
    set tn "$kind [lindex $tg 2]"
    if {$tn ni $templates} { lappend p "$what: template [lindex $tg 2] is no $kind of the library" }
    lassign [lg::entries $tg] s c g
    if {[llength $s] || [llength $g] || [lsort $c] ne {index_1 index_2 values}} { lappend p "$what holds {[concat $s $c [lmap x $g {lindex $x 1}]]}, want index_1 index_2 values"; return }
    if {[catch {lp::table $tg} t]} { lappend p "$what: $t"; return }
    lassign $t i1 i2 m
    if {![lg::same_list $i1 $spec(lib_slews)]} { lappend p "$what: index_1 {$i1}, spec(lib_slews) {$spec(lib_slews)}" }
    if {![lg::same_list $i2 $spec(lib_loads)]} { lappend p "$what: index_2 {$i2}, spec(lib_loads) {$spec(lib_loads)}" }
    foreach r $m { foreach x $r {
        if {![string is double -strict $x]} { lappend p "$what: value '$x' is not a number"; return }
        if {$positive && $x <= 0} { lappend p "$what: value $x is not positive"; return }
    } }
}

# Problems of the cell group CNAME of TREE against its definition DEF,
# spec/values.tcl and the library's templates (all but area, which
# lg::area_check judges, and the numbers the separate bench judges).
proc lg::cell_problems {tree cname def} {
    global spec
    set p {}
    set sup [lg::supplies $def]
    set ins [dict get $def inputs]; set out [lindex [dict get $def outputs] 0]
    set lib [lindex $tree 0]
    set templates {}
    foreach nd [lindex $lib 3] {
        if {[lindex $nd 0] eq "group" && [lindex $nd 1] in {lu_table_template power_lut_template}} { lappend templates "[lindex $nd 1] [lindex $nd 2]" }
    }
    set c [lp::find [lindex $lib 3] cell $cname]
    lassign [lg::entries $c] s cx g
    if {[lsort $s] ne [lsort {area cell_footprint cell_leakage_power dont_use}]} { lappend p "cell attributes {[lsort $s]}, want area cell_footprint cell_leakage_power dont_use once each" }
    if {[llength $cx]} { lappend p "cell: {$cx} not judged" }
    set drive [dict get $def drive]
    if {![string match "*_$drive" $cname]} { lappend p "the name $cname does not end in the drive _$drive" }
    set fp [string range $cname 0 end-[string length "_$drive"]]
    if {[catch {lp::attr $c cell_footprint} v] || $v ne $fp} { lappend p "cell_footprint '$v', want $fp (the name less the drive)" }
    if {[catch {lp::attr $c dont_use} v] || $v ne "true"} { lappend p "dont_use '$v', want true" }
    set whens {}; set pgs {}; set pins {}
    foreach nd $g {
        lassign $nd - gn ga
        switch -- $gn {
            leakage_power {
                lg::exact_attrs $nd {value when} "leakage_power" p
                if {![catch {lp::attr $nd when} w]} { lappend whens $w }
            }
            pg_pin {
                set n [lindex $ga 0]; lappend pgs $n
                set kind ""
                dict for {k sn} $sup { if {$sn eq $n} { set kind $k } }
                if {$kind eq ""} { lappend p "pg_pin $n is no supply of the definition"; continue }
                set want [dict create voltage_name $n]
                switch -- $kind {
                    power  { dict set want pg_type primary_power;  dict set want related_bias_pin [dict get $sup nwell] }
                    ground { dict set want pg_type primary_ground; dict set want related_bias_pin [dict get $sup pwell] }
                    nwell  { dict set want pg_type nwell; dict set want physical_connection device_layer }
                    pwell  { dict set want pg_type pwell; dict set want physical_connection device_layer }
                }
                lg::exact_attrs $nd [dict keys $want] "pg_pin $n" p
                dict for {k v} $want { if {[catch {lp::attr $nd $k} got] || $got ne $v} { lappend p "pg_pin $n $k '$got', want $v" } }
                if {[llength [lindex [lg::entries $nd] 2]]} { lappend p "pg_pin $n holds groups not judged" }
            }
            pin {
                set n [lindex $ga 0]; lappend pins $n
                set common [dict create max_transition $spec(lib_max_transition) related_ground_pin [dict get $sup ground] related_power_pin [dict get $sup power]]
                if {$n in $ins} {
                    lg::exact_attrs $nd {direction capacitance rise_capacitance fall_capacitance max_transition related_ground_pin related_power_pin} "pin $n" p
                    dict set common direction input
                    if {[llength [lindex [lg::entries $nd] 2]]} { lappend p "input pin $n holds groups not judged" }
                    foreach a {capacitance rise_capacitance fall_capacitance} {
                        if {[catch {lp::attr $nd $a} v] || ![string is double -strict $v] || $v <= 0} { lappend p "pin $n $a '$v' is not a positive number" }
                    }
                } elseif {$n eq $out} {
                    lg::exact_attrs $nd {direction function max_capacitance max_transition related_ground_pin related_power_pin power_down_function} "pin $n" p
                    dict set common direction output
                    dict set common max_capacitance [lindex [lsort -real $spec(lib_loads)] end]
                    dict set common power_down_function "(![dict get $sup power] + [dict get $sup ground])"
                    set names [concat $ins [list $out]]
                    if {[catch {lp::attr $nd function} f]} {
                        lappend p "pin $n has no function"
                    } elseif {[catch {expr {[lg::truth $f $names] eq [lg::truth [dict get $def function] $names]}} same]} {
                        lappend p "pin $n function '$f': $same"
                    } elseif {!$same} {
                        lappend p "pin $n function '$f' is not the definition's [dict get $def function] (truth tables over $names differ)"
                    }
                    set trel {}; set prel {}
                    foreach tg [lindex [lg::entries $nd] 2] {
                        set tgn [lindex $tg 1]
                        if {$tgn ni {timing internal_power}} { lappend p "pin $n: group $tgn not judged"; continue }
                        lassign [lg::entries $tg] ts tc tgs
                        if {[llength $tc]} { lappend p "pin $n $tgn: {$tc} not judged" }
                        if {[catch {lp::attr $tg related_pin} rp]} { lappend p "pin $n $tgn without related_pin"; continue }
                        if {$tgn eq "timing"} {
                            lappend trel $rp
                            if {[lsort $ts] ne {related_pin timing_sense timing_type}} { lappend p "timing of $rp holds {[lsort $ts]}, want related_pin timing_sense timing_type" }
                            if {$rp in $ins} {
                                set want [lg::sense $def $rp]
                                if {[catch {lp::attr $tg timing_sense} v] || $v ne $want} { lappend p "timing of $rp: timing_sense '$v', the function gives $want" }
                            }
                            if {[catch {lp::attr $tg timing_type} v] || $v ne "combinational"} { lappend p "timing of $rp: timing_type '$v', want combinational" }
                            set tabs [lsort [lmap x $tgs {lindex $x 1}]]
                            if {$tabs ne {cell_fall cell_rise fall_transition rise_transition}} { lappend p "timing of $rp holds tables {$tabs}" }
                            foreach x $tgs { lg::table_problems $x $templates lu_table_template 1 "timing of $rp [lindex $x 1]" p }
                        } else {
                            lappend prel $rp
                            if {$ts ne {related_pin}} { lappend p "internal_power of $rp holds {$ts}, want related_pin" }
                            set tabs [lsort [lmap x $tgs {lindex $x 1}]]
                            if {$tabs ne {fall_power rise_power}} { lappend p "internal_power of $rp holds tables {$tabs}" }
                            foreach x $tgs { lg::table_problems $x $templates power_lut_template 0 "internal_power of $rp [lindex $x 1]" p }
                        }
                    }
                    if {[lsort $trel] ne [lsort $ins]} { lappend p "timing groups related to {[lsort $trel]}, want one for each input {[lsort $ins]}" }
                    if {[lsort $prel] ne [lsort $ins]} { lappend p "internal_power groups related to {[lsort $prel]}, want one for each input {[lsort $ins]}" }
                } else {
                    lappend p "pin $n is no input or output of the definition"
                    continue
                }
                dict for {k v} $common {
                    if {[catch {lp::attr $nd $k} got] || ![lg::same $got $v]} { lappend p "pin $n $k '$got', want $v" }
                }
            }
            default { lappend p "group $gn ($ga) not judged" }
        }
    }
    if {[lsort $pgs] ne [lsort [dict values $sup]]} { lappend p "pg_pins {[lsort $pgs]}, the definition's supplies {[lsort [dict values $sup]]}" }
    if {[lsort $pins] ne [lsort [concat $ins [list $out]]]} { lappend p "pins {[lsort $pins]}, the definition's inputs and output {[lsort [concat $ins [list $out]]]}" }
    set want [lg::held_whens $def]
    if {[lsort $whens] ne [lsort $want]} { lappend p "leakage states {$whens}, the function holds {$want}" }
    return $p
}
