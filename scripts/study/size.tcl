# The sizing sweep of one cell (make size CELL=<cell>): least worst stage
# delay at tt over the device groups of cells/<cell>/cell.tcl, among the
# points where the cell works.
#   tclsh scripts/study/size.tcl -cell KEY ?-out DIR? ?-build DIR? ?-report FILE?
#       ?-jobs N? ?-max N? ?-starts "drawn least seeded"?
# Variables: the width of each device group on the width grid (below), the
# threshold flavour of each pfet group (pfet_01v8 or pfet_01v8_hvt), and the
# channel length of each keeper group (a group named keep_*).
# Width grid: the distinct device widths of the kit's hd cells (its SPICE)
# from spec(size_w_min) up to the widest finger a row of our cells holds
# (spec(size_finger_max_n), spec(size_finger_max_p)), thinned to steps of at
# least spec(size_w_ratio) (the kit's list steps by 1 % in places, too little
# for a descent to see); a wider device is folded
# into nf equal fingers on that grid (nf up to spec(size_max_fingers)): its W
# counts the sum of its fingers, each finger a device of the netlist.
# A point's netlist: the cell's extracted netlist (BUILD/cells/KEY/NAME.rc.spice,
# wires' R and C as extracted) with each device resized (scripts/study/sized.tcl).
# A point counts only if the cell works there: the simulation gate
# (scripts/sim/gate.tcl: the function at every corner of spec(sim_corners),
# every held state held at spec(sim_hold_corners)) passes on its netlist, and
# the study bench at tt follows the cell's model.  A point that fails is
# infeasible, never fast.
# Search by count: coordinate descent from three fixed starting points (the
# drawn sizes; every width at the grid's least; one drawn by a fixed seed,
# spec(size_seed)): one variable at a time, one grid step up and one down; a
# step that lowers the worst stage delay by more than spec(size_min_gain) is
# taken and followed in the same direction; a pass over every variable
# without a step ends the start; at most -max points tried a start (a point
# tried before counts, and is not simulated again).
# Writes the report (-report, a CSV with # comment lines: each point's
# sizes, stage delay rise/fall/worst, pin-to-pin worst, leakage mean, area
# estimate, feasible or why not) and prints the chosen point with its ss figures.
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] sized.tcl]

namespace eval size {}

proc size::fail {msg} { puts stderr "size: FAILED: $msg"; exit 1 }

# the kit's hd widths (um), from its SPICE
proc size::kit_widths {pdkpath} {
    set f [file join $pdkpath libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $f]} { error "no kit SPICE $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set ws {}
    foreach {- v} [regexp -all -inline -nocase {\mw=(\S+)} $t] {
        lappend ws [format %.3f [study::spicenum $v]]
    }
    return [lsort -real -unique $ws]
}

# Totals W = nf x finger, the finger on the kit grid within [wmin, fmax],
# thinned so that each finger width is at least spec(size_w_ratio) times the
# one before (wmin and fmax always kept): steps of about a tenth.
proc size::finger_grid {kit wmin fmax} {
    set out {}
    foreach g $kit {
        if {$g < $wmin - 1e-9 || $g > $fmax + 1e-9} continue
        if {[llength $out] && $g < [lindex $out end] * [study::spec size_w_ratio] - 1e-9 && abs($g - $fmax) > 1e-9} continue
        if {[llength $out] > 1 && abs($g - $fmax) < 1e-9 && $g < [lindex $out end] * [study::spec size_w_ratio] - 1e-9} {
            set out [lreplace $out end end]
        }
        lappend out $g
    }
    return $out
}
proc size::width_grid {kit wmin fmax nfmax} {
    set out {}
    foreach g [finger_grid $kit $wmin $fmax] {
        for {set nf 1} {$nf <= $nfmax} {incr nf} {
            # a total the next fewer fingers can hold is drawn with fewer
            if {$nf > 1 && $g * $nf <= $fmax * ($nf-1) + 1e-9} continue
            lappend out [format %.3f [expr {$g * $nf}]]
        }
    }
    return [lsort -real -unique $out]
}

