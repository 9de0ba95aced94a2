# The nfet width sweep of the leakage-downsizing method (the specification:
# "the nfet goes to the width of least leakage ... find that width by your own
# sweep on SKY130").  Not the paper's 90 nm result: this sweeps the kit's
# sky130_fd_pr__nfet_01v8 at the study's gmin and abstol.
#   tclsh scripts/study/nfet_sweep.tcl ?-out DIR? ?-corner tt?
# One ngspice run, one operating point: for each W of spec(sweep_w) at
# L = spec(sweep_l), two devices side by side, each with its own drain,
# source and body sources:
#   off  Vgs = 0, Vds = VDD, Vbs = 0: leakage = current into the drain (sub-
#        threshold to the source, junction and GIDL to the body);
#   on   Vgs = Vds = VDD: the drive the leakage is set against.
# Junction areas and perimeters are given: one contacted diffusion each side,
# AD = AS = W x 0.275 um, PD = PS = 2 (W + 0.275) um (as Magic extracts a
# single-finger device of this library).
# Writes DIR/sweep.txt (one line a width) and prints the widths of least
# leakage per device, per um and per unit of drive, and the steps at the
# model's bin edges (W = 0.55, 1.0, 3.0 um).
source [file join [file dirname [info script]] bench.tcl]

set opt [dict create -out [file join $study::root build study nfet-sweep] -corner tt]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "nfet-sweep: unknown option $k"; exit 2 }
    dict set opt $k $v
}
proc fail {msg} { puts stderr "nfet-sweep: FAILED: $msg"; exit 1 }

set ext 0.275
lassign [study::spec sweep_w] w0 w1 dw
set l [study::spec sweep_l]
set ws {}
for {set i 0} {$w0 + $i*$dw <= $w1 + 1e-9} {incr i} { lappend ws [format %.3f [expr {$w0 + $i*$dw}]] }
# the bin edges themselves and a point just below each
foreach e {0.55 1.0 3.0} {
    foreach w [list [format %.3f [expr {$e - 0.005}]] [format %.3f $e]] {
        if {$w >= $w0 && $w <= $w1 && $w ni $ws} { lappend ws $w }
    }
}
set ws [lsort -real -unique $ws]

proc sweep_deck {ws l ext corner} {
    set c [spice::corner $corner]; set vdd [dict get $c vdd]
    set L [list "* nfet_01v8 width sweep at $corner" \
        [spice::header $corner [study::spec study_gmin]] ".option abstol=[study::spec study_abstol]"]
    set i 0
    foreach w $ws {
        set a [expr {$w*$ext}]; set p [expr {2*($w+$ext)}]
        foreach {kind vg} [list off 0 on $vdd] {
            lappend L "V${kind}d$i ${kind}d$i 0 $vdd" "V${kind}s$i ${kind}s$i 0 0" "V${kind}b$i ${kind}b$i 0 0" \
                "V${kind}g$i ${kind}g$i 0 $vg" \
                "X${kind}$i ${kind}d$i ${kind}g$i ${kind}s$i ${kind}b$i sky130_fd_pr__nfet_01v8 w=$w l=$l ad=$a as=$a pd=$p ps=$p"
        }
        incr i
    }
    lappend L ".control" "op"
    for {set j 0} {$j < $i} {incr j} {
        lappend L "let offd$j = -i(Voffd$j)" "let offs$j = i(Voffs$j)" "let offb$j = i(Voffb$j)" \
                  "let ond$j = -i(Vond$j)" \
                  "print offd$j" "print offs$j" "print offb$j" "print ond$j"
    }
    lappend L ".endc" ".end"
    return [join $L \n]
}

set out [file normalize [dict get $opt -out]]
file mkdir $out
if {[catch {
    set deck [sweep_deck $ws $l $ext [dict get $opt -corner]]
    set log [spice::run $deck $out sweep]
    set m [spice::measures $log]
    set rows {}; set i 0
    foreach w $ws {
        foreach k {offd offs offb ond} { set $k [study::need $m $k$i] }
        if {$offd <= 0 || $ond <= 0} { error "W=$w: off current $offd A, on current $ond A" }
        if {abs($offd - $offs - $offb) > 0.02*$offd} {
            error "W=$w: drain $offd A is not source $offs A + body $offb A"
        }
        lappend rows [list $w $offd $offs $offb $ond]
        incr i
    }
} err]} { fail $err }

set per_dev {}; set per_um {}; set per_drive {}
foreach r $rows {
    lassign $r w off offs offb on
    lappend per_dev [list $w $off]
    lappend per_um [list $w [expr {$off/$w}]]
    lappend per_drive [list $w [expr {$off/$on}]]
}
lassign [study::extreme $per_dev min] wdev idev
lassign [study::extreme $per_um min] wum ium
lassign [study::extreme $per_drive min] wdr rdr
set first [lindex $rows 0]

set c [spice::corner [dict get $opt -corner]]
set lines {}
lappend lines "nfet_01v8 width sweep, [dict get $opt -corner] ([dict get $c vdd] V, [dict get $c temp] C), L = $l um, gmin [study::spec study_gmin], abstol [study::spec study_abstol]"
lappend lines "off: Vgs 0, Vds VDD, Vbs 0; on: Vgs = Vds = VDD; AD = AS = W x $ext um, PD = PS = 2 (W + $ext) um"
lappend lines [format "%-7s %-12s %-12s %-12s %-12s %-12s %-12s" W_um Ioff_pA Isub_pA Ibody_pA Ioff_pA/um Ion_uA Ioff/Ion]
foreach r $rows {
    lassign $r w off offs offb on
    lappend lines [format "%-7s %-12.4f %-12.4f %-12.4f %-12.4f %-12.3f %-12.4e" $w [expr {$off*1e12}] \
        [expr {$offs*1e12}] [expr {$offb*1e12}] [expr {$off/$w*1e12}] [expr {$on*1e6}] [expr {$off/$on}]]
}
lappend lines ""
lappend lines [format "least leakage per device: W = %s um, %.4f pA (at the minimum W %s um: %.4f pA)" \
    $wdev [expr {$idev*1e12}] [lindex $first 0] [expr {[lindex $first 1]*1e12}]]
lappend lines [format "least leakage per um of W: W = %s um, %.4f pA/um" $wum [expr {$ium*1e12}]]
lappend lines [format "least leakage per unit drive (Ioff/Ion): W = %s um, %.4e" $wdr $rdr]
# steps at the model's bin edges
foreach e {0.55 1.0 3.0} {
    set below [lsearch -exact -index 0 $rows [format %.3f [expr {$e - 0.005}]]]
    set at [lsearch -exact -index 0 $rows [format %.3f $e]]
    if {$below >= 0 && $at >= 0} {
        set a [lindex $rows $below 1]; set b [lindex $rows $at 1]
        lappend lines [format "bin edge W = %s um: Ioff %.4f pA at %s, %.4f pA at %s (step %+.1f %%)" $e \
            [expr {$a*1e12}] [lindex $rows $below 0] [expr {$b*1e12}] [lindex $rows $at 0] [expr {($b-$a)/$a*100}]]
    }
}
set text [join $lines \n]
set fh [open [file join $out sweep.txt] w]; puts $fh $text; close $fh
puts $text
