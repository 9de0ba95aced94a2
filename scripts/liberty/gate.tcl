# The Liberty gate of the cells of one run.
#   tclsh scripts/liberty/gate.tcl -cell {c1 ...} -lib COMMITTED.lib -fresh FRESH.lib
#         -indep {INDEP.tcl ...} -netlist {RC.spice ...} -verilog {MODEL.v ...}
#         -gds {CELL.gds ...} -kitlib KIT.lib
#         -out DIR ?-sta sta? ?-checks {netlist sta regen resim indep verilog area attrs}?
# -indep, -netlist, -verilog and -gds name one file a cell, in the order of
# -cell; -kitlib the kit's sky130_fd_sc_hd Liberty file of the same corner.
# The python with the klayout module is $PYTHON_EXE (area).
# Checks, each for each cell (each reports PASS or FAIL with the cell's name;
# a check that cannot run fails):
#   netlist  the extracted netlist exists, and both Liberty files name it (by
#            file name) as the netlist the cell was characterised from
#   sta      OpenSTA reads the committed file; report_lib_cell lists each input
#            -> output arc with rise->rise and fall->fall and no other arc;
#            report_dcalc on a one-instance netlist at the grid's middle point
#            gives each arc's table value
#   regen    the cell group and the library's own entries of the committed
#            file equal the fresh regeneration's entry by entry, same
#            structure, numbers within max(lib_regen_rel*|fresh|, abs); the
#            committed file holds each cell once, in the order of the names;
#            the header's words before the cells' notes (each figure in them
#            made from the run's settings) equal the fresh file's
#   resim    one arc (the first input's Z rise at the separate bench's first
#            operating point) within max(lib_resim_rel*|bench|, lib_resim_abs)
#   indep    every entry type against the separate bench (indep.tcl)
#   verilog  the specify delays of the model equal the Liberty's middle point,
#            and the comment above them is the writer's (lg::specify_comment)
#   area     the cell's area in the committed file and in the fresh
#            regeneration within spec(lib_area_abs) um2 of its boundary in
#            its GDS (prBoundary, read with KLayout: scripts/lib/gdsbox.py),
#            not of the LEF the writer reads it from
#   attrs    every other entry that no simulation gives, in the committed
#            file and in the fresh regeneration, against the cell's
#            definition, spec/values.tcl and the kit's Liberty file
#            (lg::cell_problems, lg::library_problems in checks.tcl); an
#            entry those procs do not know fails
# Cells of the committed file that are not in -cell are named, not checked.
# Ends with "liberty gate: N checks, M failed" and exits 1 when M > 0.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] checks.tcl]
source [file join [file dirname [info script]] write_lib.tcl]

array set opt {-cell th23st -lib "" -fresh "" -indep "" -netlist "" -verilog "" -gds "" -kitlib "" -out "" -sta sta
               -checks {netlist sta regen resim indep verilog area attrs}}
