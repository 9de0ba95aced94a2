# Faults made from each cell's own sources (procs; plain tclsh).
#   source scripts/faults/faults.tcl
# scripts/faults/gen.tcl writes, for one cell, a fixed list of damaged copies
# of its sources as patches (diff -u, paths a/... b/...); scripts/faults/run.tcl
# and tests/t_faults.tcl apply each to a tree copy and run its gate. Every
# choice is made by a fixed rule on the cell's files (file order, first of a
# kind); nothing is drawn by chance.
#
# The fault list of a cell (in this order; gate, what the gate must do):
#   w-up-past w-up-inside w-down-past w-down-inside     lvs  schematic: one device's W
#   l-up-past l-up-inside l-down-past l-down-inside     lvs  schematic: the same device's L
#       "past": |new-old|/max > tol and |new-old|/min <= 1.2 tol (must fail)
#       "inside": |new-old|/min < tol and |new-old|/max >= 0.8 tol (must pass)
#       (the bounds tests/t_lvs.tcl puts on its hand cases), tol the kit
#       Netgen set-up's tolerance for the device's model
#   ports-swapped      lvs  the first two inputs swapped on the schematic's .subckt line
#   labels-swapped     lvs  the layout labels of the first two inputs swapped
#                           (each name keeps its port index; extracted in the copy)
#   lef-pin-moved      lef  the first input's first LEF rectangle moved off its net
#   lib-delay-halved   liberty  one cell_rise entry of the cell's first arc halved
#   lib-rise-fall-swapped liberty the cell_rise and cell_fall tables of the first arc exchanged
#   lib-sense-flipped  liberty  the first arc's timing_sense made negative_unate
source [file join [file dirname [info script]] .. netgen lvscheck.tcl]

namespace eval faults {
    # the order of the list (each cell gets every one)
    variable kinds {
        w-up-past w-up-inside w-down-past w-down-inside
        l-up-past l-up-inside l-down-past l-down-inside
        ports-swapped labels-swapped lef-pin-moved
        lib-delay-halved lib-rise-fall-swapped lib-sense-flipped
    }
    # the fixed step (um) added to a LEF rectangle's own width (or height)
    # when it is moved off its net
    variable lef_step 0.17
    # the factors of the tolerance the W/L values aim at before rounding
    # to 0.0001 um (then checked against the bounds above)
    variable past_k 1.1
    variable inside_k 0.9
    # the entry of the first arc's cell_rise table that is halved (slew
    # index, load index; the one tests/cases/liberty/lib_delay_halved.patch uses)
    variable halve_at {1 2}
    # Magic paint types of the layouts that carry li1 or met1 (a contact
    # type holds the metal above it)
    variable carries {
        li1  {locali viali ndiffc pdiffc polycont nsubdiffcont psubdiffcont}
        met1 {metal1 viali via1}
    }
    # magscale 1 2: one internal unit is 0.005 um
    variable mag_unit 0.005
}

proc faults::slurp {f} {
    if {![file exists $f]} { error "missing file: $f" }
    set fh [open $f]; fconfigure $fh -translation binary; set t [read $fh]; close $fh; return $t
}
proc faults::spit {f t} {
    file mkdir [file dirname $f]
    set fh [open $f w]; fconfigure $fh -translation binary; puts -nonewline $fh $t; close $fh
}

# The definition dict of cells/KEY/cell.tcl under ROOT.
proc faults::celldef {root key} {
    set def [file join $root cells $key cell.tcl]
    if {![file exists $def]} { error "no cell definition $def" }
    set cell {}
    source $def
    foreach k {name ports inputs outputs} {
        if {![dict exists $cell $k]} { error "$def has no '$k'" }
    }
    return $cell
}

# ------------------------------------------------------------------ schematic
# Device lines of a SPICE text: list of dicts {idx name d g s b model w l}
# (idx the line's index). A device split over "+" lines is refused.
proc faults::devices {text} {
    set lines [split $text \n]
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string toupper [string index $l 0]] ne "X"} continue
        if {[string index [lindex $lines $i+1] 0] eq "+"} { error "device line [expr {$i+1}] continues on a + line: not read" }
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 6} { error "device line [expr {$i+1}] has too few words: $l" }
        set d [dict create idx $i name [lindex $w 0] d [lindex $w 1] g [lindex $w 2] \
                   s [lindex $w 3] b [lindex $w 4] model [lindex $w 5] w "" l ""]
        foreach p [lrange $w 6 end] {
            if {[regexp -nocase {^(w|l)=(\S+)$} $p -> k v]} { dict set d [string tolower $k] $v }
        }
        lappend out $d
    }
    return $out
}

