# brthold study bench: the procedures behind `make study` (scripts/study/study.tcl).
# One bench measures our threshold cells and the kit's majority gate alike:
#   study::ourcell KEY SRC BUILD     descriptor of cells/KEY (netlist: extracted or schematic)
#   study::kitcell PDKPATH           descriptor of the kit's majority gate (read in place)
#   study::decks CELL CORNER         {dyn DECK static DECK}: the two ngspice decks of a cell
#   study::results CELL CORNER LOGS  figures of one cell at one corner from the two logs
#   study::extreme PAIRS min|max     {name value} of the least / greatest value
#   study::table ROWS                the study table as text
#   study::hs_*                      the hold strength (scripts/study/holdstrength.tcl)
# The kit's rows from its layouts (the extracted maj3_1 and the kit
# equivalents of our gates) are built by scripts/study/kitcomp.tcl.
# A descriptor is a dict: key name netlist include ports inputs output kind
# threshold area area_from supplies.  kind is "th" (threshold gate with
# hysteresis: Z sets at >= threshold inputs high, resets at none, else holds)
# or "maj" (plain majority, no state).
# Every figure that can't be measured raises an error: nothing is left blank.
namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $study::root scripts lib spice.tcl]

proc study::spec {key} { return [set ::spice::spec($key)] }

# ---------------------------------------------------------------- parsing
# Numbers with SPICE suffixes (420000u, 1e+06u, 0.65, 9.2f) -> plain number.
proc study::spicenum {s} {
    set s [string tolower [string trim $s]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)[a-z]*$} $s -> num suf]} {
        error "not a SPICE number: '$s'"
    }
    set mult [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suf]
    return [expr {$num * $mult}]
}

# The port list of `.subckt NAME` in a SPICE file (continuation lines joined).
proc study::subckt_ports {file name} {
    if {![file exists $file]} { error "no netlist $file" }
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+\\m$name\\M\\s*(.*)$" $line -> rest]} {
            set ports {}
            foreach w [regexp -all -inline {\S+} $rest] {
                if {[string first = $w] >= 0} break
                lappend ports $w
            }
            return $ports
        }
    }
    error "$file has no .subckt $name"
}

# Device widths and lengths of `.subckt NAME` as numbers (as written, before
# the models' scale).  Returns a list of {device w l}.
proc study::subckt_devices {file name} {
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set in 0; set devs {}
    foreach line [split $t \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} { set in [expr {[lindex $w 1] eq $name}]; continue }
        if {$kw eq ".ends"} { if {$in} break; continue }
        if {!$in || ![string match x* $kw]} continue
        if {![regexp -nocase {\mw=(\S+)} $line -> wv] || ![regexp -nocase {\ml=(\S+)} $line -> lv]} continue
        lappend devs [list [lindex $w 0] [spicenum $wv] [spicenum $lv]]
    }
    if {![llength $devs]} { error "no devices with w= and l= in .subckt $name of $file" }
    return $devs
}

# The kit's models set `.option scale=1.0u`: a netlist's W and L must be
# numbers in um.  Magic's extraction writes w=0.65 (um); the kit's standard-
# cell SPICE writes w=420000u, which is the number 0.42 -- also um under that
# scale, so neither needs another scale option.  A width outside 0.1..100 (um)
# means the units are not what the models expect.
proc study::check_units {file name} {
    foreach d [subckt_devices $file $name] {
        lassign $d dev w l
        if {$w < 0.1 || $w > 100 || $l < 0.1 || $l > 100} {
            error "$file: $name device $dev has w=$w l=$l, not um under the models' scale=1.0u"
        }
    }
    return 1
}

# Area of MACRO in a LEF file (um2), from its SIZE line.
proc study::lef_area {file macro} {
    if {![file exists $file]} { error "no LEF $file" }
    set fh [open $file]; set t [read $fh]; close $fh
    set start [string first "MACRO $macro\n" $t]
    if {$start < 0} { error "$file has no MACRO $macro" }
    set body [string range $t $start [string first "END $macro" $t $start]]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h]} {
        error "MACRO $macro in $file has no SIZE"
    }
    return [list $w $h [expr {$w * $h}]]
}

# Capacitance (pF) of PIN of CELL in a Liberty file.
proc study::lib_pincap {file cell pin} {
    if {![file exists $file]} { error "no Liberty $file" }
    set fh [open $file]; set t [read $fh]; close $fh
    set c [string first "cell (\"$cell\")" $t]
    if {$c < 0} { error "$file has no cell $cell" }
    set p [string first "pin (\"$pin\")" $t $c]
    if {$p < 0} { error "cell $cell in $file has no pin $pin" }
    if {![regexp -start $p {\n\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;} $t -> cap]} {
        error "pin $pin of $cell in $file has no capacitance"
    }
    return $cap
}