array set opt $argv
foreach k {-lib -out} { if {$opt($k) eq ""} { puts stderr "gate.tcl: $k is required"; exit 2 } }
set cells $opt(-cell)
foreach k {-indep -netlist -verilog -gds} {
    if {$opt($k) eq ""} { set opt($k) [lrepeat [llength $cells] ""] }
    if {[llength $opt($k)] != [llength $cells]} { puts stderr "gate.tcl: $k has [llength $opt($k)] values for [llength $cells] cells"; exit 2 }
}
file mkdir $opt(-out)
set report [open [file join $opt(-out) gate.txt] w]
set nchk 0; set nfail 0
proc say {msg} { global report; puts $msg; puts $report $msg; flush $report }
proc check {name body} {
    global nchk nfail opt cname
    if {$name ni $opt(-checks)} return
    incr nchk
    set code [catch {uplevel #0 $body} msg]
    if {$code == 1} {
        incr nfail
        say "FAIL ($name) $cname: [string trim $msg]"
    } else {
        say "PASS ($name) $cname: [string trim $msg]"
    }
}
proc need {path what} {
    if {$path eq "" || ![file exists $path]} { error "$what is missing: '$path'" }
}

# the committed file must read; without it no check can pass
set tree ""
if {[catch {
    need $opt(-lib) "the committed Liberty file"
    set libtext [lc::slurp $opt(-lib)]
    set tree [lp::parse $libtext]
} err]} {
    say "FAIL (read) $opt(-lib): $err"
    incr nchk; incr nfail
}
proc needtree {} { global tree; if {$tree eq ""} { error "the committed Liberty file did not read" } }
set ftree ""
proc freshtree {} {
    global ftree opt
    if {$ftree eq ""} {
        need $opt(-fresh) "the fresh regeneration"
        set ftree [lp::parse [lc::slurp $opt(-fresh)]]
    }
    return $ftree
}

# the kit's library-level entries (read once) and the corner of the
# committed file (its library name is brthold__ and a kit file's corner name
# of spec(corners))
set kithdr ""
proc kit_header {} {
    global kithdr opt
    if {$kithdr eq ""} { set kithdr [lg::kit_header $opt(-kitlib)] }
    return $kithdr
}
proc lib_corner {tree} {
    global spec
    set ln [lindex $tree 0 2]
    foreach {n proc temp vdd rc kitlib} $spec(corners) {
        if {$ln eq "brthold__$kitlib"} { return [list $n $proc $temp $vdd $rc $kitlib] }
    }
    error "library $ln is brthold__ and no corner of spec(corners)"
}

proc netlist_note {text} {
    global cname
    if {![regexp "\n   $cname \\(from (\\S+)\\):" $text -> n]} { error "no note naming the netlist of $cname" }
    return $n
}

# the committed file's cells: names in file order
set libcells {}
if {$tree ne ""} {
    foreach nd [lindex $tree 0 3] { if {[lindex $nd 0] eq "group" && [lindex $nd 1] eq "cell"} { lappend libcells [lindex $nd 2] } }
}
set cnames {}

foreach cellkey $cells netlist $opt(-netlist) verilog $opt(-verilog) indepf $opt(-indep) gds $opt(-gds) {
    if {[catch {lc::celldef $cellkey} cell]} {
        set cname $cellkey
        foreach n $opt(-checks) { check $n [list error $cell] }
        continue
    }
    set cname [dict get $cell name]
    lappend cnames $cname
    set inputs [dict get $cell inputs]
    set outpin [lindex [dict get $cell outputs] 0]
    set rows ""

check netlist {
    needtree
    need $netlist "the extracted netlist"
    set want [file tail $netlist]
    if {![string match *.rc.spice $want]} { error "$want is not an extracted netlist with parasitics (.rc.spice)" }
    set got [netlist_note $libtext]
    if {[file tail $got] ne $want} { error "the committed file was characterised from $got, not $want" }
    need $opt(-fresh) "the fresh regeneration"
    set gotf [netlist_note [lc::slurp $opt(-fresh)]]
    if {[file tail $gotf] ne $want} { error "the regeneration was characterised from $gotf, not $want" }
    return "committed and fresh files name $want"
}

check sta {
    needtree
    if {[auto_execok $opt(-sta)] eq ""} { error "OpenSTA '$opt(-sta)' is not on the PATH" }
    set libname [lindex $tree 0 2]
    set dir [file join $opt(-out) sta_$cellkey]
    file mkdir $dir
    set conn [join [lmap p [concat $inputs [list $outpin]] {string cat ".$p\(" [string tolower $p] "\)"}] ", "]
    set ports [join [lmap p [concat $inputs [list $outpin]] {string tolower $p}] ", "]
    lc::spit [file join $dir tiny.v] "module top ($ports);\n  input [join [lmap p $inputs {string tolower $p}] {, }];\n  output [string tolower $outpin];\n  $cname u1 ($conn);\nendmodule\n"
    set mid [lg::lib_mid $tree $cname $outpin $inputs]
    lassign [dict get $mid [lindex $inputs 0]] - - slew load
    set s "read_liberty [file normalize $opt(-lib)]\n"
    append s "puts \"== report_lib_cell\"\nreport_lib_cell $libname/$cname\n"
    append s "read_verilog [file join [file normalize $dir] tiny.v]\nlink_design top\n"
    append s "set_input_transition $slew \[all_inputs\]\nset_load $load \[get_ports [string tolower $outpin]\]\n"
    append s "puts \"== report_dcalc\"\n"
    foreach p $inputs { append s "report_dcalc -from u1/$p -to u1/$outpin -digits 6\n" }
    append s "puts \"== end\"\n"
    lc::spit [file join $dir sta.tcl] $s
    set code [catch {exec -ignorestderr $opt(-sta) -no_init -no_splash -exit [file join $dir sta.tcl] 2>@1} out]
    lc::spit [file join $dir sta.log] $out
    if {$code} { error "sta exited with an error: [lindex [split $out \n] end]" }
    foreach line [split $out \n] {
        if {[regexp {^(Error|Warning)} $line]} { error "sta: $line" }
    }
    if {![regexp {== end} $out]} { error "sta stopped before the end of its script" }
    set problems [lg::sta_check $out $inputs $outpin]
    # each arc's delay and slew at the middle point equal the table's entry
    set dc [lg::sta_dcalc $out]
    foreach p $inputs {
        lassign [dict get $mid $p] r f
        lassign [lp::arc_table $tree $cname $outpin $p rise_transition] - - rt
        lassign [lp::arc_table $tree $cname $outpin $p fall_transition] - - ft
        set a [expr {[llength $rt]/2}]
        foreach {e d sl} [list ^ $r [lindex $rt $a $a] v $f [lindex $ft $a $a]] {
            set hit [lsearch -inline -index 0 [lsearch -all -inline -index 1 $dc $e] $p]
            if {$hit eq ""} { lappend problems "report_dcalc gave no $p $e arc"; continue }
            if {abs([lindex $hit 4]-$d) > 1e-6 || abs([lindex $hit 5]-$sl) > 1e-6} {
                lappend problems "report_dcalc $p $e: delay [lindex $hit 4] slew [lindex $hit 5], table $d $sl"
            }
        }
    }
    if {[llength $problems]} { error [join $problems "\n     "] }
    return "OpenSTA reads the file; arcs [join [dict keys [lg::sta_arcs $out]] {, }] rise->rise and fall->fall; report_dcalc equals the tables at slew $slew load $load"
}

check regen {
    needtree
    set problems [lg::cell_order $libcells]
    # the words before the cells' notes: the writer makes each figure in
    # them from the run's settings (wl::prelude), so the committed file's
    # must be the fresh file's
    need $opt(-fresh) "the fresh regeneration"
    if {[catch {wl::prelude_of $libtext} pc]} {
        lappend problems "the committed file's header not read: $pc"
    } elseif {[catch {wl::prelude_of [lc::slurp $opt(-fresh)]} pf]} {
        lappend problems "the fresh file's header not read: $pf"
    } elseif {$pc ne $pf} {
        set lc [split $pc \n]; set lf [split $pf \n]
        for {set i 0} {$i < max([llength $lc], [llength $lf])} {incr i} { if {[lindex $lc $i] ne [lindex $lf $i]} break }
        lappend problems "the committed file's header, line [expr {$i+1}]: '[lindex $lc $i]', the fresh file's (this run's settings): '[lindex $lf $i]'"
    }
    lassign [lg::regen_compare $tree [freshtree] $cname [lg::regen_tol]] p2 worst
    lappend problems {*}$p2
    if {[llength $problems]} {
        error "[llength $problems] problems against the fresh regeneration:\n     [join [lrange $problems 0 19] "\n     "]"
    }
    lassign $worst ratio key idx got ref
    return "every entry within tolerance of the fresh regeneration; largest |diff|/tolerance [format %.3g $ratio]"
}

proc indep_rows {} {
    global rows tree indepf
    if {$rows eq ""} {
        needtree
        need $indepf "the separate bench's results file"
        set indep {}
        source $indepf
        set rows [lg::indep_rows $tree $indep]
    }
    return $rows
}
proc fmt_row {r} {
    lassign $r what t b tol ok
    return "$what: table [format %.6g $t], bench [format %.6g $b], tolerance [format %.3g $tol]"
}
check resim {
    set r [lsearch -inline -glob -index 0 [indep_rows] "* [lindex $inputs 0] cell_rise *"]
    if {$r eq ""} { error "the separate bench has no [lindex $inputs 0] cell_rise row" }
    if {![lindex $r 4]} { error [fmt_row $r] }
    return [fmt_row $r]
}
check indep {
    set bad {}
    foreach r [indep_rows] {
        if {![lindex $r 4]} { lappend bad [fmt_row $r] }
    }
    foreach r [indep_rows] { say "     [expr {[lindex $r 4] ? {ok  } : {MISS}}] [fmt_row $r]" }
    if {[llength $bad]} { error "[llength $bad] of [llength [indep_rows]] entries off the separate bench:\n     [join $bad "\n     "]" }
    return "[llength [indep_rows]] entries (delay, transition, internal power, capacitance, leakage) within tolerance of the separate bench"
}

check verilog {
    needtree
    need $verilog "the Verilog model"
    set v [lg::verilog_delays [lc::slurp $verilog]]
    set mid [lg::lib_mid $tree $cname $outpin $inputs]
    set problems {}
    foreach p $inputs {
        if {![dict exists $v $p]} { lappend problems "no specify line for $p"; continue }
        lassign [dict get $v $p] vr vf rtrip ftrip
        lassign [dict get $mid $p] lr lf
        foreach a [split $rtrip :] { if {![string is double -strict $a] || abs($a-$lr) > 1e-9} { lappend problems "$p rise $rtrip, Liberty $lr" ; break } }
        foreach a [split $ftrip :] { if {![string is double -strict $a] || abs($a-$lf) > 1e-9} { lappend problems "$p fall $ftrip, Liberty $lf" ; break } }
    }
    foreach k [dict keys $v] { if {$k ni $inputs} { lappend problems "specify line for unknown pin $k" } }
    lassign [dict get $mid [lindex $inputs 0]] - - s l
    # the comment above the block says what it holds (the writer's words,
    # for this file and middle point)
    set want [lg::specify_comment [lc::relpath $opt(-lib)] $s $l]
    if {[catch {lg::specify_comment_of [lc::slurp $verilog]} got]} {
        lappend problems $got
    } elseif {$got ne $want} {
        lappend problems "the comment above the specify block is not the one the writer writes for [lc::relpath $opt(-lib)] at slew $s ns, load $l pF:\n      [join $got "\n      "]"
    }
    if {[llength $problems]} { error [join $problems "; "] }
    return "specify delays equal cell_rise/cell_fall at slew $s ns, load $l pF; the comment above them says so"
}

check area {
    needtree
    set box [lg::gds_box $gds $cname]
    set bad {}; set good {}
    foreach what {committed fresh} {
        if {[catch {expr {$what eq "committed" ? $tree : [freshtree]}} t]} { lappend bad "$what: $t"; continue }
        if {[catch {lg::area_check $t $cname $box $spec(lib_area_abs)} r]} { lappend bad "$what: $r"; continue }
        lassign $r ok d
        if {$ok} { lappend good "$what $d" } else { lappend bad "$what: $d" }
    }
    if {[llength $bad]} { error [join $bad "\n     "] }
    return "[join $good {; }] (limit $spec(lib_area_abs) um2)"
}

check attrs {
    needtree
    set kit [kit_header]
    set corner [lib_corner $tree]
    set bad {}
    foreach what {committed fresh} {
        if {[catch {expr {$what eq "committed" ? $tree : [freshtree]}} t]} { lappend bad "$what: $t"; continue }
        if {[catch {concat [lg::library_problems $t $kit $corner [lg::supplies $cell]] [lg::cell_problems $t $cname $cell]} ps]} { lappend bad "$what: $ps"; continue }
        foreach x $ps { lappend bad "$what: $x" }
    }
    if {[llength $bad]} { error "[llength $bad] problems:\n     [join [lrange $bad 0 29] "\n     "]" }
    return "committed and fresh: library entries as the kit's file and corner [lindex $corner 0]; cell entries as the definition and spec/values.tcl"
}
}

set others [lmap c $libcells {expr {$c in $cnames ? [continue] : $c}}]
if {[llength $others]} { say "note: cells of the committed file not in this run, not checked: [join $others {, }]" }
say "liberty gate: $nchk checks, $nfail failed"
close $report
exit [expr {$nfail > 0}]
