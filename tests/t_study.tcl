# Tests of the study bench (make study): its choices of least and greatest
# on synthetic inputs, then the table of a real run checked figure by figure
# against a separately written bench (below, sc::*), then its failures on a
# missing or garbled netlist and on a wrong kit name; the kit's rows from its
# layouts (make kit-extract, scripts/study/kitcomp.tcl): their failures on a
# missing kit layout, cell or port and on a damaged extraction, and the
# planted composite fault (its row gets no figures).
#
# The independent bench does not use scripts/study/bench.tcl's decks or
# measures.  It shares only the model header (spice::header) and the ngspice
# runner (spice::run).  Per cell and corner, one deck:
#   delay and energy  six instances at once, one per ordered input pair, PULSE
#                     sources, the waveforms written out (wrdata) and the 50 %
#                     crossings and the supply-energy integral taken here in Tcl;
#   leakage           every input vector with one resting state as a DC
#                     operating point (gmin 1e-21, abstol 1e-15) with the supply
#                     currents read directly; the held states of the TH23 (one
#                     input high, either output) set by .ic and run for the hold
#                     time (gear), the currents read at the end;
#   hold              the same .ic runs: the output after the hold time (the
#                     study reaches these states by a preceding transient);
#   units             nfet_01v8 w=420000u l=150000u against w=0.42 l=0.15.
# Area is read from the LEF text here.  Tolerances (sc::tol) catch a factor 2,
# a swapped rise and fall and a least taken for a greatest (the perturbation
# tests below show each is caught).
# The kit's rows from its layouts (the extracted maj3_1 and the kit
# equivalents of TH23, TH22, TH12) get netlists written here (sc::kit_cell)
# from the kit cells that make kit-extract extracted, the study's input as
# our cells' extractions are: the study's own composite netlists are not read.
source [file join $::T(root) scripts study bench.tcl]
source [file join $::T(root) scripts study kitcomp.tcl]

namespace eval sc {
    variable root $::T(root)
    variable out [file join $::T(scratch) study]
    # relative and absolute tolerances of each compared figure
    variable tol [dict create delay {0.03 1.0} energy {0.05 0.1} leak {0.03 0.05} \
                      hold {0 0.002} area {0 1e-6}]
}

# ---------------------------------------------------------------- independent bench
proc sc::lef_size {file macro} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set in 0
    foreach l $lines {
        if {[string trim $l] eq "MACRO $macro"} { set in 1; continue }
        if {$in && [lindex $l 0] eq "SIZE"} {
            return [expr {[lindex $l 1] * [lindex $l 3]}]
        }
        if {$in && [string trim $l] eq "END $macro"} break
    }
    error "no SIZE of $macro in $file"
}

# load: fanout x pin A of the load cell in the kit's tt Liberty, read line by line
proc sc::load_pf {pdkpath} {
    set lib [file join $pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set fh [open $lib]
    set cell [study::spec study_load_cell]; set state 0
    while {[gets $fh l] >= 0} {
        if {$state == 0 && [string match "*cell (\"$cell\")*" $l]} { set state 1 }
        if {$state == 1 && [string match "*pin (\"A\")*" $l]} { set state 2 }
        if {$state == 2 && [regexp {^\s*capacitance\s*:\s*([0-9.]+)} $l -> c]} {
            close $fh; return [expr {[study::spec study_fanout] * $c}]
        }
    }
    close $fh
    error "no pin A capacitance of $cell"
}

# port -> net for an instance, in the netlist's port order
proc sc::inst {iname cell map} {
    set l "X$iname"
    foreach p [dict get $cell ports] { append l " [dict get $map $p]" }
    return "$l [dict get $cell name]"
}

# cell: dict name netlist ports(in order) output kind(th|maj)
# The cycles of the independent bench, written here: for each ordered
# selection of m inputs, the i-th rises at 1 + i S and falls at
# 1 + (2m-1-i) S ns; when n > m, also for each order of all n inputs, the
# i-th rises at 1 + i S and falls at 1 + (n+i) S ns.  Returns a list of
# {name order rise-times fall-times risearc fallarc}: the input whose rise
# and whose fall change the output.
proc sc::cycles {cell} {
    set ins [dict get $cell inputs]; set m [dict get $cell threshold]; set n [llength $ins]
    set S [study::spec study_step]; set th [expr {[dict get $cell kind] eq "th"}]
    set out {}
    foreach p [study::orderings $ins $m] {
        set tr {}; set tf {}
        for {set i 0} {$i < $m} {incr i} { lappend tr [expr {1 + $i*$S}]; lappend tf [expr {1 + (2*$m-1-$i)*$S}] }
        # threshold gate: falls when the first raised falls (last down);
        # majority: when the m-th raised falls (first down)
        lappend out [list "cycle [join $p ,]" $p $tr $tf [lindex $p end] [expr {$th ? [lindex $p 0] : [lindex $p end]}]]
    }
    if {$n > $m} {
        foreach p [study::orderings $ins $n] {
            set tr {}; set tf {}
            for {set i 0} {$i < $n} {incr i} { lappend tr [expr {1 + $i*$S}]; lappend tf [expr {1 + ($n+$i)*$S}] }
            # first up, first down: the threshold gate falls at the last input's
            # fall, the majority when fewer than m are left high
            lappend out [list "return [join $p ,]" $p $tr $tf [lindex $p [expr {$m-1}]] \
                [expr {$th ? [lindex $p end] : [lindex $p [expr {$n-$m}]]}]]
        }
    }
    return $out
}

# abstol of the leakage operating point: 1e-15 A, under a thousandth of the
# least state leakage seen (3 pA).  At 1e-22 A the operating point of the chosen
# th23st sizing failed all of ngspice's steppings on the CI host and here at
# 5 of 10 temperatures within 0.7 C of 25 C (only its "transient op" fallback
# ran, with currents 10^4 too high); at 1e-15 A each of the 14 leakage decks
# this file had written converged at all 10 (run 2026-12-17 at afacd43, each
# deck's .temp moved by -0.5 .. +0.7 C), and where both converged the
# currents of the two abstol values differ by at most 1.7e-4 relative.
# The Liberty set-up uses the same value (scripts/liberty/common.tcl).
set sc::op_abstol 1e-15

proc sc::deck {cell corner pdkpath} {
    set c [spice::corner $corner]
    set vdd [dict get $c vdd]
    set slew [study::spec study_slew]; set ramp [expr {$slew/0.8}]
    set S [study::spec study_step]
    set name [dict get $cell name]; set out [dict get $cell output]
    set kit [file join $pdkpath libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set L [list "* independent study check, delay and energy: $name at $corner" \
        [spice::header $corner] ".include \"[dict get $cell netlist]\""]
    if {[dict get $cell netlist] ne $kit} { lappend L ".include \"$kit\"" }
    # the drivers: kit inverters, ports as the kit's SPICE lists them
    set drv [study::spec study_drive_cell]
    set fh [open $kit]; set kt [read $fh]; close $fh
    if {![regexp -line "^\\.subckt $drv (.*)\$" $kt -> dports]} { error "no $drv in the kit SPICE" }
    set dports [regexp -all -inline {\S+} $dports]
    lappend L "VDRV drv 0 DC $vdd"
    # the load: study_fanout kit load cells, input A on the output, outputs
    # open, their own supply (the README's "four kit inv_1 inputs")
    set lc [study::spec study_load_cell]
    if {![regexp -line "^\\.subckt $lc (.*)\$" $kt -> lports]} { error "no $lc in the kit SPICE" }
    set lports [regexp -all -inline {\S+} $lports]
    lappend L "VLD ld 0 DC $vdd"
    set ins [dict get $cell inputs]; set m [dict get $cell threshold]
    # delay/energy instances: one per cycle (sc::cycles); each input of the
    # cycle is a PULSE into [study::spec study_drive_stages] kit inverters
    set cyc [cycles $cell]
    set k 0
    foreach cy $cyc {
        lassign $cy cname p tr tf
        set map [dict create VPWR p$k VPB b$k VGND 0 VNB 0 $out o$k]
        lappend L "VP$k p$k 0 DC $vdd" "VB$k b$k 0 DC $vdd"
        foreach in $ins {
            set i [lsearch -exact $p $in]
            if {$i >= 0} {
                set td [lindex $tr $i]; set pw [expr {[lindex $tf $i] - $td - $ramp}]
                lappend L "VS${in}_$k r${in}_$k 0 PULSE(0 $vdd ${td}n ${ramp}n ${ramp}n ${pw}n 400n)"
                set node r${in}_$k
                for {set st 1} {$st <= [study::spec study_drive_stages]} {incr st} {
                    set y [expr {$st == [study::spec study_drive_stages] ? "s${in}_$k" : "q${st}${in}_$k"}]
                    set dm [dict create A $node Y $y VPWR drv VPB drv VGND 0 VNB 0]
                    lappend L "XD${st}${in}_$k [lmap pp $dports {dict get $dm $pp}] $drv"
                    set node $y
                }
                dict set map $in s${in}_$k
            } else { dict set map $in 0 }
        }
        lappend L [inst d$k $cell $map]
        for {set f 1} {$f <= [study::spec study_fanout]} {incr f} {
            set lm [dict create A o$k Y ly${f}_$k VPWR ld VPB ld VGND 0 VNB 0]
            lappend L "XL${f}_$k [lmap pp $lports {dict get $lm $pp}] $lc"
        }
        incr k
    }
    # units: the kit's w=420000u against w=0.42
    lappend L "VU1 u1 0 $vdd" "VU2 u2 0 $vdd"
    lappend L "XU1 u1 u1 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u" \
              "XU2 u2 u2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    lappend L ".control" "op" "let unit1 = -i(VU1)" "let unit2 = -i(VU2)" "print unit1" "print unit2"
    set tend [expr {1 + 2*[llength $ins]*$S + 1}]
    lappend L "tran [expr {$ramp/10}]n ${tend}n 0 [expr {$ramp/10}]n"
    # per instance: each input of its cycle at the ramp and at the pin, the
    # output, the two supplies
    set vecs {}; set a 0
    foreach cy $cyc {
        foreach in [lindex $cy 1] { lappend vecs v(r${in}_$a) v(s${in}_$a) }
        lappend vecs v(o$a) i(VP$a) i(VB$a)
        incr a
    }
    lappend L "wrdata [file join [dict get $cell dir] wave.txt] [join $vecs]"
    lappend L ".endc" ".end"
    set dyn [join $L \n]
    # leakage: vectors with one resting state by op; held states by .ic
    set L [list "* independent study check, leakage and hold: $name at $corner" \
        [spice::header $corner 1e-21] ".option abstol=$sc::op_abstol" ".include \"[dict get $cell netlist]\""]
    set opv {}; set icv {}
    set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set bits {}
        for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { lappend bits [expr {$v>>$b&1}] }
        set c [tcl::mathop::+ {*}$bits]
        # a threshold gate holds either output with 1 .. m-1 inputs high
        if {[dict get $cell kind] eq "th" && $c >= 1 && $c < $m} {
            lappend icv [list $bits 0] [list $bits 1]
        } else {
            lappend opv $bits
        }
        # the majority gate also gets the .ic runs of those vectors (it must release)
        if {[dict get $cell kind] eq "maj" && $c >= 1 && $c < $m} { lappend icv [list $bits 0] [list $bits 1] }
    }
    set j 0
    foreach bits $opv {
        set map [dict create VPWR lp$j VPB lb$j VGND lg$j VNB ln$j $out lo$j]
        lappend L "VLP$j lp$j 0 $vdd" "VLB$j lb$j 0 $vdd" "VLG$j lg$j 0 0" "VLN$j ln$j 0 0"
        foreach in $ins b $bits { lappend L "VLI${in}_$j li${in}_$j 0 [expr {$b*$vdd}]"; dict set map $in li${in}_$j }
        lappend L [inst l$j $cell $map]
        incr j
    }
    set i 0
    foreach s $icv {
        lassign $s bits z
        set map [dict create VPWR hp$i VPB hb$i VGND hg$i VNB hn$i $out ho$i]
        lappend L "VHP$i hp$i 0 $vdd" "VHB$i hb$i 0 $vdd" "VHG$i hg$i 0 0" "VHN$i hn$i 0 0"
        foreach in $ins b $bits { lappend L "VHI${in}_$i hi${in}_$i 0 [expr {$b*$vdd}]"; dict set map $in hi${in}_$i }
        lappend L [inst h$i $cell $map] ".ic v(ho$i)=[expr {$z*$vdd}]"
        incr i
    }
    lappend L ".control" "op"
    for {set a 0} {$a < $j} {incr a} {
        lappend L "let opi$a = -(i(VLP$a)+i(VLB$a))" "print opi$a" "let opz$a = v(lo$a)" "print opz$a"
    }
    lappend L "option abstol=1e-12"
    lappend L "option method=gear"
    set hold [expr {[study::spec hold_time_ms]*1e-3}]
    lappend L "tran [expr {$hold/50}] [expr {$hold*1.01}]"
    for {set a 0} {$a < $i} {incr a} {
        lappend L "meas tran icp$a FIND i(VHP$a) AT=$hold" "meas tran icb$a FIND i(VHB$a) AT=$hold" \
                  "meas tran icz$a FIND v(ho$a) AT=$hold"
    }
    lappend L ".endc" ".end"
    return [dict create dyn $dyn static [join $L \n] cycles $cyc opv $opv icv $icv vdd $vdd]
}

# first crossing of level by column col after time t0 in direction dir (1 up, 0 down)
proc sc::cross {data col level t0 dir} {
    set pt {}; set pv {}
    foreach row $data {
        set t [lindex $row 0]; set v [lindex $row $col]
        if {$pt ne "" && $t > $t0} {
            if {($dir && $pv < $level && $v >= $level) || (!$dir && $pv > $level && $v <= $level)} {
                return [expr {$pt + ($level-$pv)*($t-$pt)/($v-$pv)}]
            }
        }
        set pt $t; set pv $v
    }
    error "no crossing of $level (dir $dir) after $t0 in column $col"
}

proc sc::integral {data col t0 t1} {
    set s 0.0; set pt {}; set pv {}
    foreach row $data {
        set t [lindex $row 0]; set v [lindex $row $col]
        if {$pt ne "" && $t > $t0 && $pt < $t1} {
            set a [expr {max($pt,$t0)}]; set b [expr {min($t,$t1)}]
            # linear interpolation of the ends
            set va [expr {$pv + ($v-$pv)*($a-$pt)/($t-$pt)}]
            set vb [expr {$pv + ($v-$pv)*($b-$pt)/($t-$pt)}]
            set s [expr {$s + ($va+$vb)/2.0*($b-$a)}]
        }
        set pt $t; set pv $v
    }
    return $s
}

# Run the independent decks of several cells/corners, [::T::jobs] at a time.
# jobs: list of {cell corner}; returns a dict key -> figures.
proc sc::run_all {jobs pdkpath} {
    set running 0; set pend {}
    foreach j $jobs {
        lassign $j cell corner
        set dir [file join $sc::out indep [dict get $cell key]_$corner]
        file mkdir $dir
        dict set cell dir $dir
        set d [deck $cell $corner $pdkpath]
        foreach nm {dyn static} {
            set fh [open [file join $dir $nm.sp] w]; puts $fh [dict get $d $nm]; close $fh
            lappend pend [list $cell $corner $d $dir $nm]
        }
    }
    set rd [file join $::T(root) scripts study rundeck.tcl]
    set ::sc::running 0; set ::sc::errs {}
    foreach p $pend {
        while {$::sc::running >= [::T::jobs]} { vwait ::sc::running }
        lassign $p cell corner d dir nm
        set ch [open "|[list [info nameofexecutable] $rd $dir $nm] 2>@1" r]
        fconfigure $ch -blocking 0
        set ::sc::buf($ch) ""
        fileevent $ch readable [list sc::done $ch $dir]
        incr ::sc::running
    }
    while {$::sc::running > 0} { vwait ::sc::running }
    if {[llength $::sc::errs]} { error "independent decks failed: [join $::sc::errs {; }]" }
    set res {}
    foreach p $pend {
        lassign $p cell corner d dir nm
        if {$nm eq "dyn"} { dict set res [dict get $cell key]_$corner [figures $cell $d $dir] }
    }
    return $res
}
proc sc::done {ch dir} {
    append ::sc::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} e]} { lappend ::sc::errs "$dir: $::sc::buf($ch) $e" }
    unset ::sc::buf($ch)
    incr ::sc::running -1
}