# ---------------------------------------------------------------- cells
proc study::ourcell {key src build} {
    set def [file join $study::root cells $key cell.tcl]
    if {![file exists $def]} { error "no cell definition cells/$key/cell.tcl" }
    source $def
    set name [dict get $cell name]
    switch -- $src {
        rc        { set net [file join $build cells $key $name.rc.spice]
                    set lef [file join $build cells $key $name.lef] }
        schematic { set net [file join $study::root cells $key $name.spice]
                    set lef [file join $study::root cells $key $name.lef] }
        default   { set net [file normalize $src]
                    set lef [file join $study::root cells $key $name.lef] }
    }
    if {![file exists $net]} {
        error "netlist of $name missing: $net (the main job needs the extracted netlist: make extract CELL=$key)"
    }
    set n [llength [dict get $cell inputs]]; set m [dict get $cell threshold]
    if {[dict exists $cell weights] || ![string is integer -strict $m] || $m < 1 || $m > $n} {
        error "the study bench handles unweighted m-of-n threshold gates; $name is [dict get $cell gate]"
    }
    set ports [subckt_ports $net $name]
    check_ports $name $ports [dict get $cell ports]
    check_units $net $name
    lassign [lef_area $lef $name] w h area
    return [dict create key $key name $name netlist $net include $net ports $ports \
        inputs [dict get $cell inputs] output [lindex [dict get $cell outputs] 0] \
        kind th threshold $m area $area area_from "[file tail $lef] SIZE $w x $h" \
        supplies [dict get $cell supplies] source $src \
        label "[dict get $cell gate] [dict get $cell topology]"]
}

proc study::kitcell {pdkpath} {
    set name [spec study_kit_cell]
    set kit [file join $pdkpath libs.ref sky130_fd_sc_hd]
    if {![file isdirectory $kit]} { error "no kit standard-cell library at $kit" }
    set net [file join $kit spice sky130_fd_sc_hd.spice]
    set ports [subckt_ports $net $name]
    check_ports $name $ports {A B C VGND VNB VPB VPWR X}
    check_units $net $name
    lassign [lef_area [file join $kit lef sky130_fd_sc_hd.lef] $name] w h area
    return [dict create key maj3 name $name netlist $net include $net ports $ports \
        inputs {A B C} output X kind maj threshold 2 area $area \
        area_from "kit LEF SIZE $w x $h" \
        supplies {VGND ground VNB pwell VPB nwell VPWR power} source "kit SPICE" \
        label "kit majority, kit SPICE: no junction areas, no wires"]
}

# Same port names (order may differ: instances connect by the netlist's order).
proc study::check_ports {name got want} {
    if {[lsort $got] ne [lsort $want]} {
        error "$name: netlist ports {$got} are not the cell's ports {$want}"
    }
}

# ---------------------------------------------------------------- logic model
# Next output of a cell given its input values (list of 0/1) and present z.
proc study::next_z {kind threshold vals z} {
    set n [tcl::mathop::+ {*}$vals]
    switch -- $kind {
        th  { if {$n >= $threshold} { return 1 }; if {$n == 0} { return 0 }; return $z }
        maj { return [expr {$n >= $threshold}] }
        default { error "unknown cell kind $kind" }
    }
}

# All (vector, z) states a cell can rest in: th -> each vector with every z the
# hysteresis allows; maj -> each vector with its one z.  Vector bits in input order.
proc study::states {kind threshold ninputs} {
    set out {}
    for {set v 0} {$v < (1 << $ninputs)} {incr v} {
        set vals {}
        for {set i [expr {$ninputs-1}]} {$i >= 0} {incr i -1} { lappend vals [expr {($v >> $i) & 1}] }
        set zs [lsort -unique [list [next_z $kind $threshold $vals 0] [next_z $kind $threshold $vals 1]]]
        foreach z $zs { lappend out [list $vals $z] }
    }
    return $out
}

proc study::statename {inputs vals z {out Z}} {
    return "[join $inputs {}]=[join $vals {}] $out=$z"
}

# Input sequence that brings a threshold gate from NULL (all 0, z 0) to state
# {vals z}: raise the inputs of vals; for a held 1 below the threshold, also
# raise as many others as the threshold needs, then lower those.  Returns a
# list of steps, each a list of {input-index value}.
proc study::reach_sequence {vals z threshold} {
    set n [tcl::mathop::+ {*}$vals]
    set up {}; set extra {}
    for {set i 0} {$i < [llength $vals]} {incr i} {
        if {[lindex $vals $i]} { lappend up [list $i 1] }
    }
    if {$z == 1 && $n < $threshold} {
        for {set i 0} {$i < [llength $vals] && $n + [llength $extra] < $threshold} {incr i} {
            if {![lindex $vals $i]} { lappend extra $i }
        }
        foreach i $extra { lappend up [list $i 1] }
        set down {}
        foreach i $extra { lappend down [list $i 0] }
        return [list $up $down]
    }
    return [list $up]
}

