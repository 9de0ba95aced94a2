#!/usr/bin/env tclsh
# LEF gate verdict.
#   tclsh scripts/lef/verdict.tcl DEF COMMITTED REGEN GDS TECHLEF OUTDIR
# DEF: cells/<cell>/cell.tcl; COMMITTED: the committed LEF; REGEN: the LEF
# regenerated from the layout; GDS: the cell's GDS (built from the same .mag);
# TECHLEF: the kit's tech LEF (width of its unithd site); OUTDIR: work folder.
# The python with the klayout module is $PYTHON_EXE.
# Terms: the two LEFs equal after whitespace normalisation (the only
# normalisation); for each of the two LEFs: the macro's SITE, CLASS CORE,
# SYMMETRY, FOREIGN, ORIGIN, SIZE, pins = ports (and their order), supplies'
# USE, signal directions; and each pin rectangle on a shape of its own net in
# the GDS (scripts/lef/pinshapes.py). Prints one line a term, then
# "LEF verdict: PASS|FAIL"; exits 1 on any FAIL.
source [file join [file dirname [info script]] lefcheck.tcl]

if {[llength $argv] != 6} {
    puts stderr "usage: verdict.tcl DEF COMMITTED REGEN GDS TECHLEF OUTDIR"; exit 2
}
lassign $argv def committed regen gds techlef outdir
file mkdir $outdir

set terms {}
proc term {name ok detail} {
    lappend ::terms [list $name $ok $detail]
    puts [format "%s %-40s %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
}
proc slurp {f} {
    if {![file exists $f]} { error "missing file $f" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

if {[catch {source $def; set cname [dict get $cell name]} err]} {
    term definition 0 "cannot read $def: $err"
    set cell {}; set cname ""
} else {
    term definition 1 "$cname"
}
if {[catch {lef::site_size [slurp $techlef] unithd} sz]} {
    term "kit site unithd" 0 $sz
    set sitew 0
} else {
    term "kit site unithd" 1 "[lindex $sz 0] x [lindex $sz 1] ($techlef)"
    set sitew [lindex $sz 0]
}

# 1. committed = regenerated, whitespace normalised
set texts [dict create]
foreach {what f} [list committed $committed regenerated $regen] {
    if {[catch {slurp $f} t]} { term "read $what LEF" 0 $t } else { dict set texts $what $t }
}
if {[dict size $texts] == 2} {
    set d [lef::compare [dict get $texts committed] [dict get $texts regenerated]]
    term "committed = regenerated (whitespace only)" [expr {$d eq ""}] \
        [expr {$d eq "" ? "[llength [lef::normalize [dict get $texts committed]]] lines equal" : $d}]
} else {
    term "committed = regenerated (whitespace only)" 0 "a LEF is missing"
}

# 2. macro checks and pins on shapes, for each LEF that was read
set tool [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : ""}]
foreach what {committed regenerated} {
    if {![dict exists $texts $what]} continue
    if {[catch {lef::parse [dict get $texts $what]} macros]} {
        term "$what: parse" 0 $macros
        continue
    }
    if {$cname eq "" || ![dict exists $macros $cname]} {
        term "$what: MACRO $cname" 0 "macros {[dict keys $macros]}"
        continue
    }
    term "$what: MACRO $cname" [expr {[dict size $macros] == 1}] "macros {[dict keys $macros]}"
    set m [dict get $macros $cname]
    foreach r [lef::macro_checks $m $cell $sitew] {
        lassign $r name ok detail
        term "$what: $name" $ok $detail
    }
    if {[llength [dict get $m other]]} {
        # statements kept but not judged are listed, not hidden
        puts "INFO $what: statements not judged: [join [lmap s [dict get $m other] {join $s}] { | }]"
    }
    # pin rectangles on shapes
    set pf [file join $outdir $what.pins]
    set fh [open $pf w]
    set n 0
    dict for {p pd} [dict get $m pins] {
        foreach port [dict get $pd ports] {
            lassign $port layer rect
            puts $fh "$p $layer [join $rect]"
            incr n
        }
    }
    close $fh
    if {$tool eq ""} {
        term "$what: pins on shapes" 0 "PYTHON_EXE is not set (python with the klayout module)"
        continue
    }
    if {![file exists $gds]} {
        term "$what: pins on shapes" 0 "missing GDS $gds"
        continue
    }
    set code [catch {exec -ignorestderr $tool [file join [file dirname [info script]] pinshapes.py] $gds $cname $pf 2>@1} out]
    set fh [open [file join $outdir $what.pinshapes.txt] w]; puts $fh $out; close $fh
    set lines [split $out \n]
    set fails [lsearch -all -inline -regexp $lines {^FAIL }]
    set passes [lsearch -all -inline -regexp $lines {^PASS }]
    set summary [lsearch -inline -regexp $lines {^pinshapes: \d+ rectangles}]
    set ok [expr {$code == 0 && ![llength $fails] && [llength $passes] == $n && $n > 0 && $summary ne ""}]
    if {$ok} {
        term "$what: pins on shapes" 1 "$n rectangles on shapes of their nets"
    } else {
        set why [expr {[llength $fails] ? [join $fails " | "] : [string range $out 0 600]}]
        term "$what: pins on shapes" 0 "exit $code, [llength $passes] of $n pass: $why"
    }
}

set bad 0
foreach t $terms { if {![lindex $t 1]} { incr bad } }
puts "LEF verdict: [expr {$bad ? "FAIL ($bad of [llength $terms] terms failed)" : "PASS ([llength $terms] terms)"}]"
exit [expr {$bad ? 1 : 0}]
