# Characterise one cell at one corner with ngspice and write the raw measures.
#   tclsh scripts/liberty/char.tcl -cell th23st -netlist NETLIST -corner tt -out DIR
# Writes DIR/raw.tcl (a Tcl dict: meta, and each deck's measures) and keeps the
# decks and logs in DIR/spice/. The Liberty writer (write_lib.tcl) reads raw.tcl.
#
# Benches (one deck holds one instance of the cell for each grid point, each
# with its own supply source, so a deck is one ngspice load):
#   arc_P_S   P is the related pin, S the side input, the third input held at 0.
#             All inputs 0 (Z=0); S rises; P rises with the grid slew: Z rises
#             (P is the second input to rise, S at 1). S falls (Z holds 1); P
#             falls with the grid slew: Z falls (P is the last to fall, others 0).
#             Each input is an ideal linear ramp whose 20-80 % time is the slew.
#             Measures a grid point: delay 50 %-50 %, Z's 20-80 % transition,
#             the charge from VPWR+VPB over each event's window, and Z's level
#             before and after each event (a wrong level is an error).
#   incap     each input alone rises then falls (others 0, Z stays 0), slew the
#             middle of the grid; the charge through the input's source over
#             each edge divided by VDD is its rise and fall capacitance.
#   leak      every input vector with each state of Z it can hold (both where
#             one input is 1), DC operating point with gmin 1e-21 and abstol
#             1e-15 (see lc::header), Z set by .nodeset; the currents of the VPWR and VPB sources
#             (each instance has its own VPWR, VPB, VGND and VNB source).
source [file join [file dirname [info script]] common.tcl]

# -- arguments
array set opt {-cell th23st -netlist "" -corner tt -out ""}
array set opt $argv
foreach k {-netlist -out} { if {$opt($k) eq ""} { puts stderr "char.tcl: $k is required"; exit 2 } }
if {![file exists $opt(-netlist)]} {
    puts stderr "char.tcl: netlist $opt(-netlist) does not exist"; exit 1
}
set cell [lc::celldef $opt(-cell)]
set cname [dict get $cell name]
set netlist [file normalize $opt(-netlist)]
set ports [lc::subckt_ports $netlist $cname]
if {$ports ne [dict get $cell ports]} {
    puts stderr "char.tcl: ports of $netlist ($ports) differ from the definition ([dict get $cell ports])"; exit 1
}
set corner [spice::corner $opt(-corner)]
set vdd [dict get $corner vdd]
set out [file normalize $opt(-out)]
set slews $spec(lib_slews)
set loads $spec(lib_loads)
set inputs [dict get $cell inputs]

# -- timeline of the arc bench (ns), set for each grid point from its slew and
# load so that each run takes only the steps it needs. An event's window is the
# input ramp plus 0.5 ns plus 25 ns a pF of load (the largest load settles
# within 1.5 ns in the first runs: Z's 20-80 % transition there is under 0.7
# ns). VPWR's current has a slow tail after an edge (inner nodes that float
# settle on subthreshold currents: 87 nA 1.2 ns after an edge, 7 nA at 8.5 ns
# in a first run, about 3 % of the event's charge over those 7 ns), so the
# energy of an event is that of a window of this fixed rule. The largest time
# step is a tenth of a first estimate of Z's transition, kept within 1 .. 20 ps
# (Z's 50 % and 20/80 % crossings are read between time points).
set T(s_up)  0.2    ;# side input rises (ns)
set T(p_up)  0.5    ;# related pin rises: Z rises
set T(gap)   0.5    ;# from the side input's fall (Z holds) to the related pin's fall
set T(edge)  0.02   ;# full ramp of the side input's edges
proc ramp {slew} { return [expr {$slew/0.6}] }   ;# 20-80 % time -> 0-100 % time
proc n {x} { return [format %.6g $x] }
proc timeline {slew load} {
    global T
    set r [ramp $slew]
    set w [expr {$r + 0.5 + 25.0*$load}]
    set tr_est [expr {0.03 + 11.0*$load}]
    set tmax [expr {min(0.02, max(0.001, $tr_est/10.0))}]
    set s_dn [expr {$T(p_up) + $w}]
    set p_dn [expr {$s_dn + $T(gap)}]
    set end  [expr {$p_dn + $w}]
    return [dict create ramp $r s_up $T(s_up) p_up $T(p_up) s_dn $s_dn p_dn $p_dn end $end tmax $tmax edge $T(edge)]
}

