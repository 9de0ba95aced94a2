# The separate bench of the Liberty gate: ngspice decks written apart from
# char.tcl, with another stimulus style, whose results the gate compares with
# the Liberty tables (gate.tcl, lg::indep_rows).
#   tclsh scripts/liberty/indep.tcl -cell {c1 ...} -netlist {N1 ...} -corner tt
#         -out {DIR1 ...} ?-pins all|first?
# Writes DIR/indep.tcl (a Tcl dict) for each cell and keeps decks and logs in
# DIR/spice/. The decks of all cells run in one pool of LIB_JOBS ngspice runs.
#
#   drive_N   the related pin is driven through a chain of two inverters built
#             here from the kit's transistors (the second one loaded by a shaping
#             capacitor), so its edges are those of a gate, not ramps; the slew
#             at the pin is measured (20-80 %) and the table is read at that
#             slew and the load by bilinear interpolation. One instance for each
#             related pin (every input, or the first with -pins first) and each
#             pair of a Z-rise and a Z-fall side assignment of it (from the
#             function, scripts/liberty/arcs.tcl): the rise assignment's sides
#             rise (ideal steps), the chain's input rises (Z rises), the sides
#             go to the fall assignment, the chain's input falls (Z falls).
#             The energy of an event is VDD times the charge from the cell's
#             own VPWR+VPB source over a fixed 3.5 ns from the chain's edge.
#             Two operating points (chain sizing and load), one deck each.
#   capac     small-signal input capacitance: .ac at 1 MHz with the pin biased
#             at evenly spaced levels from near 0 to near VDD (others 0); the
#             mean over the levels is the charge a full swing takes over VDD.
#             Where the input alone switches Z (TH12) the capacitance peaks
#             near the switching level, so the levels are closer there (see
#             ib::levels).
#   hold      leakage: each state of the leakage table set up by input steps,
#             then held for the specification's hold time (transient, gmin
#             1e-21), currents of VPWR and VPB at the end.
source [file join [file dirname [info script]] common.tcl]

namespace eval ib {
    # Operating points: name, second inverter's nfet W (pfet twice), shaping
    # cap (pF), load (pF, a grid value). The chain's first inverter is
    # 0.42/0.84 um. Fast edges (20-80 % about 0.02-0.05 ns): with a shaping
    # cap that makes the slew 0.06-0.09 ns the bench's rise delays came out
    # 3.5-4.7 % above the tables read at the measured slew in a first run (a
    # gate's edge has a slow last part that a ramp of the same 20-80 % time
    # lacks), 1.9-2.4 % with these edges.
    variable points {
        p1 1.0 0.0   0.006
        p2 1.0 0.006 0.020
    }
    variable ev {s_up 0.3 p_up 0.6 s_dn 4.1 s_dn_lag 4.3 p_dn 4.6 end 8.1}   ;# ns
    variable st
}
proc ib::n {x} { return [format %.6g $x] }

# Bias levels of the small-signal bench: NLEV levels at the middles of equal
# steps of VDD (9 where the input alone leaves Z at 0; 36 where it switches
# Z, so that the peak of the capacitance near the switching level is sampled
# at several points).
proc ib::levels {vdd switches} {
    set nlev [expr {$switches ? 36 : 9}]
    set out {}
    for {set i 0} {$i < $nlev} {incr i} { lappend out [n [expr {$vdd*(2*$i+1)/(2.0*$nlev)}]] }
    return $out
}

# PWL of a side input from its steps (la::side_steps), ideal 10 ps edges
proc ib::side_pwl {steps vdd} {
    variable ev
    set pts "0 0"
    set lv 0
    foreach s $steps {
        lassign $s at to
        set t [dict get $ev $at]
        append pts " ${t}n [expr {$lv ? $vdd : 0}] [n [expr {$t+0.01}]]n [expr {$to ? $vdd : 0}]"
        set lv $to
    }
    return "PWL($pts)"
}

