# Characterise cells at one corner with ngspice and write the raw measures.
#   tclsh scripts/liberty/char.tcl -cell {c1 c2 ...} -netlist {N1 N2 ...}
#         -corner tt -out {DIR1 DIR2 ...}
# One netlist and one output folder a cell. The decks of all cells run in one
# pool of LIB_JOBS ngspice runs (scripts/liberty/bench.tcl runs them together
# with the separate bench's). Writes DIR/raw.tcl for each cell (a Tcl dict:
# meta, and each deck's measures) and keeps the decks and logs in DIR/spice/.
# The Liberty writer (write_lib.tcl) reads raw.tcl. A cell whose decks fail
# gets no raw.tcl; the script then exits 1 after the other cells are written.
#
# The arcs come from the cell's function (scripts/liberty/arcs.tcl): for each
# related pin P, each assignment of the other inputs under which P's rising
# edge makes Z rise, and each under which P's falling edge makes Z fall.
# Benches (one deck a bench; a .control block runs each grid point in turn,
# alterparam and reset setting the slew, load and timeline of the point):
#   arc_P_...  one instance. All inputs 0 (Z=0). The sides the rise assignment
#             holds at 1 rise together (Z stays 0); P rises with the grid slew:
#             Z rises. The sides are set to the fall assignment (those it
#             wants at 1 rise first, the others fall after; Z holds 1); P falls
#             with the grid slew: Z falls. A bench whose fall assignment an
#             earlier bench of P already measured ends after its rise.
#             Each input is an ideal linear ramp whose 20-80 % time is the slew.
#             Measures a grid point: delay 50 %-50 %, Z's 20-80 % transition,
#             the charge from VPWR+VPB over each event's window, and Z's level
#             before and after each event (a wrong level is an error). The
#             thresholds are lc::thresholds (common.tcl), recorded in the raw
#             file; the writer's attributes and words are made from that record.
#   incap     each input alone rises then falls (others 0), slew the middle of
#             the grid; the charge through the input's source over each edge
#             divided by VDD is its rise and fall capacitance. Z does what the
#             function says for that input alone (stays 0 in TH22 and TH23,
#             follows the input in TH12); its level is checked.
#   leak      every input vector with each state of Z the function holds for
#             it, DC operating point with gmin 1e-21 and abstol 1e-15
#             (lc::leak_gmin, lc::leak_abstol, see lc::header; recorded in the
#             raw file), Z set by .nodeset; the currents of the VPWR and VPB
#             sources (each instance has its own VPWR, VPB, VGND and VNB source).
source [file join [file dirname [info script]] common.tcl]

namespace eval ch {
    # -- timeline of the arc bench (ns), set for each grid point from its slew
    # and load so that each run takes only the steps it needs. An event's
    # window is the input ramp plus the cell's settling time S plus K ns a
    # pF of load. K is 25 (the largest load settles within 1.5 ns in the
    # first runs: Z's 20-80 % transition there is under 0.7 ns) unless the
    # probe run finds the cell's greatest delay at the largest load needs
    # more: the window there is at least three times that delay (with twice,
    # the leakage-sized TH23, all devices at minimum width, lost most of its
    # rise energy at the largest load: 3 fJ against 19 fJ). S is twice the cell's
    # greatest delay at the smallest slew and load (a probe run, ch::probe),
    # at least 0.5 ns, rounded up to 0.1 ns: 0.5 ns was enough for TH23
    # static, whose delays there are under 0.26 ns, but the semi-static TH23's
    # Z falls 0.8 ns after its last input (its reset network fights the
    # keeper) and 1.8-2.5 ns at the largest load. VPWR's current has a slow tail after
    # an edge (inner nodes that float settle on subthreshold currents: 87 nA
    # 1.2 ns after an edge, 7 nA at 8.5 ns in a first run, about 3 % of the
    # event's charge over those 7 ns), so the energy of an event is that of a
    # window of this fixed rule. The largest time step is a tenth of a first
    # estimate of Z's transition, kept within 1 .. 20 ps (Z's 50 % and 20/80 %
    # crossings are read between time points).
    variable T
    array set T {
        s_up 0.2
        p_up 0.5
        gap  0.5
        edge 0.02
        lag  0.2
    }
    # s_up: the rise assignment's sides rise; p_up: the related pin rises (Z
    # rises); gap: from the fall assignment's side edges to the related pin's
    # fall; edge: full ramp of a side edge; lag: from the sides that rise to
    # those that fall when a fall assignment needs both (none of TH12, TH22,
    # TH23 does)
    variable st
    # settling of the probe run (ns): long enough for any cell of the library
    variable probe_settle 5.0
    # the rule of S (ns): factor x the greatest delay of the probe run at the
    # smallest load, at least min, rounded up to step; and of K (ns a pF):
    # base, or where factor x the greatest delay at the largest load needs
    # more, that rounded up to step (see the timeline above). Recorded in the
    # raw file; the writer's words on the window are made from that record.
    variable settle_rule {factor 2.0 min 0.5 step 0.1}
    variable kload_rule {base 25 factor 3.0 step 5}
}