set v50 [n [expr {0.5*$vdd}]]
set v20 [n [expr {0.2*$vdd}]]
set v80 [n [expr {0.8*$vdd}]]

proc deckhead {title} {
    global netlist opt
    return "* $title\n[lc::header $opt(-corner) tran]\n.include \"$netlist\"\n"
}

set jobs {}
set meta [dict create cell $cname corner $opt(-corner) vdd $vdd \
    netlist [lc::relpath $netlist] slews $slews loads $loads \
    bench [array get T] \
    window "the input's ramp, then 0.5 ns plus 25 ns a pF of load"]

# -- arc decks: one instance; a .control block runs each grid point in turn
# (alterparam and reset set the slew, load and timeline of the point)
foreach p $inputs {
    foreach s $inputs {
        if {$s eq $p} continue
        set third {}
        foreach q $inputs { if {$q ne $p && $q ne $s} { lappend third $q } }
        set d [deckhead "arc: related $p, side $s, $third held at 0"]
        set map [dict create $p p $s s $third 0 VGND 0 VNB 0 VPB vp VPWR vp Z z]
        append d ".param r=0.1 cl=0.001 sup=0.2 pup=0.5 sdn=2 pdn=3 ed=0.02\n"
        append d "VDD vp 0 $vdd\n"
        append d "VP p 0 PWL(0 0 {pup*1n} 0 {(pup+r)*1n} $vdd {pdn*1n} $vdd {(pdn+r)*1n} 0)\n"
        append d "VS s 0 PWL(0 0 {sup*1n} 0 {(sup+ed)*1n} $vdd {sdn*1n} $vdd {(sdn+ed)*1n} 0)\n"
        append d "[lc::inst 1 $cname $ports $map]\n"
        append d "CL z 0 {cl*1p}\n"
        append d ".control\n"
        set want {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set k ${i}_$j
                set tl [timeline [lindex $slews $i] [lindex $loads $j]]
                dict with tl {}
                foreach {pn v} [list r $ramp cl [lindex $loads $j] sup $s_up pup $p_up sdn $s_dn pdn $p_dn ed $edge] {
                    append d "alterparam $pn=[n $v]\n"
                }
                append d "reset\n"
                append d "tran 1p [n $end]n 0 [n $tmax]n\n"
                append d "meas tran dr_$k TRIG v(p) VAL=$v50 RISE=1 TARG v(z) VAL=$v50 RISE=1\n"
                append d "meas tran tr_$k TRIG v(z) VAL=$v20 RISE=1 TARG v(z) VAL=$v80 RISE=1\n"
                append d "meas tran df_$k TRIG v(p) VAL=$v50 FALL=1 TARG v(z) VAL=$v50 FALL=1\n"
                append d "meas tran tf_$k TRIG v(z) VAL=$v80 FALL=1 TARG v(z) VAL=$v20 FALL=1\n"
                append d "meas tran qr_$k INTEG i(VDD) FROM=[n $p_up]n TO=[n $s_dn]n\n"
                append d "meas tran qf_$k INTEG i(VDD) FROM=[n $p_dn]n TO=[n $end]n\n"
                # Z's level just before P rises, before S falls, before P falls, at the end
                foreach {m at} [list za $p_up zb $s_dn zc $p_dn zd $end] {
                    append d "meas tran ${m}_$k FIND v(z) AT=[n [expr {$at-0.01}]]n\n"
                }
                lappend want dr_$k tr_$k df_$k tf_$k qr_$k qf_$k za_$k zb_$k zc_$k zd_$k
            }
        }
        append d ".endc\n.end\n"
        lappend jobs [list arc_${p}_$s [file join $out spice] $d]
        set wanted(arc_${p}_$s) $want
    }
}

# -- input capacitance deck
set cslew [lindex $slews [expr {[llength $slews]/2}]]
set r [ramp $cslew]
set d [deckhead "input capacitance: each input alone rises then falls, slew $cslew ns"]
set want {}
foreach p $inputs {
    set map [dict create VGND 0 VNB 0 VPB vp_$p VPWR vp_$p Z z_$p]
    foreach q $inputs { dict set map $q [expr {$q eq $p ? "in_$p" : 0}] }
    append d "VDD_$p vp_$p 0 $vdd\n"
    append d "VIN_$p in_$p 0 PWL(0 0 1n 0 [n [expr {1+$r}]]n $vdd 6n $vdd [n [expr {6+$r}]]n 0)\n"
    append d "[lc::inst $p $cname $ports $map]\n"
    append d "CL_$p z_$p 0 [lindex $loads 0]p\n"
    append d ".meas tran qinr_$p INTEG i(VIN_$p) FROM=1n TO=6n\n"
    append d ".meas tran qinf_$p INTEG i(VIN_$p) FROM=6n TO=11n\n"
    append d ".meas tran zmax_$p MAX v(z_$p) FROM=0 TO=11n\n"
    lappend want qinr_$p qinf_$p zmax_$p
}
append d ".tran 1p 11n 0 0.005n\n.end\n"
lappend jobs [list incap [file join $out spice] $d]
set wanted(incap) $want
dict set meta cap_slew $cslew