# variables of a cell: list of {var group kind values}
proc size::variables {sizes kit} {
    set vars {}
    foreach {grp model w l devs} $sizes {
        set type [expr {[string match *pfet* $model] ? "p" : "n"}]
        set fmax [study::spec size_finger_max_$type]
        set ws [width_grid $kit [study::spec size_w_min] $fmax [study::spec size_max_fingers]]
        if {[lsearch -exact -real $ws $w] < 0} { set ws [lsort -real [concat $ws [format %.3f $w]]] }
        lappend vars [list $grp.w $grp w $ws]
        if {$type eq "p"} {
            lappend vars [list $grp.flavour $grp model {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}]
        }
        if {[string match keep_* $grp]} {
            set ls [study::spec size_keeper_l]
            if {[lsearch -exact -real $ls $l] < 0} { set ls [lsort -real [concat $ls $l]] }
            lappend vars [list $grp.l $grp l $ls]
        }
    }
    return $vars
}

# index of a value in a variable's list
proc size::index_of {var value} {
    lassign $var nm grp kind vals
    set i [expr {$kind eq "model" ? [lsearch -exact $vals $value] : [lsearch -exact -real $vals $value]}]
    if {$i < 0} { error "$nm: $value is not on its grid" }
    return $i
}

# a point: list of indices, one a variable; its group sizes
proc size::group_sizes {vars point sizes} {
    set g [dict create]
    foreach {grp model w l devs} $sizes { dict set g $grp [dict create model $model w $w l $l devs $devs] }
    foreach v $vars i $point {
        lassign $v nm grp kind vals
        dict set g $grp $kind [lindex $vals $i]
    }
    return $g
}

proc size::device_sizes {groups} {
    set out [dict create]
    dict for {grp d} $groups {
        set type [expr {[string match *pfet* [dict get $d model]] ? "p" : "n"}]
        foreach dev [dict get $d devs] {
            dict set out X$dev [list [dict get $d model] [dict get $d w] [dict get $d l] [study::spec size_finger_max_$type]]
        }
    }
    return $out
}

# Area estimate (um2): the drawn cell's area scaled by the gate columns the
# point needs, sum over devices of nf x (L + spec(size_column_pitch)), width
# rounded up to the site's pitch.
proc size::area_estimate {groups drawn lefw lefh} {
    set s [dict create now 0.0 drawn 0.0]
    foreach {tag gs} [list now $groups drawn $drawn] {
        dict for {grp d} $gs {
            set type [expr {[string match *pfet* [dict get $d model]] ? "p" : "n"}]
            lassign [sized::fold [dict get $d w] [study::spec size_finger_max_$type]] nf wf
            dict set s $tag [expr {[dict get $s $tag] + [llength [dict get $d devs]] * $nf * ([dict get $d l] + [study::spec size_column_pitch])}]
        }
    }
    set pitch [study::spec size_site_pitch]
    set w [expr {$lefw * [dict get $s now] / [dict get $s drawn]}]
    set w [expr {ceil($w / $pitch - 1e-6) * $pitch}]
    return [expr {$w * $lefh}]
}

# score of an evaluated point: the worst stage delay, or infinity
proc size::score {r} {
    if {![dict get $r feasible]} { return Inf }
    return [dict get $r worst]
}

# 1 when result A is better than result B: a feasible point beats an
# infeasible one; of two feasible points the one whose worst stage delay is
# lower by more than the fraction GAIN; of two infeasible points the one
# with fewer misses of the simulation gate (a way out of an infeasible start).
proc size::better {a b gain} {
    set fa [dict get $a feasible]; set fb [dict get $b feasible]
    if {$fa && !$fb} { return 1 }
    if {!$fa && $fb} { return 0 }
    if {$fa} { return [expr {[dict get $a worst] < [dict get $b worst] * (1.0 - $gain)}] }
    return [expr {[dict get $a misses] < [dict get $b misses]}]
}

# Coordinate descent from START (list of indices).  EVAL is a command that
# takes a list of points and returns a list of result dicts (size::better
# compares them); each new point counts against MAX.  Returns the point
# reached, its result and the points tried, in order.
proc size::descend {vars start evalcmd max gain} {
    set tried {}
    set cur $start
    set cr [lindex [{*}$evalcmd [list $cur]] 0]; lappend tried $cur
    set moved 1
    while {$moved && [llength $tried] < $max} {
        set moved 0
        for {set v 0} {$v < [llength $vars] && [llength $tried] < $max} {incr v} {
            set n [llength [lindex $vars $v 3]]
            set cands {}
            foreach d {1 -1} {
                set i [expr {[lindex $cur $v] + $d}]
                if {[lindex $vars $v 2] eq "model"} { set i [expr {1 - [lindex $cur $v]}] }
                if {$i < 0 || $i >= $n} continue
                set p $cur; lset p $v $i
                if {$p ni $cands} { lappend cands $p }
            }
            if {![llength $cands]} continue
            set rs [{*}$evalcmd $cands]; lappend tried {*}$cands
            # the better of the two (ties: the first, one step up)
            set best ""; set br ""
            foreach p $cands r $rs {
                if {$best eq "" || [better $r $br 0.0]} { set best $p; set br $r }
            }
            if {![better $br $cr $gain]} continue
            # the step is taken, then followed in its direction
            set dir [expr {[lindex $best $v] - [lindex $cur $v]}]
            set cur $best; set cr $br; set moved 1
            while {[lindex $vars $v 2] ne "model" && [llength $tried] < $max} {
                set i [expr {[lindex $cur $v] + $dir}]
                if {$i < 0 || $i >= $n} break
                set p $cur; lset p $v $i
                set r [lindex [{*}$evalcmd [list $p]] 0]; lappend tried $p
                if {![better $r $cr $gain]} break
                set cur $p; set cr $r
            }
        }
    }
    return [list $cur $cr $tried]
}