# Follow a model through steps from NULL; returns the final z.
proc study::follow {kind threshold ninputs steps} {
    set vals [lrepeat $ninputs 0]; set z 0
    foreach step $steps {
        foreach iv $step { lset vals {*}$iv }
        set z [next_z $kind $threshold $vals $z]
    }
    return [list $vals $z]
}

# Ordered selections of k distinct items of a list.
proc study::orderings {items k} {
    if {$k == 0} { return [list {}] }
    set out {}
    foreach it $items {
        set rest [lsearch -all -inline -not -exact $items $it]
        foreach tail [orderings $rest [expr {$k-1}]] { lappend out [concat [list $it] $tail] }
    }
    return $out
}

# The delay/energy stimulus of an m-of-n gate, one cycle after another with
# `step` ns between edges, from NULL back to NULL:
#   selection cycles: for each ordered selection (Y1 .. Ym-1, X) of m inputs,
#     the others held at 0: Y1 rise .. Ym-1 rise, X rise, X fall, Ym-1 fall
#     .. Y1 fall (TH23 and maj3: Y rise, X rise, X fall, Y fall);
#   return cycles (only when n > m, the partial returns): for each order
#     (P1 .. Pn) of all n inputs: P1 rise .. Pn rise, then P1 fall .. Pn fall
#     (first up, first down), so that a threshold gate's output falls at Pn
#     fall after every other input has returned, and rises at Pm rise.
# The output rises at the m-th input rising; a threshold gate falls at its
# last input falling, the majority gate at the fall that breaks the majority.
# Returns {events arcs cycles}: events {t input dir}; arcs (the events after
# which the model's output changes) {t input dir zdir cycle name}; cycles
# {t0 t1 name}.  Each cycle must change the output exactly once each way.
proc study::cycle_orders {cell} {
    set ins [dict get $cell inputs]; set thr [dict get $cell threshold]
    set out {}
    foreach sel [orderings $ins $thr] {
        set seq {}
        foreach in $sel { lappend seq [list $in 1] }
        foreach in [lreverse $sel] { lappend seq [list $in 0] }
        lappend out [list "cycle [join $sel ,]" $seq]
    }
    if {[llength $ins] > $thr} {
        foreach perm [orderings $ins [llength $ins]] {
            set seq {}
            foreach in $perm { lappend seq [list $in 1] }
            foreach in $perm { lappend seq [list $in 0] }
            lappend out [list "return [join $perm ,]" $seq]
        }
    }
    return $out
}

proc study::arc_plan {cell step} {
    set ins [dict get $cell inputs]
    set kind [dict get $cell kind]; set thr [dict get $cell threshold]
    set events {}; set arcs {}; set cycles {}
    set vals [lrepeat [llength $ins] 0]; set z 0
    set t 1.0; set k 0
    foreach co [cycle_orders $cell] {
        lassign $co cname seq
        set t0 $t
        set nrise 0; set nfall 0
        foreach e $seq {
            lassign $e in v
            lset vals [lsearch $ins $in] $v
            set nz [next_z $kind $thr $vals $z]
            lappend events [list $t $in $v]
            if {$nz != $z} {
                lappend arcs [list $t $in $v $nz $k "$in [expr {$v ? {rise} : {fall}}] ($cname)"]
                if {$nz} { incr nrise } else { incr nfall }
            }
            set z $nz
            set t [expr {$t + $step}]
        }
        if {$nrise != 1 || $nfall != 1} {
            error "$cname of [dict get $cell name] gives $nrise output rises and $nfall falls, not one each"
        }
        lappend cycles [list $t0 $t $cname]
        incr k
    }
    return [list $events $arcs $cycles]
}

# ---------------------------------------------------------------- decks
proc study::fmt {x} { return [format %.6g $x] }
# A time in ns written in seconds.  (ngspice's control-mode .meas drops a
# scale suffix after an exponent: AT=5.00001e+06n is read as 5e6 s.)
proc study::ts {ns} { return [format %.10g [expr {$ns * 1e-9}]] }

# PWL text for an input with edges {t value} (ns), ramp r (ns), levels 0/vdd.
proc study::pwl {edges r vdd} {
    set s "0 0"; set last 0; set lt 0
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t v
        if {$t < $lt + $r} { error "input edges closer than the ramp at $t ns" }
        append s " [ts $t] [expr {$last*$vdd}] [ts [expr {$t+$r}]] [expr {$v*$vdd}]"
        set last $v; set lt [expr {$t + $r}]
    }
    return "pwl($s)"
}