# slew_lower-slew_upper time (the grid's input transition) -> 0-100 % time
proc ch::ramp {slew} {
    set t $lc::thresholds
    return [expr {$slew/(([dict get $t slew_upper] - [dict get $t slew_lower])/100.0)}]
}
proc ch::n {x} { return [format %.6g $x] }
proc ch::timeline {slew load use_fall lag settle {kload 25.0}} {
    variable T
    set r [ramp $slew]
    set w [expr {$r + $settle + $kload*$load}]
    set tr_est [expr {0.03 + 11.0*$load}]
    set tmax [expr {min(0.02, max(0.001, $tr_est/10.0))}]
    set s_dn [expr {$T(p_up) + $w}]
    set s_dl [expr {$s_dn + ($lag ? $T(lag) : 0)}]
    set p_dn [expr {$s_dl + $T(gap)}]
    set end  [expr {$use_fall ? $p_dn + $w : $s_dn}]
    return [dict create ramp $r s_up $T(s_up) p_up $T(p_up) s_dn $s_dn s_dn_lag $s_dl p_dn $p_dn end $end tmax $tmax edge $T(edge)]
}

proc ch::deckhead {title netlist corner {mode tran}} {
    return "* $title\n[lc::header $corner $mode]\n.include \"$netlist\"\n"
}

# PWL text of a side input from its steps (la::side_steps): parameters sup,
# sdn, sdl (the lagging fall) and ed (the ramp)
proc ch::side_pwl {steps vdd} {
    set pts "0 0"
    set lv 0
    foreach st $steps {
        lassign $st at to
        set p [dict get {s_up sup s_dn sdn s_dn_lag sdl} $at]
        set a [expr {$lv ? $vdd : 0}]; set b [expr {$to ? $vdd : 0}]
        append pts " {${p}*1n} $a {(${p}+ed)*1n} $b"
        set lv $to
    }
    return "PWL($pts)"
}