# run commands, at most JOBS at once; returns a list of {exitcode output}, in order
proc size::run_pool {cmds jobs} {
    set ::pool_running 0; set ::pool_res [dict create]
    set i 0
    foreach c $cmds {
        while {$::pool_running >= $jobs} { vwait ::pool_running }
        set ch [open "|$c 2>@1" r]
        fconfigure $ch -blocking 0
        set ::pool_buf($ch) ""
        fileevent $ch readable [list size::pool_done $ch $i]
        incr ::pool_running; incr i
    }
    while {$::pool_running > 0} { vwait ::pool_running }
    return [lmap k [lsort -integer [dict keys $::pool_res]] {dict get $::pool_res $k}]
}
proc size::pool_done {ch i} {
    append ::pool_buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code [catch {close $ch}]
    dict set ::pool_res $i [list $code $::pool_buf($ch)]
    unset ::pool_buf($ch)
    incr ::pool_running -1
}

# What a run of the simulation gate (scripts/sim/gate.tcl) says of a point,
# from its exit code and output: {pass ""}, {miss LINE} (the cell fails
# there: the first "sim: MISS" line), or {norun TEXT} (the gate ended
# without naming a miss: ngspice's own failure, a crash, a kill; nothing is
# known of the cell there).
proc size::gate_outcome {code out} {
    if {$code == 0} { return [list pass ""] }
    set miss [lsearch -inline -regexp [split $out \n] {^sim: MISS}]
    if {$miss ne ""} { return [list miss [string range $miss 0 160]] }
    set f [lsearch -inline -regexp [split $out \n] {^sim: FAIL}]
    if {$f eq ""} { set f [string range [string trim $out] end-200 end] }
    if {$f eq ""} { set f "exit $code, no output" }
    return [list norun [string range $f 0 160]]
}

# ---------------------------------------------------------------- main
if {[info exists ::size_no_main]} return

set opt [dict create -cell "" -out "" -build [file join $study::root build] -report "" \
    -jobs 2 -max [study::spec size_max_points] -starts {drawn least seeded}]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "size: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set key [dict get $opt -cell]
if {$key eq ""} { size::fail "no -cell" }
set t0 [clock seconds]
if {![info exists env(PDK_ROOT)]} { size::fail "PDK_ROOT is not set" }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set pdkpath [file join $env(PDK_ROOT) $pdk]
if {![file isdirectory $pdkpath]} { size::fail "no process kit '$pdk' at $pdkpath" }
set build [file normalize [dict get $opt -build]]
set out [expr {[dict get $opt -out] eq "" ? [file join $build size $key] : [file normalize [dict get $opt -out]]}]
set report [expr {[dict get $opt -report] eq "" ? [file join $out sizing.csv] : [file normalize [dict get $opt -report]]}]

if {[catch {
    set def [file join $study::root cells $key cell.tcl]
    if {![file exists $def]} { error "no cell definition cells/$key/cell.tcl" }
    source $def
    set name [dict get $cell name]
    if {![dict exists $cell sizes]} { error "cells/$key/cell.tcl has no sizes" }
    set sizes [dict get $cell sizes]
    set sch [sized::load [file join $study::root cells $key $name.spice] $name]
    set extf [file join $build cells $key $name.rc.spice]
    set ext [sized::load $extf $name]
    lassign [sized::match $sch $ext] devmap netmap
    set kit [size::kit_widths $pdkpath]
    set vars [size::variables $sizes $kit]
    lassign [study::lef_area [file join $build cells $key $name.lef] $name] lefw lefh
    set drawn_groups [size::group_sizes {} {} $sizes]
    set drawn {}
    foreach v $vars {
        lassign $v nm grp kind vals
        lappend drawn [size::index_of $v [dict get $drawn_groups $grp $kind]]
    }
    set gate [string tolower [dict get $cell gate]]
    set stim [file join $study::root tests cases sim ${gate}_stimulus.txt]
    set vmodel [file join $study::root cells $key $name.v]
    foreach f [list $stim $vmodel] { if {![file exists $f]} { error "missing $f" } }
    set cond [study::conditions tt $pdkpath]
} err]} { size::fail $err }