proc sc::figures {cell d dir} {
    set mm {}
    foreach nm {dyn static} {
        set fh [open [file join $dir $nm.log]]; set mm [dict merge $mm [spice::measures [read $fh]]]; close $fh
    }
    set vdd [dict get $d vdd]; set S [study::spec study_step]
    set fh [open [file join $dir wave.txt]]; set data {}
    while {[gets $fh l] >= 0} {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        # wrdata: time value pairs, one pair per vector
        set row [list [lindex $w 0]]
        foreach {t v} $w { lappend row $v }
        lappend data $row
    }
    close $fh
    set out [dict get $cell output]
    set m [dict get $cell threshold]
    set rise {}; set fall {}; set prise {}; set pfall {}; set en {}; set k 0; set col 1
    set h [expr {$vdd/2.0}]
    foreach cy [dict get $d cycles] {
        lassign $cy cname p tr tf xr xf
        # columns of this instance: ramp and pin of each input in cycle order,
        # then output and supplies
        set cr {}; set cp {}
        foreach in $p { dict set cr $in $col; dict set cp $in [expr {$col+1}]; incr col 2 }
        set co $col; set cvp [expr {$col+1}]; set cb [expr {$col+2}]; incr col 3
        set tx [cross $data [dict get $cr $xr] $h 0 1]; set to [cross $data $co $h $tx 1]
        set px [cross $data [dict get $cp $xr] $h 0 1]
        lappend rise [list "$xr rise ($cname)" [expr {($to-$tx)*1e12}]]
        lappend prise [list "$xr rise ($cname)" [expr {($to-$px)*1e12}]]
        set t0f [expr {([lindex $tf [lsearch -exact $p $xf]] - 0.5)*1e-9}]
        set tfi [cross $data [dict get $cr $xf] $h $t0f 0]; set tfo [cross $data $co $h $tfi 0]
        set pfi [cross $data [dict get $cp $xf] $h $t0f 0]
        lappend fall [list "$xf fall ($cname)" [expr {($tfo-$tfi)*1e12}]]
        lappend pfall [list "$xf fall ($cname)" [expr {($tfo-$pfi)*1e12}]]
        set tcyc [expr {(1 + 2*[llength $p]*$S - 0.1)*1e-9}]
        set q [expr {[integral $data $cvp 0.9e-9 $tcyc] + [integral $data $cb 0.9e-9 $tcyc]}]
        lappend en [expr {-$q*$vdd*1e15/2}]
        incr k
    }
    set leak {}; set margins {}; set j 0
    set ins [dict get $cell inputs]
    foreach bits [dict get $d opv] {
        set z [expr {[tcl::mathop::+ {*}$bits] >= $m}]
        set zv [dict get $mm opz$j]
        lappend leak [list "[join $ins {}]=[join $bits {}] $out=$z" [expr {[dict get $mm opi$j]*$vdd*1e12}]]
        lappend margins [expr {$z ? $zv : $vdd - $zv}]
        incr j
    }
    set i 0; set released 0; set partial 0
    foreach s [dict get $d icv] {
        lassign $s bits z
        set zv [dict get $mm icz$i]
        if {[dict get $cell kind] eq "th"} {
            set ic [expr {-([dict get $mm icp$i] + [dict get $mm icb$i])}]
            lappend leak [list "[join $ins {}]=[join $bits {}] $out=$z" [expr {$ic*$vdd*1e12}]]
            lappend margins [expr {$z ? $zv : $vdd - $zv}]
        } elseif {$z} {
            incr partial
            if {$zv < 0.1*$vdd} { incr released }
        }
        incr i
    }
    return [dict create rise $rise fall $fall pin_rise $prise pin_fall $pfall energy [study::mean $en] leak $leak \
        margins $margins released $released partial $partial \
        unit1 [dict get $mm unit1] unit2 [dict get $mm unit2]]
}

# the table's figures (a row of the study) against the independent ones;
# returns the list of disagreements (empty: all agree)
proc sc::near {a b kind} {
    lassign [dict get $sc::tol $kind] rel abs
    return [expr {abs($a-$b) <= max($rel*abs($b), $abs)}]
}
proc sc::compare {row ind area} {
    set bad {}
    set r [dict get $row results]; set cell [dict get $row cell]
    if {![near [dict get $cell area] $area area]} { lappend bad "area [dict get $cell area] vs $area" }
    set all [concat [dict get $ind rise] [dict get $ind fall]]
    if {![near [lindex [dict get $r worst] 1] [lindex [extreme_of $all max] 1] delay]} {
        lappend bad "stage worst [lindex [dict get $r worst] 1] vs [lindex [extreme_of $all max] 1]"
    }
    foreach edge {rise fall pin_rise pin_fall} {
        set im [study::mean [lmap x [dict get $ind $edge] {lindex $x 1}]]
        if {![near [dict get $r ${edge}_mean] $im delay]} { lappend bad "$edge mean [dict get $r ${edge}_mean] vs $im" }
    }
    foreach edge {rise fall pin_rise pin_fall} {
        set il [dict get $ind $edge]
        lassign [dict get $r ${edge}_worst] tn tv
        lassign [extreme_of $il max] in iv
        if {![near $tv $iv delay]} { lappend bad "$edge delay $tv vs $iv" }
        # the named worst arc is an arc of this edge (a swapped edge names the other's)
        if {[lsearch -exact -index 0 $il $tn] < 0} { lappend bad "$edge worst arc '$tn' is no $edge arc of the independent bench" }
        # the arc is compared when the runner-up is clearly apart
        set rest [lsearch -all -inline -not -exact -index 0 $il $in]
        lassign [extreme_of $rest max] - second
        if {$tn ne $in && ![near $second $iv delay]} { lappend bad "$edge worst arc '$tn' vs '$in'" }
        # and every arc by name
        foreach a [dict get $r $edge] {
            lassign $a an av
            set k [lsearch -exact -index 0 $il $an]
            if {$k < 0} { lappend bad "$edge arc '$an' has no independent twin"; continue }
            if {![near $av [lindex $il $k 1] delay]} { lappend bad "$edge arc '$an' $av vs [lindex $il $k 1]" }
        }
    }
    if {![near [dict get $r energy] [dict get $ind energy] energy]} {
        lappend bad "energy [dict get $r energy] vs [dict get $ind energy]"
    }
    set il [dict get $ind leak]
    foreach which {min max} {
        lassign [dict get $r leak_$which] tn tv
        lassign [extreme_of $il $which] in iv
        if {![near $tv $iv leak]} { lappend bad "leakage $which $tv vs $iv" }
        # the state is compared when the runner-up is clearly apart
        set rest [lsearch -all -inline -not -exact -index 0 $il $in]
        lassign [extreme_of $rest $which] - second
        if {$tn ne $in && ![near $second $iv leak]} { lappend bad "leakage $which state '$tn' vs '$in'" }
    }
    set imean [study::mean [lmap x $il {lindex $x 1}]]
    if {![near [dict get $r leak_mean] $imean leak]} { lappend bad "leakage mean [dict get $r leak_mean] vs $imean" }
    if {[dict get $cell kind] eq "th"} {
        set im [tcl::mathfunc::min {*}[dict get $ind margins]]
        if {![near [lindex [dict get $r hold_min] 1] $im hold]} {
            lappend bad "hold margin [lindex [dict get $r hold_min] 1] vs $im"
        }
    } else {
        if {[dict get $r hold_released] != [dict get $r hold_partial] || \
            [dict get $ind released] != [dict get $ind partial]} {
            lappend bad "majority gate: released [dict get $r hold_released]/[dict get $r hold_partial] vs [dict get $ind released]/[dict get $ind partial]"
        }
    }
    return $bad
}
# the test's own least/greatest (not study::extreme)
proc sc::extreme_of {pairs which} {
    set s [lsort -real -index 1 $pairs]
    return [expr {$which eq "min" ? [lindex $s 0] : [lindex $s end]}]
}

proc sc::read_row {dir key corner} {
    set f [file join $dir ${key}_$corner.dict]
    if {![file exists $f]} { error "the study wrote no $f" }
    set fh [open $f]; set d [read $fh]; close $fh
    return $d
}

# ---------------------------------------------------------------- independent hold strength
# The hold strength figure of the study (scripts/study/holdstrength.tcl)
# against a deck written here that finds it another way: each held state
# (1 .. m-1 inputs high, either output) set by .ic on the output and the
# state node (no reach sequence), the inputs at DC, and the current on the
# node rising as a staircase over the whole range, sc::hs_perdec steps a
# decade (finer than the study's grid), each held sc::hs_dwell ns, in one
# transient; the figure is the step in force when the output first crosses
# the half rail, read from the waveform here (wrdata).  The node of our
# cells comes from their cell.tcl (state_node) through sized::match, and the
# current goes in at the node's highest-numbered device terminal (the study
# uses the lowest); the kit equivalents' node is their output Z.  The
# default gmin of the model header (the study's trials run at 1e-21).  A
# dwell of 2 us a step is long against the node's charging at the currents
# these cells hold (tens of uA: 10 fF over 1 V in under 1 ns), not for a
# hold of pA: a figure under 1 nA here would be an upper bound only.
namespace eval sc {
    variable hs_perdec 40
    variable hs_dwell 2000.0
    # the study's figure and this bench's agree within this factor (its grid
    # step 8.4 %, this one's 5.9 %); a factor 2 is caught
    variable hs_tol 1.25
}
# the held states, written here: {bits z}
proc sc::hs_states {ins m} {
    set out {}
    set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set bits {}
        for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { lappend bits [expr {$v>>$b&1}] }
        set c [tcl::mathop::+ {*}$bits]
        if {$c >= 1 && $c < $m} { lappend out [list $bits 0] [list $bits 1] }
    }
    return $out
}
# our cell's netlist with its state node as the last port, written to dir;
# returns {file subckt ports node}
proc sc::hs_ournet {key name netlist dir} {
    source [file join $::T(root) cells $key cell.tcl]
    set sn [dict get $cell state_node]
    set ext [sized::load $netlist $name]
    lassign [sized::match [sized::load [file join $::T(root) cells $key $name.spice] $name] $ext] dm nm
    set base [dict get $nm $sn]
    set subs {}
    foreach d [dict get $ext devs] {
        foreach t [list [dict get $d d] [dict get $d g] [dict get $d s]] {
            if {[sized::base $t] eq $base && $t ni $subs} { lappend subs $t }
        }
    }
    set node [lindex [lsort -dictionary $subs] end]
    set t [slurp $netlist]
    regsub -all {\n\+} $t { } t
    set out {}; set ports {}
    foreach l [split $t \n] {
        if {[regexp "^\\.subckt $name (.*)\$" $l -> ps]} {
            set ports [concat [regexp -all -inline {\S+} $ps] [list $node]]
            set l ".subckt ${name}_sc [join $ports]"
        }
        lappend out $l
    }
    file mkdir $dir
    set f [file join $dir $key.spice]
    spit $f [join $out \n]
    return [list $f ${name}_sc $ports $node]
}
# cell: dict key name netlist ports output inputs threshold; kit: 1 for a
# kit equivalent (node = the output).  Returns the deck dict.
proc sc::hs_deck {cell corner kit dir} {
    set c [spice::corner $corner]; set vdd [dict get $c vdd]
    set ins [dict get $cell inputs]; set out [dict get $cell output]
    if {$kit} {
        set f [dict get $cell netlist]; set sub [dict get $cell name]; set ports [dict get $cell ports]; set node $out
    } else {
        lassign [hs_ournet [dict get $cell key] [dict get $cell name] [dict get $cell netlist] $dir] f sub ports node
    }
    set lo [study::spec study_hold_strength_lo]; set hi [study::spec study_hold_strength_hi]
    set K [expr {int(round(log10($hi/$lo)*$sc::hs_perdec))}]
    set t0 20.0; set T $sc::hs_dwell
    set pwl "0 0 ${t0}n 0"
    for {set k 0} {$k <= $K} {incr k} {
        set i [expr {$lo * pow(10.0, double($k)/$sc::hs_perdec)}]
        set ts [expr {$t0 + $k*$T}]
        if {$k > 0} { append pwl " ${ts}n [expr {$lo * pow(10.0, double($k-1)/$sc::hs_perdec)}]" }
        append pwl " [expr {$ts + 1.0}]n $i"
    }
    set tend [expr {$t0 + ($K+1)*$T}]
    set L [list "* independent hold strength: [dict get $cell name] at $corner" [spice::header $corner] ".include \"$f\""]
    lappend L "VP p 0 $vdd"
    set sts [hs_states $ins [dict get $cell threshold]]
    set k 0; set vecs {}
    foreach s $sts {
        lassign $s bits z
        set map [dict create VPWR p VPB p VGND 0 VNB 0 $out o$k]
        foreach in $ins b $bits { lappend L "VI${in}_$k i${in}_$k 0 [expr {$b*$vdd}]"; dict set map $in i${in}_$k }
        set nn [expr {$kit ? "o$k" : "n$k"}]
        if {!$kit} { dict set map $node $nn }
        lappend L "X$k [lmap p $ports {dict get $map $p}] $sub"
        set high [expr {$kit ? $z : !$z}]
        lappend L [expr {$high ? "IH$k $nn 0 PWL($pwl)" : "IH$k 0 $nn PWL($pwl)"}]
        lappend L ".ic v(o$k)=[expr {$z*$vdd}]"
        if {!$kit} { lappend L ".ic v($nn)=[expr {$high*$vdd}]" }
        lappend vecs v(o$k)
        incr k
    }
    lappend L ".control" "option method=gear" "tran [expr {$T/20}]n ${tend}n 0 [expr {$T/4}]n"
    lappend L "wrdata [file join $dir wave.txt] [join $vecs]" ".endc" ".end"
    return [dict create deck [join $L \n] states $sts t0 $t0 T $T K $K vdd $vdd lo $lo]
}
# {state figure} a held state: figure {value I} | {above hi} | {below lo}
proc sc::hs_figures {cell d dir} {
    set data {}
    foreach l [split [slurp [file join $dir wave.txt]] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set row [list [lindex $w 0]]
        foreach {t v} $w { lappend row $v }
        lappend data $row
    }
    set vdd [dict get $d vdd]; set out {}; set k 0
    set ins [dict get $cell inputs]
    foreach s [dict get $d states] {
        lassign $s bits z
        set name "[join $ins {}]=[join $bits {}] [dict get $cell output]=$z"
        set tx {}
        foreach row $data {
            set v [lindex $row [expr {$k+1}]]
            if {($z && $v < $vdd/2) || (!$z && $v > $vdd/2)} { set tx [lindex $row 0]; break }
        }
        if {$tx eq ""} {
            lappend out [list $name [list above [study::spec study_hold_strength_hi]]]
        } else {
            set st [expr {int(floor(($tx*1e9 - [dict get $d t0]) / [dict get $d T]))}]
            if {$st < 0} { error "$name: the output left its held value before the current came on ($tx s)" }
            if {$st == 0} {
                lappend out [list $name [list below [dict get $d lo]]]
            } else {
                lappend out [list $name [list value [expr {[dict get $d lo] * pow(10.0, double($st)/$sc::hs_perdec)}]]]
            }
        }
        incr k
    }
    return $out
}
# run the independent hold strength decks, [::T::jobs] at a time; jobs {cell corner kit}
proc sc::hs_run_all {jobs} {
    set pend {}
    foreach j $jobs {
        lassign $j cell corner kit
        set dir [file join $sc::out hsind [dict get $cell key]_$corner]
        file delete -force $dir; file mkdir $dir
        set d [hs_deck $cell $corner $kit $dir]
        spit [file join $dir hs.sp] [dict get $d deck]
        lappend pend [list $cell $corner $d $dir]
    }
    set rd [file join $::T(root) scripts study rundeck.tcl]
    set ::sc::running 0; set ::sc::errs {}
    foreach p $pend {
        while {$::sc::running >= [::T::jobs]} { vwait ::sc::running }
        lassign $p cell corner d dir
        set ch [open "|[list [info nameofexecutable] $rd $dir hs] 2>@1" r]
        fconfigure $ch -blocking 0
        set ::sc::buf($ch) ""
        fileevent $ch readable [list sc::done $ch $dir]
        incr ::sc::running
    }
    while {$::sc::running > 0} { vwait ::sc::running }
    if {[llength $::sc::errs]} { error "independent hold strength decks failed: [join $::sc::errs {; }]" }
    set res {}
    foreach p $pend {
        lassign $p cell corner d dir
        dict set res [dict get $cell key]_$corner [hs_figures $cell $d $dir]
    }
    return $res
}
# the test's own order of figures: below < value < above
proc sc::hs_key {f} {
    lassign $f kind v
    return [expr {$kind eq "below" ? -1.0 : ($kind eq "above" ? 1e9 : $v)}]
}
proc sc::hs_near {f g} {
    if {[lindex $f 0] ne [lindex $g 0]} { return 0 }
    if {[lindex $f 0] ne "value"} { return 1 }
    set r [expr {[lindex $f 1] / [lindex $g 1]}]
    return [expr {$r <= $sc::hs_tol && $r >= 1.0/$sc::hs_tol}]
}
# the study row's hold strength against the independent figures (ind: list
# of {state figure}, empty for a row with no held state); returns the
# disagreements
proc sc::hs_compare {row ind} {
    set bad {}
    set r [dict get $row results]
    if {![dict exists $r hs]} { return [list "no hold strength in the row"] }
    set h [dict get $r hs]
    if {![llength $ind]} {
        if {[dict get $h applies] ne "no"} { lappend bad "a row with no held state has a hold strength" }
        return $bad
    }
    if {[dict get $h applies] ne "yes"} { return [list "no hold strength for a row with [llength $ind] held states"] }
    set mine [dict get $h states]
    if {[lsort [lmap x $mine {lindex $x 0}]] ne [lsort [lmap x $ind {lindex $x 0}]]} {
        lappend bad "states {[lmap x $mine {lindex $x 0}]} vs {[lmap x $ind {lindex $x 0}]}"
        return $bad
    }
    foreach x $mine {
        lassign $x st f
        set g [lindex [lsearch -exact -index 0 -inline $ind $st] 1]
        if {![hs_near $f $g]} { lappend bad "$st: $f vs $g" }
    }
    # the least and its state
    lassign [lindex $ind 0] ist ig
    foreach x [lrange $ind 1 end] {
        if {[hs_key [lindex $x 1]] < [hs_key $ig]} { lassign $x ist ig }
    }
    lassign [dict get $h least] tst tf
    if {![hs_near $tf $ig]} { lappend bad "least $tf vs $ig" }
    if {$tst ne $ist} {
        # another state is allowed only as close as the tolerance
        set g [lindex [lsearch -exact -index 0 -inline $ind $tst] 1]
        if {$g eq "" || ![hs_near $g $ig]} { lappend bad "least state '$tst' vs '$ist'" }
    }
    return $bad
}

