# The local check after extraction (make size-local CELL=<cell>): each device
# group of cells/<cell>/cell.tcl one width-grid step up and one down in the
# cell's extracted netlist (W edited there by scripts/study/sized.tcl, the
# grid of the sizing sweep), the worst stage delay at tt measured by the
# study bench.  A step that lowers the worst stage delay by more than
# spec(size_local_gain) is a miss when the cell works there (the simulation
# gate passes on that netlist): the drawn point is then not a local least.
#   tclsh scripts/study/local.tcl -cell KEY -netlist FILE ?-out DIR? ?-jobs N? ?-report FILE?
# -netlist: the extracted netlist to start from (make size-local uses the
# R+C extraction that keeps supply resistance, NAME.rcs.spice, when the
# supply area has made it, else NAME.rc.spice; the report names it).
# Prints one line a step and a verdict; exits 1 on a miss or on anything
# that could not run.
set ::size_no_main 1
source [file join [file dirname [info script]] size.tcl]

set opt [dict create -cell "" -netlist "" -out "" -jobs 3 -report ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "local: unknown option $k"; exit 2 }
    dict set opt $k $v
}
proc lfail {msg} { puts stderr "local: FAILED: $msg"; exit 1 }
set key [dict get $opt -cell]
if {$key eq "" || [dict get $opt -netlist] eq ""} { lfail "usage: local.tcl -cell KEY -netlist FILE" }
if {![info exists env(PDK_ROOT)]} { lfail "PDK_ROOT is not set" }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set pdkpath [file join $env(PDK_ROOT) $pdk]
set out [file normalize [expr {[dict get $opt -out] eq "" ? [file join $study::root build size-local $key] : [dict get $opt -out]}]]
set t0 [clock seconds]
if {[catch {
    source [file join $study::root cells $key cell.tcl]
    set name [dict get $cell name]
    set sizes [dict get $cell sizes]
    set netf [file normalize [dict get $opt -netlist]]
    set sch [sized::load [file join $study::root cells $key $name.spice] $name]
    set ext [sized::load $netf $name]
    lassign [sized::match $sch $ext] devmap netmap
    set vars [size::variables $sizes [size::kit_widths $pdkpath]]
    set cond [study::conditions tt $pdkpath]
    set gate [string tolower [dict get $cell gate]]
    set stim [file join $study::root tests cases sim ${gate}_stimulus.txt]
    set vmodel [file join $study::root cells $key $name.v]
    # the drawn point, then each width variable one step each way
    set drawn_groups [size::group_sizes {} {} $sizes]
    set base {}
    foreach v $vars { lappend base [size::index_of $v [dict get $drawn_groups [lindex $v 1] [lindex $v 2]]] }
    set points [list [list drawn $base]]
    for {set i 0} {$i < [llength $vars]} {incr i} {
        lassign [lindex $vars $i] nm grp kind vals
        if {$kind ne "w"} continue
        foreach d {1 -1} {
            set j [expr {[lindex $base $i] + $d}]
            if {$j < 0 || $j >= [llength $vals]} continue
            set p $base; lset p $i $j
            lappend points [list "$grp [lindex $vals [lindex $base $i]] -> [lindex $vals $j]" $p]
        }
    }
} err]} { lfail $err }