file mkdir $out
set ::evals [dict create]   ;# point -> result
set ::order {}              ;# points in the order first simulated

# evaluate points not yet simulated; returns their results
proc size::evaluate {points} {
    global vars sizes devmap ext name key out stim vmodel cond opt lefw lefh drawn_groups
    set new {}
    foreach p $points { if {![dict exists $::evals $p] && $p ni $new} { lappend new $p } }
    set cmds {}
    set tcl [info nameofexecutable]
    foreach p $new {
        set id [llength $::order]; lappend ::order $p
        set dir [file join $out p$id]
        file delete -force $dir; file mkdir $dir
        set groups [group_sizes $vars $p $sizes]
        set net [file join $dir $name.spice]
        set fh [open $net w]
        puts $fh [sized::write $name $ext $devmap [device_sizes $groups] " (sizing point p$id)"]
        close $fh
        set c [study::ourcell $key $net [file dirname $out]]
        # the LEF of the drawn cell stands for the area (estimated below)
        dict set ::evals $p [dict create id $id dir $dir net $net groups $groups cell $c \
            area [area_estimate $groups $drawn_groups $lefw $lefh]]
        dict for {nm deck} [study::decks $c $cond] {
            set f [open [file join $dir $nm.sp] w]; puts $f $deck; close $f
            lappend cmds [list $tcl [file join $study::root scripts study rundeck.tcl] $dir $nm]
        }
        lappend cmds [list $tcl [file join $study::root scripts sim gate.tcl] \
            [file join $study::root cells $key] $net $stim $vmodel [file join $dir sim]]
    }
    set res [run_pool $cmds [dict get $opt -jobs]]
    set k 0
    foreach p $new {
        set r [dict get $::evals $p]
        lassign [lindex $res $k] cdyn odyn; lassign [lindex $res [expr {$k+1}]] cst ost
        lassign [lindex $res [expr {$k+2}]] cgate ogate
        incr k 3
        set why {}
        set misses 0
        if {[regexp {FAIL, ([0-9]+) misses} $ogate -> nm]} { set misses $nm } elseif {$cgate} { set misses 100000 }
        # a miss of the gate makes the point infeasible; a gate that could
        # not run (ngspice's own failure) leaves it unmeasured
        set unmeasured ""
        lassign [size::gate_outcome $cgate $ogate] gkind gtext
        if {$gkind eq "miss"} { lappend why $gtext }
        if {$gkind eq "norun"} { set unmeasured "the simulation gate did not run: $gtext" }
        # a bench that did not run (ngspice's own trouble) leaves the point
        # unmeasured: not chosen, and not called infeasible either
        if {$cdyn || $cst} { append unmeasured [expr {$unmeasured eq "" ? "" : "; "}] "the study bench did not run: [string range [string trim "$odyn $ost"] 0 200]" }
        if {!$cdyn && !$cst && [catch {
            set m {}
            foreach nm {dyn static} {
                set f [open [file join [dict get $r dir] $nm.log]]; dict set m $nm [spice::measures [read $f]]; close $f
            }
            set fig [study::results [dict get $r cell] $cond [dict get $m dyn] [dict get $m static]]
            dict set r rise [lindex [dict get $fig rise_worst] 1]
            dict set r fall [lindex [dict get $fig fall_worst] 1]
            dict set r worst [lindex [dict get $fig worst] 1]
            dict set r worst_arc [lindex [dict get $fig worst] 0]
            dict set r pin [lindex [extreme_pin $fig] 1]
            dict set r leak [dict get $fig leak_mean]
        } err]} { lappend why "study bench at tt: $err" }
        dict set r feasible [expr {![llength $why] && $unmeasured eq ""}]
        dict set r unmeasured $unmeasured
        if {$misses == 0 && ([llength $why] || $unmeasured ne "")} { set misses 100000 }
        dict set r misses $misses
        dict set r why [join $why "; "]
        dict set ::evals $p $r
        puts [format "size: p%-3d %s  %s" [dict get $r id] [point_text $vars $p] \
            [expr {[dict get $r feasible] ? [format "worst %.1f ps" [dict get $r worst]] : "not feasible: [dict get $r why] [dict get $r unmeasured]"}]]
    }
    return [lmap p $points {dict get $::evals $p}]
}