# Is device D (of the list DEVS) single: no other device of the same model with
# the same gate, bulk and drain/source pair (either way round), i.e. none the
# kit's set-up would merge with it in parallel (it merges on equal L; any L is
# counted here, so a "single" device has no parallel twin at all)?
proc faults::is_single {d devs} {
    set ds [lsort [list [dict get $d d] [dict get $d s]]]
    foreach o $devs {
        if {[dict get $o name] eq [dict get $d name]} continue
        if {[dict get $o model] eq [dict get $d model] && [dict get $o g] eq [dict get $d g] &&
            [dict get $o b] eq [dict get $d b] &&
            [lsort [list [dict get $o d] [dict get $o s]]] eq $ds} { return 0 }
    }
    return 1
}

# The first single device of the schematic, in file order.
proc faults::first_single {text} {
    set devs [devices $text]
    foreach d $devs {
        if {[dict get $d w] eq "" || [dict get $d l] eq ""} continue
        if {[is_single $d $devs]} { return $d }
    }
    error "no single device with w= and l= in the schematic"
}

# A number written with at most 4 decimals, trailing zeros dropped.
proc faults::num {x} {
    set s [format %.4f $x]
    regsub {0+$} $s "" s
    regsub {\.$} $s "" s
    return $s
}

# The relative differences netgen's check and the hand cases use:
# lo = |a-b|/max(a,b), hi = |a-b|/min(a,b)
proc faults::rel {a b} {
    return [list [expr {abs($a-$b)/max($a,$b)}] [expr {abs($a-$b)/min($a,$b)}]]
}

# New value of V0 just past (side past) or just inside (side inside) the
# relative tolerance TOL, up or down (dir +1/-1), rounded to 0.0001 um and
# checked against the bounds of the header. Returns {value lo hi}.
proc faults::bump {v0 tol side dir} {
    variable past_k; variable inside_k
    set k [expr {$side eq "past" ? $past_k : $inside_k}]
    set v [num [expr {$v0*(1.0 + $dir*$k*$tol)}]]
    lassign [rel $v0 $v] lo hi
    if {$side eq "past"} {
        if {!($lo > $tol && $hi <= 1.2*$tol)} { error "$v0 -> $v ($lo..$hi) is not just past $tol" }
    } elseif {$side eq "inside"} {
        if {!($hi < $tol && $lo >= 0.8*$tol)} { error "$v0 -> $v ($lo..$hi) is not just inside $tol" }
    } else { error "side '$side'" }
    return [list $v $lo $hi]
}

# The line index of ".subckt NAME ..." (one line, no + continuation).
proc faults::subckt_line {lines name} {
    set hit {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set w [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} { lappend hit $i }
    }
    if {[llength $hit] != 1} { error "[llength $hit] .subckt lines for $name" }
    set i [lindex $hit 0]
    if {[string index [lindex $lines $i+1] 0] eq "+"} { error ".subckt line of $name continues on a + line: not read" }
    return $i
}

# Is the function FN (names, & | ! ' and parentheses; VARS its names) the same
# with A and B exchanged? Checked on every assignment of VARS.
proc faults::fn_eval {fn vals} {
    set e $fn
    regsub -all {(\w+)'} $e {!\1} e
    regsub -all {\*} $e {\&} e
    regsub -all {\+} $e {|} e
    # longest names first, so that no name is replaced inside another
    foreach n [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $vals]] {
        regsub -all "\\m$n\\M" $e [dict get $vals $n] e
    }
    if {![regexp {^[01&|!() ]*$} $e]} { error "function '$fn' not read (left: $e)" }
    set e [string map {& && | ||} $e]
    return [expr "($e) ? 1 : 0"]
}
proc faults::symmetric {fn vars a b} {
    set n [llength $vars]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v [dict create]
        for {set i 0} {$i < $n} {incr i} { dict set v [lindex $vars $i] [expr {($k >> $i) & 1}] }
        set w $v
        dict set w $a [dict get $v $b]; dict set w $b [dict get $v $a]
        if {[fn_eval $fn $v] != [fn_eval $fn $w]} { return 0 }
    }
    return 1
}

