# The separate bench of the Liberty gate: ngspice decks written apart from
# char.tcl, with another stimulus style, whose results the gate compares with
# the Liberty tables (gate.tcl).
#   tclsh scripts/liberty/indep.tcl -cell th23st -netlist NETLIST -corner tt -out DIR
# Writes DIR/indep.tcl (a Tcl dict) and keeps decks and logs in DIR/spice/.
#
#   drive_N   the related pin is driven through a chain of two inverters built
#             here from the kit's transistors (the second one loaded by a shaping
#             capacitor), so its edges are those of a gate, not ramps; the slew
#             at the pin is measured (20-80 %) and the table is read at that
#             slew and the load by bilinear interpolation. One instance for each
#             related pin and side input: side input S rises (ideal step), the
#             chain's input rises (Z rises: the pin is the second input to rise),
#             S falls, the chain's input falls (Z falls: the pin is the last to
#             fall). The energy of an event is VDD times the charge from the
#             cell's own VPWR+VPB source over a fixed 3.5 ns from the chain's edge.
#             Two operating points (chain sizing and load), one deck each.
#   capac     small-signal input capacitance: .ac at 1 MHz with the pin biased
#             at 9 levels from 0.1 to 1.7 V (others 0, Z 0); the mean over the
#             levels is the charge a full swing takes over VDD.
#   hold      leakage: each state of the leakage table set up by input steps,
#             then held for the specification's hold time (transient, gmin
#             1e-21), currents of VPWR and VPB at the end.
source [file join [file dirname [info script]] common.tcl]

array set opt {-cell th23st -netlist "" -corner tt -out ""}
array set opt $argv
foreach k {-netlist -out} { if {$opt($k) eq ""} { puts stderr "indep.tcl: $k is required"; exit 2 } }
if {![file exists $opt(-netlist)]} { puts stderr "indep.tcl: netlist $opt(-netlist) does not exist"; exit 1 }
set cell [lc::celldef $opt(-cell)]
set cname [dict get $cell name]
set netlist [file normalize $opt(-netlist)]
set ports [lc::subckt_ports $netlist $cname]
set corner [spice::corner $opt(-corner)]
set vdd [dict get $corner vdd]
set out [file normalize $opt(-out)]
set inputs [dict get $cell inputs]
proc n {x} { return [format %.6g $x] }

# Operating points: name, second inverter's nfet W (pfet twice), shaping cap
# (pF), load (pF, a grid value). The chain's first inverter is 0.42/0.84 um.
# Fast edges (20-80 % about 0.02-0.05 ns): with a shaping cap that makes the
# slew 0.06-0.09 ns the bench's rise delays came out 3.5-4.7 % above the tables
# read at the measured slew in a first run (a gate's edge has a slow last part
# that a ramp of the same 20-80 % time lacks), 1.9-2.4 % with these edges.
set points {
    p1 1.0 0.0   0.006
    p2 1.0 0.006 0.020
}
set ev {s_up 0.3 p_up 0.6 s_dn 4.1 p_dn 4.6 end 8.1}   ;# ns
set v20 [n [expr {0.2*$vdd}]]; set v50 [n [expr {0.5*$vdd}]]; set v80 [n [expr {0.8*$vdd}]]