proc size::extreme_pin {fig} {
    return [study::extreme [list [dict get $fig pin_rise_worst] [dict get $fig pin_fall_worst]] max]
}

proc size::point_text {vars p} {
    set s {}
    foreach v $vars i $p {
        lassign $v nm grp kind vals
        set x [lindex $vals $i]
        if {$kind eq "model"} { set x [expr {[string match *hvt $x] ? "hvt" : "svt"}] }
        lappend s "$nm=$x"
    }
    return [join $s " "]
}

# starting points
set starts {}
foreach s [dict get $opt -starts] {
    switch -- $s {
        drawn  { lappend starts drawn $drawn }
        least  {
            set p $drawn
            for {set v 0} {$v < [llength $vars]} {incr v} {
                if {[lindex $vars $v 2] eq "w"} { lset p $v 0 }
            }
            lappend starts least $p
        }
        seeded {
            expr {srand([study::spec size_seed])}
            set p {}
            foreach v $vars { lappend p [expr {int(rand() * [llength [lindex $v 3]])}] }
            lappend starts seeded $p
        }
        default { size::fail "unknown start '$s' (drawn least seeded)" }
    }
}

set ends {}
if {[catch {
    foreach {sn sp} $starts {
        puts "size: start $sn: [size::point_text $vars $sp]"
        lassign [size::descend $vars $sp size::evaluate [dict get $opt -max] [study::spec size_min_gain]] best br tried
        set bs [size::score $br]
        lappend ends [list $sn $best $bs [llength $tried]]
        foreach p $tried {
            if {![dict exists $::evals $p start]} { dict set ::evals $p start $sn }
        }
        puts "size: start $sn ended at [size::point_text $vars $best]: [expr {$bs eq "Inf" ? "no feasible point" : [format "%.1f ps" $bs]}] ([llength $tried] points tried)"
    }
} err]} { size::fail "$err\n$::errorInfo" }

# the chosen point: least worst stage delay among the feasible points
set feas {}
foreach p $::order {
    set r [dict get $::evals $p]
    if {[dict get $r feasible]} { lappend feas [list $p [dict get $r worst]] }
}
if {![llength $feas]} { size::fail "no feasible point among [llength $::order]" }
lassign [study::extreme $feas min] chosen cworst
set cr [dict get $::evals $chosen]

# the chosen point at ss
set ssline ""
if {[catch {
    set condss [study::conditions ss $pdkpath]
    set dir [file join [dict get $cr dir] ss]; file mkdir $dir
    set cmds {}
    dict for {nm deck} [study::decks [dict get $cr cell] $condss] {
        set f [open [file join $dir $nm.sp] w]; puts $f $deck; close $f
        lappend cmds [list [info nameofexecutable] [file join $study::root scripts study rundeck.tcl] $dir $nm]
    }
    foreach r [size::run_pool $cmds [dict get $opt -jobs]] {
        if {[lindex $r 0]} { error "ss deck failed: [lindex $r 1]" }
    }
    set m {}
    foreach nm {dyn static} {
        set f [open [file join $dir $nm.log]]; dict set m $nm [spice::measures [read $f]]; close $f
    }
    set fig [study::results [dict get $cr cell] $condss [dict get $m dyn] [dict get $m static]]
    set ssline [format "ss (%s C, %.2f V): stage rise %.1f ps, fall %.1f ps, worst %.1f ps (%s), pin-to-pin worst %.1f ps, leakage mean %.2f pW" \
        [dict get $condss temp] [dict get $condss vdd] [lindex [dict get $fig rise_worst] 1] [lindex [dict get $fig fall_worst] 1] \
        [lindex [dict get $fig worst] 1] [lindex [dict get $fig worst] 0] [lindex [size::extreme_pin $fig] 1] [dict get $fig leak_mean]]
} err]} { size::fail "the chosen point at ss: $err" }

