# The study table: our cells and the kit's rows measured by one bench.
#   tclsh scripts/study/study.tcl ?-src rc|schematic|FILE? ?-cells "th23st ..."?
#       ?-corners "tt ss"? ?-out DIR? ?-build DIR? ?-kit 1|0|ROWS? ?-kitdir DIR?
#       ?-jobs N? ?-report FILE?
# -src rc (the main job): each cell's extracted netlist with parasitics,
#   BUILD/cells/<cell>/<name>.rc.spice, and its LEF from BUILD; a missing
#   file is an error.  -src schematic: the hand schematic and the committed
#   LEF (development only; the table says which netlist was used).
#   -src FILE: that netlist for the (one) cell.
# -kit: the kit's rows (scripts/study/kitcomp.tcl): 1 all of them, 0 none, or
#   a list of: maj3 (the majority gate from the kit SPICE), maj3x (the same
#   from the kit layout's Magic extraction), kit_th23 kit_th22 kit_th12 (the
#   kit equivalents of our gates built from extracted kit cells).  The
#   extracted kit cells are read from -kitdir (default BUILD/kit, written by
#   make kit-extract); a missing or damaged one is an error.  Each kit
#   equivalent first runs the simulation gate (scripts/sim/gate.tcl) with
#   the Verilog model of our cell of the same gate: one that fails it gets
#   no figures (its row says why); a gate that cannot run is an error.
# Writes OUT/study.txt (the table), OUT/<key>_<corner>.dict (every figure),
# OUT/<key>/<corner>/{dyn,static}.{sp,log}, OUT/hs/ (the hold strength:
# each row's netlist with its state node as a port, one deck a corner a
# round, OUT/hs/<corner>/r<round>/hs.{sp,log}), OUT/kit/ (the kit rows'
# netlists and checks); prints the table.  -report FILE also writes the
# table with the run's commit and date in its first lines (make study:
# reports/study/study.txt).
# The process kit is $PDK_ROOT/$PDK (PDK defaults to sky130A).
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] kitcomp.tcl]