# ---------------------------------------------------------------- the kit's rows, written here
# The issue's kit rows: the kit's maj3_1 as extracted from its layout, and
# the kit equivalents of our gates written from the issue's formulas
#   TH23 = maj3_1(Z, or3_1(A,B,C), maj3_1(A,B,C))
#   TH22 = maj3_1(A, B, Z)
#   TH12 = or2_1(A, B)
# each instance: kit cell (short name), its inputs A B C in order, its output.
namespace eval sc {
    variable kitdefs {
        maj3x    {kind maj m 2 ins {A B C} out X insts {}}
        kit_th23 {kind th m 2 ins {A B C} out Z insts {{or3_1 {A B C} n1} {maj3_1 {A B C} n2} {maj3_1 {Z n1 n2} Z}}}
        kit_th22 {kind th m 2 ins {A B} out Z insts {{maj3_1 {A B Z} Z}}}
        kit_th12 {kind th m 1 ins {A B} out Z insts {{or2_1 {A B} Z}}}
    }
}
# an extracted kit cell (BUILD/kit/<cell>/<cell>.rc.spice), its .subckt renamed
# <cell>_ind; returns {text ports}
proc sc::kit_sub {short} {
    set kc sky130_fd_sc_hd__$short
    set f [file join $::T(build) kit $kc $kc.rc.spice]
    if {![file exists $f]} { error "no extracted kit cell $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp -line "^\\.subckt $kc (\[^\n\]*)\$" $t -> ports]} { error "no .subckt $kc in $f" }
    regsub -line "^\\.subckt $kc " $t ".subckt ${kc}_ind " t
    return [list $t [regexp -all -inline {\S+} $ports]]
}
# the cell dict of the independent bench for a kit row, its netlist written
# to $sc::out/kit/<key>.spice; also returns the area (sum of kit LEF SIZEs)
proc sc::kit_cell {key pdkpath} {
    set d [dict get $sc::kitdefs $key]
    set lef [file join $pdkpath libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set dir [file join $sc::out kit]
    file mkdir $dir
    set net [file join $dir $key.spice]
    set ins [dict get $d ins]
    if {$key eq "maj3x"} {
        lassign [kit_sub maj3_1] t ports
        set fh [open $net w]; puts $fh $t; close $fh
        return [list [dict create key $key name sky130_fd_sc_hd__maj3_1_ind netlist $net ports $ports \
            output X kind maj inputs $ins threshold 2] [lef_size $lef sky130_fd_sc_hd__maj3_1]]
    }
    set text {}; set area 0.0; set seen {}
    # ports in another order than our cells' (instances connect by name)
    set ports [concat Z VPWR VGND VPB VNB [lreverse $ins]]
    set body [list ".subckt ind_$key [join $ports]"]
    set k 0
    foreach i [dict get $d insts] {
        lassign $i short args o
        lassign [kit_sub $short] t kp
        if {$short ni $seen} { lappend seen $short; lappend text $t }
        set area [expr {$area + [lef_size $lef sky130_fd_sc_hd__$short]}]
        set map [dict create VGND VGND VNB VNB VPB VPB VPWR VPWR X $o]
        foreach p {A B C} a $args { if {$a ne ""} { dict set map $p $a } }
        lappend body "Xk$k [lmap p $kp {dict get $map $p}] sky130_fd_sc_hd__${short}_ind"
        incr k
    }
    lappend body ".ends"
    set fh [open $net w]; puts $fh [join $text \n]; puts $fh [join $body \n]; close $fh
    return [list [dict create key $key name ind_$key netlist $net ports $ports output Z \
        kind th inputs $ins threshold [dict get $d m]] $area]
}

# ---------------------------------------------------------------- unit tests
test study/extreme-both-orders {
    foreach pairs [list {{a 1.0} {b 3.0} {c 2.0}} {{c 2.0} {b 3.0} {a 1.0}} {{b 3.0} {a 1.0} {c 2.0}}] {
        expect_eq [study::extreme $pairs max] {b 3.0} "max of $pairs"
        expect_eq [study::extreme $pairs min] {a 1.0} "min of $pairs"
    }
    expect_eq [study::extreme {{x -2} {y -5}} min] {y -5} "min of negatives"
    expect_eq [study::extreme {{y -5} {x -2}} max] {x -2} "max of negatives"
    if {![catch {study::extreme {} max}]} { error "an empty list must be an error" }
    if {![catch {study::extreme {{a 1}} mid}]} { error "'mid' must be an error" }
}

test study/sc-extreme-both-orders {
    # the independent check's own choice, same cases
    foreach pairs [list {{a 1.0} {b 3.0}} {{b 3.0} {a 1.0}}] {
        expect_eq [sc::extreme_of $pairs max] {b 3.0} "max"
        expect_eq [sc::extreme_of $pairs min] {a 1.0} "min"
    }
}

test study/mean {
    expect_near [study::mean {1 2 3 10}] 4.0 0 1e-12 "mean"
    if {![catch {study::mean {}}]} { error "mean of nothing must be an error" }
}

test study/spice-numbers-and-kit-units {
    expect_near [study::spicenum 420000u] 0.42 1e-12 0 "420000u"
    expect_near [study::spicenum 1e+06u] 1.0 1e-12 0 "1e+06u"
    expect_near [study::spicenum 150000u] 0.15 1e-12 0 "150000u"
    expect_near [study::spicenum 0.65] 0.65 1e-12 0 "0.65"
    expect_near [study::spicenum 9.2f] 9.2e-15 1e-12 0 "9.2f"
    # the kit's maj3 netlist, read in place: widths come out in um
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set ws [lsort -unique -real [lmap d [study::subckt_devices $kit sky130_fd_sc_hd__maj3_1] {lindex $d 1}]]
    expect_eq $ws {0.42 0.65 1.0} "maj3 widths (um)"
    expect_true {[study::check_units $kit sky130_fd_sc_hd__maj3_1]} "kit units accepted"
    # widths in metres, or without the u, are refused
    set f [file join $sc::out units_m.spice]
    file mkdir $sc::out
    foreach {body} {
        "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42e-6 l=0.15e-6"
        "X1 a b c d sky130_fd_pr__nfet_01v8 w=420000 l=150000"
    } {
        set fh [open $f w]; puts $fh ".subckt t a b c d\n$body\n.ends"; close $fh
        if {![catch {study::check_units $f t}]} { error "units not refused: $body" }
    }
}

test study/states-and-sequences {
    set th [study::states th 2 3]
    expect_eq [llength $th] 11 "TH23 states"
    set maj [study::states maj 2 3]
    expect_eq [llength $maj] 8 "maj3 states"
    expect_true {[lsearch -exact $th {{0 0 1} 1}] >= 0 && [lsearch -exact $th {{0 0 1} 0}] >= 0} "held states of 001"
    expect_true {[lsearch -exact $th {{0 0 0} 1}] < 0 && [lsearch -exact $th {{1 1 0} 0}] < 0} "no impossible state"
    foreach s $th {
        lassign $s vals z
        set seq [study::reach_sequence $vals $z 2]
        expect_eq [study::follow th 2 3 $seq] [list $vals $z] "TH23 reaches $s"
        # the majority gate on the same sequence rests at its majority
        expect_eq [study::follow maj 2 3 $seq] [list $vals [expr {[tcl::mathop::+ {*}$vals] >= 2}]] "maj3 on $s"
    }
}

test study/arc-plan-edges {
    foreach kind {th maj} {
        set cell [dict create name t kind $kind threshold 2 inputs {A B C}]
        lassign [study::arc_plan $cell 3.0] events arcs cycles
        # 6 ordered pairs, then 6 orders of all three (the partial returns)
        expect_eq [llength $cycles] 12 "$kind cycles"
        expect_eq [llength $arcs] 24 "$kind arcs"
        foreach a $arcs {
            lassign $a t in v zdir k nm
            if {[regexp {cycle (.),(.)\)} $nm -> y x]} {
                if {$zdir} {
                    expect_eq [list $in $v] [list $x 1] "$kind rise arc $nm: the second input rising"
                } elseif {$kind eq "th"} {
                    expect_eq [list $in $v] [list $y 0] "th fall arc $nm: the last input falling"
                } else {
                    expect_eq [list $in $v] [list $x 0] "maj fall arc $nm: the input that breaks the majority"
                }
            } elseif {[regexp {return (.),(.),(.)\)} $nm -> p1 p2 p3]} {
                if {$zdir} {
                    expect_eq [list $in $v] [list $p2 1] "$kind rise arc $nm: the second input rising"
                } elseif {$kind eq "th"} {
                    expect_eq [list $in $v] [list $p3 0] "th fall arc $nm: the last input falling after two returned"
                } else {
                    expect_eq [list $in $v] [list $p2 0] "maj fall arc $nm: the second fall"
                }
            } else { error "arc $nm of no known cycle" }
        }
        # the independent bench's cycles name the same arcs
        set names {}
        foreach cy [sc::cycles [dict create kind $kind threshold 2 inputs {A B C}]] {
            lassign $cy cname p tr tf xr xf
            lappend names "$xr rise ($cname)" "$xf fall ($cname)"
        }
        expect_eq [lsort $names] [lsort [lmap a $arcs {lindex $a 5}]] "$kind arcs of both benches"
    }
}

test study/m-of-n-plans {
    expect_eq [study::orderings {A B C} 2] {{A B} {A C} {B A} {B C} {C A} {C B}} "ordered pairs"
    expect_eq [llength [study::states th 2 2]] 6 "TH22 states"
    expect_eq [llength [study::states th 1 2]] 4 "TH12 states (no hysteresis)"
    # TH22: rise when the second input rises, fall when the first-raised falls
    lassign [study::arc_plan [dict create name t kind th threshold 2 inputs {A B}] 3.0] events arcs cycles
    expect_eq [lmap a $arcs {lindex $a 5}] {{B rise (cycle A,B)} {A fall (cycle A,B)} {A rise (cycle B,A)} {B fall (cycle B,A)}} "TH22 arcs"
    # TH12: each input alone, then both (the first up sets, the last down resets)
    lassign [study::arc_plan [dict create name t kind th threshold 1 inputs {A B}] 3.0] events arcs cycles
    expect_eq [lmap a $arcs {lindex $a 5}] {{A rise (cycle A)} {A fall (cycle A)} {B rise (cycle B)} {B fall (cycle B)} {A rise (return A,B)} {B fall (return A,B)} {B rise (return B,A)} {A fall (return B,A)}} "TH12 arcs"
    foreach {m n} {2 2 1 2} {
        foreach st [study::states th $m $n] {
            lassign $st vals z
            expect_eq [study::follow th $m $n [study::reach_sequence $vals $z $m]] $st "TH$m$n reaches $st"
        }
    }
}

test study/lef-area {
    set f [file join $sc::out synth.lef]
    set fh [open $f w]
    puts $fh "MACRO big\n  SIZE 4.600 BY 5.440 ;\nEND big\nMACRO small\n  SIZE 0.460 BY 2.720 ;\nEND small"
    close $fh
    expect_near [lindex [study::lef_area $f big] 2] [expr {4.6*5.44}] 1e-12 0 "big"
    expect_near [lindex [study::lef_area $f small] 2] [expr {0.46*2.72}] 1e-12 0 "small"
    if {![catch {study::lef_area $f none}]} { error "a missing MACRO must be an error" }
}

# ---------------------------------------------------------------- hold strength, synthetic
# The bisection on a synthetic monotone function (flips at and above a
# threshold): it lands on the least grid current that flips, the grid
# current below it held (within one step of the threshold); "> hi" and
# "< lo" at the ends; n trials a state, n + 1 at an end.
proc sc::flips_at {thr i} { expr {$i >= $thr} }
test study/hs-bisection-synthetic {
    set lo [study::spec study_hold_strength_lo]; set hi [study::spec study_hold_strength_hi]
    set n [study::spec study_hold_strength_steps]
    set g [study::hs_grid $lo $hi $n]
    expect_eq [llength $g] [expr {(1 << $n) + 1}] "grid points"
    expect_near [lindex $g 0] $lo 1e-12 0 "grid bottom"; expect_near [lindex $g end] $hi 1e-12 0 "grid top"
    set step [expr {pow($hi/$lo, 1.0/(1 << $n))}]
    foreach thr {1.7e-12 4.2e-11 3.3e-9 1e-6 2.2326e-5 9.1e-5 6.5e-4 9.5e-4} {
        set r [study::hs_search [list sc::flips_at $thr] $lo $hi $n]
        lassign [dict get $r result] kind v held; set trials [dict get $r trials]
        expect_eq $kind value "threshold $thr"
        expect_true {$held < $thr && $v >= $thr} "threshold $thr lies in (held $held, figure $v]"
        expect_near [expr {$v / $held}] $step 1e-9 0 "one grid step between held and figure at $thr"
        # one more trial where the bisection ends at an end of the range
        set wt [expr {$thr > [lindex $g end-1] || $thr <= [lindex $g 1] ? $n + 1 : $n}]
        expect_eq $trials $wt "trials at $thr"
    }
    # exactly on a grid point: that point flips, the one below holds
    set thr [lindex $g 77]
    expect_eq [lrange [dict get [study::hs_search [list sc::flips_at $thr] $lo $hi $n] result] 0 1] [list value $thr] "a threshold on the grid"
    # the ends
    foreach {thr want wtrials} [list 5e-13 below [expr {$n+1}] $lo below [expr {$n+1}] \
            [expr {$lo*1.01}] value [expr {$n+1}] $hi value [expr {$n+1}] [expr {$hi*1.01}] above [expr {$n+1}] 1.0 above [expr {$n+1}]] {
        set r [study::hs_search [list sc::flips_at $thr] $lo $hi $n]
        lassign [dict get $r result] kind v held; set trials [dict get $r trials]
        expect_eq $kind $want "threshold $thr"
        expect_eq $trials $wtrials "trials at $thr"
        if {$want eq "below"} { expect_near $v $lo 1e-12 0 "< lo names lo" }
        if {$want eq "above"} { expect_near $v $hi 1e-12 0 "> hi names hi" }
    }
    expect_eq [lrange [dict get [study::hs_search [list sc::flips_at [expr {$lo*1.01}]] $lo $hi $n] result] 0 1] [list value [lindex $g 1]] "just above the bottom"
    # a threshold between two grid points of a coarser and a finer grid
    foreach nn {3 5 11} {
        set gg [study::hs_grid $lo $hi $nn]
        set thr [expr {sqrt([lindex $gg 3] * [lindex $gg 4])}]
        expect_eq [lrange [dict get [study::hs_search [list sc::flips_at $thr] $lo $hi $nn] result] 0 2] \
            [list value [lindex $gg 4] [lindex $gg 3]] "steps $nn"
    }
    # its text: no number that could be read as a measured one at the ends
    expect_true {[string match "> 1 mA*" [study::hs_text [list above $hi]]]} "> hi text"
    expect_true {[string match "< 1 pA*" [study::hs_text [list below $lo]]]} "< lo text"
    expect_eq [study::hs_text {value 2.2327e-05 2.05e-05}] "22.3 uA" "a value's text"
    # garbled steps and results are errors
    foreach bad {{0 1} {} {2} {x}} {
        if {![catch {study::hs_update [study::hs_start $lo $hi $n] $bad}]} { error "trial results {$bad} accepted" }
    }
    foreach args [list [list 0 $hi 8] [list $hi $lo 8] [list $lo $hi 0] [list $lo $hi x] [list x $hi 8]] {
        if {![catch {study::hs_grid {*}$args}]} { error "a grid of {$args} accepted" }
    }
    if {![catch {study::hs_result [study::hs_start $lo $hi $n]}]} { error "an unfinished bisection gave a result" }
    if {![catch {study::hs_text {value}}]} { error "a result without a value accepted" }
}

