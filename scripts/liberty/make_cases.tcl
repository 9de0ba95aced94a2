# Write the planted faults of the Liberty tests (tests/cases/liberty/*.patch)
# from the committed files: each is a `diff -u` of a changed copy of one file.
#   tclsh scripts/liberty/make_cases.tcl ?-cell th23st? ?-corner tt?
# Run it again after `make liberty-commit` (the patches carry the committed
# file's numbers, so a new characterisation makes old patches stale: they
# then fail to apply, and their tests fail).
source [file join [file dirname [info script]] common.tcl]

array set opt {-cell th23st -corner tt}
array set opt $argv
set root $lc::root
set cell [lc::celldef $opt(-cell)]
set cname [dict get $cell name]
set libname "brthold__[dict get [spice::corner $opt(-corner)] kitlib]"
set librel lib/$libname.lib
set vrel cells/$opt(-cell)/$cname.v
set wrel scripts/liberty/write_lib.tcl
set casedir [file join $root tests cases liberty]
file mkdir $casedir
set tmp [file join $root build liberty cases]

proc lines_of {rel} { return [split [lc::slurp [file join $::root $rel]] \n] }

# The first and last line of the cell group of CNAME in the Liberty lines
# (the file holds several cells; every change below is made inside this one).
proc cell_range {lines cname} {
    set a [lsearch -exact $lines "    cell (\"$cname\") \{"]
    if {$a < 0} { error "the committed file has no cell $cname" }
    set b [lsearch -exact -start $a $lines "    \}"]
    if {$b < 0} { error "cell $cname does not end" }
    return [list $a $b]
}