# report
set L {}
lappend L "# brthold sizing sweep of $name ([dict get $cell gate] [dict get $cell topology]), [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {[clock seconds]-$t0}] s"
lappend L "# run: make size CELL=$key (tclsh scripts/study/size.tcl -cell $key -max [dict get $opt -max] -starts \"[dict get $opt -starts]\"; PDK $pdk)"
package require md5
lappend L "# layout swept: cells/$key/$name.mag md5 [string tolower [md5::md5 -hex -file [file join $study::root cells $key $name.mag]]]"
lappend L "# netlist of a point: build/cells/$key/$name.rc.spice (Magic extraction of the drawn cell, wires' R and C kept) with each device resized by scripts/study/sized.tcl (junctions scaled by the drawn diffusion's rule, each finger of a folded device with the junctions of the drawn device scaled to its width, shared drains not merged; wires as drawn)"
lappend L "# feasible: the simulation gate passes on the point's netlist (function at [study::spec sim_corners]; holds [study::spec hold_time_ms] ms at [study::spec sim_hold_corners]) and the stage bench at tt follows the model"
lappend L "# stage bench at tt ([dict get $cond temp] C, [format %.2f [dict get $cond vdd]] V): each input from a [study::spec study_slew] ns ramp through [study::spec study_drive_stages] x [study::spec study_drive_cell]; load [study::load_words $cond]; delays in ps, worst over every decisive transition; leakage mean in pW over every resting state (drivers not counted)"
lappend L "# widths (um): the kit's hd widths from [study::spec size_w_min] to the finger limit (nfet [study::spec size_finger_max_n], pfet [study::spec size_finger_max_p]), folded into up to [study::spec size_max_fingers] equal fingers; W is the sum of the fingers"
lappend L "# area_est_um2: the drawn area scaled by the gate columns (sum of nf x (L + [study::spec size_column_pitch] um)), width rounded up to [study::spec size_site_pitch] um; an estimate, not a drawn cell"
lappend L "# search: coordinate descent from [llength $ends] starts ([join [lmap e $ends {format "%s: %d points tried" [lindex $e 0] [lindex $e 3]}] {, }]; a point tried again is not simulated again), at most [dict get $opt -max] tried a start, gain > [expr {[study::spec size_min_gain]*100}] %; [llength $::order] points simulated"
lappend L "# chosen: p[dict get $cr id] [size::point_text $vars $chosen]: tt stage worst [format %.1f $cworst] ps ([dict get $cr worst_arc])"
lappend L "# chosen at $ssline"
set cols [list point start]
foreach v $vars { lappend cols [lindex $v 0] }
lappend cols stage_rise_ps stage_fall_ps stage_worst_ps pin_worst_ps leak_mean_pW area_est_um2 verdict
lappend L [join $cols ,]
foreach p $::order {
    set r [dict get $::evals $p]
    set row [list p[dict get $r id] [expr {[dict exists $r start] ? [dict get $r start] : ""}]]
    foreach v $vars i $p {
        set x [lindex $v 3 $i]
        if {[lindex $v 2] eq "model"} { set x [expr {[string match *hvt $x] ? "hvt" : "svt"}] }
        lappend row $x
    }
    foreach k {rise fall worst pin leak} {
        lappend row [expr {[dict exists $r $k] ? [format [expr {$k eq "leak" ? "%.2f" : "%.1f"}] [dict get $r $k]] : ""}]
    }
    lappend row [format %.3f [dict get $r area]]
    if {[dict get $r feasible]} {
        set verdict feasible
    } elseif {[dict get $r why] ne ""} {
        set verdict "infeasible: [dict get $r why]"
    } else {
        set verdict "unmeasured: [dict get $r unmeasured]"
    }
    if {$p eq $chosen} { set verdict "feasible, chosen" }
    # one line a row: a verdict quoting ngspice's log is folded into one
    # line, its paths written relative to the project
    regsub -all {\s+} [string map [list \" ' "[file normalize $study::root]/" ""] $verdict] " " verdict
    lappend row "\"[string trim $verdict]\""
    lappend L [join $row ,]
}
file mkdir [file dirname $report]
set fh [open $report w]; puts $fh [join $L \n]; close $fh
puts "size: chosen p[dict get $cr id] [size::point_text $vars $chosen]"
puts [format "size: tt stage rise %.1f ps, fall %.1f ps, worst %.1f ps (%s), pin-to-pin worst %.1f ps, leakage mean %.2f pW, area estimate %.3f um2" \
    [dict get $cr rise] [dict get $cr fall] $cworst [dict get $cr worst_arc] [dict get $cr pin] [dict get $cr leak] [dict get $cr area]]
puts "size: $ssline"
puts "size: [llength $::order] points simulated in [expr {[clock seconds]-$t0}] s; report $report"