# the least over the held states, on unequal inputs in both orders; "< lo"
# below every figure and "> hi" above
test study/hs-least-both-orders {
    set a {{ABC=001 Z=0} {value 2.2e-05 2.0e-05}}
    set b {{ABC=010 Z=1} {value 8.9e-05 8.2e-05}}
    set c {{ABC=100 Z=0} {above 1e-3}}
    set d {{ABC=100 Z=1} {below 1e-12}}
    expect_eq [study::hs_least [list $a $b]] $a "least of a b"
    expect_eq [study::hs_least [list $b $a]] $a "least of b a"
    expect_eq [study::hs_least [list $c $b]] $b "a figure under > hi"
    expect_eq [study::hs_least [list $b $c]] $b "a figure under > hi, other order"
    expect_eq [study::hs_least [list $a $d]] $d "< lo under a figure"
    expect_eq [study::hs_least [list $d $a]] $d "< lo under a figure, other order"
    expect_eq [study::hs_least [list {s1 {value 5e-4 4e-4}} {s2 {above 1e-3}}]] {s1 {value 5e-4 4e-4}} "5e-4 under > 1e-3"
    expect_eq [study::hs_least [list {s2 {above 1e-3}} {s1 {value 5e-4 4e-4}}]] {s1 {value 5e-4 4e-4}} "other order"
    expect_eq [study::hs_least [list {s1 {value 1e-12 1e-12}} {s2 {below 1e-12}}]] {s2 {below 1e-12}} "< lo under the bottom's value"
    if {![catch {study::hs_least {}}]} { error "the least of nothing must be an error" }
    if {![catch {study::hs_least [list $a {s {value x}}]}]} { error "a garbled figure must be an error" }
    if {![catch {study::hs_least [list $a {s {odd 1e-6}}]}]} { error "an unknown kind must be an error" }
    # the independent bench's own order, same cases
    foreach {x y} [list $a $b $b $a $c $b $a $d $d $a] {
        set want [expr {[sc::hs_key [lindex $x 1]] < [sc::hs_key [lindex $y 1]] ? $x : $y}]
        expect_eq [study::hs_least [list $x $y]] $want "study and independent order agree on [lindex $x 0], [lindex $y 0]"
    }
}

test study/hs-held-states {
    expect_eq [study::held_states [dict create kind th threshold 2 inputs {A B C}]] \
        {{{0 0 1} 0} {{0 0 1} 1} {{0 1 0} 0} {{0 1 0} 1} {{1 0 0} 0} {{1 0 0} 1}} "TH23"
    expect_eq [llength [study::held_states [dict create kind th threshold 2 inputs {A B}]]] 4 "TH22"
    expect_eq [study::held_states [dict create kind th threshold 1 inputs {A B}]] {} "TH12: none"
    expect_eq [study::held_states [dict create kind maj threshold 2 inputs {A B C}]] {} "majority: none"
    expect_eq [lmap s [study::held_states [dict create kind th threshold 2 inputs {A B C}]] {lindex $s 0}] \
        [lmap s [sc::hs_states {A B C} 2] {lindex $s 0}] "the independent bench's held states"
    expect_eq [lindex [study::hs_applies [dict create kind maj threshold 2 inputs {A B C}]] 0] no "maj3: n/a"
    expect_eq [lindex [study::hs_applies [dict create kind th threshold 1 inputs {A B} key th12]] 0] no "TH12: n/a"
    expect_eq [study::hs_applies [dict create kind th threshold 2 inputs {A B} key kit_th22 output Z ours th22st]] {yes Z 0} "kit TH22: on Z"
    foreach key {th23st th23ss th23cg th23cglp th22st} {
        expect_eq [study::hs_applies [dict create kind th threshold 2 inputs {A B C} key $key]] {yes ZB 1} "$key: its ZB"
    }
}

# A trial's verdict: a flip at the half rail; a missing measure or a state
# not reached before the current is an error, never a verdict.
test study/hs-trial-verdicts {
    set c [dict create name t hs_inv 1]
    set m [dict create hsz0_0 1.8 hsn0_0 0.0 hsmin0 1.2 hsmax0 1.8]
    expect_eq [study::hs_flipped $c 1 $m 0 1.8] 0 "Z=1 drooping to 1.2 V holds"
    dict set m hsmin0 0.9
    expect_eq [study::hs_flipped $c 1 $m 0 1.8] 1 "Z=1 at the half rail flipped"
    set m0 [dict create hsz0_0 0.0 hsn0_0 1.8 hsmin0 0.0 hsmax0 0.95]
    expect_eq [study::hs_flipped $c 0 $m0 0 1.8] 1 "Z=0 past the half rail flipped"
    dict set m0 hsmax0 0.5
    expect_eq [study::hs_flipped $c 0 $m0 0 1.8] 0 "Z=0 at 0.5 V holds"
    foreach k {hsz0_0 hsn0_0 hsmin0 hsmax0} {
        if {![catch {study::hs_flipped $c 0 [dict remove $m0 $k] 0 1.8}]} { error "a missing $k gave a verdict" }
    }
    if {![catch {study::hs_flipped $c 0 [dict replace $m0 hsz0_0 1.7] 0 1.8}]} { error "an output not at its held 0 gave a verdict" }
    if {![catch {study::hs_flipped $c 0 [dict replace $m0 hsn0_0 0.2] 0 1.8}]} { error "a state node not high gave a verdict" }
    # the kit equivalents: the node is the output itself
    set k [dict create name k hs_inv 0]
    if {![catch {study::hs_flipped $k 1 [dict create hsz0_0 1.8 hsn0_0 0.0 hsmin0 1.8 hsmax0 1.8] 0 1.8}]} {
        error "a kit node read low under a held 1 gave a verdict"
    }
    expect_eq [study::hs_flipped $k 1 [dict create hsz0_0 1.8 hsn0_0 1.8 hsmin0 1.7 hsmax0 1.8] 0 1.8] 0 "kit Z=1 holds"
}

# The state node in every cell's netlist: the extracted net sized::match
# pairs with state_node, an added port of the renamed .subckt; a netlist
# whose state net has no twin is refused.
test study/hs-node-every-cell {
    foreach key {th23st th23ss th23cg th23cglp th22st} {
        set c [study::ourcell $key rc $::T(build)]
        set h [study::hs_node $c [file join $sc::out hsnode]]
        set t [slurp [dict get $h hs_include]]
        expect_true {[regexp -line "^\\.subckt [dict get $c name]__hs (.*)\$" $t -> ps]} "$key: renamed .subckt"
        expect_eq [lindex $ps end] [dict get $h hs_node] "$key: the node is the last port"
        lassign [sc::hs_ournet $key [dict get $c name] [dict get $c netlist] [file join $sc::out hsnode_sc]] f sub ports node
        expect_eq [sized::base [dict get $h hs_node]] [sized::base $node] "$key: the study's and the independent node are one net"
        # the schematic itself: ZB by its name
        set s [study::ourcell $key schematic $::T(build)]
        expect_eq [dict get [study::hs_node $s [file join $sc::out hsnode_s]] hs_node] ZB "$key schematic: ZB"
    }
    # the extracted th23st with one device of the state net renamed away
    set c [study::ourcell th23st rc $::T(build)]
    set h [study::hs_node $c [file join $sc::out hsnode]]
    set base [sized::base [dict get $h hs_node]]
    set bad [file join $sc::out hsnode_bad.spice]
    spit $bad [string map [list "$base.t0 " "zz_cut.t0 "] [slurp [dict get $c netlist]]]
    dict set c netlist $bad
    if {![catch {study::hs_node $c [file join $sc::out hsnode_bad]} err]} { error "a netlist whose state net lost a device was accepted" }
    expect_true {[string match "*twin*" $err] || [string match "*match*" $err]} "says what did not match: $err"
}

# synthetic measures: results must pick the right worst/least/greatest in both orders
proc sc::synth {cell order} {
    set vdd 1.8; set cond [dict create vdd $vdd step 3.0]
    lassign [study::arc_plan $cell 3.0] events arcs cycles
    set mdyn {}
    # output levels from the model
    set vals {0 0 0}; set z 0; set j 0
    foreach e $events {
        lassign $e t in v
        lset vals [lsearch {A B C} $in] $v
        set z [study::next_z [dict get $cell kind] 2 $vals $z]
        dict set mdyn lvl$j [expr {$z*$vdd}]
        incr j
    }
    # arc delays: distinct values, reversed by order
    set n [llength $arcs]
    for {set j 0} {$j < $n} {incr j} {
        set d [expr {$order ? (100 + 10*$j) : (100 + 10*($n-1-$j))}]
        dict set mdyn arc$j [expr {$d*1e-12}]
        # pin-to-pin: less than the stage, in the other order
        set pd [expr {$order ? (50 + 7*($n-1-$j)) : (50 + 7*$j)}]
        dict set mdyn pin$j [expr {$pd*1e-12}]
    }
    for {set k 0} {$k < [llength $cycles]} {incr k} { dict set mdyn qp$k -1e-14; dict set mdyn qb$k 0 }
    set mstat {}
    set seqs [study::hold_sequences 3 2]
    set h 0
    foreach s $seqs {
        lassign $s vals zth
        lassign [study::follow [dict get $cell kind] 2 3 [study::reach_sequence $vals $zth 2]] fv z
        set lk [expr {$order ? (1 + $h) : (1 + [llength $seqs] - $h)}]
        set mg [expr {$order ? 1e-4*$h : 1e-4*([llength $seqs]-$h)}]
        dict set mstat hmin$h [expr {$z ? $vdd - $mg : 0}]
        dict set mstat hmax$h [expr {$z ? $vdd : $mg}]
        dict set mstat hend$h [expr {$z*$vdd}]
        foreach w {end mid} {
            dict set mstat ip$w$h [expr {-$lk*1e-12}]; dict set mstat ib$w$h 0
            dict set mstat ig$w$h [expr {$lk*1e-12}]; dict set mstat in$w$h 0
        }
        incr h
    }
    return [list $cond $mdyn $mstat]
}

test study/results-pick-worst-both-orders {
    set cell [dict create name t kind th threshold 2 inputs {A B C} output Z]
    foreach order {0 1} {
        lassign [sc::synth $cell $order] cond mdyn mstat
        set r [study::results $cell $cond $mdyn $mstat]
        # greatest delay per edge
        foreach edge {rise fall pin_rise pin_fall} {
            set vals [lmap x [dict get $r $edge] {lindex $x 1}]
            expect_near [lindex [dict get $r ${edge}_worst] 1] [tcl::mathfunc::max {*}$vals] 0 1e-9 "$edge worst, order $order"
            expect_true {[lindex [dict get $r ${edge}_worst] 1] > [tcl::mathfunc::min {*}$vals]} "$edge worst above least"
        }
        set all [lmap x [concat [dict get $r rise] [dict get $r fall]] {lindex $x 1}]
        expect_near [lindex [dict get $r worst] 1] [tcl::mathfunc::max {*}$all] 0 1e-9 "stage worst, order $order"
        foreach edge {rise fall pin_rise pin_fall} {
            set vals [lmap x [dict get $r $edge] {lindex $x 1}]
            expect_near [dict get $r ${edge}_mean] [expr {[tcl::mathop::+ {*}$vals]/double([llength $vals])}] 0 1e-9 "$edge mean, order $order"
            expect_true {[dict get $r ${edge}_mean] < [lindex [dict get $r ${edge}_worst] 1]} "$edge mean below its worst"
        }
        expect_true {abs([dict get $r pin_rise_mean] - [dict get $r rise_mean]) > 1} "pin-to-pin mean is not the stage mean"
        set lv [lmap x [dict get $r leak] {lindex $x 1}]
        expect_near [lindex [dict get $r leak_max] 1] [tcl::mathfunc::max {*}$lv] 0 1e-9 "leak max, order $order"
        expect_near [lindex [dict get $r leak_min] 1] [tcl::mathfunc::min {*}$lv] 0 1e-9 "leak min, order $order"
        expect_true {[lindex [dict get $r leak_max] 1] > [lindex [dict get $r leak_min] 1]} "leak max above min"
        set hv [lmap x [dict get $r holds] {lindex $x 1}]
        expect_near [lindex [dict get $r hold_min] 1] [tcl::mathfunc::min {*}$hv] 0 1e-12 "hold least margin, order $order"
        expect_true {[lindex [dict get $r hold_min] 1] < [tcl::mathfunc::max {*}$hv]} "hold least below greatest"
    }
}

# the verdict of a simulation gate run on a kit equivalent
test study/gate-verdict {
    set pass "sim: cell k\nsim: sim k: 21 steps x 5 corners (tt ss ff sf fs), 4 held states x 5.0 ms at tt ss: PASS in 6.1 s"
    set fail "sim: cell k\nsim: MISS corner tt t=35.100 ns step 3 inputs 01: expected 1 got 0.0 V\nsim: MISS corner ss t=35.100 ns step 3\nsim: sim k: 21 steps x 5 corners, 4 held states: FAIL, 2 misses (corners failing: tt ss; 0 in stimulus or model) in 6.1 s"
    expect_eq [lindex [study::gate_verdict $pass 0] 0] pass "a pass"
    lassign [study::gate_verdict $fail 1] v line first
    expect_eq $v fail "misses"
    expect_true {[string match "*FAIL, 2 misses*" $line]} "the results line"
    expect_eq $first "corner tt t=35.100 ns step 3 inputs 01: expected 1 got 0.0 V" "the first miss"
    # could not run: no results line, a FAIL: line, exit codes against the line
    expect_eq [lindex [study::gate_verdict "sim: cell k" 1] 0] error "no results line"
    expect_eq [lindex [study::gate_verdict "" 0] 0] error "no output"
    expect_eq [lindex [study::gate_verdict "sim: FAIL: netlist x is missing" 1] 0] error "the gate could not run"
    expect_eq [lindex [study::gate_verdict $pass 1] 0] error "PASS with exit 1"
    expect_eq [lindex [study::gate_verdict $fail 0] 0] error "FAIL with exit 0"
    expect_eq [lindex [study::gate_verdict "$pass\nsim: FAIL: corner ss did not run" 1] 0] error "a FAIL: line anywhere"
}

# the composites connect what the issue writes
test study/kit-formulas {
    expect_eq [study::kit_formula kit_th23] "maj3_1(Z, or3_1(A, B, C), maj3_1(A, B, C))" "TH23"
    expect_eq [study::kit_formula kit_th22] "maj3_1(A, B, Z)" "TH22"
    expect_eq [study::kit_formula kit_th12] "or2_1(A, B)" "TH12"
    expect_eq [study::kit_cells] {sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or2_1} "kit cells to extract"
    expect_eq [study::kit_rows] {maj3 maj3x kit_th23 kit_th22 kit_th12} "kit rows"
    # the model each composite is checked against: our cell of the same gate
    foreach {key gate ours insts} $study::composites {
        source [file join $::T(root) cells $ours cell.tcl]
        expect_eq [dict get $cell gate] $gate "$key checked against $ours"
    }
}