# Instance line: nets by port name (dict), in the netlist's port order.
proc study::instance {iname cell nets} {
    set line "X$iname"
    foreach p [dict get $cell ports] {
        if {![dict exists $nets $p]} { error "no net for port $p of [dict get $cell name]" }
        append line " [dict get $nets $p]"
    }
    return "$line [dict get $cell name]"
}

# The load on the output: spec(study_fanout) instances of spec(study_load_cell)
# from the kit's SPICE, each with its input A on the cell's output, its output
# open and its own supply (not counted in the cell's energy). load_pf is the
# same count of the kit tt Liberty's pin A capacitance, written beside it in
# the table for reference only: the decks carry the instances, not a capacitor.
proc study::load_words {cond} {
    return [format "%d kit %s inputs (pin A, the kit's SPICE, outputs open, own supply; %.2f fF by the kit tt Liberty's pin A capacitance)" \
        [dict get $cond load_count] [dict get $cond load_cell] [expr {[dict get $cond load]*1000}]]
}

proc study::load_pf {pdkpath} {
    set lib [file join $pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set c [lib_pincap $lib [spec study_load_cell] A]
    return [expr {[spec study_fanout] * $c}]
}

# Conditions shared by both decks of a corner.
proc study::conditions {corner pdkpath} {
    set c [spice::corner $corner]
    set slew [spec study_slew]
    set kitspice [file join $pdkpath libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set drv [spec study_drive_cell]
    return [dict create corner $corner vdd [dict get $c vdd] temp [dict get $c temp] \
        slew $slew ramp [expr {$slew / 0.8}] load [load_pf $pdkpath] step [spec study_step] \
        hold_ms [spec hold_time_ms] gmin [spec study_gmin] abstol [spec study_abstol] \
        drive stage drive_cell $drv drive_stages [spec study_drive_stages] \
        kitspice $kitspice drive_ports [subckt_ports $kitspice $drv] \
        load_cell [spec study_load_cell] load_count [spec study_fanout] \
        load_ports [subckt_ports $kitspice [spec study_load_cell]]]
}

# Dynamic deck: one instance, the arc stimulus, delays (.meas), output levels
# after every edge, and supply energy of each cycle (VPWR and VPB).
proc study::dyn_deck {cell cond} {
    set vdd [dict get $cond vdd]; set vh [expr {$vdd/2.0}]
    set step [dict get $cond step]; set r [dict get $cond ramp]
    lassign [arc_plan $cell $step] events arcs cycles
    set L {}
    lappend L "* study: delay and energy of [dict get $cell name] at [dict get $cond corner]"
    lappend L [spice::header [dict get $cond corner]]
    lappend L ".include \"[dict get $cell include]\""
    set stage [expr {[dict get $cond drive] eq "stage"}]
    if {[dict get $cond kitspice] ne [dict get $cell include]} {
        lappend L ".include \"[dict get $cond kitspice]\""
    }
    lappend L "Vdut_p dvp 0 $vdd" "Vdut_b dvb 0 $vdd"
    # the drivers' and the load's own supplies: their energy is not the cell's
    if {$stage} { lappend L "Vdrv_p drvp 0 $vdd" }
    lappend L "Vld_p ldp 0 $vdd"
    set nets [dict create VPWR dvp VPB dvb VGND 0 VNB 0 [dict get $cell output] dz]
    foreach in [dict get $cell inputs] {
        set edges {}
        foreach e $events { lassign $e t i v; if {$i eq $in} { lappend edges [list $t $v] } }
        if {$stage} {
            # ramp -> drive_stages kit inverters in series -> the cell's pin
            # (an even count: the pin follows the ramp)
            set n [dict get $cond drive_stages]
            if {$n % 2} { error "study_drive_stages must be even, not $n" }
            lappend L "Vdut_in_$in r_$in 0 [pwl $edges $r $vdd]"
            set prev r_$in
            for {set s 1} {$s <= $n} {incr s} {
                set nxt [expr {$s == $n ? "d_$in" : "m${s}_$in"}]
                set dn [dict create A $prev Y $nxt VPWR drvp VPB drvp VGND 0 VNB 0]
                set dl "Xdrv${s}_$in"
                foreach p [dict get $cond drive_ports] {
                    if {![dict exists $dn $p]} { error "driver [dict get $cond drive_cell] has port $p" }
                    append dl " [dict get $dn $p]"
                }
                lappend L "$dl [dict get $cond drive_cell]"
                set prev $nxt
            }
        } else {
            lappend L "Vdut_in_$in d_$in 0 [pwl $edges $r $vdd]"
        }
        dict set nets $in d_$in
    }
    lappend L [instance dut $cell $nets]
    # the load: kit cells' inputs on Z (study::load_words)
    for {set k 1} {$k <= [dict get $cond load_count]} {incr k} {
        set ln [dict create A dz Y ld_y$k VPWR ldp VPB ldp VGND 0 VNB 0]
        set ll "Xload$k"
        foreach p [dict get $cond load_ports] {
            if {![dict exists $ln $p]} { error "load cell [dict get $cond load_cell] has port $p" }
            append ll " [dict get $ln $p]"
        }
        lappend L "$ll [dict get $cond load_cell]"
    }
    set tend [expr {[lindex $cycles end 1] + 1.0}]
    # the largest step divides the edge spacing and the ramp (ideal PWL edges
    # otherwise can stop the run with "timestep too small")
    lappend L ".control" "tran 1p [ts $tend] 0 [fmt [expr {$r/10.0*1000}]]p"
    set j 0
    foreach a $arcs {
        lassign $a t in v zdir k nm
        set ie [expr {$v ? "RISE" : "FALL"}]; set oe [expr {$zdir ? "RISE" : "FALL"}]
        set td [fmt [expr {$t - 0.05}]]
        # stage delay from the ramp (stage mode), pin-to-pin from the cell's pin
        set src [expr {$stage ? "r_$in" : "d_$in"}]
        lappend L "meas tran arc$j TRIG v($src) VAL=$vh TD=[ts $td] $ie=1 TARG v(dz) VAL=$vh TD=[ts $td] $oe=1"
        lappend L "meas tran pin$j TRIG v(d_$in) VAL=$vh TD=[ts $td] $ie=1 TARG v(dz) VAL=$vh TD=[ts $td] $oe=1"
        incr j
    }
    # output level just before every next edge
    set vals [lrepeat [llength [dict get $cell inputs]] 0]; set z 0; set j 0
    foreach e $events {
        lassign $e t in v
        lset vals [lsearch [dict get $cell inputs] $in] $v
        set z [next_z [dict get $cell kind] [dict get $cell threshold] $vals $z]
        lappend L "meas tran lvl$j FIND v(dz) AT=[ts [expr {$t + $step - 0.1}]]"
        incr j
    }
    set k 0
    foreach c $cycles {
        lassign $c t0 t1
        set from [fmt [expr {$t0 - 0.1}]]; set to [fmt [expr {$t1 - 0.1}]]
        lappend L "meas tran qp$k INTEG i(Vdut_p) FROM=[ts $from] TO=[ts $to]"
        lappend L "meas tran qb$k INTEG i(Vdut_b) FROM=[ts $from] TO=[ts $to]"
        incr k
    }
    lappend L ".endc" ".end"
    return [join $L \n]
}

# Static deck: leakage and hold together.  One instance per state of the
# threshold gate (8 vectors x the output states its hysteresis allows), each
# state reached by a preceding transient from NULL (reach_sequence), then held
# hold_time_ms with the inputs unchanged; gear integration, gmin of the study.
# Each instance has its own VPWR, VPB, VGND and VNB sources: at the end of the
# hold its supply current is the leakage of the state it rests in, read again
# a fifth of the hold earlier to show it has settled.  The majority gate gets the same
# sequences; its resting states are its 8 vectors.
proc study::static_deck {cell cond} {
    set vdd [dict get $cond vdd]; set r [dict get $cond ramp]
    set ins [dict get $cell inputs]; set out [dict get $cell output]
    set L {}
    lappend L "* study: leakage and hold of [dict get $cell name] at [dict get $cond corner]"
    lappend L [spice::header [dict get $cond corner] [dict get $cond gmin]]
    lappend L ".include \"[dict get $cell include]\""
    set seqs [hold_sequences [llength $ins] [dict get $cell threshold]]
    set h 0
    foreach s $seqs {
        set steps [reach_sequence {*}$s [dict get $cell threshold]]
        set edges [dict create]
        set t [hold_t0]
        foreach st $steps {
            foreach iv $st { lassign $iv i v; dict lappend edges $i [list $t $v] }
            set t [expr {$t + [hold_t0]}]
        }
        lappend L "Vst_p$h sp$h 0 $vdd" "Vst_b$h sb$h 0 $vdd" "Vst_g$h sg$h 0 0" "Vst_n$h sn$h 0 0"
        set nets [dict create VPWR sp$h VPB sb$h VGND sg$h VNB sn$h $out hz$h]
        for {set i 0} {$i < [llength $ins]} {incr i} {
            set in [lindex $ins $i]
            set e [expr {[dict exists $edges $i] ? [dict get $edges $i] : {}}]
            lappend L "Vst_in_${in}_$h h${in}_$h 0 [pwl $e $r $vdd]"
            dict set nets $in h${in}_$h
        }
        lappend L [instance st$h $cell $nets]
        incr h
    }
    lassign [hold_window $cond] tset tend tmid
    lappend L ".control" "option method=gear"
    # run a little past the end so that the measures at the end lie inside it
    lappend L "tran [ts [expr {($tend-$tset)/50.0}]] [ts [expr {$tend + 1000.0}]]"
    for {set i 0} {$i < $h} {incr i} {
        lappend L "meas tran hmin$i MIN v(hz$i) FROM=[ts $tset] TO=[ts $tend]" \
                  "meas tran hmax$i MAX v(hz$i) FROM=[ts $tset] TO=[ts $tend]" \
                  "meas tran hend$i FIND v(hz$i) AT=[ts $tend]"
        foreach {src tag} {p p b b g g n n} {
            lappend L "meas tran i${tag}end$i FIND i(Vst_$src$i) AT=[ts $tend]" \
                      "meas tran i${tag}mid$i FIND i(Vst_$src$i) AT=[ts $tmid]"
        }
    }
    lappend L ".endc" ".end"
    return [join $L \n]
}

# Hold timing (ns): inputs move at hold_t0, 2*hold_t0; the hold runs from tset
# for hold_time_ms; the settling check reads the currents a fifth of it earlier.
proc study::hold_t0 {} { return 2.0 }
proc study::hold_window {cond} {
    set tset 10.0
    set tend [expr {$tset + [dict get $cond hold_ms]*1e6}]
    return [list $tset $tend [expr {$tend - 0.2*($tend - $tset)}]]
}

# The hold sequences: every state of the 3-input threshold gate (so the
# majority gate is driven exactly like our cell and shows whether it holds).
proc study::hold_sequences {ninputs threshold} {
    return [states th $threshold $ninputs]
}

proc study::decks {cell cond} {
    return [dict create dyn [dyn_deck $cell $cond] static [static_deck $cell $cond]]
}

# ---------------------------------------------------------------- results
proc study::need {m key} {
    if {![dict exists $m $key]} { error "no result '$key' in the ngspice log" }
    return [dict get $m $key]
}

# {name value} pairs -> {name value} of the least (min) or greatest (max).
# Ties keep the first.  Empty input is an error.
proc study::extreme {pairs which} {
    if {$which ni {min max}} { error "extreme: min or max, not $which" }
    if {![llength $pairs]} { error "no values to take the $which of" }
    lassign [lindex $pairs 0] bn bv
    foreach p [lrange $pairs 1 end] {
        lassign $p n v
        if {($which eq "max" && $v > $bv) || ($which eq "min" && $v < $bv)} { set bn $n; set bv $v }
    }
    return [list $bn $bv]
}

proc study::mean {vals} {
    if {![llength $vals]} { error "no values to average" }
    return [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
}

# Figures of one cell at one corner from the two logs' measures (dicts).
# The delays of the dynamic deck's log (measures MDYN): the output levels
# after every edge must follow the cell's model; returns {rise fall prise
# pfall}, each a list of {arc ps}: stage delays (from the ramp) of the
# output's rising and falling arcs, then the pin-to-pin delays.
proc study::delays {cell cond mdyn} {
    set vdd [dict get $cond vdd]; set step [dict get $cond step]
    set frac [spec sim_logic_frac]
    set ins [dict get $cell inputs]
    lassign [arc_plan $cell $step] events arcs cycles
    # output levels after every edge follow the cell's model
    set vals [lrepeat [llength $ins] 0]; set z 0; set j 0
    foreach e $events {
        lassign $e t in v
        lset vals [lsearch $ins $in] $v
        set z [next_z [dict get $cell kind] [dict get $cell threshold] $vals $z]
        set lv [need $mdyn lvl$j]
        if {($z && $lv < (1-$frac)*$vdd) || (!$z && $lv > $frac*$vdd)} {
            error "[dict get $cell name]: output $lv V at [expr {$t+$step-0.1}] ns, the model says $z"
        }
        incr j
    }
    set rise {}; set fall {}; set prise {}; set pfall {}; set j 0
    foreach a $arcs {
        lassign $a t in v zdir k nm
        set d [expr {[need $mdyn arc$j] * 1e12}]
        set p [expr {[need $mdyn pin$j] * 1e12}]
        if {$d <= 0} { error "arc $nm: delay $d ps" }
        if {$p <= 0} { error "arc $nm: pin-to-pin delay $p ps" }
        if {$zdir} { lappend rise [list $nm $d]; lappend prise [list $nm $p] } else { lappend fall [list $nm $d]; lappend pfall [list $nm $p] }
        incr j
    }
    return [list $rise $fall $prise $pfall]
}

proc study::results {cell cond mdyn mstat} {
    set vdd [dict get $cond vdd]; set step [dict get $cond step]
    set frac [spec sim_logic_frac]
    set ins [dict get $cell inputs]; set outn [dict get $cell output]
    lassign [arc_plan $cell $step] events arcs cycles
    lassign [delays $cell $cond $mdyn] rise fall prise pfall
    set energies {}; set k 0
    foreach c $cycles {
        set q [expr {[need $mdyn qp$k] + [need $mdyn qb$k]}]
        # i(V) is positive into the source's + node: a supply gives a negative integral
        lappend energies [list [lindex $c 2] [expr {-$q * $vdd * 1e15 / 2.0}]]
        incr k
    }
    # hold and leakage, from the same instances
    set frac_settle 0.02
    set seqs [hold_sequences [llength $ins] [dict get $cell threshold]]
    set holds {}; set leak {}; set seen {}; set h 0; set follows 0; set released 0; set partial 0
    foreach s $seqs {
        lassign $s vals zth
        lassign [follow [dict get $cell kind] [dict get $cell threshold] [llength $ins] \
            [reach_sequence $vals $zth [dict get $cell threshold]]] fv zexp
        set nm [statename $ins $vals $zth $outn]
        set vmin [need $mstat hmin$h]; set vmax [need $mstat hmax$h]; set vend [need $mstat hend$h]
        # margin: distance from the rail the output would release to
        set margin [expr {$zexp ? $vmin : $vdd - $vmax}]
        set ok [expr {$margin >= (1-$frac)*$vdd}]
        if {!$ok} {
            error "[dict get $cell name]: after the sequence to $nm the output should rest at $zexp but its margin over the hold is $margin V (end $vend V)"
        }
        incr follows
        if {$zth && [tcl::mathop::+ {*}$vals] < [dict get $cell threshold]} {
            incr partial
            if {!$zexp} { incr released }
        }
        lappend holds [list $nm $margin $vend $zexp]
        # leakage of the resting state (first instance that rests in it)
        set rest [statename $ins $vals $zexp $outn]
        if {$rest ni $seen} {
            lappend seen $rest
            foreach tag {p b g n} {
                foreach when {end mid} { set i$tag$when [need $mstat i$tag$when$h] }
            }
            # i(V) is positive into the + node: supplies give negative currents
            set itot [expr {-($ipend + $ibend)}]
            set imid [expr {-($ipmid + $ibmid)}]
            set ignd [expr {$igend + $inend}]
            if {$itot <= 0} { error "leakage of $rest: supply current $itot A is not positive" }
            if {abs($itot - $ignd) > max(0.02*$itot, 1e-15)} {
                error "leakage of $rest: supply current $itot A but ground current $ignd A"
            }
            if {abs($itot - $imid) > max($frac_settle*$itot, 1e-15)} {
                error "leakage of $rest has not settled: $imid A then $itot A at the end of the hold"
            }
            lappend leak [list $rest [expr {$itot * $vdd * 1e12}] [expr {-$ibend * $vdd * 1e12}]]
        }
        incr h
    }
    set want [lmap st [states [dict get $cell kind] [dict get $cell threshold] [llength $ins]] {
        statename $ins {*}$st $outn }]
    if {[lsort $seen] ne [lsort $want]} {
        error "[dict get $cell name]: the hold run rests in {$seen}, not in the cell's states {$want}"
    }
    set lpairs {}
    foreach l $leak { lappend lpairs [lrange $l 0 1] }
    set hpairs {}
    foreach x $holds { lappend hpairs [lrange $x 0 1] }
    return [dict create \
        rise $rise fall $fall rise_worst [extreme $rise max] fall_worst [extreme $fall max] \
        worst [extreme [concat $rise $fall] max] \
        rise_mean [mean [lmap x $rise {lindex $x 1}]] fall_mean [mean [lmap x $fall {lindex $x 1}]] \
        pin_rise $prise pin_fall $pfall pin_rise_worst [extreme $prise max] pin_fall_worst [extreme $pfall max] \
        pin_rise_mean [mean [lmap x $prise {lindex $x 1}]] pin_fall_mean [mean [lmap x $pfall {lindex $x 1}]] \
        energies $energies energy [mean [lmap e $energies {lindex $e 1}]] \
        leak $leak leak_min [extreme $lpairs min] leak_max [extreme $lpairs max] \
        leak_mean [mean [lmap l $leak {lindex $l 1}]] \
        holds $holds hold_min [extreme $hpairs min] hold_follow $follows hold_n [llength $holds] \
        hold_partial $partial hold_released $released]
}

# ---------------------------------------------------------------- table
# The columns of the table (header text), in order.
proc study::table_header {} {
    return [list cell corner "area um2" \
        "stage rise worst ps (arc)" "stage rise mean ps" "stage fall worst ps (arc)" "stage fall mean ps" \
        "stage worst ps" \
        "pin-to-pin rise worst ps (arc)" "pin-to-pin rise mean ps" "pin-to-pin fall worst ps (arc)" "pin-to-pin fall mean ps" \
        "E/transition fJ" "leak min pW (least state)" "leak mean pW" "leak max pW (worst state)" \
        "hold after hold_time (margin V, worst state)" \
        "hold strength (least over the held states, state)"]
}

# The hold strength column of a row's results (study::hs_text of the least
# over the held states, the state named; n/a and the reason where the row has
# no held state).
proc study::hs_column {res} {
    if {![dict exists $res hs]} { error "no hold strength in the results" }
    set h [dict get $res hs]
    if {[dict get $h applies] ne "yes"} { return "n/a ([dict get $h why])" }
    lassign [dict get $h least] st r
    return "[hs_text $r] ($st)"
}

# The text of a kit composite's function and hold check (the simulation gate
# with the Verilog model of our cell of the same gate).
proc study::check_text {c} {
    if {![dict exists $c check]} { return "" }
    lassign [dict get $c check] v line first
    set our [dict get $c oursdef name]
    switch -- $v {
        pass    { return "function and hold check (simulation gate, $our's model): PASS" }
        fail    { return "function and hold check (simulation gate, $our's model): FAIL ($line; first: $first)" }
        default { return "function and hold check: $v $line" }
    }
}

# rows: list of dicts {cell COND corner R results}; a row whose cell failed
# its function and hold check has no results and prints no figures, only why.
proc study::table {rows} {
    set hdr [table_header]
    set lines {}
    foreach r $rows {
        set c [dict get $r cell]; set cond [dict get $r cond]
        set head [list "[dict get $c name] ([dict get $c label])" "[dict get $cond corner] [format %.2fV [dict get $cond vdd]] [dict get $cond temp]C"]
        if {![dict exists $r results] || ![llength [dict get $r results]]} {
            set cells [lrepeat [expr {[llength $hdr] - 3}] -]
            lappend lines [concat $head [list "no figures: [check_text $c]"] $cells]
            continue
        }
        set res [dict get $r results]
        lassign [dict get $res rise_worst] rn rv
        lassign [dict get $res fall_worst] fn fv
        lassign [dict get $res pin_rise_worst] prn prv
        lassign [dict get $res pin_fall_worst] pfn pfv
        lassign [dict get $res leak_min] ln lv
        lassign [dict get $res leak_max] xn xv
        if {[dict get $c kind] eq "th"} {
            lassign [dict get $res hold_min] hn hv
            # the log's measures carry 7 digits: about 1 uV at these levels
            set droop [expr {[dict get $cond vdd] - $hv}]
            set dtext [expr {$droop < 2e-6 ? "< 2 uV" : [format "%.3g mV" [expr {$droop*1e3}]]}]
            set hold [format "%.4f (%s; %s from its rail), %d/%d states held" $hv $hn $dtext \
                [dict get $res hold_follow] [dict get $res hold_n]]
        } else {
            set hold [format "none (no hysteresis); follows majority in %d/%d, released %d/%d partial returns" \
                [dict get $res hold_follow] [dict get $res hold_n] \
                [dict get $res hold_released] [dict get $res hold_partial]]
        }
        set ct [check_text $c]
        if {$ct ne ""} { append hold "; $ct" }
        lappend lines [concat $head [list \
            [format %.3f [dict get $c area]] \
            [format "%.1f (%s)" $rv $rn] [format %.1f [dict get $res rise_mean]] \
            [format "%.1f (%s)" $fv $fn] [format %.1f [dict get $res fall_mean]] \
            [format %.1f [lindex [dict get $res worst] 1]] \
            [format "%.1f (%s)" $prv $prn] [format %.1f [dict get $res pin_rise_mean]] \
            [format "%.1f (%s)" $pfv $pfn] [format %.1f [dict get $res pin_fall_mean]] \
            [format %.2f [dict get $res energy]] [format "%.2f (%s)" $lv $ln] [format %.2f [dict get $res leak_mean]] \
            [format "%.2f (%s)" $xv $xn] $hold [hs_column $res]]]
    }
    set out {}
    foreach l [concat [list $hdr] $lines] { lappend out [join $l " | "] }
    return [join $out \n]
}
# the hold strength of each held state (study::hs_*)
source [file join $study::root scripts study holdstrength.tcl]
