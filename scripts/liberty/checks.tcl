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