# a row that failed its check prints no figures and says why; a row with
# figures prints every column
test study/table-rows {
    set cell [dict create name t kind th threshold 2 inputs {A B C} output Z]
    lassign [sc::synth $cell 1] cond mdyn mstat
    dict set cond corner tt; dict set cond temp 25
    set r [study::results $cell $cond $mdyn $mstat]
    set hp {{{ABC=001 Z=0} {value 2.2e-05 2.0e-05}} {{ABC=001 Z=1} {above 1e-3}}}
    set r2 $r
    dict set r hs [dict create applies yes states $hp least [study::hs_least $hp] node ZB xnode zb.t0]
    dict set r2 hs [dict create applies no why "no held state (no hysteresis)"]
    set c1 [dict merge $cell [dict create label ours area 1.0]]
    set c2 [dict merge $cell [dict create name k label kit area 2.0 oursdef {name brthold__th23st_1} \
        check {fail {sim k: ...: FAIL, 3 misses} {corner tt step 3: expected 1 got 0}}]]
    set c3 [dict merge $c2 [dict create check {pass {sim k: ...: PASS in 1 s}}]]
    set t [study::table [list [dict create cell $c1 cond $cond results $r] \
        [dict create cell $c2 cond $cond results {}] [dict create cell $c3 cond $cond results $r2]]]
    set lines [split $t \n]
    set n [llength [study::table_header]]
    expect_eq [llength $lines] 4 "header and three rows"
    foreach l $lines { expect_eq [llength [split [string map {" | " \x01} $l] \x01]] $n "fields of: [string range $l 0 40]" }
    expect_true {[string match "*no figures: *FAIL, 3 misses*expected 1 got 0*" [lindex $lines 2]]} "the failed row says why"
    expect_true {![regexp { \| [0-9]+\.[0-9]} [lindex $lines 2]]} "and prints no figure"
    expect_true {[string match "*check*PASS*" [lindex $lines 3]]} "a passed row names its check"
    expect_true {[string match "* | 22 uA (ABC=001 Z=0)" [lindex $lines 1]]} "the hold strength column: [lindex $lines 1]"
    expect_true {[string match "* | n/a (no held state (no hysteresis))" [lindex $lines 3]]} "n/a and why: [lindex $lines 3]"
    if {![catch {study::hs_column [dict remove $r hs]}]} { error "a row without its hold strength printed" }
    foreach col {"stage rise mean ps" "stage fall mean ps" "pin-to-pin rise mean ps" "pin-to-pin fall mean ps" "leak min pW (least state)"} {
        expect_true {$col in [study::table_header]} "column $col"
    }
}

# ---------------------------------------------------------------- the real run
set ::sc::pdkpath [file join $env(PDK_ROOT) sky130A]
set ::sc::runout [file join $::sc::out run]