# ------------------------------------------------------------------ layout (.mag)
# Labels of a .mag text: list of dicts {idx layer rect {x1 y1 x2 y2} text port}
# (idx the flabel line's index, port the index on the "port" line after it or "").
proc faults::mag_labels {text} {
    set lines [split $text \n]
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![string match "flabel *" $l]} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 13} { error "flabel line [expr {$i+1}] not read: $l" }
        set port ""
        regexp {^port (\d+) } [lindex $lines $i+1] -> port
        lappend out [dict create idx $i layer [lindex $w 1] rect [lrange $w 2 5] text [lindex $w end] port $port]
    }
    return $out
}

# The one label named NAME (a port label); errors when there is none or more.
proc faults::mag_label {labels name} {
    set hit [lmap x $labels {expr {[dict get $x text] eq $name && [dict get $x port] ne "" ? $x : [continue]}}]
    if {[llength $hit] != 1} { error "[llength $hit] port labels named $name in the layout" }
    return [lindex $hit 0]
}

# Paint rectangles of a .mag text: dict type -> list of {x1 y1 x2 y2} (internal units).
proc faults::mag_paint {text} {
    set cur ""
    set out [dict create]
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $l -> t]} { set cur $t; continue }
        if {$cur ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d]} {
            dict lappend out $cur [list $a $b $c $d]
        }
    }
    return $out
}

# ------------------------------------------------------------------ LEF
# The RECT lines of PIN in a LEF text: list of dicts {idx layer rect}.
proc faults::lef_pin_rects {text pin} {
    set lines [split $text \n]
    set a [lsearch -regexp $lines "^\\s*PIN $pin\\s*$"]
    set b [lsearch -regexp $lines "^\\s*END $pin\\s*$"]
    if {$a < 0 || $b < $a} { error "no PIN $pin ... END $pin in the LEF" }
    set layer ""
    set out {}
    for {set i $a} {$i < $b} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*LAYER (\S+) ;} $l -> layer]} continue
        if {[regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;\s*$} $l -> x1 y1 x2 y2]} {
            if {$layer eq ""} { error "RECT before any LAYER in PIN $pin" }
            lappend out [dict create idx $i layer $layer rect [list $x1 $y1 $x2 $y2]]
        }
    }
    if {![llength $out]} { error "PIN $pin has no RECT" }
    return $out
}
proc faults::lef_size {text} {
    if {![regexp {\n\s*SIZE (\S+) BY (\S+) ;} $text -> w h]} { error "no SIZE in the LEF" }
    return [list $w $h]
}

# Do two rectangles {x1 y1 x2 y2} share area (touching edges do not)?
proc faults::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2,$bx2) - max($ax1,$bx1) > 1e-9 && min($ay2,$by2) - max($ay1,$by1) > 1e-9}]
}

# Where the LEF rectangle R of a pin moves: the first of (right by its width
# plus the step, left by the same, up by its height plus the step, down by
# the same) that stays in the cell box {0 0 W H} and overlaps no shape of the
# layer in the layout (PAINT: rectangles in um of every paint type that
# carries the layer) and none of the pin's own LEF rectangles on the layer
# (OWN: its net's shapes there); failing that, the first that stays in the
# box and overlaps none of OWN. Returns {rect how free} (free 1: on no shape
# of the layer at all).
proc faults::move_off {r own paint box} {
    variable lef_step
    lassign $r x1 y1 x2 y2
    set w [expr {$x2-$x1}]; set h [expr {$y2-$y1}]
    set dx [expr {$w + $lef_step}]; set dy [expr {$h + $lef_step}]
    set cands [list \
        right [list [expr {$x1+$dx}] $y1 [expr {$x2+$dx}] $y2] \
        left  [list [expr {$x1-$dx}] $y1 [expr {$x2-$dx}] $y2] \
        up    [list $x1 [expr {$y1+$dy}] $x2 [expr {$y2+$dy}]] \
        down  [list $x1 [expr {$y1-$dy}] $x2 [expr {$y2-$dy}]]]
    lassign $box bx1 by1 bx2 by2
    foreach pass {free net} {
        foreach {how c} $cands {
            lassign $c cx1 cy1 cx2 cy2
            if {$cx1 < $bx1 - 1e-9 || $cy1 < $by1 - 1e-9 || $cx2 > $bx2 + 1e-9 || $cy2 > $by2 + 1e-9} continue
            set hits [expr {$pass eq "free" ? [concat $paint $own] : $own}]
            set ok 1
            foreach p $hits { if {[overlap $c $p]} { set ok 0; break } }
            if {$ok} {
                set c [lmap x $c {format %.3f $x}]
                set d [expr {$how in {right left} ? $dx : $dy}]
                return [list $c "$how by [format %.3f $d] um" [expr {$pass eq "free"}]]
            }
        }
    }
    error "no move of {$r} leaves the pin's shapes inside the cell"
}