file delete -force $out; file mkdir $out
# every point: its netlist and the stage bench at tt (dyn deck); the
# simulation gate on the drawn point. The gate's verdict decides only the
# drawn point and a step better than the limit, so it runs there alone, once
# the delays are known (a step not better than the limit is "ok" whatever the
# gate would say).
set cmds {}; set k 0
set tcl [info nameofexecutable]
proc gate_cmd {d} {
    global tcl key stim vmodel
    return [list $tcl [file join $study::root scripts sim gate.tcl] \
        [file join $study::root cells $key] [dict get $d net] $stim $vmodel [file join [dict get $d dir] sim]]
}
foreach pt $points {
    lassign $pt label p
    set dir [file join $out s$k]; file mkdir $dir
    set groups [size::group_sizes $vars $p $sizes]
    set net [file join $dir $name.spice]
    set fh [open $net w]
    if {$label eq "drawn"} {
        # the drawn point is the extracted netlist itself
        set fh2 [open $netf]; puts -nonewline $fh [read $fh2]; close $fh2
    } else {
        puts $fh [sized::write $name $ext $devmap [size::device_sizes $groups] " (local check: $label)"]
    }
    close $fh
    set c [study::ourcell $key $net $out]
    set f [open [file join $dir dyn.sp] w]; puts $f [study::dyn_deck $c $cond]; close $f
    lappend cmds [list $tcl [file join $study::root scripts study rundeck.tcl] $dir dyn]
    dict set info $k [dict create label $label cell $c dir $dir net $net]
    incr k
}
lappend cmds [gate_cmd [dict get $info 0]]
set res [size::run_pool $cmds [dict get $opt -jobs]]
set gates [dict create 0 [lindex $res end]]
# the delays of every point
set worst [dict create]
for {set k 0} {$k < [llength $points]} {incr k} {
    set d [dict get $info $k]
    lassign [lindex $res $k] cdyn odyn
    if {$cdyn} { lfail "[dict get $d label]: the stage bench did not run: $odyn" }
    set fh [open [file join [dict get $d dir] dyn.log]]; set m [spice::measures [read $fh]]; close $fh
    if {[catch {
        lassign [study::arc_plan [dict get $d cell] [dict get $cond step]] events arcs cycles
        set ds {}; set j 0
        foreach a $arcs {
            set v [expr {[study::need $m arc$j] * 1e12}]
            if {$v <= 0} { error "arc [lindex $a 5]: delay $v ps" }
            lappend ds [list [lindex $a 5] $v]
            incr j
        }
        dict set worst $k [study::extreme $ds max]
    } err]} { lfail "[dict get $d label]: $err" }
}
# the gate on each step better than the limit
set basew [lindex [dict get $worst 0] 1]
set lim [study::spec size_local_gain]
set cmds {}; set need {}
for {set k 1} {$k < [llength $points]} {incr k} {
    set gain [expr {($basew - [lindex [dict get $worst $k] 1]) / $basew}]
    if {$gain > $lim} { lappend need $k; lappend cmds [gate_cmd [dict get $info $k]] }
}
if {[llength $cmds]} {
    foreach k $need r [size::run_pool $cmds [dict get $opt -jobs]] { dict set gates $k $r }
}
set lines {}; set misses {}; set undecided {}
set k 0
foreach pt $points {
    set d [dict get $info $k]
    lassign [dict get $worst $k] wn wv
    # the gate passes (ok 1), or names a miss of the cell (ok 0); a gate that
    # ends without a miss line (ngspice's own failure, a crash) could not
    # run, and the check cannot decide that point: it fails
    if {[dict exists $gates $k]} {
        lassign [dict get $gates $k] cgate ogate
        lassign [size::gate_outcome $cgate $ogate] gkind gtext
    } else {
        set gkind notrun; set gtext ""
    }
    set ok [expr {$gkind eq "pass"}]
    if {$k == 0} {
        if {$gkind eq "norun"} { lfail "the drawn point: the simulation gate did not run: $gtext" }
        if {!$ok} { lfail "the drawn point fails the simulation gate on $netf" }
        lappend lines [format "local: drawn: worst stage delay %.1f ps (%s)" $wv $wn]
    } else {
        set gain [expr {($basew - $wv) / $basew}]
        # the gate's verdict matters only for a step better than the limit;
        # where it could not run there, the check cannot decide (a failure)
        if {$gain <= $lim} {
            set verdict "ok"
        } elseif {$gkind eq "norun"} {
            set verdict "UNDECIDED: better by more than [expr {$lim*100}] %, and the simulation gate did not run there ($gtext)"
            lappend undecided [dict get $d label]
        } elseif {$ok} {
            set verdict "MISS: better by more than [expr {$lim*100}] % and the cell works there"
            lappend misses [dict get $d label]
        } else {
            set verdict "better, but the cell fails there (not a miss)"
        }
        lappend lines [format "local: %-28s worst %.1f ps (%+.2f %% against drawn), gate %s: %s" \
            [dict get $d label] $wv [expr {-100.0*$gain}] \
            [dict get {pass pass miss fail norun "did not run" notrun "not run (not needed: not better than the limit)"} $gkind] $verdict]
    }
    incr k
}
regsub "^[file normalize $study::root]/" $netf {} rel
set head [list "# local check of $name after extraction, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {[clock seconds]-$t0}] s" \
    "# netlist: $rel; each device group one width-grid step up and down (W edited in that netlist); stage bench at tt; limit: a step may not lower the worst stage delay by more than [expr {[study::spec size_local_gain]*100}] % where the simulation gate passes (the gate runs on the drawn point and on each step better than the limit, the only points whose verdict it decides)"]
if {[llength $misses]} {
    set verdict "local: FAIL: [llength $misses] steps better by more than the limit: $misses"
} elseif {[llength $undecided]} {
    set verdict "local: FAIL: cannot decide: [llength $undecided] steps better by more than the limit where the simulation gate did not run: $undecided"
} else {
    set verdict "local: PASS: no step of [expr {[llength $points]-1}] lowers the worst stage delay by more than [expr {[study::spec size_local_gain]*100}] % where the cell works"
}
set text [join [concat $head $lines [list $verdict]] \n]
puts $text
if {[dict get $opt -report] ne ""} {
    file mkdir [file dirname [dict get $opt -report]]
    set fh [open [dict get $opt -report] w]; puts $fh $text; close $fh
}
exit [expr {[llength $misses] + [llength $undecided] > 0}]
