#!/usr/bin/env tclsh
# LVS verdict from the files scripts/netgen/lvs.tcl wrote, for both runs
# (merged: the kit's set-up as it is; strict: parallel merging off).
#   tclsh scripts/netgen/verdict.tcl DEF LAYOUT SCHEM SETUP OUTDIR
# DEF is cells/<cell>/cell.tcl (name and ports in order). Prints one line a
# term (PASS/FAIL), then "LVS verdict: PASS|FAIL"; exits 1 on any FAIL. A file
# that is missing or does not parse is a FAIL.
source [file join [file dirname [info script]] lvscheck.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: verdict.tcl DEF LAYOUT SCHEM SETUP OUTDIR"; exit 2
}
lassign $argv def layout schem setup outdir

set terms {}
proc term {name ok detail} {
    lappend ::terms [list $name $ok $detail]
    puts [format "%s %-34s %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
}
proc slurp {f} {
    if {![file exists $f]} { error "missing file $f" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

# cell definition
if {[catch {source $def; set cname [dict get $cell name]; set want [dict get $cell ports]} err]} {
    term definition 0 "cannot read $def: $err"
    set cname ""; set want {}
} else {
    term definition 1 "$cname, ports {$want}"
}

# port order on both .subckt lines (netgen matches pins by name only)
foreach {what f} [list schematic $schem layout $layout] {
    if {[catch {lvs::subckt_ports [slurp $f] $cname} got]} {
        term "port order ($what)" 0 $got
    } else {
        set d [lvs::port_order $want $got]
        term "port order ($what)" [expr {$d eq ""}] [expr {$d eq "" ? "{$got}" : $d}]
    }
}

# device models present (for the strict run's check)
set models {}
foreach f [list $layout $schem] {
    if {![catch {slurp $f} t]} { foreach m [lvs::models $t] { if {$m ni $models} { lappend models $m } } }
}

foreach mode {merged strict} {
    set tag "$mode:"
    if {![file exists [file join $outdir $mode.done]]} {
        term "$tag netgen ran" 0 "no [file join $outdir $mode.done]: netgen did not finish the comparison"
    } else {
        term "$tag netgen ran" 1 ""
    }
    # netgen's stdout (set-up read without errors)
    set exp_setup [expr {$mode eq "merged" ? $setup : [file join $outdir strict_setup.tcl]}]
    if {[catch {slurp [file join $outdir $mode.log]} log]} {
        term "$tag set-up read" 0 $log
        set log ""
    } else {
        set p [lvs::setup_log $log $exp_setup]
        term "$tag set-up read" [expr {![llength $p]}] [expr {[llength $p] ? [join $p "; "] : $exp_setup}]
    }
    if {$mode eq "strict"} {
        set p [lvs::strict_log $log $models]
        term "$tag parallel merging off" [expr {![llength $p]}] \
            [expr {[llength $p] ? [join $p "; "] : "for {$models}"}]
    }
    # report
    if {[catch {lvs::report [slurp [file join $outdir $mode.out]]} r]} {
        term "$tag final result" 0 $r
        term "$tag no property errors" 0 "report not parsed"
    } else {
        term "$tag final result" [dict get $r unique] "\"[dict get $r final]\""
        term "$tag no property errors" [expr {![dict get $r properr]}] \
            [expr {[dict get $r properr] ? "Property errors were found." : ""}]
        if {[llength [dict get $r failed]]} {
            term "$tag no failure lines" 0 [join [dict get $r failed] " | "]
        }
    }
    # JSON
    if {[catch {slurp [file join $outdir $mode.json]} j]} {
        term "$tag JSON bad nets/elements/props" 0 $j
    } else {
        set p [lvs::json $j [list $cname $cname]]
        term "$tag JSON bad nets/elements/props" [expr {![llength $p]}] \
            [expr {[llength $p] ? [join $p "; "] : "all empty"}]
    }
}

set bad 0
foreach t $terms { if {![lindex $t 1]} { incr bad } }
puts "LVS verdict: [expr {$bad ? "FAIL ($bad of [llength $terms] terms failed)" : "PASS ([llength $terms] terms)"}]"
exit [expr {$bad ? 1 : 0}]