# The jobs of one cell; keeps what ch::finish needs in ch::st(OUT).
proc ch::prepare {cellkey netlist corner out {settle 0.5} {probe_delay ""} {orig ""} {kload 25} {probe_at {}}} {
    global spec
    variable T
    variable st
    variable settle_rule
    variable kload_rule
    set cell [lc::celldef $cellkey]
    set cname [dict get $cell name]
    if {![file exists $netlist]} { error "netlist $netlist does not exist" }
    set netlist [file normalize $netlist]
    set ports [lc::subckt_ports $netlist $cname]
    if {$ports ne [dict get $cell ports]} {
        error "ports of $netlist ($ports) differ from the definition ([dict get $cell ports])"
    }
    la::check $cell
    set cdict [spice::corner $corner]
    set vdd [dict get $cdict vdd]
    set out [file normalize $out]
    set sdir [file join $out spice]
    set slews $spec(lib_slews)
    set loads $spec(lib_loads)
    set inputs [dict get $cell inputs]
    set outpin [lindex [dict get $cell outputs] 0]
    set fn [dict get $cell function]
    set v50 [n [expr {[lc::frac delay]*$vdd}]]
    set v20 [n [expr {[lc::frac slew_lower]*$vdd}]]
    set v80 [n [expr {[lc::frac slew_upper]*$vdd}]]

    set jobs {}
    set wanted [dict create]
    set decks [la::decks $cell]
    if {$orig eq ""} { set orig $netlist }
    set meta [dict create cell $cname cellkey $cellkey corner $corner vdd $vdd \
        netlist [lc::relpath $orig] slews $slews loads $loads \
        bench [array get T] settle $settle probe_delay $probe_delay kload $kload \
        window "the input's ramp, then $settle ns plus $kload ns a pF of load" \
        arcs $decks]
    # the settings the writer's words are made from (scripts/liberty/write_lib.tcl)
    dict set meta thresholds $lc::thresholds
    dict set meta leak_options [list gmin $lc::leak_gmin abstol $lc::leak_abstol]
    dict set meta settle_rule $settle_rule
    dict set meta kload_rule $kload_rule
    dict set meta probe_at $probe_at
    dict set meta models [lc::pdkpath [spice::modelfile]]

    # -- arc decks
    foreach dk $decks {
        set p [dict get $dk pin]
        set name [dict get $dk deck]
        set uf [dict get $dk use_fall]
        set lag 0
        dict for {s b} [dict get $dk fall] { if {$b && ![dict get $dk rise $s]} { set lag 1 } }
        set title "arc: related $p; Z rise with [la::desc [dict get $dk rise]]"
        if {$uf} { append title "; Z fall with [la::desc [dict get $dk fall]]" }
        set d [deckhead $title $netlist $corner]
        set map [dict create $p p VGND 0 VNB 0 VPB vp VPWR vp $outpin z]
        append d ".param r=0.1 cl=0.001 sup=0.2 pup=0.5 sdn=2 sdl=2 pdn=3 ed=0.02\n"
        append d "VDD vp 0 $vdd\n"
        append d "VP p 0 PWL(0 0 {pup*1n} 0 {(pup+r)*1n} $vdd {pdn*1n} $vdd {(pdn+r)*1n} 0)\n"
        foreach q [dict keys [dict get $dk rise]] {
            set steps [la::side_steps $dk $q]
            if {![llength $steps]} { dict set map $q 0; continue }
            dict set map $q s_$q
            append d "VS_$q s_$q 0 [side_pwl $steps $vdd]\n"
        }
        append d "[lc::inst 1 $cname $ports $map]\n"
        append d "CL z 0 {cl*1p}\n"
        append d ".control\n"
        set want {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set k ${i}_$j
                set tl [timeline [lindex $slews $i] [lindex $loads $j] $uf $lag $settle $kload]
                dict with tl {}
                foreach {pn v} [list r $ramp cl [lindex $loads $j] sup $s_up pup $p_up sdn $s_dn sdl $s_dn_lag pdn $p_dn ed $edge] {
                    append d "alterparam $pn=[n $v]\n"
                }
                append d "reset\n"
                append d "tran 1p [n $end]n 0 [n $tmax]n\n"
                append d "meas tran dr_$k TRIG v(p) VAL=$v50 RISE=1 TARG v(z) VAL=$v50 RISE=1\n"
                append d "meas tran tr_$k TRIG v(z) VAL=$v20 RISE=1 TARG v(z) VAL=$v80 RISE=1\n"
                append d "meas tran qr_$k INTEG i(VDD) FROM=[n $p_up]n TO=[n $s_dn]n\n"
                lappend want dr_$k tr_$k qr_$k
                # Z's level just before P rises, before the sides change, and
                # (with the fall) before P falls and at the end
                set lv [list za $p_up zb $s_dn]
                if {$uf} {
                    append d "meas tran df_$k TRIG v(p) VAL=$v50 FALL=1 TARG v(z) VAL=$v50 FALL=1\n"
                    append d "meas tran tf_$k TRIG v(z) VAL=$v80 FALL=1 TARG v(z) VAL=$v20 FALL=1\n"
                    append d "meas tran qf_$k INTEG i(VDD) FROM=[n $p_dn]n TO=[n $end]n\n"
                    lappend want df_$k tf_$k qf_$k
                    lappend lv zc $p_dn zd $end
                }
                foreach {m at} $lv {
                    append d "meas tran ${m}_$k FIND v(z) AT=[n [expr {$at-0.01}]]n\n"
                    lappend want ${m}_$k
                }
            }
        }
        append d ".endc\n.end\n"
        lappend jobs [list $name $sdir $d]
        dict set wanted $name $want
    }

    # -- input capacitance deck
    set cslew [lindex $slews [expr {[llength $slews]/2}]]
    set r [ramp $cslew]
    set d [deckhead "input capacitance: each input alone rises then falls, slew $cslew ns" $netlist $corner]
    set want {}
    set zalone [dict create]
    foreach p $inputs {
        set map [dict create VGND 0 VNB 0 VPB vp_$p VPWR vp_$p $outpin z_$p]
        foreach q $inputs { dict set map $q [expr {$q eq $p ? "in_$p" : 0}] }
        append d "VDD_$p vp_$p 0 $vdd\n"
        append d "VIN_$p in_$p 0 PWL(0 0 1n 0 [n [expr {1+$r}]]n $vdd 6n $vdd [n [expr {6+$r}]]n 0)\n"
        append d "[lc::inst $p $cname $ports $map]\n"
        append d "CL_$p z_$p 0 [lindex $loads 0]p\n"
        append d ".meas tran qinr_$p INTEG i(VIN_$p) FROM=1n TO=6n\n"
        append d ".meas tran qinf_$p INTEG i(VIN_$p) FROM=6n TO=11n\n"
        append d ".meas tran zmax_$p MAX v(z_$p) FROM=0 TO=11n\n"
        append d ".meas tran zend_$p FIND v(z_$p) AT=11n\n"
        lappend want qinr_$p qinf_$p zmax_$p zend_$p
        # Z with this input alone at 1, from Z=0
        dict set zalone $p [la::F $fn $inputs [lmap q $inputs {expr {$q eq $p}}] $outpin 0]
    }
    append d ".tran 1p 11n 0 0.005n\n.end\n"
    lappend jobs [list incap $sdir $d]
    dict set wanted incap $want
    dict set meta cap_slew $cslew
    dict set meta cap_zalone $zalone

    # -- leakage deck
    set d [deckhead "leakage: every input vector and held Z; DC operating point" $netlist $corner leak]
    set ctl ""
    set lstates {}
    set want {}
    set k 0
    foreach s [la::states $cell] {
        lassign $s bits z
        set map [dict create VGND g_$k VNB b_$k VPB w_$k VPWR vp_$k $outpin z_$k]
        foreach q $inputs b $bits { dict set map $q in_${k}_$q }
        append d "VPWR_$k vp_$k 0 $vdd\nVPB_$k w_$k 0 $vdd\nVGND_$k g_$k 0 0\nVNB_$k b_$k 0 0\n"
        foreach q $inputs b $bits { append d "VI_${k}_$q in_${k}_$q 0 [expr {$b ? $vdd : 0}]\n" }
        append d "[lc::inst $k $cname $ports $map]\n"
        append d ".nodeset v(z_$k)=[expr {$z ? $vdd : 0}]\n"
        append ctl "let ipwr_$k = -i(VPWR_$k)\nlet ipb_$k = -i(VPB_$k)\nlet vz_$k = v(z_$k)\n"
        append ctl "print ipwr_$k ipb_$k vz_$k\n"
        lappend lstates [list $k $bits $z]
        lappend want ipwr_$k ipb_$k vz_$k
        incr k
    }
    append d ".control\nop\n$ctl.endc\n.end\n"
    lappend jobs [list leak $sdir $d]
    dict set wanted leak $want
    dict set meta leak_states $lstates

    set st($out) [dict create cellkey $cellkey meta $meta wanted $wanted sdir $sdir vdd $vdd]
    return $jobs
}