proc ib::prepare {cellkey netlist corner out {pins all}} {
    global spec
    variable points
    variable ev
    variable st
    set cell [lc::celldef $cellkey]
    set cname [dict get $cell name]
    if {![file exists $netlist]} { error "netlist $netlist does not exist" }
    set netlist [file normalize $netlist]
    set ports [lc::subckt_ports $netlist $cname]
    la::check $cell
    set cdict [spice::corner $corner]
    set vdd [dict get $cdict vdd]
    set out [file normalize $out]
    set sdir [file join $out spice]
    # the decks include a copy made now; the results name the netlist given
    set orig $netlist
    set netlist [lc::snapshot $netlist [file join $out netlist]]
    set inputs [dict get $cell inputs]
    set outpin [lindex [dict get $cell outputs] 0]
    set fn [dict get $cell function]
    set v20 [n [expr {0.2*$vdd}]]; set v50 [n [expr {0.5*$vdd}]]; set v80 [n [expr {0.8*$vdd}]]
    switch -- $pins {
        all { set bpins $inputs }
        first { set bpins [lrange $inputs 0 0] }
        default { error "-pins must be all or first, not '$pins'" }
    }

    # instances: each related pin with each pair of rise and fall assignments
    set insts {}
    set arcs [la::arcs $cell]
    foreach p $bpins {
        foreach r [dict get $arcs $p rise] {
            foreach f [dict get $arcs $p fall] {
                set k $p[la::tag $r]
                if {[la::tag $f] ne "0"} { append k _f[la::tag $f] }
                lappend insts [dict create key $k pin $p rise $r fall $f use_fall 1]
            }
        }
    }

    set jobs {}
    set wanted [dict create]
    foreach {pt wn csh load} $points {
        set d "* separate bench, operating point $pt: inverter-chain drive, load $load pF\n"
        append d "[lc::header $corner tran]\n.include \"$netlist\"\n"
        append d ".subckt brl_inv in out vdd wn=0.42\n"
        append d "XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15\n"
        append d "XN out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n"
        append d ".ends\n"
        append d "VCH vch 0 $vdd\n"
        set want {}
        foreach in $insts {
            set k [dict get $in key]
            set p [dict get $in pin]
            set map [dict create VGND 0 VNB 0 VPB vc_$k VPWR vc_$k $outpin z_$k $p pin_$k]
            # chain: ideal 10 ps edges -> inverter -> inverter (wn) + shaping cap -> pin
            append d "VSRC_$k src_$k 0 PWL(0 0 [dict get $ev p_up]n 0 [n [expr {[dict get $ev p_up]+0.01}]]n $vdd [dict get $ev p_dn]n $vdd [n [expr {[dict get $ev p_dn]+0.01}]]n 0)\n"
            append d "XI1_$k src_$k mid_$k vch brl_inv wn=0.42\n"
            append d "XI2_$k mid_$k pin_$k vch brl_inv wn=$wn\n"
            if {$csh > 0} { append d "CSH_$k pin_$k 0 ${csh}p\n" }
            foreach q [dict keys [dict get $in rise]] {
                set steps [la::side_steps $in $q]
                if {![llength $steps]} { dict set map $q 0; continue }
                dict set map $q side_${k}_$q
                append d "VSIDE_${k}_$q side_${k}_$q 0 [side_pwl $steps $vdd]\n"
            }
            append d "VC_$k vc_$k 0 $vdd\n"
            append d "[lc::inst $k $cname $ports $map]\n"
            append d "CL_$k z_$k 0 ${load}p\n"
            # every input at 0 at the operating point: Z is 0
            append d ".nodeset v(z_$k)=0\n"
            append d ".meas tran slr_$k TRIG v(pin_$k) VAL=$v20 RISE=1 TARG v(pin_$k) VAL=$v80 RISE=1\n"
            append d ".meas tran slf_$k TRIG v(pin_$k) VAL=$v80 FALL=1 TARG v(pin_$k) VAL=$v20 FALL=1\n"
            append d ".meas tran dr_$k TRIG v(pin_$k) VAL=$v50 RISE=1 TARG v(z_$k) VAL=$v50 RISE=1\n"
            append d ".meas tran df_$k TRIG v(pin_$k) VAL=$v50 FALL=1 TARG v(z_$k) VAL=$v50 FALL=1\n"
            append d ".meas tran tr_$k TRIG v(z_$k) VAL=$v20 RISE=1 TARG v(z_$k) VAL=$v80 RISE=1\n"
            append d ".meas tran tf_$k TRIG v(z_$k) VAL=$v80 FALL=1 TARG v(z_$k) VAL=$v20 FALL=1\n"
            append d ".meas tran qr_$k INTEG i(VC_$k) FROM=[dict get $ev p_up]n TO=[dict get $ev s_dn]n\n"
            append d ".meas tran qf_$k INTEG i(VC_$k) FROM=[dict get $ev p_dn]n TO=[dict get $ev end]n\n"
            append d ".meas tran zlo_$k MAX v(z_$k) FROM=0 TO=[n [expr {[dict get $ev p_up]-0.01}]]n\n"
            append d ".meas tran zhi_$k MIN v(z_$k) FROM=[n [expr {[dict get $ev s_dn]-1}]]n TO=[dict get $ev p_dn]n\n"
            append d ".meas tran zend_$k FIND v(z_$k) AT=[dict get $ev end]n\n"
            lappend want slr_$k slf_$k dr_$k df_$k tr_$k tf_$k qr_$k qf_$k zlo_$k zhi_$k zend_$k
        }
        append d ".tran 1p [dict get $ev end]n 0 3p\n.end\n"
        lappend jobs [list drive_$pt $sdir $d]
        dict set wanted drive_$pt $want
    }

    # -- small-signal capacitance
    set d "* separate bench: small-signal input capacitance at 1 MHz\n[lc::header $corner tran]\n.include \"$netlist\"\n"
    set ctl ""
    set opctl ""
    set want {}
    set nodeset {}
    set levels [dict create]
    set zalone [dict create]
    foreach p $inputs {
        set z1 [la::F $fn $inputs [lmap q $inputs {expr {$q eq $p}}] $outpin 0]
        dict set zalone $p $z1
        dict set levels $p [levels $vdd $z1]
        foreach lv [dict get $levels $p] {
            set k ${p}_[string map {. p} $lv]
            set map [dict create VGND 0 VNB 0 VPB vdd VPWR vdd $outpin z_$k]
            foreach q $inputs { dict set map $q [expr {$q eq $p ? "in_$k" : 0}] }
            append d "VIN_$k in_$k 0 DC $lv AC 1\n"
            append d "[lc::inst $k $cname $ports $map]\n"
            append d "CL_$k z_$k 0 0.001p\n"
            append opctl "let vz_$k = v(z_$k)\nprint vz_$k\n"
            append ctl "let c_$k = -imag(i(VIN_$k))/(2*pi*1e6)\nprint c_$k\n"
            lappend want c_$k vz_$k
            # Z held at 0 where the input alone does not set it (hysteresis)
            if {!$z1} { lappend nodeset "v(z_$k)=0" }
        }
    }
    append d "VDD vdd 0 $vdd\n"
    if {[llength $nodeset]} { append d ".nodeset [join $nodeset { }]\n" }
    # Z at the DC operating point (op), then the small-signal current (ac)
    append d ".control\nop\n${opctl}ac lin 1 1e6 1e6\n$ctl.endc\n.end\n"
    lappend jobs [list capac $sdir $d]
    dict set wanted capac $want

    # -- held-state leakage (transient)
    set hold [expr {$spec(hold_time_ms)*1e-3}]
    set d "* separate bench: leakage of each held state after $spec(hold_time_ms) ms\n[lc::header $corner leak]\n.include \"$netlist\"\n"
    set want {}
    set states {}
    set k 0
    foreach s [la::states $cell] {
        lassign $s bits z
        set map [dict create VGND g_$k VNB b_$k VPB w_$k VPWR vp_$k $outpin z_$k]
        append d "VPWR_$k vp_$k 0 $vdd\nVPB_$k w_$k 0 $vdd\nVGND_$k g_$k 0 0\nVNB_$k b_$k 0 0\n"
        # The inputs at 1 rise at 10 ns. A Z=1 that the vector only holds
        # (F(x, Z=0) = 0): every input rises at 10 ns (Z rises), those at 0
        # in the vector fall at 20 ns (Z holds).
        set helpers [expr {$z && ![la::F $fn $inputs $bits $outpin 0]}]
        foreach q $inputs b $bits {
            set node in_${k}_$q
            dict set map $q $node
            if {$b} {
                append d "VI_${k}_$q $node 0 PWL(0 0 10n 0 11n $vdd)\n"
            } elseif {$helpers} {
                append d "VI_${k}_$q $node 0 PWL(0 0 10n 0 11n $vdd 20n $vdd 21n 0)\n"
            } else {
                append d "VI_${k}_$q $node 0 0\n"
            }
        }
        append d "[lc::inst $k $cname $ports $map]\n"
        append d ".meas tran ipwr_$k FIND i(VPWR_$k) AT=[n $hold]\n"
        append d ".meas tran ipb_$k FIND i(VPB_$k) AT=[n $hold]\n"
        append d ".meas tran vz_$k FIND v(z_$k) AT=[n $hold]\n"
        lappend want ipwr_$k ipb_$k vz_$k
        lappend states [list $k $bits $z]
        incr k
    }
    append d ".option method=gear\n.tran 1n [n $hold] 0 [n [expr {$hold/50.0}]]\n.end\n"
    lappend jobs [list hold $sdir $d]
    dict set wanted hold $want

    set meta [dict create cell $cname cellkey $cellkey corner $corner vdd $vdd netlist [lc::relpath $orig] \
        points $points events $ev pins $bpins instances $insts levels $levels zalone $zalone states $states]
    set st($out) [dict create cellkey $cellkey meta $meta wanted $wanted sdir $sdir]
    return $jobs
}

