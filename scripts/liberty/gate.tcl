# The Liberty gate of one cell.
#   tclsh scripts/liberty/gate.tcl -cell th23st -lib COMMITTED.lib -fresh FRESH.lib
#         -indep INDEP.tcl -netlist RC.spice -verilog MODEL.v -out DIR
#         ?-sta sta? ?-checks {netlist sta regen resim indep verilog}?
# Checks (each reports PASS or FAIL; a check that cannot run fails):
#   netlist  the extracted netlist exists, and both Liberty files name it (by
#            file name) as the netlist they were characterised from
#   sta      OpenSTA reads the committed file; report_lib_cell lists each input
#            -> output arc with rise->rise and fall->fall and no other arc;
#            report_dcalc on a one-instance netlist at the grid's middle point
#            gives each arc's table value
#   regen    the committed file equals the fresh regeneration entry by entry,
#            same structure, numbers within max(lib_regen_rel*|fresh|, abs)
#   resim    one arc (the first input's Z rise at the separate bench's first
#            operating point) within max(lib_resim_rel*|bench|, lib_resim_abs)
#   indep    every entry type against the separate bench (indep.tcl)
#   verilog  the specify delays of the model equal the Liberty's middle point
# Ends with "liberty gate: N checks, M failed" and exits 1 when M > 0.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] checks.tcl]

array set opt {-cell th23st -lib "" -fresh "" -indep "" -netlist "" -verilog "" -out "" -sta sta
               -checks {netlist sta regen resim indep verilog}}
array set opt $argv
foreach k {-lib -out} { if {$opt($k) eq ""} { puts stderr "gate.tcl: $k is required"; exit 2 } }
file mkdir $opt(-out)
set report [open [file join $opt(-out) gate.txt] w]
set nchk 0; set nfail 0
proc say {msg} { global report; puts $msg; puts $report $msg; flush $report }
proc check {name body} {
    global nchk nfail opt
    if {$name ni $opt(-checks)} return
    incr nchk
    set code [catch {uplevel #0 $body} msg]
    if {$code == 1} {
        incr nfail
        say "FAIL ($name) [string trim $msg]"
    } else {
        say "PASS ($name) [string trim $msg]"
    }
}
proc need {path what} {
    if {$path eq "" || ![file exists $path]} { error "$what is missing: '$path'" }
}

set cell [lc::celldef $opt(-cell)]
set cname [dict get $cell name]
set inputs [dict get $cell inputs]
set outpin [lindex [dict get $cell outputs] 0]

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

proc netlist_note {text} {
    global cname
    if {![regexp "$cname \\(from (\\S+)\\):" $text -> n]} { error "no note naming the netlist of $cname" }
    return $n
}
check netlist {
    needtree
    need $opt(-netlist) "the extracted netlist"
    set want [file tail $opt(-netlist)]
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
    set dir [file join $opt(-out) sta]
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
    need $opt(-fresh) "the fresh regeneration"
    lassign [lp::compare $tree [lc::slurp $opt(-fresh)] [lg::regen_tol]] problems worst
    if {[llength $problems]} {
        error "[llength $problems] entries differ from the fresh regeneration:\n     [join [lrange $problems 0 19] "\n     "]"
    }
    lassign $worst ratio key idx got ref
    return "every entry within tolerance of the fresh regeneration; largest |diff|/tolerance [format %.3g $ratio]"
}

set rows ""
proc indep_rows {} {
    global rows tree opt
    if {$rows eq ""} {
        needtree
        need $opt(-indep) "the separate bench's results file"
        set indep {}
        source $opt(-indep)
        set rows [lg::indep_rows $tree $indep]
    }
    return $rows
}
proc fmt_row {r} {
    lassign $r what t b tol ok
    return "$what: table [format %.6g $t], bench [format %.6g $b], tolerance [format %.3g $tol]"
}
check resim {
    set r [lsearch -inline -glob [indep_rows] "* [lindex $inputs 0] cell_rise *"]
    if {$r eq ""} { error "the separate bench has no [lindex $inputs 0] cell_rise row" }
    if {![lindex $r 4]} { error [fmt_row $r] }
    return [fmt_row $r]
}
check indep {
    set bad {}
    set kinds [dict create]
    foreach r [indep_rows] {
        if {![lindex $r 4]} { lappend bad [fmt_row $r] }
    }
    foreach r [indep_rows] { say "     [expr {[lindex $r 4] ? {ok  } : {MISS}}] [fmt_row $r]" }
    if {[llength $bad]} { error "[llength $bad] of [llength [indep_rows]] entries off the separate bench:\n     [join $bad "\n     "]" }
    return "[llength [indep_rows]] entries (delay, transition, internal power, capacitance, leakage) within tolerance of the separate bench"
}

check verilog {
    needtree
    need $opt(-verilog) "the Verilog model"
    set v [lg::verilog_delays [lc::slurp $opt(-verilog)]]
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
    if {[llength $problems]} { error [join $problems "; "] }
    lassign [dict get $mid [lindex $inputs 0]] - - s l
    return "specify delays equal cell_rise/cell_fall at slew $s ns, load $l pF"
}

say "liberty gate: $nchk checks, $nfail failed"
close $report
exit [expr {$nfail > 0}]