# The probe of a cell: one deck with one instance of each arc bench at the
# smallest slew and load and a long settling time; its greatest delay sets
# the cell's settling time S (see the timeline above). Returns a job whose
# follow-up (ch::after_probe) returns the cell's characterisation jobs.
proc ch::probe {cellkey netlist corner out} {
    global spec
    variable T
    variable st
    variable probe_settle
    set cell [lc::celldef $cellkey]
    set cname [dict get $cell name]
    if {![file exists $netlist]} { error "netlist $netlist does not exist" }
    set netlist [file normalize $netlist]
    set ports [lc::subckt_ports $netlist $cname]
    if {$ports ne [dict get $cell ports]} {
        error "ports of $netlist ($ports) differ from the definition ([dict get $cell ports])"
    }
    la::check $cell
    set vdd [dict get [spice::corner $corner] vdd]
    set out [file normalize $out]
    set outpin [lindex [dict get $cell outputs] 0]
    # the decks include a copy made now; the notes name the netlist given
    set orig $netlist
    set netlist [lc::snapshot $netlist [file join $out netlist]]
    set slew [lindex $spec(lib_slews) 0]; set load [lindex $spec(lib_loads) 0]
    set v50 [n [expr {[lc::frac delay]*$vdd}]]
    set d [deckhead "probe: every arc bench at slew $slew ns, load $load pF, settling $probe_settle ns" $netlist $corner]
    append d "VDD vp 0 $vdd\n"
    set tl [timeline $slew $load 1 1 $probe_settle]
    set at [dict create s_up [dict get $tl s_up] s_dn [dict get $tl s_dn] s_dn_lag [dict get $tl s_dn_lag]]
    set r [dict get $tl ramp]; set e [dict get $tl edge]
    set pu [dict get $tl p_up]; set pd [dict get $tl p_dn]
    # every arc at the smallest load (the settling time S) and again at the
    # largest (the window's time per pF of load, see ch::after_probe)
    set lbig [lindex $spec(lib_loads) end]
    set want {}; set wantbig {}
    set i 0
    foreach pload [list $load $lbig] {
    foreach dk [la::decks $cell] {
        set p [dict get $dk pin]
        set map [dict create $p p_$i VGND 0 VNB 0 VPB vp VPWR vp $outpin z_$i]
        append d "VP_$i p_$i 0 PWL(0 0 [n $pu]n 0 [n [expr {$pu+$r}]]n $vdd [n $pd]n $vdd [n [expr {$pd+$r}]]n 0)\n"
        foreach q [dict keys [dict get $dk rise]] {
            set steps [la::side_steps [dict set dk use_fall 1] $q]
            if {![llength $steps]} { dict set map $q 0; continue }
            dict set map $q s_${i}_$q
            set pts "0 0"; set lv 0
            foreach stp $steps {
                lassign $stp when to
                set t [dict get $at $when]
                append pts " [n $t]n [expr {$lv ? $vdd : 0}] [n [expr {$t+$e}]]n [expr {$to ? $vdd : 0}]"
                set lv $to
            }
            append d "VS_${i}_$q s_${i}_$q 0 PWL($pts)\n"
        }
        append d "[lc::inst $i $cname $ports $map]\n"
        append d "CL_$i z_$i 0 ${pload}p\n"
        append d ".meas tran dr_$i TRIG v(p_$i) VAL=$v50 RISE=1 TARG v(z_$i) VAL=$v50 RISE=1\n"
        append d ".meas tran df_$i TRIG v(p_$i) VAL=$v50 FALL=1 TARG v(z_$i) VAL=$v50 FALL=1\n"
        if {$pload == $load} { lappend want dr_$i df_$i } else { lappend wantbig dr_$i df_$i }
        incr i
    }
    }
    append d ".tran 1p [n [dict get $tl end]]n 0 [n [dict get $tl tmax]]n\n.end\n"
    set st(probe,$out) [list $cellkey [list $orig $netlist] $corner $out $want $wantbig $lbig \
        [list slew $slew load $load load_big $lbig]]
    return [list probe [file join $out spice] $d [list ch::after_probe $out]]
}
proc ch::after_probe {out key result} {
    variable st
    lassign $st(probe,$out) cellkey netlist corner out want wantbig lbig probe_at
    lassign $result status text
    if {$status ne "ok"} { set st(perr,$out) "probe: $text"; return {} }
    if {[catch {lc::measures $text [concat $want $wantbig]} m]} { set st(perr,$out) "probe: $m"; return {} }
    set d0 0.0
    foreach w $want { set d0 [expr {max($d0, [dict get $m $w]*1e9)}] }
    set dbig 0.0
    foreach w $wantbig { set dbig [expr {max($dbig, [dict get $m $w]*1e9)}] }
    variable settle_rule
    variable kload_rule
    dict with settle_rule {
        set settle [expr {max($min, ceil($factor*$d0*(1.0/$step) - 1e-9)/(1.0/$step))}]
    }
    # time per pF of load in the window: base (25 ns), or more where the
    # cell's greatest delay at the largest load needs it (the window there
    # must be at least factor, three, times that delay), rounded up to step
    # (5 ns)
    dict with kload_rule {
        set kload [expr {max($base, int(ceil(($factor*$dbig - $settle)/$lbig/$step - 1e-9))*$step)}]
    }
    lassign $netlist orig copy
    return [ch::prepare $cellkey $copy $corner $out [format %.1f $settle] [format %.4f $d0] $orig $kload $probe_at]
}