# Line numbers of the value rows of TABLE in the GROUP (timing or
# internal_power) related to PIN.
proc rows {lines group pin table} {
    global crange
    set cur ""; set curpin ""
    lassign $crange first n
    for {set i $first} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*(timing|internal_power) \(\) \{} $l -> g]} { set cur $g; set curpin ""; continue }
        if {[regexp {^\s*related_pin : "(\w+)";} $l -> p]} { set curpin $p; continue }
        if {$cur eq $group && $curpin eq $pin && [regexp "^\\s*$table \\(" $l]} {
            for {set j $i} {$j < $n} {incr j} { if {[string match *values(* [lindex $lines $j]]} break }
            set out {}
            for {set k $j} {$k < $n} {incr k} {
                lappend out $k
                if {[string match {*);*} [lindex $lines $k]]} break
            }
            return $out
        }
    }
    error "no $table in the $group group related to $pin"
}
proc row_values {line} {
    if {![regexp {"([^"]*)"} $line -> s]} { error "no quoted row in: $line" }
    return [lmap x [split $s ,] {string trim $x}]
}
proc set_row {line vals} {
    regsub {"[^"]*"} $line "\"[join $vals {, }]\"" line
    return $line
}
proc f {x} { return [format %.10f $x] }
# scale one entry (row r, column c) or every entry (r = *) of a table
proc scale_table {lines group pin table r c k} {
    set rs [rows $lines $group $pin $table]
    set i 0
    foreach ln $rs {
        set v [row_values [lindex $lines $ln]]
        if {$r eq "*" || $r == $i} {
            set nv {}
            set j 0
            foreach x $v {
                if {$r eq "*" || $c == $j} { lappend nv [f [expr {$x*$k}]] } else { lappend nv $x }
                incr j
            }
            lset lines $ln [set_row [lindex $lines $ln] $nv]
        }
        incr i
    }
    return $lines
}
proc swap_tables {lines group pin t1 t2} {
    set a [rows $lines $group $pin $t1]
    set b [rows $lines $group $pin $t2]
    foreach x $a y $b {
        set va [row_values [lindex $lines $x]]
        set vb [row_values [lindex $lines $y]]
        lset lines $x [set_row [lindex $lines $x] $vb]
        lset lines $y [set_row [lindex $lines $y] $va]
    }
    return $lines
}
proc entry {lines group pin table r c} {
    return [lindex [row_values [lindex $lines [lindex [rows $lines $group $pin $table] $r]]] $c]
}

# Write one patch: REL changed to NEWLINES, with a header.
proc patch {name rel newlines header} {
    global tmp casedir root
    file delete -force $tmp
    file mkdir [file join $tmp a [file dirname $rel]] [file join $tmp b [file dirname $rel]]
    file copy [file join $root $rel] [file join $tmp a $rel]
    lc::spit [file join $tmp b $rel] [join $newlines \n]
    set code [catch {exec sh -c "cd '$tmp' && diff -u --label 'a/$rel' --label 'b/$rel' 'a/$rel' 'b/$rel'"} d]
    if {!$code || ![string match "--- a/*" $d]} { error "$name: the change made no difference" }
    # diff appends "child process exited abnormally" to the caught text
    regsub {\nchild process exited abnormally$} $d "" d
    set h "Deliberate test bug (tests/t_liberty.tcl): $header\n"
    append h "Written by scripts/liberty/make_cases.tcl from the committed files.\n"
    lc::spit [file join $casedir $name.patch] "$h$d\n"
    puts "make_cases.tcl: tests/cases/liberty/$name.patch"
}

set L [lines_of $librel]
set crange [cell_range $L $cname]
lassign $crange c0 c1
set P [lindex [dict get $cell inputs] 0]

# a Liberty delay halved: cell_rise of the first input, slew index 1, load index 2
set v [entry $L timing $P cell_rise 1 2]
patch lib_delay_halved $librel [scale_table $L timing $P cell_rise 1 2 0.5] \
    "one cell_rise value of the committed Liberty file halved ($P, slew index 1, load index 2: $v ns)."

# one entry just past / just inside the regeneration tolerance (relative
# term): 1.05 and 0.95 times spec(lib_regen_rel) off, each way; the words
# name the figures of spec/values.tcl
set v [entry $L timing $P cell_fall 4 4]
set rel $::spec(lib_regen_rel); set abs $::spec(lib_regen_abs)
proc pct {x} { return [format %g [expr {$x*100.0}]] }
if {!($rel*$v*0.95 > $abs)} { error "cell_fall ($P, 4, 4) $v ns: the relative term of the tolerance is not the larger one there" }
foreach {name f side what} {
    lib_regen_rel_above_fail 1.05 1  "above (just past"
    lib_regen_rel_above_pass 0.95 1  "above (just inside"
    lib_regen_rel_below_fail 1.05 -1 "below (just past"
    lib_regen_rel_below_pass 0.95 -1 "below (just inside"
} {
    set k [format %.6f [expr {1.0 + $side*$f*$rel}]]
    patch $name $librel [scale_table $L timing $P cell_fall 4 4 $k] \
        "one cell_fall entry ($P, slew index 4, load index 4: $v ns) set [pct [expr {$f*$rel}]] % $what the [pct $rel] % tolerance); at this value the relative term ([pct $rel] %) is larger than the absolute one ([format %g [expr {$abs*1000.0}]] ps)."
}

# swapped edges
patch lib_swapped_edge $librel [swap_tables $L timing $P cell_rise cell_fall] \
    "the cell_rise and cell_fall tables of the arc $P -> Z exchanged."
patch lib_transition_swapped $librel [swap_tables $L timing $P rise_transition fall_transition] \
    "the rise_transition and fall_transition tables of the arc $P -> Z exchanged."
patch lib_power_swapped $librel [swap_tables $L internal_power $P rise_power fall_power] \
    "the rise_power and fall_power tables related to $P exchanged."

# factor 2 in each entry type
patch lib_transition_doubled $librel [scale_table $L timing $P rise_transition * * 2.0] \
    "every rise_transition entry of the arc $P -> Z doubled."
patch lib_power_doubled $librel [scale_table $L internal_power $P rise_power * * 2.0] \
    "every rise_power entry related to $P doubled."
set cl $L
set inpin 0
for {set i $c0} {$i < $c1} {incr i} {
    set l [lindex $cl $i]
    if {[regexp {^\s*pin \("(\w+)"\)} $l -> p]} { set inpin [expr {$p eq $P}] }
    if {$inpin && [regexp {^(\s*(?:rise_|fall_)?capacitance : )([0-9.]+);} $l -> a x]} {
        lset cl $i "$a[f [expr {2*$x}]];"
    }
}
patch lib_cap_doubled $librel $cl "the capacitance, rise_capacitance and fall_capacitance of pin $P doubled."
set cl $L
set inpin 0
set at {}
for {set i $c0} {$i < $c1} {incr i} {
    set l [lindex $cl $i]
    if {[regexp {^\s*pin \("(\w+)"\)} $l -> p]} { set inpin [expr {$p eq $P}] }
    if {$inpin && [regexp {^(\s*)(rise|fall)(_capacitance : [0-9.]+;)} $l -> a e b]} { dict set at $e [list $i $a $b] }
}
lassign [dict get $at rise] ir ar br
lassign [dict get $at fall] if af bf
lset cl $ir "${ar}rise$bf"
lset cl $if "${af}fall$br"
patch lib_cap_swapped $librel $cl "the rise_capacitance and fall_capacitance values of pin $P exchanged."
set ll $L
set when "![join [dict get $cell inputs] &!]&!Z"
for {set i $c0} {$i < $c1} {incr i} {
    if {[string match "*when : \"$when\";*" [lindex $ll $i]]} {
        set j [expr {$i-1}]
        regexp {^(\s*value : )([0-9.]+);} [lindex $ll $j] -> a x
        lset ll $j "$a[f [expr {2*$x}]];"
    }
}
patch lib_leak_doubled $librel $ll "the leakage_power value of the state $when doubled."

# unreadable line
set gl $L
set i [lsearch -regexp -start $c0 $gl {^\s*area : }]
set gl [linsert $gl $i "        area is not an attribute line"]
patch lib_garbled $librel $gl "a line that is not Liberty (no ':' or '(' after its first word) put in the cell group."

# committed from the hand schematic: the note names another netlist
set sl $L
set i [lsearch -regexp $sl "^   $cname \\(from "]
lset sl $i [regsub {\(from [^)]*\)} [lindex $sl $i] "(from cells/$opt(-cell)/$cname.spice)"]
patch lib_from_schematic $librel $sl "the note of the committed file names the hand schematic as the netlist it was characterised from."

