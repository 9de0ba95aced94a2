# The study table: our cells and the kit's majority gate measured by one bench.
#   tclsh scripts/study/study.tcl ?-src rc|schematic|FILE? ?-cells "th23st ..."?
#       ?-corners "tt ss"? ?-out DIR? ?-build DIR? ?-kit 1|0? ?-jobs N?
# -src rc (the main job): each cell's extracted netlist with parasitics,
#   BUILD/cells/<cell>/<name>.rc.spice, and its LEF from BUILD; a missing
#   file is an error.  -src schematic: the hand schematic and the committed
#   LEF (development only; the table says which netlist was used).
#   -src FILE: that netlist for the (one) cell.
# Writes OUT/study.txt (the table), OUT/<key>_<corner>.dict (every figure),
# OUT/<key>/<corner>/{dyn,static}.{sp,log}; prints the table.
# The process kit is $PDK_ROOT/$PDK (PDK defaults to sky130A).
source [file join [file dirname [info script]] bench.tcl]

set opt [dict create -src rc -cells th23st -corners [study::spec study_corners] \
    -out [file join $study::root build study] -build [file join $study::root build] \
    -kit 1 -jobs 2]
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

# cells
set cells {}
if {[catch {
    foreach key [dict get $opt -cells] {
        lappend cells [study::ourcell $key [dict get $opt -src] [file normalize [dict get $opt -build]]]
    }
    if {[dict get $opt -kit]} { lappend cells [study::kitcell $pdkpath] }
} err]} { fail $err }

# decks
set jobs {}; set conds [dict create]
if {[catch {
    foreach corner [dict get $opt -corners] {
        dict set conds $corner [study::conditions $corner $pdkpath]
        foreach c $cells {
            set dir [file join $out [dict get $c key] $corner]
            file mkdir $dir
            dict for {nm deck} [study::decks $c [dict get $conds $corner]] {
                set fh [open [file join $dir $nm.sp] w]; puts $fh $deck; close $fh
                lappend jobs [list $dir $nm]
            }
        }
    }
} err]} { fail $err }

# run the decks, at most -jobs at once
set ::running 0; set ::failed {}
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
set rundeck [file join $study::root scripts study rundeck.tcl]
foreach job $jobs {
    while {$::running >= [dict get $opt -jobs]} { vwait ::running }
    set ch [open "|[list [info nameofexecutable] $rundeck {*}$job] 2>@1" r]
    fconfigure $ch -blocking 0
    set ::output($ch) ""
    fileevent $ch readable [list done $ch $job]
    incr ::running
}
while {$::running > 0} { vwait ::running }
if {[llength $::failed]} { fail "ngspice runs failed:\n  [join $::failed "\n  "]" }

# results
set rows {}
if {[catch {
    foreach corner [dict get $opt -corners] {
        foreach c $cells {
            set dir [file join $out [dict get $c key] $corner]
            set m {}
            foreach nm {dyn static} {
                set fh [open [file join $dir $nm.log]]; dict set m $nm [spice::measures [read $fh]]; close $fh
            }
            set cond [dict get $conds $corner]
            set res [study::results $c $cond [dict get $m dyn] [dict get $m static]]
            set row [dict create cell $c cond $cond results $res]
            set fh [open [file join $out [dict get $c key]_$corner.dict] w]; puts $fh $row; close $fh
            lappend rows $row
        }
    }
} err]} { fail $err }

set cond [dict get $conds [lindex [dict get $opt -corners] 0]]
set head {}
lappend head "brthold study table ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {[clock seconds]-$t0}] s)"
set shown [lmap {k v} $opt {
    regsub "^[file normalize $study::root]/" [file normalize $v] {} rel
    list $k [expr {$k in {-out -build} || ($k eq "-src" && [file exists $v]) ? $rel : $v}] }]
lappend head "run: tclsh scripts/study/study.tcl [join $shown { }] (PDK $pdk)"
foreach c $cells {
    set net [dict get $c netlist]
    regsub "^[file normalize $study::root]/" $net {} net
    regsub "^$env(PDK_ROOT)/" $net {$PDK_ROOT/} net
    lappend head "netlist: [dict get $c name] <- $net ([dict get $c source]); area from [dict get $c area_from]"
}
lappend head [format "conditions: input slew %.3f ns 10-90 %% (linear ramp %.4f ns 0-100 %%), load %.2f fF = %d x pin A of %s (kit tt Liberty); edges %.1f ns apart" \
    [dict get $cond slew] [dict get $cond ramp] [expr {[dict get $cond load]*1000}] [study::spec study_fanout] \
    [study::spec study_load_cell] [dict get $cond step]]
lappend head "delay: 50 % input to 50 % output of the edge that makes the output change (rise: the threshold-th input rising; fall: a threshold gate's last input falling, maj3 the fall that breaks the majority), in one cycle per ordered selection of threshold-many inputs (TH23 and maj3: cycle Y,X = Y rise, X rise, X fall, Y fall, third input 0; 6 cycles); the worst arc is named"
lappend head "energy: supply energy (VPWR + VPB) over one such cycle (one output rise and fall) / 2, mean over the cycles; input drivers not counted"
lappend head "leakage: VDD x (I(VPWR) + I(VPB)) of each resting state at the end of the hold run below (gmin [dict get $cond gmin]; the current a fifth of the hold earlier agrees within 2 %, and the VGND + VNB current within 2 %); states: every input vector x the output states the cell's hysteresis allows (TH23 8 x ... = 11, TH22 6, TH12 4), maj3 its 8 vectors; mean = plain mean over those states"
lappend head "hold: each state of a threshold gate reached by a preceding transient from NULL (no .ic or .nodeset), then held [dict get $cond hold_ms] ms with inputs unchanged (gear integration); margin = least distance of the output from the rail it would release to, over the hold, least over the states; the maj3 gets the TH23's 11 input sequences"
set text "[join $head \n]\n\n[study::table $rows]"
set fh [open [file join $out study.txt] w]; puts $fh $text; close $fh
puts $text
puts "\nstudy: [llength $rows] rows in [expr {[clock seconds]-$t0}] s; table in $out/study.txt"