proc ib::finish {out results} {
    variable st
    set out [file normalize $out]
    set s $st($out)
    set res [dict create meta [dict get $s meta]]
    set errors {}
    dict for {name want} [dict get $s wanted] {
        lassign [dict get $results [file join [dict get $s sdir] $name]] status text
        if {$status ne "ok"} { lappend errors $text; continue }
        if {[catch {lc::measures $text $want} m]} { lappend errors "$name: $m"; continue }
        set keep [dict create]
        foreach w $want { dict set keep $w [dict get $m [string tolower $w]] }
        dict set res decks $name $keep
    }
    if {[llength $errors]} { error "[dict get $s cellkey]: [join $errors "\n  "]" }
    lc::write_dict [file join $out indep.tcl] indep "measures of the separate bench (scripts/liberty/indep.tcl)" $res
    return [file join $out indep.tcl]
}

if {[info exists argv0] && [file tail $argv0] eq "indep.tcl"} {
    array set opt {-cell th23st -netlist "" -corner tt -out "" -pins all}
    foreach {k v} $argv {
        if {![info exists opt($k)]} { puts stderr "indep.tcl: unknown option $k"; exit 2 }
        set opt($k) $v
    }
    foreach k {-netlist -out} { if {$opt($k) eq ""} { puts stderr "indep.tcl: $k is required"; exit 2 } }
    if {[catch {lc::percell $opt(-cell) -netlist $opt(-netlist); lc::percell $opt(-cell) -out $opt(-out)} e]} { puts stderr "indep.tcl: $e"; exit 2 }
    set jobs {}; set ready {}; set fail 0
    foreach c $opt(-cell) nl $opt(-netlist) od $opt(-out) {
        if {[catch {ib::prepare $c $nl $opt(-corner) $od $opt(-pins)} j]} { puts stderr "indep.tcl: $c: $j"; set fail 1; continue }
        lappend jobs {*}$j
        lappend ready $c $od
    }
    set t0 [clock milliseconds]
    set res [lc::run_pool $jobs]
    foreach {c od} $ready {
        if {[catch {ib::finish $od $res} r]} { puts stderr "indep.tcl: $r"; set fail 1; continue }
        puts "indep.tcl: $c -> $r"
    }
    puts "indep.tcl: [llength $jobs] decks, [expr {([clock milliseconds]-$t0)/1000.0}] s"
    exit $fail
}