set ::sc::cells [sh make -s -C $::T(root) --no-print-directory print-cells]
set ::sc::kitkeys {maj3x kit_th23 kit_th22 kit_th12}
set ::sc::report [file join $::sc::out report study.txt]
test study/make-study-runs {
    if {![llength $::sc::cells]} { error "make print-cells names no cell" }
    file delete -force $::sc::runout $::sc::report
    sh make -C $::T(root) --no-print-directory study STUDY_OUT=$::sc::runout STUDY_REPORT=$::sc::report STUDY_JOBS=[::T::jobs]
    set want study.txt
    foreach key [concat $::sc::cells maj3 $::sc::kitkeys] {
        foreach corner [study::spec study_corners] { lappend want ${key}_$corner.dict }
    }
    foreach f $want {
        if {![file exists [file join $::sc::runout $f]]} { error "make study wrote no $f" }
    }
    set fh [open [file join $::sc::runout study.txt]]; set t [read $fh]; close $fh
    expect_true {[string match "*rc.spice (rc)*" $t]} "the table names the extracted netlist"
    expect_true {[string match "*kit SPICE*" $t] && [string match "*kit layout: Magic extraction*" $t]} "the two maj3 rows say where they come from"
    expect_true {[string match "*ideal nets*" $t] && [string match "*no routing area*" $t]} "the head says the kit wires and routing are not counted"
    expect_true {[regexp {\nhold strength: [^\n]*bisection[^\n]*n/a: the maj3_1 rows} $t]} "the head says how the hold strength is found and where it is n/a"
    expect_true {[string match "*| hold strength (least over the held states, state)\n*" $t]} "the hold strength column"
    # every row of the table has every column; every kit equivalent passed its check
    set n [llength [study::table_header]]
    set rows [lrange [split [string trim [string range $t [string first "\ncell | " $t]+1 end]] \n] 1 end]
    expect_eq [llength $rows] [expr {([llength $::sc::cells] + 5) * [llength [study::spec study_corners]]}] "table rows"
    foreach l $rows {
        expect_eq [llength [split [string map {" | " \x01} $l] \x01]] $n "fields of [lindex [split $l |] 0]"
        set hs [lindex [split [string map {" | " \x01} $l] \x01] end]
        if {[regexp {^(sky130_fd_sc_hd__maj3_1|kitx__maj3_1|brthold__th12_1|kitcomp__th12) } $l]} {
            expect_true {[string match "n/a (no held state*" $hs]} "n/a and why in [lindex [split $l |] 0]: $hs"
        } else {
            expect_true {[regexp {^[0-9.]+ [pnum]A \([A-Z]+=[01]+ Z=[01]\)$|^[<>] } $hs]} "a figure and its state in [lindex [split $l |] 0]: $hs"
        }
    }
    foreach key {kit_th23 kit_th22 kit_th12} {
        foreach corner [study::spec study_corners] {
            set row [sc::read_row $::sc::runout $key $corner]
            expect_eq [lindex [dict get $row cell check] 0] pass "$key function and hold check"
            expect_true {[llength [dict get $row results]]} "$key $corner has figures"
        }
    }
    # the report: the run's commit and date first, then the same table
    set fh [open $::sc::report]; set r [read $fh]; close $fh
    expect_true {[regexp {\n# run at commit [0-9a-f]{7,}[^\n]* on [0-9]{4}-[0-9]{2}-[0-9]{2} [0-9]{2}:[0-9]{2} UTC\n} $r]} "the report's commit and date"
    expect_true {[string first [string range $t [string first "\ncell | " $t] end] $r] > 0} "the report holds the table"
}

# The load on Z: the deck, the table's head, the committed report and the
# README must all say the same. The deck is read here line by line: exactly
# study_fanout instances of the load cell with their A on the output, and no
# capacitor on the output.
test study/load-deck-head-readme-agree {
    set cond [study::conditions tt $::sc::pdkpath]
    set cell [study::ourcell th23st rc $::T(build)]
    set deck [study::dyn_deck $cell $cond]
    set kit [file join $::sc::pdkpath libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set fh [open $kit]; set kt [read $fh]; close $fh
    set lc [study::spec study_load_cell]
    if {![regexp -line "^\\.subckt $lc (.*)\$" $kt -> lports]} { error "no $lc in the kit SPICE" }
    set ai [lsearch -exact [regexp -all -inline {\S+} $lports] A]
    set n 0
    foreach l [split $deck \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase x* [lindex $w 0]] && [lindex $w end] eq $lc && [lindex $w [expr {$ai+1}]] eq "dz"} { incr n }
        if {[string match -nocase c* [lindex $w 0]] && "dz" in [lrange $w 1 2]} { error "a capacitor on the output: $l" }
    }
    expect_eq $n [study::spec study_fanout] "load cells on the output in the deck"
    set words [study::load_words $cond]
    expect_true {[string match "[study::spec study_fanout] kit $lc inputs *" $words]} "the load's words name the count and the cell: $words"
    expect_true {[string match [format "*%.2f fF*" [expr {[sc::load_pf $::sc::pdkpath]*1000}]] $words]} "the load's words give the kit Liberty's figure"
    foreach {what f} [list "the test run's table" [file join $::sc::runout study.txt] "the committed report" [file join $::T(root) reports study study.txt] README [file join $::T(root) README.md]] {
        if {![file exists $f]} { error "$what is missing: $f" }
        set fh [open $f]; set t [read $fh]; close $fh
        regsub -all {\s+} $t { } t
        expect_true {[string first $words $t] >= 0} "$what says the load as the deck has it ($words)"
    }
}

# The case c-05 (tests/fixtures/c-05): the study's stage bench with the load
# the README names, on Magic's own R+C netlists (extract/<name>.rcraw.spice,
# what the .rc.spice of commit c2b3945 was) must give the case's worst stage
# delays within 2 %: six dynamic decks of the study's bench.
test study/c-05-stage-delays {
    set fh [open [file join $::T(root) tests fixtures c-05 stage_delays.csv]]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set want {}
    foreach r $rows {
        lassign [split $r ,] name corner net load ps
        if {$load eq "four kit inv_1 A inputs"} { lappend want [list $name $corner $ps] }
    }
    expect_eq [llength $want] 6 "rows of the case with the inverter load"
    set dir [file join $::T(scratch) study c05]
    file delete -force $dir
    set chans {}
    foreach w $want {
        lassign $w name corner ps
        set key {}
        foreach k $::sc::cells {
            source [file join $::T(root) cells $k cell.tcl]
            if {[dict get $cell name] eq $name} { set key $k }
        }
        if {$key eq ""} { error "no cell of CELLS is named $name" }
        set raw [file join $::T(build) cells $key extract $name.rcraw.spice]
        set cell [study::ourcell $key $raw $::T(build)]
        set d [file join $dir $key $corner]
        file mkdir $d
        set fh [open [file join $d dyn.sp] w]; puts $fh [study::dyn_deck $cell [study::conditions $corner $::sc::pdkpath]]; close $fh
        set fh [open [file join $d .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
        lappend chans [open "|sh -c {cd '$d' && exec ngspice -b -o dyn.log dyn.sp} 2>@1" r] [list $w $cell $d]
    }
    foreach {ch job} $chans { read $ch; if {[catch {close $ch} e]} { error "ngspice failed on [lindex $job 2]: $e" } }
    set bad {}
    foreach {ch job} $chans {
        lassign $job w cell d
        lassign $w name corner ps
        set fh [open [file join $d dyn.log]]; set log [read $fh]; close $fh
        foreach l [split $log \n] { if {[regexp -nocase {^\s*(error|.*fatal)} $l] || [regexp {failed} $l]} { error "ngspice reported a problem in $d: $l" } }
        lassign [study::delays $cell [study::conditions $corner $::sc::pdkpath] [spice::measures $log]] r f
        set got [lindex [study::extreme [concat $r $f] max] 1]
        set line [format "%s %s: %.1f ps, the case %.1f ps" $name $corner $got $ps]
        puts "     $line"
        if {abs($got - $ps) > 0.02 * $ps} { lappend bad $line }
    }
    if {[llength $bad]} { error [join $bad \n] }
}

test study/table-vs-independent-bench {
    set jobs {}; set areas {}
    foreach corner [study::spec study_corners] {
        foreach key [concat $::sc::cells maj3] {
            set row [sc::read_row $::sc::runout $key $corner]
            set c [dict get $row cell]
            lappend jobs [list [dict create key $key name [dict get $c name] netlist [dict get $c netlist] \
                ports [dict get $c ports] output [dict get $c output] kind [dict get $c kind] \
                inputs [dict get $c inputs] threshold [dict get $c threshold]] $corner]
        }
        # the kit rows from the kit's layouts: netlists written here
        foreach key $::sc::kitkeys {
            lassign [sc::kit_cell $key $::sc::pdkpath] kc area
            dict set areas $key $area
            lappend jobs [list $kc $corner]
        }
    }
    set ::sc::ind [sc::run_all $jobs $::sc::pdkpath]
    set ::sc::kitareas $areas
    set bad {}
    foreach corner [study::spec study_corners] {
        foreach key [concat $::sc::cells maj3 $::sc::kitkeys] {
            set row [sc::read_row $::sc::runout $key $corner]
            set c [dict get $row cell]
            if {$key in $::sc::kitkeys} {
                set area [dict get $areas $key]
            } elseif {$key eq "maj3"} {
                set area [sc::lef_size [file join $::sc::pdkpath libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] [dict get $c name]]
            } else {
                set area [sc::lef_size [file join $::T(build) cells $key [dict get $c name].lef] [dict get $c name]]
            }
            if {![llength [dict get $row results]]} { lappend bad "$key $corner: no figures in the table"; continue }
            set ind [dict get $::sc::ind ${key}_$corner]
            foreach b [sc::compare $row $ind $area] { lappend bad "$key $corner: $b" }
            if {abs([dict get $ind unit1] - [dict get $ind unit2]) > 1e-6*abs([dict get $ind unit2])} {
                lappend bad "$corner: w=420000u gives [dict get $ind unit1] A, w=0.42 gives [dict get $ind unit2] A"
            }
        }
    }
    if {[llength $bad]} { error [join $bad \n] }
}

# the comparison catches a factor 2, a swapped edge, a least for a greatest
proc sc::planted_cases {row} {
    set r [dict get $row results]
    return [dict create \
        rise-halved   [list results rise_worst [list [lindex [dict get $r rise_worst] 0] [expr {[lindex [dict get $r rise_worst] 1]/2}]]] \
        fall-doubled  [list results fall_worst [list [lindex [dict get $r fall_worst] 0] [expr {[lindex [dict get $r fall_worst] 1]*2}]]] \
        edges-swapped [list results rise_worst [dict get $r fall_worst]] \
        pin-rise-halved [list results pin_rise_worst [list [lindex [dict get $r pin_rise_worst] 0] [expr {[lindex [dict get $r pin_rise_worst] 1]/2}]]] \
        pin-edges-swapped [list results pin_fall_worst [dict get $r pin_rise_worst]] \
        pin-for-stage [list results fall_worst [dict get $r pin_fall_worst]] \
        stage-worst-least [list results worst [study::extreme [concat [dict get $r rise] [dict get $r fall]] min]] \
        rise-mean-doubled [list results rise_mean [expr {[dict get $r rise_mean]*2}]] \
        energy-halved [list results energy [expr {[dict get $r energy]/2}]] \
        leak-min-for-max [list results leak_max [dict get $r leak_min]] \
        leak-max-for-min [list results leak_min [dict get $r leak_max]] \
        leak-mean-doubled [list results leak_mean [expr {[dict get $r leak_mean]*2}]] \
        area-doubled  [list cell area [expr {[dict get $row cell area]*2}]] \
        pin-rise-mean-doubled [list results pin_rise_mean [expr {[dict get $r pin_rise_mean]*2}]] \
        pin-fall-mean-halved [list results pin_fall_mean [expr {[dict get $r pin_fall_mean]/2}]] \
        pin-means-swapped [list results pin_rise_mean [dict get $r pin_fall_mean]] \
        stage-means-swapped [list results fall_mean [dict get $r rise_mean]] \
        pin-mean-for-stage-mean [list results rise_mean [dict get $r pin_rise_mean]] \
        leak-min-halved [list results leak_min [list [lindex [dict get $r leak_min] 0] [expr {[lindex [dict get $r leak_min] 1]/2}]]] \
        hold-halved   [list results hold_min [list [lindex [dict get $r hold_min] 0] [expr {[lindex [dict get $r hold_min] 1]/2}]]]]
}
test study/compare-catches-planted-errors {
    if {![info exists ::sc::ind]} { error "the independent bench did not run" }
    set missed {}
    # one of our cells, then the kit equivalent of TH23 (kit layouts)
    foreach {key area} [list th23st {} kit_th23 [dict get $::sc::kitareas kit_th23]] {
        set row [sc::read_row $::sc::runout $key tt]
        set ind [dict get $::sc::ind ${key}_tt]
        if {$area eq ""} {
            set area [sc::lef_size [file join $::T(build) cells $key [dict get $row cell name].lef] [dict get $row cell name]]
        }
        expect_eq [sc::compare $row $ind $area] {} "unchanged $key row"
        dict for {nm c} [sc::planted_cases $row] {
            set row2 $row
            dict set row2 {*}$c
            if {![llength [sc::compare $row2 $ind $area]]} { lappend missed "$key $nm" }
        }
    }
    # the majority gate's release: a table that says it held must fail
    set klef [file join $::sc::pdkpath libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    foreach key {maj3 maj3x} {
        set mrow [sc::read_row $::sc::runout $key tt]
        set marea [sc::lef_size $klef sky130_fd_sc_hd__maj3_1]
        expect_eq [sc::compare $mrow [dict get $::sc::ind ${key}_tt] $marea] {} "unchanged $key row"
        dict set mrow results hold_released 0
        if {![llength [sc::compare $mrow [dict get $::sc::ind ${key}_tt] $marea]]} { lappend missed $key-no-release }
    }
    # the kit-layout maj3 against the kit-SPICE one's figures: a row that
    # took the other netlist fails
    set mrow [sc::read_row $::sc::runout maj3x tt]
    dict set mrow results [dict get [sc::read_row $::sc::runout maj3 tt] results]
    if {![llength [sc::compare $mrow [dict get $::sc::ind maj3x_tt] [sc::lef_size $klef sky130_fd_sc_hd__maj3_1]]]} {
        lappend missed maj3x-with-kit-spice-figures
    }
    if {[llength $missed]} { error "not caught: $missed" }
}

# ---------------------------------------------------------------- the hold strength of the real run
# Every row's hold strength against the independent staircase bench
# (sc::hs_*): every held state's figure within sc::hs_tol, the least and its
# state; rows with no held state n/a on both sides.
test study/hold-strength-vs-independent-bench {
    set jobs {}
    foreach corner [study::spec study_corners] {
        foreach key [concat $::sc::cells maj3 $::sc::kitkeys] {
            set c [dict get [sc::read_row $::sc::runout $key $corner] cell]
            if {$key in {kit_th23 kit_th22}} {
                lappend jobs [list [lindex [sc::kit_cell $key $::sc::pdkpath] 0] $corner 1]
            } elseif {[dict get $c kind] eq "th" && [llength [sc::hs_states [dict get $c inputs] [dict get $c threshold]]] && $key ni $::sc::kitkeys} {
                lappend jobs [list [dict create key $key name [dict get $c name] netlist [dict get $c netlist] \
                    ports [dict get $c ports] output [dict get $c output] inputs [dict get $c inputs] \
                    threshold [dict get $c threshold]] $corner 0]
            }
        }
    }
    set ::sc::hsind [sc::hs_run_all $jobs]
    set bad {}; set shown {}
    foreach corner [study::spec study_corners] {
        foreach key [concat $::sc::cells maj3 $::sc::kitkeys] {
            set row [sc::read_row $::sc::runout $key $corner]
            if {![llength [dict get $row results]]} { lappend bad "$key $corner: no figures in the table"; continue }
            set ind [expr {[dict exists $::sc::hsind ${key}_$corner] ? [dict get $::sc::hsind ${key}_$corner] : {}}]
            foreach b [sc::hs_compare $row $ind] { lappend bad "$key $corner: $b" }
            lappend shown "$key $corner: [study::hs_column [dict get $row results]]"
        }
    }
    # the cells that hold a state: a figure each, never n/a
    foreach key $::sc::cells {
        source [file join $::T(root) cells $key cell.tcl]
        if {[dict get $cell threshold] < 2} continue
        foreach corner [study::spec study_corners] {
            set h [dict get [sc::read_row $::sc::runout $key $corner] results hs]
            if {[dict get $h applies] ne "yes"} { lappend bad "$key $corner: no hold strength" }
        }
    }
    puts [join $shown \n]
    if {[llength $bad]} { error [join $bad \n] }
}

# the comparison catches a factor 2 either way, the wrong state, a figure
# for a "> hi", and a row that says n/a
test study/hold-strength-compare-catches {
    if {![info exists ::sc::hsind]} { error "the independent hold strength bench did not run" }
    set missed {}
    foreach key {th23st th22st kit_th23} {
        set row [sc::read_row $::sc::runout $key tt]
        set ind [dict get $::sc::hsind ${key}_tt]
        expect_eq [sc::hs_compare $row $ind] {} "unchanged $key row"
        set h [dict get $row results hs]
        lassign [dict get $h least] lst lr
        # the state of the greatest figure
        set top [lindex [lsort -real -index {1 1} [dict get $h states]] end]
        set cases [dict create \
            least-halved [list least [list $lst [list value [expr {[lindex $lr 1]/2}] [lindex $lr 2]]]] \
            least-doubled [list least [list $lst [list value [expr {[lindex $lr 1]*2}] [lindex $lr 2]]]] \
            least-wrong-state [list least $top] \
            least-above [list least [list $lst [list above [study::spec study_hold_strength_hi]]]] \
            least-below [list least [list $lst [list below [study::spec study_hold_strength_lo]]]] \
            state-doubled [list states [lmap s [dict get $h states] {expr {[lindex $s 0] eq [lindex $top 0] ? [list [lindex $s 0] [list value [expr {[lindex $s 1 1]*2}] 0]] : $s}}]] \
            applies-no [list applies no]]
        dict for {nm c} $cases {
            set row2 $row
            dict set row2 results hs {*}$c
            if {![llength [sc::hs_compare $row2 $ind]]} { lappend missed "$key $nm" }
        }
    }
    # a row with no held state that shows a figure
    set mrow [sc::read_row $::sc::runout maj3 tt]
    dict set mrow results hs [dict get [sc::read_row $::sc::runout th23st tt] results hs]
    if {![llength [sc::hs_compare $mrow {}]]} { lappend missed "maj3 with a figure" }
    if {[llength $missed]} { error "not caught: $missed" }
}

# ---------------------------------------------------------------- failures
test study/missing-netlist-fails {
    set out [must_fail tclsh [file join $::T(root) scripts study study.tcl] -src [file join $sc::out none.spice] \
        -corners tt -kit 0 -out [file join $sc::out miss]]
    expect_true {[string match "*netlist*missing*" $out]} "says the netlist is missing"
    # the main job (extracted netlist) with no extraction in its build folder
    file mkdir [file join $sc::out emptybuild]
    set out [must_fail tclsh [file join $::T(root) scripts study study.tcl] -src rc -build [file join $sc::out emptybuild] \
        -corners tt -kit 0 -out [file join $sc::out miss]]
    expect_true {[string match "*rc.spice*" $out]} "names the missing extracted netlist"
}

test study/garbled-netlist-fails {
    # a hand-written garbled netlist (tests/cases/study) and the extracted one cut in half
    set out [must_fail tclsh [file join $::T(root) scripts study study.tcl] \
        -src [file join $::T(root) tests cases study garbled.spice] -corners tt -kit 0 -out [file join $sc::out garbled]]
    expect_true {[string match "*FAILED*" $out] && [string match "*unknown subckt*" $out]} "the study reports ngspice's error"
    set rc [file join $::T(build) cells th23st brthold__th23st_1.rc.spice]
    set fh [open $rc]; set t [read $fh]; close $fh
    set half [file join $sc::out half.rc.spice]
    set fh [open $half w]; puts -nonewline $fh [string range $t 0 [expr {[string length $t]/2}]]; close $fh
    set out [must_fail tclsh [file join $::T(root) scripts study study.tcl] -src $half -corners tt -kit 0 \
        -out [file join $sc::out half]]
    expect_true {[string match "*FAILED*" $out] && [string match -nocase "*error*" $out]} "the study reports ngspice's error"
}

test study/wrong-kit-fails {
    set out [must_fail make -C $::T(root) --no-print-directory study PDK=nokit STUDY_OUT=[file join $sc::out nokit]]
    expect_true {[string match "*nokit*" $out]} "make names the kit"
    set out [must_fail env PDK=nokit tclsh [file join $::T(root) scripts study study.tcl] -src schematic \
        -corners tt -out [file join $sc::out nokit2]]
    expect_true {[string match "*nokit*" $out]} "the study names the kit"
}

# A cell definition without its state_node, a hold strength value of the
# spec garbled or missing: the study fails and says which (a tree copy,
# the hand schematic of th22st at tt, the kit rows left out).
test study/hs-inputs-missing-fail {
    set dir [tree_copy study_hs_inputs]
    set def [file join $dir cells th22st cell.tcl]; set spec [file join $dir spec values.tcl]
    set def0 [slurp $def]; set spec0 [slurp $spec]
    set run [list tclsh [file join $dir scripts study study.tcl] -src schematic -cells th22st -corners tt -kit 0 -jobs 1]
    drop_line $def {^dict set cell state_node }
    set out [must_fail {*}$run -out [file join $sc::out hs_nonode]]
    expect_true {[string match "*hold strength:*names no state_node*" $out]} "names the missing state node: $out"
    spit $def $def0
    spit $spec [regsub -line {^set spec\(study_hold_strength_steps\) .*$} $spec0 {set spec(study_hold_strength_steps) x}]
    set out [must_fail {*}$run -out [file join $sc::out hs_garbled]]
    expect_true {[string match "*hold strength:*steps*an integer*" $out]} "a garbled step count: $out"
    spit $spec [regsub -line {^set spec\(study_hold_strength_lo\) .*$} $spec0 {}]
    set out [must_fail {*}$run -out [file join $sc::out hs_nolo]]
    expect_true {[string match "*study_hold_strength_lo*" $out]} "a missing bottom of the range: $out"
    # a state node named in the definition that the netlist does not have
    spit $spec $spec0
    spit $def [regsub -line {^dict set cell state_node .*$} $def0 {dict set cell state_node ZQ}]
    set out [must_fail {*}$run -out [file join $sc::out hs_zq]]
    expect_true {[string match "*hold strength:*ZQ*" $out]} "a state node the netlist lacks: $out"
}

# the hold column means something: a copy whose hold network is cut fails the study
test study/hold-cut-fails {
    set dir [tree_copy study_hold_cut]
    apply_case $dir study/hold_cut.patch
    set out [must_fail tclsh [file join $dir scripts study study.tcl] -src schematic -corners tt -kit 0 \
        -out [file join $sc::out holdcut]]
    expect_true {[string match "*should rest at 1*" $out]} "the study names the released state"
}

# ---------------------------------------------------------------- the kit rows' failures
# The kit's layout missing (a folder without it in place of the kit's mag
# folder), a kit cell the kit does not have, a layout without one of its
# ports (a copy in the scratch folder), a made-up kit name, and the study
# with no extraction in its kit folder: each fails and says what is missing.
test study/kit-layout-missing-fails {
    set mk [list make -C $::T(root) --no-print-directory kit-extract]
    set empty [file join $sc::out nomag]
    file delete -force $empty; file mkdir $empty
    set out [must_fail {*}$mk KIT_MAG_DIR=$empty KIT_OUT=[file join $sc::out kitx_nomag]]
    expect_true {[string match "*no layout of sky130_fd_sc_hd__maj3_1*" $out]} "names the missing layout"
    set out [must_fail {*}$mk KIT_CELLS=sky130_fd_sc_hd__nocell_1 KIT_OUT=[file join $sc::out kitx_nocell]]
    expect_true {[string match "*has no .subckt sky130_fd_sc_hd__nocell_1*" $out]} "names the missing cell"
    # the maj3 layout with the label of port C and its port line taken out
    set mag [file join $::sc::pdkpath libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__maj3_1.mag]
    set lines [split [slurp $mag] \n]
    set i [lsearch -regexp $lines {^flabel \S+ .* C$}]
    if {$i < 0 || ![string match "port 3 *" [lindex $lines $i+1]]} { error "no label of port C in $mag" }
    set noport [file join $sc::out noport]
    spit [file join $noport sky130_fd_sc_hd__maj3_1.mag] [join [lreplace $lines $i $i+1] \n]
    set out [must_fail {*}$mk KIT_MAG_DIR=$noport KIT_CELLS=sky130_fd_sc_hd__maj3_1 KIT_OUT=[file join $sc::out kitx_noport]]
    expect_true {[string match "*no port C*" $out]} "names the missing port"
    set out [must_fail {*}$mk PDK=nokit KIT_OUT=[file join $sc::out kitx_nokit]]
    expect_true {[string match "*nokit*" $out]} "names the made-up kit"
    set out [must_fail tclsh [file join $::T(root) scripts study study.tcl] -cells {} -kit maj3x -kitdir $empty \
        -corners tt -out [file join $sc::out kit_none]]
    expect_true {[string match "*no extraction of the kit's sky130_fd_sc_hd__maj3_1*" $out]} "the study names the missing extraction"
    set out [must_fail tclsh [file join $::T(root) scripts study study.tcl] -cells {} -kit maj4 \
        -corners tt -out [file join $sc::out kit_none]]
    expect_true {[string match "*no kit row 'maj4'*" $out]} "an unknown kit row"
}

# The kit cells are extracted with our cells' settings: the Magic extraction
# commands of scripts/magic/extract_kit.tcl are those of extract.tcl, in order.
proc sc::magic_extract_lines {file} {
    set out {}
    foreach l [split [slurp $file] \n] {
        set l [string trim $l]
        if {[regexp {^(extract|ext2spice|ext2sim|extresist) } $l] || [regexp {^foreach .*extresist } $l]} { lappend out $l }
    }
    return $out
}
# Our cells and the kit's go through one extraction procedure
# (br::extract_netlists in scripts/magic/lib.tcl): each script calls it once
# and runs no extraction command of its own; the procedure has the R+C
# settings.
test study/kit-extract-settings {
    foreach f {extract.tcl extract_kit.tcl} {
        set t [slurp [file join $::T(root) scripts magic $f]]
        expect_eq [llength [regexp -all -inline -line {^\s*br::extract_netlists } $t]] 1 "$f calls br::extract_netlists once"
        expect_eq [sc::magic_extract_lines [file join $::T(root) scripts magic $f]] {} "$f has no extraction command of its own"
    }
    set lib [slurp [file join $::T(root) scripts magic lib.tcl]]
    if {![regexp {proc br::extract_netlists \{[^\}]*\} \{(.*?)\n\}} $lib -> body]} { error "lib.tcl has no br::extract_netlists" }
    set lines [lmap l [split $body \n] {string trim $l}]
    expect_true {[llength [lsearch -all -regexp $lines {^(extract|ext2spice|ext2sim|extresist) }]] >= 10} "the procedure's extraction commands"
    foreach want {{ext2spice cthresh 0} {ext2spice extresist on} {extresist all} {ext2spice lvs}} {
        expect_true {$want in $lines} "$want"
    }
}

# A copy of the extracted kit cells, damaged one way at a time: cut in half,
# a device line garbled (the kit-layout maj3 row's ngspice run and a kit
# equivalent's function check cannot run), a port renamed.
test study/kit-garbled-extraction-fails {
    sh make -C $::T(root) --no-print-directory kit-extract
    set kd [file join $sc::out kitgarbled]
    proc ::kitcopy {kd} {
        file delete -force $kd
        foreach kc [study::kit_cells] {
            file mkdir [file join $kd $kc]
            file copy [file join $::T(build) kit $kc $kc.rc.spice] [file join $kd $kc $kc.rc.spice]
        }
    }
    set study [list tclsh [file join $::T(root) scripts study study.tcl] -cells {} -kitdir $kd -corners tt]
    set maj [file join $kd sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_1.rc.spice]
    kitcopy $kd; truncate $maj
    set out [must_fail {*}$study -kit maj3x -out [file join $sc::out kg1]]
    expect_true {[string match "*damaged extraction*" $out]} "the halved maj3 extraction is refused: $out"
    kitcopy $kd
    spit $maj [regsub {sky130_fd_pr__nfet_01v8 } [slurp $maj] {sky130_fd_pr__nfet_garbled }]
    set out [must_fail {*}$study -kit maj3x -out [file join $sc::out kg2]]
    expect_true {[string match "*FAILED*ngspice*" $out]} "the kit-layout maj3 row: ngspice's error stops the study"
    kitcopy $kd
    set or2 [file join $kd sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__or2_1.rc.spice]
    spit $or2 [regsub {sky130_fd_pr__nfet_01v8 } [slurp $or2] {sky130_fd_pr__nfet_garbled }]
    set out [must_fail {*}$study -kit kit_th12 -out [file join $sc::out kg3]]
    expect_true {[string match "*kitcomp__th12*check could not run*" $out]} "the TH12 equivalent: its check could not run"
    kitcopy $kd
    set or3 [file join $kd sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3_1.rc.spice]
    spit $or3 [regsub -line {^(\.subckt sky130_fd_sc_hd__or3_1 A B) C } [slurp $or3] {\1 CX }]
    set out [must_fail {*}$study -kit kit_th23 -out [file join $sc::out kg4]]
    expect_true {[string match "*sky130_fd_sc_hd__or3_1*ports*" $out]} "a renamed port of or3_1"
    # or2_1's output port left touching no element (its element lines renamed)
    kitcopy $kd
    set lines {}
    foreach l [split [slurp $or2] \n] {
        if {[regexp {^[XRC]} $l]} { set l [regsub -all {(\s)X(\s|$)} $l {\1XQ\2}] }
        lappend lines $l
    }
    spit $or2 [join $lines \n]
    set out [must_fail {*}$study -kit kit_th12 -out [file join $sc::out kg5]]
    expect_true {[string match "*port X of sky130_fd_sc_hd__or2_1 reaches no element*" $out]} "a port that reaches no element: $out"
}

# The planted composite fault (tests/cases/study/kit_th22_feedback_cut.patch):
# the TH22 equivalent's feedback cut, maj3_1(A, B, 0).  Its function and hold
# check fails, and its row prints no figures and says why.
test study/kit-composite-fault-no-figures {
    sh make -C $::T(root) --no-print-directory kit-extract
    set dir [tree_copy study_kit_th22_cut]
    apply_case $dir study/kit_th22_feedback_cut.patch
    set out [file join $sc::out kitcut]
    file delete -force $out
    set txt [sh tclsh [file join $dir scripts study study.tcl] -cells {} -kit kit_th22 \
        -kitdir [file join $::T(build) kit] -corners tt -out $out]
    expect_true {[regexp {kitcomp__th22 \(TH22 kit equivalent Z = maj3_1\(A, B, 0\)\) \| tt [^|]* \| no figures: function and hold check [^|]*FAIL} $txt]} \
        "the row says no figures and why"
    set row [sc::read_row $out kit_th22 tt]
    expect_eq [dict get $row results] {} "no figures in the row's record"
    expect_eq [lindex [dict get $row cell check] 0] fail "the check's verdict"
    expect_true {[string match "*expected 1 got*" [lindex [dict get $row cell check] 2]]} "a held 1 lost: [lindex [dict get $row cell check] 2]"
}

# ---------------------------------------------------------------- nfet sweep
# make nfet-sweep, then a separately written deck: three off devices (the
# reported width of least leakage, the next width of the sweep and 1 um),
# their drain currents read at one operating point.
test study/nfet-sweep-vs-independent {
    set out [file join $sc::out sweep]
    file delete -force $out
    set txt [sh make -C $::T(root) --no-print-directory nfet-sweep SWEEP_OUT=$out]
    if {![regexp {least leakage per device: W = ([0-9.]+) um, ([0-9.]+) pA} $txt -> wmin imin]} {
        error "nfet-sweep printed no width of least leakage"
    }
    lassign [study::spec sweep_w] w0 w1 dw
    set wnext [expr {$wmin + $dw <= $w1 ? $wmin + $dw : $wmin - $dw}]
    set c [spice::corner tt]; set vdd [dict get $c vdd]
    set L [list "* independent nfet leakage check" [spice::header tt 1e-21] ".option abstol=1e-22"]
    set k 0
    foreach w [list $wmin $wnext 1.0] {
        set ad [expr {0.275*$w}]; set pd [expr {2*($w+0.275)}]
        lappend L "Vd$k d$k 0 $vdd" \
            "X$k d$k 0 0 0 sky130_fd_pr__nfet_01v8 w=$w l=[study::spec sweep_l] ad=$ad as=$ad pd=$pd ps=$pd"
        incr k
    }
    lappend L ".control" "op" "let i0 = -i(Vd0)" "let i1 = -i(Vd1)" "let i2 = -i(Vd2)" \
        "print i0" "print i1" "print i2" ".endc" ".end"
    set m [spice::measures [spice::run [join $L \n] [file join $sc::out sweepcheck] check]]
    set i0 [expr {[dict get $m i0]*1e12}]
    expect_near $imin $i0 0.02 0.0002 "leakage at the reported width (pA)"
    expect_true {$i0 < [dict get $m i1]*1e12 && $i0 < [dict get $m i2]*1e12} \
        "the reported width leaks less than W=$wnext and W=1.0 ($i0 pA vs [dict get $m i1], [dict get $m i2] A)"
}

# ---------------------------------------------------------------- sizing sweep
# scripts/study/sized.tcl (netlists at other sizes), scripts/study/size.tcl
# (the sweep's grid, comparison and descent), the committed sizing reports,
# and a short real sweep measured again by the independent bench above.
set ::size_no_main 1
source [file join $::T(root) scripts study size.tcl]

test size/width-grid {
    set kit {0.36 0.42 0.48 0.5 0.52 0.54 0.55 0.6 0.63 0.64 0.65 0.7 0.75 0.79 0.82 0.84 0.87 0.94 1.0}
    expect_eq [size::finger_grid $kit 0.42 0.65] {0.42 0.48 0.54 0.65} "nfet fingers: from 0.42, steps of 10 %, the row's widest kept"
    expect_eq [size::finger_grid $kit 0.42 1.0] {0.42 0.48 0.54 0.6 0.7 0.79 0.87 1.0} "pfet fingers"
    set g [size::width_grid $kit 0.42 0.65 2]
    expect_eq $g {0.420 0.480 0.540 0.650 0.840 0.960 1.080 1.300} "totals with two fingers (a total one finger holds is not folded)"
    foreach w $g { lassign [sized::fold $w 0.65] nf wf; expect_true {$wf <= 0.65 + 1e-9 && $wf >= 0.42 - 1e-9} "finger of $w" }
    expect_eq [sized::fold 1.3 0.65] {2 0.65} "1.3 in two fingers"
    expect_eq [sized::fold 0.65 0.65] {1 0.65} "0.65 in one"
    expect_eq [lindex [sized::fold 1.95 0.65] 0] 3 "1.95 in three"
}

test size/junction-rule {
    # a terminal shared with a neighbour (Magic: half the region, gate edges
    # in the perimeter): ad 0.091 pd 0.93 at w 0.65 -> one width edge
    lassign [sized::junction 0.091 0.93 0.65 1.0] a p
    expect_near $a 0.14 0 1e-9 "shared: area grows with w"
    expect_near $p 1.28 0 1e-9 "shared: perimeter by one width"
    # a strip's end: ad 0.17225 pd 1.83 at 0.65 -> two width edges
    lassign [sized::junction 0.17225 1.83 0.65 0.42] a p
    expect_near $a 0.1113 0 1e-6 "end: area"
    expect_near $p [expr {1.83 - 2*0.23}] 0 1e-9 "end: perimeter by two widths"
}

proc sized_write_tmp {key name ext dm groups} {
    set f [file join $sc::out same_$key.spice]
    file mkdir $sc::out
    set fh [open $f w]; puts $fh [sized::write $name $ext $dm [size::device_sizes $groups]]; close $fh
    set back [sized::load $f $name]
    set a [lsort [lmap d [dict get $ext devs] {list [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d model] [lmap k {w l ad as pd ps} {format %.5g [dict get $d params $k]}]}]]
    set b [lsort [lmap d [dict get $back devs] {list [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d model] [lmap k {w l ad as pd ps} {format %.5g [dict get $d params $k]}]}]]
    if {$a ne $b} { error "$key: the netlist at the drawn sizes differs from the extraction" }
    if {[llength [dict get $back other]] != [llength [dict get $ext other]]} { error "$key: R and C lines lost" }
    return ""
}

test size/match-every-cell {
    foreach key $::sc::cells {
        set def [file join $::T(root) cells $key cell.tcl]
        source $def
        set name [dict get $cell name]
        set sch [sized::load [file join $::T(root) cells $key $name.spice] $name]
        set ext [sized::load [file join $::T(build) cells $key $name.rc.spice] $name]
        lassign [sized::match $sch $ext] dm nm
        expect_eq [llength [dict keys $dm]] [llength [dict get $sch devs]] "$key: every schematic device matched"
        # every device of the sizes table is in the schematic
        foreach {grp model w l devs} [dict get $cell sizes] {
            foreach d $devs { expect_true {[dict exists $dm X$d]} "$key: $d of group $grp matched" }
        }
        # the drawn sizes give back the extracted devices, number for number
        set groups [size::group_sizes {} {} [dict get $cell sizes]]
        sized_write_tmp $key $name $ext $dm $groups
    }
}
test size/match-refuses-a-stranger {
    source [file join $::T(root) cells th23ss cell.tcl]
    set name [dict get $cell name]
    set ext [sized::load [file join $::T(build) cells th23ss $name.rc.spice] $name]
    set sch [sized::load [file join $::T(root) cells th23ss $name.spice] $name]
    # one schematic device 0.005 um wider than drawn has no twin
    set d0 [lindex [dict get $sch devs] 0]
    dict set d0 params w [expr {[dict get $d0 params w] + 0.005}]
    set bad $sch; dict set bad devs [lreplace [dict get $sch devs] 0 0 $d0]
    if {![catch {sized::match $bad $ext} e] || ![string match "*no twin*" $e]} { error "a wider device matched: $e" }
    # a schematic device with its source on the wrong net
    set d1 [lindex [dict get $sch devs] 1]
    dict set d1 s Z
    set bad $sch; dict set bad devs [lreplace [dict get $sch devs] 1 1 $d1]
    if {![catch {sized::match $bad $ext} e]} { error "a device on the wrong net matched" }
}

# the comparison of two points, in both orders
test size/better-both-orders {
    set fast [dict create feasible 1 worst 100.0 misses 0]
    set slow [dict create feasible 1 worst 200.0 misses 0]
    set near [dict create feasible 1 worst 99.9 misses 0]
    set bad1 [dict create feasible 0 worst 50.0 misses 3]
    set bad2 [dict create feasible 0 worst 40.0 misses 7]
    expect_eq [size::better $fast $slow 0.005] 1 "lower delay is better"
    expect_eq [size::better $slow $fast 0.005] 0 "higher delay is not"
    expect_eq [size::better $near $fast 0.005] 0 "0.1 % is within the gain"
    expect_eq [size::better $slow $bad1 0.005] 1 "feasible beats a faster infeasible"
    expect_eq [size::better $bad1 $slow 0.005] 0 "infeasible never beats feasible"
    expect_eq [size::better $bad1 $bad2 0.005] 1 "fewer misses"
    expect_eq [size::better $bad2 $bad1 0.005] 0 "more misses"
}

# descent on a made-up cost: reaches the least, not the greatest, from every
# start, and never ends on an infeasible point
test size/descent-synthetic {
    set vars [list {a.w a w {1 2 3 4 5 6 7}} {b.w b w {1 2 3 4 5 6 7}} {c.flavour c model {x y}}]
    proc ::synth_eval {points} {
        lmap p $points {
            lassign $p i j k
            # least at i=4 j=2 k=0; i=0 infeasible
            dict create feasible [expr {$i != 0}] worst [expr {100.0 + 10*($i-4)**2 + 7*($j-2)**2 + 5*$k}] misses [expr {$i == 0 ? 1 : 0}]
        }
    }
    foreach start {{0 0 0} {6 6 1} {3 5 0} {1 1 1}} {
        lassign [size::descend $vars $start ::synth_eval 200 0.005] best br tried
        expect_eq $best {4 2 0} "from $start"
        expect_near [dict get $br worst] 100.0 0 1e-9 "least cost from $start"
    }
    # the count bound holds
    lassign [size::descend $vars {0 0 0} ::synth_eval 5 0.005] best br tried
    expect_true {[llength $tried] <= 6} "at most the bound (plus the pair in flight): [llength $tried]"
}

# The committed sizing reports: every rival has one; each parses; the chosen
# point is the least worst stage delay among its feasible rows (computed
# here); its figures agree with the independent bench on a netlist made
# again from the report's sizes, when the cell's layout is the one swept.
proc size_report {file} {
    if {![file exists $file]} { error "no sizing report $file" }
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set head {}; set rows {}; set cols {}
    foreach l $lines {
        if {[string match "#*" $l]} { lappend head $l; continue }
        if {![llength $cols]} { set cols [split $l ,]; continue }
        # the verdict is the last, quoted field
        if {![regexp {^(.*),"([^"]*)"$} $l -> front verdict]} { error "$file: unparsed row: $l" }
        set f [concat [split $front ,] [list $verdict]]
        if {[llength $f] != [llength $cols]} { error "$file: row has [llength $f] fields, header [llength $cols]: $l" }
        set r [dict create]
        foreach c $cols v $f { dict set r $c $v }
        lappend rows $r
    }
    if {![llength $cols] || ![llength $rows]} { error "$file: no header or no rows" }
    return [list $head $cols $rows]
}
proc size_chosen {rows} {
    set best ""
    foreach r $rows {
        if {![string match feasible* [dict get $r verdict]]} continue
        if {$best eq "" || [dict get $r stage_worst_ps] < [dict get $best stage_worst_ps]} { set best $r }
    }
    return $best
}
test size/chosen-least-both-orders {
    set rows [list [dict create point p0 stage_worst_ps 300.0 verdict feasible] \
                   [dict create point p1 stage_worst_ps 200.0 verdict "feasible, chosen"] \
                   [dict create point p2 stage_worst_ps 100.0 verdict "infeasible: sim: MISS"] \
                   [dict create point p3 stage_worst_ps 250.0 verdict feasible]]
    expect_eq [dict get [size_chosen $rows] point] p1 "least feasible"
    expect_eq [dict get [size_chosen [lreverse $rows]] point] p1 "least feasible, rows reversed"
}

test size/committed-reports {
    set bad {}
    foreach key {th23st th23ss th23cg} {
        set f [file join $::T(root) reports sizing $key.csv]
        if {[catch {size_report $f} r]} { lappend bad $r; continue }
        lassign $r head cols rows
        set chosen [lsearch -all -inline -glob [lmap x $rows {dict get $x verdict}] "*chosen*"]
        if {[llength $chosen] != 1} { lappend bad "$key: [llength $chosen] rows marked chosen"; continue }
        set mine [size_chosen $rows]
        if {![string match "*chosen*" [dict get $mine verdict]]} {
            lappend bad "$key: the least feasible row is [dict get $mine point], not the one marked chosen"
        }
        if {![regexp {([0-9]+) points simulated} [join $head] -> n] || $n != [llength $rows]} {
            lappend bad "$key: the header's count of points is not the number of rows ([llength $rows])"
        }
        foreach v [lmap x $rows {dict get $x verdict}] {
            if {![regexp {^(feasible|infeasible: |unmeasured: )} $v]} { lappend bad "$key: verdict '$v'" }
        }
        set fh [open $f]; set text [read $fh]; close $fh
        if {[string first "[file normalize $::T(root)]/" $text] >= 0} { lappend bad "$key: a path of this machine in the report" }
        foreach line {"# chosen: " "# chosen at ss" "# search: "} {
            if {[lsearch -glob $head "$line*"] < 0} { lappend bad "$key: no '$line' line" }
        }
    }
    if {[llength $bad]} { error [join $bad \n] }
}

# A sweep row measured again: its sizes read from the report's columns, its
# netlist made from the current extraction of the cell (the layout the report
# names must be the committed one), then the independent bench at tt.
# Returns {job row}; the caller runs the jobs and compares.
proc size_row_job {key row cols tag} {
    source [file join $::T(root) cells $key cell.tcl]
    set name [dict get $cell name]
    set groups [size::group_sizes {} {} [dict get $cell sizes]]
    foreach c $cols {
        if {![regexp {^([a-z0-9_]+)\.(w|l|flavour)$} $c -> grp kind]} continue
        set v [dict get $row $c]
        if {$kind eq "flavour"} {
            dict set groups $grp model [expr {$v eq "hvt" ? "sky130_fd_pr__pfet_01v8_hvt" : "sky130_fd_pr__pfet_01v8"}]
        } else { dict set groups $grp $kind $v }
    }
    set sch [sized::load [file join $::T(root) cells $key $name.spice] $name]
    set ext [sized::load [file join $::T(build) cells $key $name.rc.spice] $name]
    lassign [sized::match $sch $ext] dm nm
    set net [file join $sc::out $tag $key.spice]
    file mkdir [file dirname $net]
    set fh [open $net w]; puts $fh [sized::write $name $ext $dm [size::device_sizes $groups]]; close $fh
    return [dict create key ${tag}_$key name $name netlist $net \
        ports [dict get [sized::load $net $name] ports] \
        output Z kind th inputs [dict get $cell inputs] threshold [dict get $cell threshold]]
}
# want: key -> report row; returns the disagreements
proc size_rows_vs_independent {jobs want} {
    set bad {}
    set ind [sc::run_all $jobs $::sc::pdkpath]
    dict for {k row} $want {
        set i [dict get $ind ${k}_tt]
        foreach {col edge} {stage_rise_ps rise stage_fall_ps fall} {
            set iv [lindex [sc::extreme_of [dict get $i $edge] max] 1]
            if {![sc::near [dict get $row $col] $iv delay]} { lappend bad "$k: $col [dict get $row $col] vs independent $iv" }
        }
        set iw [lindex [sc::extreme_of [concat [dict get $i rise] [dict get $i fall]] max] 1]
        if {![sc::near [dict get $row stage_worst_ps] $iw delay]} { lappend bad "$k: stage_worst_ps [dict get $row stage_worst_ps] vs $iw" }
        set il [study::mean [lmap x [dict get $i leak] {lindex $x 1}]]
        if {![sc::near [dict get $row leak_mean_pW] $il leak]} { lappend bad "$k: leak_mean_pW [dict get $row leak_mean_pW] vs $il" }
    }
    return $bad
}
proc size_layout_md5 {key} {
    package require md5
    source [file join $::T(root) cells $key cell.tcl]
    return [string tolower [md5::md5 -hex -file [file join $::T(root) cells $key [dict get $cell name].mag]]]
}
proc size_report_md5 {head} {
    if {![regexp {# layout swept: \S+ md5 ([0-9a-f]+)} [join $head \n] -> rmd5]} { error "no '# layout swept:' line" }
    return $rmd5
}

# Each committed report: when the cell's committed layout is the one the
# report swept, its chosen point is measured again on the current extraction
# by the independent bench.  When the cell has been redrawn since (another
# md5), the report is the record of the sweep that chose the drawn sizes:
# the cell's definition must then be drawn at that chosen point (the test
# size/drawn-at-chosen-point), and its extraction is confirmed by the local
# check (size/local-check-*), not by this test; the sweep's own figures are
# compared with the independent bench on the short sweep of the current th12
# layout (size/short-sweep-vs-independent-bench).
test size/chosen-vs-independent-bench {
    set bad {}; set jobs {}; set want {}; set records {}
    foreach key {th23st th23ss th23cg} {
        set f [file join $::T(root) reports sizing $key.csv]
        if {[catch {size_report $f} r]} { lappend bad $r; continue }
        lassign $r head cols rows
        if {[catch {size_report_md5 $head} rmd5]} { lappend bad "$key: $rmd5"; continue }
        if {$rmd5 ne [size_layout_md5 $key]} { lappend records $key; continue }
        set row [size_chosen $rows]
        lappend jobs [list [size_row_job $key $row $cols chosen] tt]
        dict set want chosen_$key $row
    }
    if {[llength $jobs]} { set bad [concat $bad [size_rows_vs_independent $jobs $want]] }
    if {[llength $bad]} { error [join $bad \n] }
    if {[llength $records]} { puts "    records of an earlier layout (checked by size/drawn-at-chosen-point): $records" }
}

# The definition of each rival drawn after its sweep names the report it
# realises (cell.tcl: sized_from {report FILE fingers {GROUP N ...}}); each
# group's W times its fingers, L and pfet flavour equal the report's chosen
# row.  A rival whose layout is still the swept one needs no sized_from.
proc size_drawn_vs_row {sizes fingers row cols} {
    set bad {}
    foreach {grp model w l devs} $sizes {
        set nf [expr {[dict exists $fingers $grp] ? [dict get $fingers $grp] : 1}]
        if {"$grp.w" ni $cols} { lappend bad "$grp: no column $grp.w in the report"; continue }
        set rw [dict get $row $grp.w]
        if {abs($w*$nf - $rw) > 1e-3} { lappend bad "$grp: drawn W $w x $nf finger(s) = [format %.3f [expr {$w*$nf}]], chosen $rw" }
        if {"$grp.l" in $cols && abs($l - [dict get $row $grp.l]) > 1e-3} { lappend bad "$grp: drawn L $l, chosen [dict get $row $grp.l]" }
        if {"$grp.flavour" in $cols} {
            set fl [expr {[string match *_hvt $model] ? "hvt" : "svt"}]
            if {$fl ne [dict get $row $grp.flavour]} { lappend bad "$grp: drawn $fl, chosen [dict get $row $grp.flavour]" }
        }
    }
    return $bad
}
test size/drawn-vs-row-catches-each-term {
    set cols {a_n.w b_p.w b_p.flavour k_n.w k_n.l}
    set row [dict create a_n.w 0.540 b_p.w 1.080 b_p.flavour svt k_n.w 0.420 k_n.l 0.5]
    set sizes {a_n sky130_fd_pr__nfet_01v8 0.54 0.15 {M1} b_p sky130_fd_pr__pfet_01v8 0.54 0.15 {M2A M2B} k_n sky130_fd_pr__nfet_01v8 0.42 0.5 {M3}}
    expect_eq [size_drawn_vs_row $sizes {b_p 2} $row $cols] {} "drawn at the row"
    expect_true {[llength [size_drawn_vs_row $sizes {} $row $cols]] == 1} "fingers not counted: one miss"
    expect_true {[llength [size_drawn_vs_row [lreplace $sizes 2 2 0.50] {b_p 2} $row $cols]] == 1} "a W off: one miss"
    expect_true {[llength [size_drawn_vs_row [lreplace $sizes 13 13 1.0] {b_p 2} $row $cols]] == 1} "an L off: one miss"
    expect_true {[llength [size_drawn_vs_row [lreplace $sizes 6 6 sky130_fd_pr__pfet_01v8_hvt] {b_p 2} $row $cols]] == 1} "a flavour off: one miss"
}
proc size_moves_row {row fingers moved localfile} {
    if {![file exists $localfile]} { error "no local-check record $localfile" }
    set fh [open $localfile]; set txt [read $fh]; close $fh
    foreach {grp w} $moved {
        set nf [expr {[dict exists $fingers $grp] ? [dict get $fingers $grp] : 1}]
        if {![dict exists $row $grp.w]} { error "moved group $grp is not a column of the report" }
        set from [format %.3f [expr {[dict get $row $grp.w] / $nf}]]
        set to [format %.3f $w]
        if {![regexp -line "^local: $grp $from -> $to .*MISS" $txt]} {
            error "moved $grp $from -> $to, but [file tail $localfile] has no MISS line for that step"
        }
        dict set row $grp.w [format %.3f [expr {$w * $nf}]]
    }
    return $row
}
test size/moves-row-needs-the-miss-line {
    set f [file join $sc::out moves.txt]
    set fh [open $f w]
    puts $fh "local: a_n 0.480 -> 0.540         worst 388.6 ps (-3.30 % against drawn), gate pass: MISS: better by more than 2.0 %"
    puts $fh "local: b_p 0.540 -> 0.600         worst 392.8 ps (+0.23 % against drawn), gate pass: ok"
    close $fh
    set row [dict create a_n.w 0.480 b_p.w 1.080]
    expect_eq [dict get [size_moves_row $row {} {a_n 0.54} $f] a_n.w] 0.540 "a step the record names as a miss"
    expect_true {[catch {size_moves_row $row {b_p 2} {b_p 0.60} $f}]} "a step the record names but passes"
    expect_true {[catch {size_moves_row $row {} {a_n 0.60} $f}]} "a step the record does not name"
    expect_true {[catch {size_moves_row $row {} {a_n 0.54} [file join $sc::out none.txt]}]} "no record"
}
test size/drawn-at-chosen-point {
    set bad {}
    foreach key {th23st th23ss th23cg} {
        set f [file join $::T(root) reports sizing $key.csv]
        if {[catch {size_report $f} r]} { lappend bad $r; continue }
        lassign $r head cols rows
        if {[catch {size_report_md5 $head} rmd5]} { lappend bad "$key: $rmd5"; continue }
        source [file join $::T(root) cells $key cell.tcl]
        if {$rmd5 eq [size_layout_md5 $key]} continue
        if {![dict exists $cell sized_from]} { lappend bad "$key: redrawn since its sweep, but cell.tcl names no sized_from"; continue }
        set sf [dict get $cell sized_from]
        if {[dict get $sf report] ne "reports/sizing/$key.csv"} { lappend bad "$key: sized_from names [dict get $sf report]"; continue }
        set row [size_chosen $rows]
        # steps the local check after extraction of the drawing at that point
        # found better by more than its limit, and which were then taken:
        # each must be a MISS line of the named local-check record
        if {[dict exists $sf moved]} {
            if {[catch {size_moves_row $row [dict get $sf fingers] [dict get $sf moved] [file join $::T(root) [dict get $sf local]]} row]} {
                lappend bad "$key: $row"; continue
            }
        }
        foreach m [size_drawn_vs_row [dict get $cell sizes] [dict get $sf fingers] $row $cols] { lappend bad "$key: $m" }
    }
    if {[llength $bad]} { error [join $bad \n] }
}

# a short real sweep (TH12, three points from its drawn sizes): the whole
# path from netlist to gate and bench; its report parses and its chosen
# point is its least feasible one
test size/short-sweep-runs {
    set out [file join $sc::out short]
    file delete -force $out
    set txt [sh make -C $::T(root) --no-print-directory size CELL=th12 SIZE_MAX=3 SIZE_STARTS=drawn \
        SIZE_OUT=[file join $out work] SIZE_REPORT=[file join $out th12.csv]]
    expect_true {[regexp {size: chosen p[0-9]+ } $txt]} "prints the chosen point"
    expect_true {[regexp {size: ss \(100 C} $txt]} "prints the chosen point at ss"
    lassign [size_report [file join $out th12.csv]] head cols rows
    expect_true {[llength $rows] >= 3 && [llength $rows] <= 4} "three points (four when a step pair is in flight): [llength $rows]"
    expect_true {[string match "*chosen*" [dict get [size_chosen $rows] verdict]]} "the least feasible row is the chosen one"
    foreach c {set_n.w reset_p.w reset_p.flavour out_n.w out_p.w out_p.flavour stage_worst_ps leak_mean_pW area_est_um2} {
        expect_true {$c in $cols} "column $c"
    }
}

# the short sweep's chosen point against the independent bench: the sweep's
# own figures (stage rise, fall, worst, leakage mean) on the current layout
test size/short-sweep-vs-independent-bench {
    set f [file join $sc::out short th12.csv]
    lassign [size_report $f] head cols rows
    if {[size_report_md5 $head] ne [size_layout_md5 th12]} { error "the short sweep did not sweep the committed th12 layout" }
    set row [size_chosen $rows]
    set bad [size_rows_vs_independent [list [list [size_row_job th12 $row $cols short] tt]] [dict create short_th12 $row]]
    if {[llength $bad]} { error [join $bad \n] }
}

# the three outcomes of a simulation gate run, as the sweep and the local
# check read them: a miss only where the gate names one; a gate that ended
# without naming one (crash, kill, ngspice's own failure) did not run
test size/gate-outcome-classes {
    expect_eq [size::gate_outcome 0 "sim: sim x: PASS in 3 s"] {pass {}} "pass"
    expect_eq [lindex [size::gate_outcome 1 "sim: MISS corner ff t=10 ns step 3 inputs 000: expected 0 got 1.8\nsim: sim x: FAIL, 1 misses"] 0] miss "a miss"
    expect_eq [lindex [size::gate_outcome 1 "sim: FAIL: ngspice reported a problem in tt/sim.sp: Timestep too small"] 0] norun "ngspice's failure"
    expect_eq [lindex [size::gate_outcome 124 ""] 0] norun "killed, no output"
    expect_eq [lindex [size::gate_outcome 139 "Segmentation fault"] 0] norun "a crash"
}

test size/inputs-missing-fail {
    # no extraction in the build folder
    file mkdir [file join $sc::out emptybuild2]
    set out [must_fail tclsh [file join $::T(root) scripts study size.tcl] -cell th12 -build [file join $sc::out emptybuild2] \
        -out [file join $sc::out nobuild] -max 1 -starts drawn]
    expect_true {[string match "*rc.spice*" $out]} "names the missing extraction"
    set out [must_fail tclsh [file join $::T(root) scripts study size.tcl] -cell nocell -max 1]
    expect_true {[string match "*cells/nocell/cell.tcl*" $out]} "names the missing cell"
    set out [must_fail tclsh [file join $::T(root) scripts study size.tcl] -cell th12 -starts sideways -max 1 \
        -out [file join $sc::out badstart]]
    expect_true {[string match "*unknown start*" $out]} "refuses an unknown start"
    set out [must_fail make -C $::T(root) --no-print-directory size CELL=]
    expect_true {[string match "*no CELL*" $out]} "make size without a cell"
}

# The local check after extraction (make size-local) on each rival drawn at
# its sweep's point: it runs to a verdict, and its figure for the drawn point
# agrees with the independent bench on the same netlist (R+C with supply
# resistance); then its verdict on the cell as drawn.
proc size_local_run {key} {
    if {[info exists ::size_local_out($key)]} { return $::size_local_out($key) }
    set rep [file join $sc::out local $key.local.txt]
    file delete -force $rep
    catch {exec -ignorestderr make -C $::T(root) --no-print-directory size-local CELL=$key \
        SIZE_LOCAL_REPORT=$rep SIZE_JOBS=[::T::jobs] 2>@1} out
    set ::size_local_out($key) $out
    return $out
}
foreach key {th23st th23ss th23cg} {
    test size/local-check-agrees/$key [string map [list @KEY@ $key] {
        set txt [size_local_run @KEY@]
        if {![regexp {local: (PASS|FAIL): } $txt]} { error "the local check ended with no verdict: [string range $txt end-600 end]" }
        if {![regexp {local: drawn: worst stage delay ([0-9.]+) ps} $txt -> w]} { error "no drawn figure" }
        source [file join $::T(root) cells @KEY@ cell.tcl]
        set name [dict get $cell name]
        set net [file join $::T(build) cells @KEY@ $name.rcs.spice]
        set job [list [dict create key local_@KEY@ name $name netlist $net \
            ports [dict get [sized::load $net $name] ports] output Z kind th \
            inputs [dict get $cell inputs] threshold [dict get $cell threshold]] tt]
        set ind [dict get [sc::run_all [list $job] $::sc::pdkpath] local_@KEY@_tt]
        set iw [lindex [sc::extreme_of [concat [dict get $ind rise] [dict get $ind fall]] max] 1]
        expect_true {[sc::near $w $iw delay]} "drawn worst $w ps against the independent bench's $iw ps"
    }]
    # the gate's verdict on the cell as drawn
    test size/local-check-passes/$key [string map [list @KEY@ $key] {
        set txt [size_local_run @KEY@]
        if {![regexp {local: PASS: no step of [0-9]+ lowers} $txt]} {
            error "[join [lsearch -all -inline -regexp [split $txt \n] {MISS|local: FAIL}] \n]"
        }
    }]
}

# one width-grid step below the drawn reset stack (definition, schematic and
# netlist of a tree copy): the step back up is far better, the check fails
test size/local-check-catches-a-narrow-stack {
    set dir [tree_copy size_local_narrow]
    apply_case $dir study/local_reset_narrow.patch
    source [file join $dir cells th23ss cell.tcl]
    set name [dict get $cell name]
    set ext [sized::load [file join $::T(build) cells th23ss $name.rcs.spice] $name]
    set sch [sized::load [file join $::T(root) cells th23ss $name.spice] $name]
    lassign [sized::match $sch $ext] dm nm
    set groups [size::group_sizes {} {} [dict get $cell sizes]]
    set net [file join $sc::out local_narrow.spice]
    set fh [open $net w]; puts $fh [sized::write $name $ext $dm [size::device_sizes $groups]]; close $fh
    set out [must_fail tclsh [file join $dir scripts study local.tcl] -cell th23ss -netlist $net \
        -out [file join $sc::out local_narrow] -jobs 2]
    expect_true {[regexp {reset_p 0.700 -> 0.790 +worst [0-9.]+ ps \(-[0-9.]+ % against drawn\), gate pass: MISS} $out]} "names the step up"
    expect_true {[string match "*local: FAIL*" $out]} "verdict"
}

test size/local-inputs-missing-fail {
    set out [must_fail tclsh [file join $::T(root) scripts study local.tcl] -cell th23ss \
        -netlist [file join $sc::out none.spice] -out [file join $sc::out local_none]]
    expect_true {[string match "*no netlist*" $out]} "names the missing netlist"
    set out [must_fail tclsh [file join $::T(root) scripts study local.tcl] -cell th23ss]
    expect_true {[string match "*usage*" $out]} "no netlist given"
}