# ------------------------------------------------------------------ Liberty
# First and last line index of the cell group of CNAME.
proc faults::lib_cell_range {lines cname} {
    set a [lsearch -exact $lines "    cell (\"$cname\") \{"]
    if {$a < 0} { error "the Liberty file has no cell $cname" }
    set b [lsearch -exact -start $a $lines "    \}"]
    if {$b < 0} { error "cell $cname does not end" }
    return [list $a $b]
}
# The first timing group of the cell (file order): dict {start related sense
# sense_idx tables {name {row line indices}}}.
proc faults::lib_first_arc {lines cname} {
    lassign [lib_cell_range $lines $cname] a b
    set t [lsearch -regexp -start $a $lines {^\s*timing \(\) \{}]
    if {$t < 0 || $t > $b} { error "cell $cname has no timing group" }
    set ind [string length [lindex [regexp -inline {^\s*} [lindex $lines $t]] 0]]
    set end [lsearch -exact -start $t $lines "[string repeat { } $ind]\}"]
    if {$end < 0 || $end > $b} { error "the first timing group of $cname does not end" }
    set arc [dict create start $t end $end related "" sense "" sense_idx -1 tables {}]
    for {set i $t} {$i < $end} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*related_pin : "(\w+)";} $l -> p]} { dict set arc related $p }
        if {[regexp {^\s*timing_sense : "(\w+)";} $l -> s]} { dict set arc sense $s; dict set arc sense_idx $i }
        if {[regexp {^\s*(\w+) \("[^"]*"\) \{} $l -> tname]} {
            set rows {}
            for {set j $i} {$j < $end} {incr j} { if {[string match *values(* [lindex $lines $j]]} break }
            for {set k $j} {$k < $end} {incr k} {
                lappend rows $k
                if {[string match {*);*} [lindex $lines $k]]} break
            }
            dict set arc tables $tname $rows
        }
    }
    foreach k {related sense} { if {[dict get $arc $k] eq ""} { error "the first arc of $cname has no $k" } }
    foreach k {cell_rise cell_fall} { if {![dict exists $arc tables $k]} { error "the first arc of $cname has no $k" } }
    return $arc
}
proc faults::row_values {line} {
    if {![regexp {"([^"]*)"} $line -> s]} { error "no quoted row in: $line" }
    return [lmap x [split $s ,] {string trim $x}]
}
proc faults::set_row {line vals} {
    regsub {"[^"]*"} $line "\"[join $vals {, }]\"" line
    return $line
}

# ------------------------------------------------------------------ patches
# A patch of REL (relative to ROOT) changed to NEWTEXT, the HEADER lines
# first. Made with diff -u on two files under TMP.
proc faults::patch {root rel newtext header tmp} {
    set old [slurp [file join $root $rel]]
    if {$old eq $newtext} { error "$rel: the change made no difference" }
    file delete -force $tmp
    spit [file join $tmp a $rel] $old
    spit [file join $tmp b $rel] $newtext
    set code [catch {exec diff -u --label a/$rel --label b/$rel [file join $tmp a $rel] [file join $tmp b $rel]} d opts]
    file delete -force $tmp
    if {!$code || ![string match "--- a/*" $d]} { error "$rel: diff gave no difference" }
    regsub {\nchild process exited abnormally$} $d "" d
    return "[join $header \n]\n$d\n"
}

# The header lines of a patch (the text before the first "--- ").
proc faults::header {text} {
    set i [string first "\n--- " "\n$text"]
    if {$i < 0} { error "no --- line in the patch" }
    return [string range $text 0 [expr {$i-2}]]
}

# ------------------------------------------------------------------ the list
# All faults of cell KEY: list of dicts {name gate how expect term rel text
# header what}. OPTS: dict with root, setup (the kit Netgen set-up the LVS gate
# reads), lib (the committed Liberty file), tmp (a work folder).
#   gate   lvs | lef | liberty
#   how    the command kind: lvs-compare (schematic only), lvs (extract the
#          copy, then compare), lef-compare, liberty-gate
#   expect fail | pass
#   term   a regexp the gate's output must hold when it fails as it should
proc faults::make_list {key opts} {
    set root [dict get $opts root]
    set tmp [dict get $opts tmp]
    set cell [celldef $root $key]
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    if {[llength $inputs] < 2} { error "$name has fewer than two inputs" }
    lassign $inputs in1 in2
    set setup_text [slurp [dict get $opts setup]]
    set setup_name [file tail [dict get $opts setup]]
    set out {}
    set intro "This is a deliberate test bug (generated by scripts/faults/gen.tcl from the cell's own files;\nnot a change to keep). Cell: $name (cells/$key)."

    # -------- W and L of the first single device of the schematic
    set srel cells/$key/$name.spice
    set stext [slurp [file join $root $srel]]
    set slines [split $stext \n]
    set dev [first_single $stext]
    set dn [dict get $dev name]; set model [dict get $dev model]
    set tol [lvs::kit_tolerance $setup_text $model]
    foreach kind {w l} {
        set KIND [string toupper $kind]
        set t [dict get $tol $kind]
        set v0 [dict get $dev $kind]
        foreach {dirname dir} {up 1 down -1} {
            foreach side {past inside} {
                lassign [bump $v0 $t $side $dir] v lo hi
                set l [lindex $slines [dict get $dev idx]]
                if {![regsub -nocase "(\\s)$kind=[string map {. \\.} $v0](\\s|\$)" $l "\\1$kind=$v\\2" nl] || $nl eq $l} {
                    error "$dn: $kind=$v0 not replaced"
                }
                set fname $kind-$dirname-$side
                set verdict [expr {$side eq "past" ? "LVS must fail" : "LVS must pass"}]
                set where [expr {$side eq "past" ? "just past" : "just inside"}]
                set h [list $intro \
                    "It changes one device of the hand schematic: $dn ($model, the first device in file order" \
                    "with no parallel twin): $KIND $v0 -> $v um ($dirname; the change is [format %.2f [expr {100*$lo}]] % of the" \
                    "larger value, [format %.2f [expr {100*$hi}]] % of the smaller), $where the $KIND tolerance of" \
                    "[format %g [expr {100*$t}]] % that the kit's Netgen set-up ($setup_name) gives $model. $verdict."]
                lappend out [dict create name $fname gate lvs how lvs-compare \
                    expect [expr {$side eq "past" ? "fail" : "pass"}] \
                    term {^FAIL (merged|strict): no property errors} rel $srel \
                    text [patch $root $srel [join [lreplace $slines [dict get $dev idx] [dict get $dev idx] $nl] \n] $h $tmp] \
                    what "$dn $KIND $v0 -> $v"]
            }
        }
    }

    # -------- the first two inputs swapped on the .subckt line
    set i [subckt_line $slines $name]
    set w [regexp -all -inline {\S+} [lindex $slines $i]]
    set ports [lrange $w 2 end]
    set a [lsearch -exact $ports $in1]; set b [lsearch -exact $ports $in2]
    if {$a < 0 || $b < 0} { error "$in1 or $in2 not on the .subckt line of $name" }
    set np [lreplace [lreplace $ports $a $a $in2] $b $b $in1]
    set nl "[lindex $w 0] $name [join $np { }]"
    set h [list $intro \
        "It swaps the first two inputs, $in1 and $in2, on the .subckt line of the hand schematic" \
        "({$ports} -> {$np}); nothing else changes. Netgen matches pins by name, so the" \
        "LVS gate's port-order term must fail it."]
    lappend out [dict create name ports-swapped gate lvs how lvs-compare expect fail \
        term {^FAIL port order \(schematic\)} rel $srel \
        text [patch $root $srel [join [lreplace $slines $i $i $nl] \n] $h $tmp] \
        what "subckt {$ports} -> {$np}"]

    # -------- the layout labels of the first two inputs swapped
    set mrel cells/$key/$name.mag
    set mtext [slurp [file join $root $mrel]]
    set mlines [split $mtext \n]
    set labs [mag_labels $mtext]
    set la [mag_label $labs $in1]; set lb [mag_label $labs $in2]
    set lineA [lindex $mlines [dict get $la idx]]; set lineB [lindex $mlines [dict get $lb idx]]
    # each label takes the other's layer and place; its text and port line stay
    set newA [regsub {\S+$} $lineB $in1]
    set newB [regsub {\S+$} $lineA $in2]
    set ml [lreplace $mlines [dict get $la idx] [dict get $la idx] $newA]
    set ml [lreplace $ml [dict get $lb idx] [dict get $lb idx] $newB]
    set fn [dict get $cell function]
    set sym [symmetric $fn [concat $inputs [dict get $cell outputs]] $in1 $in2]
    set h [list $intro \
        "It swaps the layout labels of the first two inputs in the .mag: label $in1 (port [dict get $la port])" \
        "moves from [dict get $la layer] {[dict get $la rect]} to [dict get $lb layer] {[dict get $lb rect]}, label $in2 (port [dict get $lb port]) the" \
        "other way; each keeps its port index, so the extracted .subckt line keeps its order," \
        "but pin $in1 now reaches the shapes (and transistor gates) that $in2 reached, and" \
        "the other way round. The function $fn [expr {$sym ? "is the same with $in1 and $in2 exchanged (checked on its truth table), so only the transistor networks, compared by pin name, can tell" : "changes when $in1 and $in2 are exchanged (checked on its truth table)"}]." \
        "LVS must fail."]
    lappend out [dict create name labels-swapped gate lvs how lvs expect fail \
        term {^FAIL (merged|strict): (final result|JSON bad nets)} rel $mrel \
        text [patch $root $mrel [join $ml \n] $h $tmp] \
        what "label $in1 {[dict get $la rect]} <-> label $in2 {[dict get $lb rect]}"]

    # -------- the first input's first LEF rectangle moved off its net
    set lrel cells/$key/$name.lef
    set ltext [slurp [file join $root $lrel]]
    set llines [split $ltext \n]
    set rects [lef_pin_rects $ltext $in1]
    set r0 [lindex $rects 0]
    set layer [dict get $r0 layer]
    variable carries; variable mag_unit
    if {![dict exists $carries $layer]} { error "LEF layer $layer of pin $in1 is not one the layout check knows" }
    set paint {}
    set pd [mag_paint $mtext]
    foreach ty [dict get $carries $layer] {
        if {![dict exists $pd $ty]} continue
        foreach r [dict get $pd $ty] { lappend paint [lmap x $r {expr {$x*$mag_unit}}] }
    }
    set own [lmap x $rects {expr {[dict get $x layer] eq $layer ? [dict get $x rect] : [continue]}}]
    lassign [lef_size $ltext] cw ch
    lassign [move_off [dict get $r0 rect] $own $paint [list 0 0 $cw $ch]] nr how free
    set l [lindex $llines [dict get $r0 idx]]
    set nl [regsub {RECT \S+ \S+ \S+ \S+ ;} $l "RECT [join $nr { }] ;"]
    set h [list $intro \
        "It moves the first rectangle of pin $in1 (the first input) in the committed LEF, $layer" \
        "{[dict get $r0 rect]} um, $how (its own size plus a fixed step of $faults::lef_step um) to" \
        "{$nr}, where it overlaps [expr {$free ? "no $layer shape of the layout at all" : "none of pin $in1's own $layer rectangles (its net's shapes)"}]" \
        "(checked on the .mag and the LEF). The LEF gate (lefcheck) must fail."]
    lappend out [dict create name lef-pin-moved gate lef how lef-compare expect fail \
        term {^FAIL committed: pins on shapes} rel $lrel \
        text [patch $root $lrel [join [lreplace $llines [dict get $r0 idx] [dict get $r0 idx] $nl] \n] $h $tmp] \
        what "$in1 {[dict get $r0 rect]} -> {$nr}"]

    # -------- Liberty: the cell's first arc
    set librel [dict get $opts librel]
    set btext [slurp [file join $root $librel]]
    set blines [split $btext \n]
    set arc [lib_first_arc $blines $name]
    set rp [dict get $arc related]
    set rows [dict get $arc tables cell_rise]
    variable halve_at
    lassign $halve_at ri ci
    if {$ri >= [llength $rows]} { error "cell_rise of $name has [llength $rows] rows" }
    set vals [row_values [lindex $blines [lindex $rows $ri]]]
    if {$ci >= [llength $vals]} { error "cell_rise row of $name has [llength $vals] entries" }
    set v [lindex $vals $ci]
    set nv [format %.10f [expr {$v/2.0}]]
    set bl [lreplace $blines [lindex $rows $ri] [lindex $rows $ri] [set_row [lindex $blines [lindex $rows $ri]] [lreplace $vals $ci $ci $nv]]]
    set h [list $intro \
        "It halves one cell_rise entry of the committed Liberty file: the cell's first timing" \
        "arc ($rp -> [lindex [dict get $cell outputs] 0]), slew index $ri, load index $ci: $v -> $nv ns. The Liberty gate must fail."]
    lappend out [dict create name lib-delay-halved gate liberty how liberty-gate expect fail \
        term {^FAIL \(regen\)} rel $librel text [patch $root $librel [join $bl \n] $h $tmp] \
        what "$rp cell_rise slew index $ri load index $ci: $v -> $nv"]

    set bl $blines
    foreach x [dict get $arc tables cell_rise] y [dict get $arc tables cell_fall] {
        if {$x eq "" || $y eq ""} { error "cell_rise and cell_fall of $name have different row counts" }
        set vx [row_values [lindex $blines $x]]; set vy [row_values [lindex $blines $y]]
        lset bl $x [set_row [lindex $blines $x] $vy]
        lset bl $y [set_row [lindex $blines $y] $vx]
    }
    set h [list $intro \
        "It exchanges the values of the cell_rise and cell_fall tables of the cell's first timing" \
        "arc ($rp -> [lindex [dict get $cell outputs] 0]) in the committed Liberty file. The Liberty gate must fail."]
    lappend out [dict create name lib-rise-fall-swapped gate liberty how liberty-gate expect fail \
        term {^FAIL \(regen\)} rel $librel text [patch $root $librel [join $bl \n] $h $tmp] \
        what "$rp cell_rise <-> cell_fall"]

    set s0 [dict get $arc sense]
    set s1 [expr {$s0 eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    set si [dict get $arc sense_idx]
    set bl [lreplace $blines $si $si [string map [list "\"$s0\"" "\"$s1\""] [lindex $blines $si]]]
    set h [list $intro \
        "It flips the timing_sense of the cell's first timing arc ($rp -> [lindex [dict get $cell outputs] 0]) in the committed" \
        "Liberty file: $s0 -> $s1. The Liberty gate must fail."]
    lappend out [dict create name lib-sense-flipped gate liberty how liberty-gate expect fail \
        term {^FAIL \((regen|sta)\)} rel $librel text [patch $root $librel [join $bl \n] $h $tmp] \
        what "$rp timing_sense $s0 -> $s1"]

    variable kinds
    set got [lmap f $out {dict get $f name}]
    if {$got ne [lrange $kinds 0 end]} { error "fault list {$got}, want {$kinds}" }
    return $out
}

# Write the list of cell KEY into DIR: one patch a fault and list.tcl (one
# Tcl list a line: name gate how expect term patch-file what). Returns the
# patch paths.
proc faults::write_list {key opts dir} {
    set fl [make_list $key $opts]
    file delete -force $dir
    file mkdir $dir
    set idx "# faults of cell $key, written by scripts/faults/gen.tcl: name gate how expect term patch what\n"
    set paths {}
    foreach f $fl {
        set p [file join $dir [dict get $f name].patch]
        spit $p [dict get $f text]
        lappend paths $p
        append idx [list [dict get $f name] [dict get $f gate] [dict get $f how] [dict get $f expect] \
                        [dict get $f term] [dict get $f name].patch [dict get $f what]] "\n"
    }
    spit [file join $dir list.tcl] $idx
    return $paths
}

# Read DIR/list.tcl: list of dicts {name gate how expect term patch what}.
proc faults::read_list {dir} {
    set out {}
    foreach l [split [slurp [file join $dir list.tcl]] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[llength $l] != 7} { error "list.tcl line not read: $l" }
        lassign $l n g h e t p w
        lappend out [dict create name $n gate $g how $h expect $e term $t patch [file join $dir $p] what $w]
    }
    return $out
}

# ------------------------------------------------------------------ running
# The command that runs fault F's gate on the tree copy COPY of cell KEY.
# ROOT/BUILD: the main tree and its build folder, whose views (extracted
# netlist, regenerated LEF, GDS) and Liberty gate outputs (the fresh file and
# the separate bench's results of `make liberty`) the copy is judged against;
# LIBREL the committed Liberty file, relative; KITLIB the kit's Liberty file
# of the same corner (the Liberty gate's attrs check reads it); PYTHON the
# python with the klayout module (PYTHON_EXE of the Makefile, mk/signoff.mk:
# the LEF gate and the Liberty gate's area check run it), given to each gate
# as PYTHON_EXE. An empty KITLIB or PYTHON is an error.
proc faults::command {how copy root build key librel kitlib python} {
    if {$python eq ""} { error "no python with the klayout module given (-python; the Makefile's PYTHON_EXE)" }
    if {$how eq "liberty-gate" && $kitlib eq ""} { error "no kit Liberty file given (-kitlib; the Makefile's LIB_KITLIB)" }
    set cell [celldef $root $key]
    set name [dict get $cell name]
    set cb [file join $build cells $key]
    switch -- $how {
        lvs-compare {
            return [list make -C $copy --no-print-directory lvs-compare CELL=$key \
                        LVS_LAYOUT=[file join $cb $name.lvs.spice]]
        }
        lvs {
            return [list make -C $copy --no-print-directory lvs CELL=$key]
        }
        lef-compare {
            return [list make -C $copy --no-print-directory lef-compare CELL=$key \
                        LEF_REGEN=[file join $cb $name.lef] LEF_GDS=[file join $cb $name.gds] \
                        LEF_NETLIST=[file join $cb $name.lvs.spice] PYTHON_EXE=$python]
        }
        liberty-gate {
            set fresh [file join $build liberty [file tail $librel]]
            set indep [file join $build liberty $key indep indep.tcl]
            foreach f [list $fresh $indep] {
                if {![file exists $f]} { error "no $f: the Liberty faults are judged against the outputs of `make liberty` (run it first)" }
            }
            return [list env PYTHON_EXE=$python tclsh [file join $copy scripts liberty gate.tcl] -cell $key \
                        -lib [file join $copy $librel] -fresh $fresh -indep $indep \
                        -netlist [file join $cb $name.rc.spice] \
                        -verilog [file join $copy cells $key $name.v] -gds [file join $cb $name.gds] \
                        -kitlib $kitlib -out [file join $copy build liberty-gate]]
        }
    }
    error "unknown command kind '$how'"
}

# The lines of a gate's output that name a failing term.
proc faults::fail_lines {out} {
    return [lsearch -all -inline -regexp [split $out \n] {^FAIL}]
}
# A short form of them for the one-line report: the failing terms' names
# (the LVS and LEF verdicts print "FAIL <name padded to 34 or 40> <detail>",
# the Liberty gate "FAIL (<check>) <cell>: <detail>"); an LVS final result
# comes with netgen's words.
proc faults::terms {out} {
    set t {}
    foreach l [fail_lines $out] {
        if {[regexp {^FAIL \((\w+)\)} $l -> n]} { lappend t $n; continue }
        if {[regexp {^FAIL ((?:merged|strict): JSON bad nets/elements/props)} $l -> n]} { lappend t $n; continue }
        if {[regexp {^FAIL ((?:merged|strict): .{0,26}|port order .{0,24}|definition.{0,24})\s(.*)$} $l -> n d]} {
            set n [string trim $n]
            if {[string match "*final result" $n]} { append n " [string trim $d]" }
            lappend t $n; continue
        }
        if {[regexp {^FAIL (committed = regenerated \(whitespace only\))} $l -> n]} { lappend t $n; continue }
        if {[regexp {^FAIL (.{40}) (.*)$} $l -> n]} { lappend t [string trim $n]; continue }
        lappend t [string trim [string range $l 5 end]]
    }
    return [join [lsort -unique $t] "; "]
}

# Judge one run: CODE the command's exit status (0 passed), OUT its output.
# Returns {ok line}: the report line "fault CELL NAME: ..." and whether the
# fault did what its list entry says.
proc faults::judge {key f code out} {
    set n [dict get $f name]; set g [dict get $f gate]
    if {[dict get $f expect] eq "pass"} {
        if {$code == 0} { return [list 1 "fault $key $n: passes $g (as it must: [dict get $f what], the twin just inside)"] }
        return [list 0 "fault $key $n: fails $g, but must pass ([dict get $f what]): [terms $out]"]
    }
    if {$code == 0} {
        return [list 0 "fault $key $n: missed ([dict get $f what]; $g passed)"]
    }
    if {![regexp -line [dict get $f term] $out]} {
        return [list 0 "fault $key $n: missed by the term it is aimed at ([dict get $f what]; $g failed on: [terms $out])"]
    }
    return [list 1 "fault $key $n: caught by $g ([terms $out])"]
}