# Read the logs of one cell's decks (results of lc::run_pool) and write
# OUT/raw.tcl; raises on a failed deck, a missing measure or a wrong level.
proc ch::finish {out results} {
    variable st
    set out [file normalize $out]
    if {[info exists st(perr,$out)]} { error "[lindex $st(probe,$out) 0]: $st(perr,$out)" }
    if {![info exists st($out)]} { error "$out: no characterisation was run" }
    set s $st($out)
    set vdd [dict get $s vdd]
    set meta [dict get $s meta]
    set raw [dict create meta $meta]
    set errors {}
    dict for {name want} [dict get $s wanted] {
        set key [file join [dict get $s sdir] $name]
        lassign [dict get $results $key] status text
        if {$status ne "ok"} { lappend errors $text; continue }
        if {[catch {lc::measures $text $want} m]} { lappend errors "$name: $m"; continue }
        set keep [dict create]
        foreach w $want { dict set keep $w [dict get $m [string tolower $w]] }
        dict set raw decks $name $keep
        # Z's level before and after each event of the arc benches
        if {[string match arc_* $name]} {
            dict for {k v} $keep {
                set ok 1
                switch -glob -- $k {
                    za_* - zd_* { set ok [expr {$v < 0.1*$vdd}] }
                    zb_* - zc_* { set ok [expr {$v > 0.9*$vdd}] }
                }
                if {!$ok} { lappend errors "$name: Z at the wrong level ($k = $v): the bench did not switch or hold as it should"; break }
            }
        }
        if {$name eq "incap"} {
            dict for {p z} [dict get $meta cap_zalone] {
                set zm [dict get $keep zmax_$p]; set ze [dict get $keep zend_$p]
                if {$ze > 0.1*$vdd || ($z ? $zm < 0.9*$vdd : $zm > 0.1*$vdd)} {
                    lappend errors "incap: with $p alone Z reached $zm V and ended at $ze V; the function says Z [expr {$z ? {rises then falls} : {stays 0}}]"
                }
            }
        }
    }
    if {[llength $errors]} { error "[dict get $s cellkey]: [join $errors "\n  "]" }
    lc::write_dict [file join $out raw.tcl] raw \
        "raw measures of scripts/liberty/char.tcl; read by scripts/liberty/write_lib.tcl" $raw
    return [file join $out raw.tcl]
}