set jobs {}
set wanted [dict create]
foreach {pt wn csh load} $points {
    set d "* separate bench, operating point $pt: inverter-chain drive, load $load pF\n"
    append d "[lc::header $opt(-corner) tran]\n.include \"$netlist\"\n"
    append d ".subckt brl_inv in out vdd wn=0.42\n"
    append d "XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15\n"
    append d "XN out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n"
    append d ".ends\n"
    append d "VCH vch 0 $vdd\n"
    set want {}
    foreach p $inputs {
        foreach s $inputs {
            if {$s eq $p} continue
            set k ${p}$s
            set map [dict create VGND 0 VNB 0 VPB vc_$k VPWR vc_$k Z z_$k]
            foreach q $inputs {
                dict set map $q [expr {$q eq $p ? "pin_$k" : ($q eq $s ? "side_$k" : 0)}]
            }
            # chain: ideal 10 ps edges -> inverter -> inverter (wn) + shaping cap -> pin
            append d "VSRC_$k src_$k 0 PWL(0 0 [dict get $ev p_up]n 0 [n [expr {[dict get $ev p_up]+0.01}]]n $vdd [dict get $ev p_dn]n $vdd [n [expr {[dict get $ev p_dn]+0.01}]]n 0)\n"
            append d "XI1_$k src_$k mid_$k vch brl_inv wn=0.42\n"
            append d "XI2_$k mid_$k pin_$k vch brl_inv wn=$wn\n"
            if {$csh > 0} { append d "CSH_$k pin_$k 0 ${csh}p\n" }
            append d "VSIDE_$k side_$k 0 PWL(0 0 [dict get $ev s_up]n 0 [n [expr {[dict get $ev s_up]+0.01}]]n $vdd [dict get $ev s_dn]n $vdd [n [expr {[dict get $ev s_dn]+0.01}]]n 0)\n"
            append d "VC_$k vc_$k 0 $vdd\n"
            append d "[lc::inst $k $cname $ports $map]\n"
            append d "CL_$k z_$k 0 ${load}p\n"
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
    }
    append d ".tran 1p [dict get $ev end]n 0 3p\n.end\n"
    lappend jobs [list drive_$pt [file join $out spice] $d]
    dict set wanted drive_$pt $want
}

# -- small-signal capacitance
set levels {}
for {set i 0} {$i < 9} {incr i} { lappend levels [n [expr {$vdd*(2*$i+1)/18.0}]] }
set d "* separate bench: small-signal input capacitance at 1 MHz\n[lc::header $opt(-corner) tran]\n.include \"$netlist\"\n"
set ctl ""
set want {}
foreach p $inputs {
    foreach lv $levels {
        set k ${p}_[string map {. p} $lv]
        set map [dict create VGND 0 VNB 0 VPB vdd VPWR vdd Z z_$k]
        foreach q $inputs { dict set map $q [expr {$q eq $p ? "in_$k" : 0}] }
        append d "VIN_$k in_$k 0 DC $lv AC 1\n"
        append d "[lc::inst $k $cname $ports $map]\n"
        append d "CL_$k z_$k 0 0.001p\n"
        append ctl "let c_$k = -imag(i(VIN_$k))/(2*pi*1e6)\nlet vz_$k = real(v(z_$k))\nprint c_$k vz_$k\n"
        lappend want c_$k vz_$k
    }
}
append d "VDD vdd 0 $vdd\n.nodeset [join [lmap p $inputs {set x {}; foreach lv $levels { lappend x "v(z_${p}_[string map {. p} $lv])=0" }; join $x { }}] { }]\n"
append d ".control\nac lin 1 1e6 1e6\n$ctl.endc\n.end\n"
lappend jobs [list capac [file join $out spice] $d]
dict set wanted capac $want

# -- held-state leakage (transient)
set hold [expr {$spec(hold_time_ms)*1e-3}]
set d "* separate bench: leakage of each held state after $spec(hold_time_ms) ms\n[lc::header $opt(-corner) leak]\n.include \"$netlist\"\n"
set want {}
set states {}
set k 0
set n [llength $inputs]
for {set v 0} {$v < (1<<$n)} {incr v} {
    set bits {}
    for {set b 0} {$b < $n} {incr b} { lappend bits [expr {($v >> ($n-1-$b)) & 1}] }
    set ones [expr [join $bits +]]
    set zs [expr {$ones == 0 ? 0 : ($ones == 1 ? {0 1} : 1)}]
    foreach z $zs {
        set map [dict create VGND g_$k VNB b_$k VPB w_$k VPWR vp_$k Z z_$k]
        append d "VPWR_$k vp_$k 0 $vdd\nVPB_$k w_$k 0 $vdd\nVGND_$k g_$k 0 0\nVNB_$k b_$k 0 0\n"
        # Z=1 with one input at 1: that input and the next one rise at 10 ns
        # (Z rises), the helper falls at 20 ns (Z holds). Otherwise the inputs
        # at 1 rise at 10 ns.
        set helper -1
        if {$ones == 1 && $z} { set one [lsearch $bits 1]; set helper [expr {($one+1) % $n}] }
        foreach q $inputs b $bits idx [lsearch -all $inputs *] {
            set node in_${k}_$q
            dict set map $q $node
            if {$b} {
                append d "VI_${k}_$q $node 0 PWL(0 0 10n 0 11n $vdd)\n"
            } elseif {$idx == $helper} {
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
}
append d ".option method=gear\n.tran 1n [n $hold] 0 [n [expr {$hold/50.0}]]\n.end\n"
lappend jobs [list hold [file join $out spice] $d]
dict set wanted hold $want

set t0 [clock milliseconds]
set logs [lc::run_decks $jobs]
set res [dict create meta [dict create cell $cname corner $opt(-corner) vdd $vdd netlist [lc::relpath $netlist] points $points events $ev levels $levels states $states]]
foreach job $jobs {
    set name [lindex $job 0]
    set m [lc::measures [dict get $logs $name] [dict get $wanted $name]]
    set keep [dict create]
    foreach w [dict get $wanted $name] { dict set keep $w [dict get $m [string tolower $w]] }
    dict set res decks $name $keep
}
set fh [open [file join $out indep.tcl] w]
puts $fh "# measures of the separate bench (scripts/liberty/indep.tcl)"
puts $fh "set indep {"
dict for {k v} $res {
    if {$k eq "decks"} {
        puts $fh "  decks {"
        dict for {dn dv} $v { puts $fh "    $dn {$dv}" }
        puts $fh "  }"
    } else { puts $fh "  $k {$v}" }
}
puts $fh "}"
close $fh
puts "indep.tcl: [llength $jobs] decks, [expr {([clock milliseconds]-$t0)/1000.0}] s -> [file join $out indep.tcl]"