# the header's words name a gmin of the leakage runs other than the run's
# (the default of spice::header, 1e-12)
set hl $L
set i [lsearch -regexp $hl {^   point \(gmin [^,]+, abstol }]
if {$i < 0 || $i > $c0} { error "$librel: no header line naming the leakage runs' gmin" }
regexp {gmin ([^,]+),} [lindex $hl $i] -> g
lset hl $i [regsub {gmin [^,]+,} [lindex $hl $i] "gmin 1e-12,"]
patch lib_header_gmin $librel $hl "the header's words name gmin 1e-12 for the leakage runs, not the run's $g; every number of the file as committed."

# Verilog delay differs from the Liberty file
set V [lines_of $vrel]
set i [lsearch -regexp $V "^\\s*\\(\\s*$P\\s*\\+?=>"]
regexp {=\s*\(\s*([0-9.]+):} [lindex $V $i] -> r
set vk 1.1
set r2 [f [expr {$r*$vk}]]
lset V $i [string map [list $r $r2] [lindex $V $i]]
patch verilog_delay_off $vrel $V "the rise delay of $P in the model's specify block [pct [expr {$vk-1}]] % above the Liberty file's ($r ns)."

# the comment above the specify block: the words it had before the writer
# wrote it (it called the delays placeholders), and the writer's words with
# another middle input transition
set V [lines_of $vrel]
set a [lsearch -regexp $V {^\s*// BEGIN specify}]
set b [lsearch -regexp -start $a $V {^\s*specify\s*$}]
if {$a < 0 || $b < 0} { error "$vrel: no specify comment" }
set old [list \
    "// BEGIN specify -- delays (ns) written from the Liberty file by the Liberty" \
    "// area: one line an input, ( min:typ:max rise , min:typ:max fall ). The" \
    "// values below are placeholders until that area writes them."]
patch verilog_comment_placeholders $vrel [lreplace $V $a [expr {$b-1}] {*}$old] "the comment above the model's specify block says the delays are placeholders, as it did before the Liberty step wrote it."
set j [lsearch -regexp -start $a $V {input transition \([0-9.]+ ns\)}]
if {$j < 0 || $j >= $b} { error "$vrel: the specify comment names no input transition" }
regexp {input transition \(([0-9.]+) ns\)} [lindex $V $j] -> sl
lset V $j [string map [list "($sl ns)" "([format %g [expr {$sl*2}]] ns)"] [lindex $V $j]]
patch verilog_comment_slew_off $vrel $V "the comment above the model's specify block names an input transition twice the table's middle one ($sl ns); the delays are as written."

# the writer takes the least of the two side inputs
set W [lines_of $wrel]
set i [lsearch -exact $W {    return [expr {max($a, $b)}]}]
if {$i < 0} { error "write_lib.tcl: wl::worst's max line not found" }
lset W $i {    return [expr {min($a, $b)}]}
patch writer_min_for_max $wrel $W "the writer takes the least, not the greatest, of the side inputs' values at each table point."

# the arc derivation forgets that Z must be 0 before the related pin rises:
# it also takes side assignments under which Z is 1 already (TH12 with the
# other input at 1, TH23 with both others at 1)
set arel scripts/liberty/arcs.tcl
set A [lines_of $arel]
set want {            if {[la::F $fn $inputs $b0 $out 0] == 0 && [la::F $fn $inputs $b1 $out 0] == 1} { lappend rise $a }}
set i [lsearch -exact $A $want]
if {$i < 0} { error "arcs.tcl: la::arcs's rise line not found" }
lset A $i {            if {[la::F $fn $inputs $b1 $out 0] == 1} { lappend rise $a }}
patch arcs_rise_side_wrong $arel $A "the arc derivation takes every side assignment under which Z is 1 with the related pin at 1, also those where Z is 1 before the pin rises."
file delete -force $tmp