# Options: -cell -netlist -out lists of equal length, -corner.
proc ch::options {argv script} {
    array set opt {-cell th23st -netlist "" -corner tt -out ""}
    foreach {k v} $argv {
        if {![info exists opt($k)]} { error "$script: unknown option $k" }
        set opt($k) $v
    }
    foreach k {-netlist -out} { if {$opt($k) eq ""} { error "$script: $k is required" } }
    lc::percell $opt(-cell) -netlist $opt(-netlist)
    lc::percell $opt(-cell) -out $opt(-out)
    return [array get opt]
}

if {[info exists argv0] && [file tail $argv0] eq "char.tcl"} {
    if {[catch {ch::options $argv char.tcl} o]} { puts stderr $o; exit 2 }
    array set opt $o
    set jobs {}
    set fail 0
    set ready {}
    foreach c $opt(-cell) nl $opt(-netlist) od $opt(-out) {
        if {[catch {ch::probe $c $nl $opt(-corner) $od} j]} {
            puts stderr "char.tcl: $c: $j"; set fail 1; continue
        }
        lappend jobs $j
        lappend ready $c $od
    }
    set t0 [clock milliseconds]
    set res [lc::run_pool $jobs]
    foreach {c od} $ready {
        if {[catch {ch::finish $od $res} r]} { puts stderr "char.tcl: $r"; set fail 1; continue }
        puts "char.tcl: $c -> $r"
    }
    puts "char.tcl: [dict size $res] decks, [expr {([clock milliseconds]-$t0)/1000.0}] s"
    exit $fail
}