set opt [dict create -src rc -cells th23st -corners [study::spec study_corners] \
    -out [file join $study::root build study] -build [file join $study::root build] \
    -kit 1 -kitdir "" -jobs 2 -report ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "study: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set t0 [clock seconds]

proc fail {msg} { puts stderr "study: FAILED: $msg"; exit 1 }

if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set pdkpath [file join $env(PDK_ROOT) $pdk]
if {![file isdirectory $pdkpath]} { fail "no process kit '$pdk' at $pdkpath" }

set out [file normalize [dict get $opt -out]]
file mkdir $out
foreach f [glob -nocomplain -directory $out *.dict study.txt] { file delete $f }
file delete -force [file join $out hs]

# cells
set kitrows [dict get $opt -kit]
if {$kitrows eq "1"} { set kitrows [study::kit_rows] } elseif {$kitrows eq "0"} { set kitrows {} }
foreach k $kitrows { if {$k ni [study::kit_rows]} { fail "-kit: no kit row '$k' (rows: [study::kit_rows])" } }
set kitdir [dict get $opt -kitdir]
if {$kitdir eq ""} { set kitdir [file join [dict get $opt -build] kit] }
set kitdir [file normalize $kitdir]
dict set opt -kitdir $kitdir
set cells {}
if {[catch {
    foreach key [dict get $opt -cells] {
        lappend cells [study::ourcell $key [dict get $opt -src] [file normalize [dict get $opt -build]]]
    }
    foreach k [study::kit_rows] {
        if {$k ni $kitrows} continue
        switch -glob -- $k {
            maj3   { lappend cells [study::kitcell $pdkpath] }
            maj3x  { lappend cells [study::kitlayout $kitdir [file join $out kit] $pdkpath] }
            kit_*  { lappend cells [study::kitcomp $k $kitdir [file join $out kit] $pdkpath] }
        }
    }
} err]} { fail $err }
if {![llength $cells]} { fail "no cell to measure" }

# the function and hold check of each kit equivalent (one at a time: the
# simulation gate runs its corners at once)
foreach c $cells {
    if {![dict exists $c ours]} continue
    set cdir [file join $out kit check [dict get $c key]]
    file delete -force $cdir
    if {[catch {study::kitcheck $c $cdir} v]} { fail "[dict get $c name]: function and hold check: $v" }
    if {[lindex $v 0] eq "error"} {
        fail "[dict get $c name]: the function and hold check could not run: [lindex $v 1] (log [file join $cdir check.log])"
    }
    set i [lsearch -exact $cells $c]
    dict set c check $v
    lset cells $i $c
    puts "study: [dict get $c name]: [study::check_text $c]"
}
# cells measured: all but a kit equivalent that failed its check
proc measured {c} { expr {![dict exists $c check] || [lindex [dict get $c check] 0] eq "pass"} }

# decks
set jobs {}; set conds [dict create]
if {[catch {
    foreach corner [dict get $opt -corners] {
        dict set conds $corner [study::conditions $corner $pdkpath]
        foreach c $cells {
            if {![measured $c]} continue
            set dir [file join $out [dict get $c key] $corner]
            file mkdir $dir
            dict for {nm deck} [study::decks $c [dict get $conds $corner]] {
                set fh [open [file join $dir $nm.sp] w]; puts $fh $deck; close $fh
                lappend jobs [list $dir $nm]
            }
        }
    }
} err]} { fail $err }

# run the decks, at most -jobs at once; jobs: {dir name}
proc done {chan job} {
    append ::output($chan) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    if {[catch {close $chan} err]} {
        lappend ::failed "[join $job /]: [string trim $::output($chan)] $err"
    }
    unset ::output($chan)
    incr ::running -1
}
proc runjobs {jobs n} {
    set ::running 0; set ::failed {}
    set rundeck [file join $study::root scripts study rundeck.tcl]
    foreach job $jobs {
        while {$::running >= $n} { vwait ::running }
        set ch [open "|[list [info nameofexecutable] $rundeck {*}$job] 2>@1" r]
        fconfigure $ch -blocking 0
        set ::output($ch) ""
        fileevent $ch readable [list done $ch $job]
        incr ::running
    }
    while {$::running > 0} { vwait ::running }
    if {[llength $::failed]} { fail "ngspice runs failed:\n  [join $::failed "\n  "]" }
}
runjobs $jobs [dict get $opt -jobs]

# results (the hold and leakage checks first: a state that does not hold
# stops the study here, before its hold strength is sought)
set rows {}
if {[catch {
    foreach corner [dict get $opt -corners] {
        foreach c $cells {
            set cond [dict get $conds $corner]
            if {![measured $c]} {
                set row [dict create cell $c cond $cond results {}]
                set fh [open [file join $out [dict get $c key]_$corner.dict] w]; puts $fh $row; close $fh
                lappend rows $row
                continue
            }
            set dir [file join $out [dict get $c key] $corner]
            set m {}
            foreach nm {dyn static} {
                set fh [open [file join $dir $nm.log]]; dict set m $nm [spice::measures [read $fh]]; close $fh
            }
            set res [study::results $c $cond [dict get $m dyn] [dict get $m static]]
            lappend rows [dict create cell $c cond $cond results $res]
        }
    }
} err]} { fail $err }

# the hold strength (scripts/study/holdstrength.tcl): every held state of
# every row that has one, at every corner, one bisection a state; each round
# one deck a corner holds the next trial of every state not yet done
set hsrows [dict create]; set hsnot [dict create]; set hsres [dict create]; set hsrounds 0
if {[catch {
    foreach c $cells {
        if {![measured $c]} continue
        lassign [study::hs_applies $c] yes why
        if {$yes eq "yes"} {
            dict set hsrows [dict get $c key] [study::hs_node $c [file join $out hs net]]
        } else {
            dict set hsnot [dict get $c key] $why
        }
    }
    set lo [study::spec study_hold_strength_lo]; set hi [study::spec study_hold_strength_hi]
    set nst [study::spec study_hold_strength_steps]
    set bis [dict create]
    foreach corner [dict get $opt -corners] {
        dict for {k c} $hsrows {
            set i 0
            foreach st [study::held_states $c] { dict set bis [list $corner $k $i] [study::hs_start $lo $hi $nst]; incr i }
        }
    }
    while 1 {
        set hsjobs {}; set plan [dict create]
        foreach corner [dict get $opt -corners] {
            set trials {}
            dict for {id st} $bis {
                lassign $id cn k i
                if {$cn ne $corner} continue
                foreach cur [study::hs_trials $st] { lappend trials [list $k $i $cur] }
            }
            if {![llength $trials]} continue
            set dir [file join $out hs $corner r$hsrounds]
            file mkdir $dir
            set fh [open [file join $dir hs.sp] w]; puts $fh [study::hs_deck $hsrows [dict get $conds $corner] $trials]; close $fh
            lappend hsjobs [list $dir hs]
            dict set plan $corner $trials
        }
        if {![llength $hsjobs]} break
        runjobs $hsjobs [dict get $opt -jobs]
        dict for {corner trials} $plan {
            set fh [open [file join $out hs $corner r$hsrounds hs.log]]; set m [spice::measures [read $fh]]; close $fh
            set flips [dict create]; set j 0
            foreach tr $trials {
                lassign $tr k i cur
                set c [dict get $hsrows $k]
                set z [lindex [study::held_states $c] $i 1]
                dict lappend flips [list $corner $k $i] [study::hs_flipped $c $z $m $j [dict get $conds $corner vdd]]
                incr j
            }
            dict for {id f} $flips { dict set bis $id [study::hs_update [dict get $bis $id] $f] }
        }
        incr hsrounds
    }
    dict for {id st} $bis {
        lassign $id corner k i
        set c [dict get $hsrows $k]
        lassign [lindex [study::held_states $c] $i] vals z
        dict lappend hsres [list $corner $k] [list [study::statename [dict get $c inputs] $vals $z [dict get $c output]] [study::hs_result $st]]
    }
} err]} { fail "hold strength: $err" }

# each row's hold strength beside its other figures; every row's record
set rows2 {}
foreach row $rows {
    set c [dict get $row cell]; set key [dict get $c key]; set corner [dict get $row cond corner]
    if {[llength [dict get $row results]]} {
        if {[dict exists $hsnot $key]} {
            dict set row results hs [dict create applies no why [dict get $hsnot $key]]
        } else {
            set hp [dict get $hsres [list $corner $key]]
            set hn [dict get $hsrows $key]
            dict set row results hs [dict create applies yes states $hp least [study::hs_least $hp] \
                node [dict get $hn hs_state] xnode [dict get $hn hs_node]]
        }
    }
    set fh [open [file join $out ${key}_$corner.dict] w]; puts $fh $row; close $fh
    lappend rows2 $row
}
set rows $rows2


set cond [dict get $conds [lindex [dict get $opt -corners] 0]]
set head {}
lappend head "brthold study table ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {[clock seconds]-$t0}] s)"
set shown [lmap {k v} $opt {
    regsub "^[file normalize $study::root]/" [file normalize $v] {} rel
    list $k [expr {($k in {-out -build -kitdir -report} && $v ne "") || ($k eq "-src" && [file exists $v]) ? $rel : $v}] }]
lappend head "run: tclsh scripts/study/study.tcl [join $shown { }] (PDK $pdk)"
foreach c $cells {
    set net [dict get $c netlist]
    regsub "^[file normalize $study::root]/" $net {} net
    regsub "^$env(PDK_ROOT)/" $net {$PDK_ROOT/} net
    lappend head "netlist: [dict get $c name] <- $net ([dict get $c source]); area from [dict get $c area_from]"
}
set used {}
foreach c $cells {
    if {[dict exists $c kitcells]} { foreach k [dict get $c kitcells] { if {$k ni $used} { lappend used $k } } }
}
if {[llength $used]} {
    regsub "^[file normalize $study::root]/" $kitdir {} kd
    lappend head "kit extractions: [join [lmap k $used {string cat $kd/$k/$k.rc.spice}] {, }] (make kit-extract: scripts/magic/extract_kit.tcl on \$PDK_ROOT/$pdk/libs.ref/sky130_fd_sc_hd/mag/<cell>.mag, read in place)"
}
lappend head [format "conditions: input slew %.3f ns 10-90 %% (linear ramp %.4f ns 0-100 %%) through %d kit %s in series (the kit's SPICE, own supply); load: %s; edges %.1f ns apart" \
    [dict get $cond slew] [dict get $cond ramp] [dict get $cond drive_stages] [dict get $cond drive_cell] \
    [study::load_words $cond] [dict get $cond step]]
lappend head "delay: 50 % input to 50 % output of the edge that makes the output change (rise: the threshold-th input rising; fall: a threshold gate's last input falling, maj3 the fall that breaks the majority), in one cycle per ordered selection of threshold-many inputs (TH23 and maj3: cycle Y,X = Y rise, X rise, X fall, Y fall, third input 0; 6 cycles); the worst arc is named"
lappend head "energy: supply energy (VPWR + VPB) over one such cycle (one output rise and fall) / 2, mean over the cycles; input drivers not counted"
lappend head "leakage: VDD x (I(VPWR) + I(VPB)) of each resting state at the end of the hold run below (gmin [dict get $cond gmin]; the current a fifth of the hold earlier agrees within 2 %, and the VGND + VNB current within 2 %); states: every input vector x the output states the cell's hysteresis allows (TH23 8 x ... = 11, TH22 6, TH12 4), maj3 its 8 vectors; mean = plain mean over those states"
if {[llength $kitrows]} { lappend head "kit rows: sky130_fd_sc_hd__maj3_1 from the kit SPICE (no junction areas, no wires) and from the Magic extraction of the kit's own layout (read in place; the extraction settings of our cells: R and C on every signal net, cthresh 0, so both carry junctions and wires); the kit equivalents of our gates are built from kit cells each extracted from the kit's layout, TH23 = maj3_1(Z, or3_1(A,B,C), maj3_1(A,B,C)), TH22 = maj3_1(A, B, Z), TH12 = or2_1(A, B), with the ports of our cell of the same gate; the wires between kit cells are ideal nets (not counted) and their area is the sum of the kit LEF SIZEs (no routing area); each first runs the simulation gate (function at [join [study::spec sim_corners] {, }], every held state held [study::spec hold_time_ms] ms at [join [study::spec sim_hold_corners] { and }]) with the Verilog model of our cell of the same gate, and one that fails it gets no figures" }
lappend head "means: plain mean over the arcs of the stage and pin-to-pin delays (rise and fall apart)"
lappend head "hold: each state of a threshold gate reached by a preceding transient from NULL (no .ic or .nodeset), then held [dict get $cond hold_ms] ms with inputs unchanged (gear integration); margin = least distance of the output from the rail it would release to, over the hold, least over the states; the maj3 gets the TH23's 11 input sequences"
set hsdecks [llength [glob -nocomplain -directory [file join $out hs] */r*/hs.log]]
lappend head [format "hold strength: for each state held by the hysteresis alone (TH23: one input high, Z either way, 6 states; TH22: one input high, 4), the least DC current drawn out of the node that stores the state when it is high, or pushed into it when it is low, under which the output reaches the half rail on its way to the other rail within the hold time (the state flips; the output and the node rest at their held levels, within %g %% of VDD of their rails, before the current comes on); each trial reaches the state by the hold run's sequence from NULL, then switches the current on (1 ns ramp) and holds it [dict get $cond hold_ms] ms (gear): a transient, not a DC operating point with the state set by .nodeset or .ic, because gmin stepping can drop a .nodeset without an error and return the other state; bisection over %d+1 currents evenly spaced on a log scale from %s to %s (a step of %.1f %%), %d trials a state (one more when it ends at the range's top or bottom, which is then tried): the figure is the least current of that grid that flips, '> %s' a state that holds at the top, '< %s' one that flips at the bottom; the cell's figure is the least over its held states, the state named. The node: our cells' state_node (cells/<cell>/cell.tcl, ZB, the output inverter's input; in the extracted netlist the net sized::match pairs with it, the current at its lowest-numbered device terminal); the kit equivalents of TH23 and TH22 store the state on the feedback maj3_1's output Z, which is the output itself, so their figure is the current on Z, driven by maj3_1's output stage (not comparable one for one with our cells' inner node); n/a: the maj3_1 rows (no hysteresis) and TH12 rows (no held state: the inputs decide every state); each round one deck a corner holds the next trial of every state (this run: $hsrounds rounds, $hsdecks ngspice decks)" \
    [expr {100*[study::spec sim_logic_frac]}] [expr {1 << [study::spec study_hold_strength_steps]}] \
    [study::hs_amps [study::spec study_hold_strength_lo]] [study::hs_amps [study::spec study_hold_strength_hi]] \
    [expr {100*(pow([study::spec study_hold_strength_hi]/[study::spec study_hold_strength_lo], 1.0/(1 << [study::spec study_hold_strength_steps])) - 1)}] \
    [study::spec study_hold_strength_steps] \
    [study::hs_amps [study::spec study_hold_strength_hi]] [study::hs_amps [study::spec study_hold_strength_lo]]]
set text "[join $head \n]\n\n[study::table $rows]"
set fh [open [file join $out study.txt] w]; puts $fh $text; close $fh
# the committed report: the table with the run's commit and date first
set report [dict get $opt -report]
if {$report ne ""} {
    set commit unknown; set dirty ""
    if {![catch {exec git -C $study::root log -1 --format=%h} h]} {
        set commit $h
        if {[catch {exec git -C $study::root diff --quiet HEAD -- scripts cells spec mk tests Makefile}]} {
            set dirty " (the working tree's scripts, cells, spec, mk or tests differ from it)"
        }
    }
    file mkdir [file dirname [file normalize $report]]
    set fh [open $report w]
    puts $fh "# brthold study report, written by make study (scripts/study/study.tcl)"
    puts $fh "# run at commit $commit$dirty on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    puts $fh $text
    close $fh
}
puts $text
puts "\nstudy: [llength $rows] rows in [expr {[clock seconds]-$t0}] s; table in $out/study.txt"