# -- leakage deck
proc states {inputs} {
    # every input vector, with each Z it can hold: Z=1 when two or more are 1,
    # Z=0 when none is, both when exactly one is (hysteresis)
    set out {}
    set n [llength $inputs]
    for {set v 0} {$v < (1<<$n)} {incr v} {
        set bits {}
        set ones 0
        for {set b 0} {$b < $n} {incr b} {
            set x [expr {($v >> ($n-1-$b)) & 1}]
            lappend bits $x; incr ones $x
        }
        if {$ones == 0} { set zs 0 } elseif {$ones == 1} { set zs {0 1} } else { set zs 1 }
        foreach z $zs { lappend out [list $bits $z] }
    }
    return $out
}
set d [deckhead "leakage: every input vector and held Z; DC operating point"]
set d [string map [list [lc::header $opt(-corner) tran] [lc::header $opt(-corner) leak]] $d]
set ctl ""
set lstates {}
set k 0
foreach st [states $inputs] {
    lassign $st bits z
    set map [dict create VGND g_$k VNB b_$k VPB w_$k VPWR vp_$k Z z_$k]
    foreach q $inputs b $bits { dict set map $q in_${k}_$q }
    append d "VPWR_$k vp_$k 0 $vdd\nVPB_$k w_$k 0 $vdd\nVGND_$k g_$k 0 0\nVNB_$k b_$k 0 0\n"
    foreach q $inputs b $bits { append d "VI_${k}_$q in_${k}_$q 0 [expr {$b ? $vdd : 0}]\n" }
    append d "[lc::inst $k $cname $ports $map]\n"
    append d ".nodeset v(z_$k)=[expr {$z ? $vdd : 0}]\n"
    append ctl "let ipwr_$k = -i(VPWR_$k)\nlet ipb_$k = -i(VPB_$k)\nlet vz_$k = v(z_$k)\n"
    append ctl "print ipwr_$k ipb_$k vz_$k\n"
    lappend lstates [list $k $bits $z]
    lappend wanted(leak) ipwr_$k ipb_$k vz_$k
    incr k
}
append d ".control\nop\n$ctl.endc\n.end\n"
lappend jobs [list leak [file join $out spice] $d]
dict set meta leak_states $lstates

# -- run
set t0 [clock milliseconds]
set logs [lc::run_decks $jobs]
set raw [dict create meta $meta]
foreach job $jobs {
    set name [lindex $job 0]
    set m [lc::measures [dict get $logs $name] $wanted($name)]
    set keep [dict create]
    foreach w $wanted($name) { dict set keep $w [dict get $m [string tolower $w]] }
    dict set raw decks $name $keep
    # Z's level before and after each event of the arc benches
    if {[string match arc_* $name]} {
        dict for {k v} $keep {
            set ok 1
            switch -glob -- $k {
                za_* - zd_* { set ok [expr {$v < 0.1*$vdd}] }
                zb_* - zc_* { set ok [expr {$v > 0.9*$vdd}] }
            }
            if {!$ok} { error "char.tcl: $name: Z at the wrong level ($k = $v): the bench did not switch or hold as it should" }
        }
    }
}
set fh [open [file join $out raw.tcl] w]
puts $fh "# raw measures of scripts/liberty/char.tcl; read by scripts/liberty/write_lib.tcl"
puts $fh "set raw {"
dict for {k v} $raw {
    if {$k eq "decks"} {
        puts $fh "  decks {"
        dict for {dn dv} $v { puts $fh "    $dn {$dv}" }
        puts $fh "  }"
    } else {
        puts $fh "  $k {$v}"
    }
}
puts $fh "}"
close $fh
puts "char.tcl: [llength $jobs] decks, [expr {([clock milliseconds]-$t0)/1000.0}] s -> [file join $out raw.tcl]"
