#!/usr/bin/env tclsh
# LEF gate verdict.
#   tclsh scripts/lef/verdict.tcl DEF COMMITTED REGEN GDS TECHLEF OUTDIR NETLIST
# DEF: cells/<cell>/cell.tcl; COMMITTED: the committed LEF; REGEN: the LEF
# regenerated from the layout; GDS: the cell's GDS (built from the same .mag);
# TECHLEF: the kit's tech LEF (width of its unithd site, VERSION, BUSBITCHARS,
# DIVIDERCHAR); OUTDIR: work folder;
# NETLIST: the cell's devices-only extracted netlist (<name>.lvs.spice).
# The python with the klayout module is $PYTHON_EXE.
# Terms: the two LEFs equal after whitespace normalisation (the only
# normalisation). Then, for each of the two LEFs, every figure against a
# source the LEF writer did not make:
#   the kit's tech LEF: VERSION, BUSBITCHARS, DIVIDERCHAR (each once, its
#     values), one MACRO, END LIBRARY once and last (lef::file_check);
#   the cell definition (cell.tcl): SITE, CLASS CORE, SYMMETRY X Y, FOREIGN,
#     height, width a multiple of the kit's site (its tech LEF), pins = ports
#     and their order, supplies' USE and DIRECTION (INOUT, as the kit's cell
#     LEF), signal pins' DIRECTION and USE SIGNAL;
#   the GDS, read with KLayout: SIZE and ORIGIN against the cell's boundary
#     (prBoundary 235/4, scripts/lib/gdsbox.py); each pin rectangle on a shape
#     of its own net, and each pwell and nwell label in a rectangle of its
#     pin on that well (scripts/lef/pinshapes.py); on each routing layer and
#     on nwell the pins' and OBS rectangles together the layer's drawn shapes,
#     no more and no less (scripts/lef/lefcover.py, the term "routing layers
#     = GDS");
#   the devices-only netlist, read by lef::netlist_areas: each signal pin of
#     the definition a port and a net of its .subckt, each input with gate
#     area, each output with diffusion area; each signal pin's
#     ANTENNAGATEAREA and ANTENNADIFFAREA within spec(lef_antenna_abs) um2 of
#     the gate area (W x L) and diffusion area (AD, AS) on its net, none where
#     that area is 0, none on the supplies;
#   and no statement that no term reads (SHAPE, PROPERTY, a statement given
#   twice, one outside the MACRO other than those above fail). A statement
#   the writer stops writing fails the term that wants it.
# Prints one line a term, then "LEF verdict: PASS|FAIL"; exits 1 on any FAIL.
source [file join [file dirname [info script]] lefcheck.tcl]
source [file join [file dirname [info script]] .. .. spec values.tcl]

if {[llength $argv] != 7} {
    puts stderr "usage: verdict.tcl DEF COMMITTED REGEN GDS TECHLEF OUTDIR NETLIST"; exit 2
}
lassign $argv def committed regen gds techlef outdir netlist
file mkdir $outdir

set terms {}
proc term {name ok detail} {
    lappend ::terms [list $name $ok $detail]
    puts [format "%s %-46s  %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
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
set techtext ""
if {[catch {slurp $techlef} techtext] || [catch {lef::site_size $techtext unithd} sz]} {
    term "kit site unithd" 0 [expr {[info exists sz] ? $sz : $techtext}]
    set sitew 0
    set techtext ""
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
set here [file dirname [info script]]
# the sources the LEF writer did not make, read once: the cell's boundary in
# the GDS, the areas of the netlist (an error text where they did not read)
if {$tool eq ""} {
    set box "PYTHON_EXE is not set (python with the klayout module)"; set boxok 0
} elseif {![file exists $gds]} {
    set box "missing GDS $gds"; set boxok 0
} else {
    set code [catch {exec -ignorestderr $tool [file join $here .. lib gdsbox.py] $gds $cname 2>@1} out]
    if {!$code && [regexp {^boundary (\S+) (\S+) (\S+) (\S+)$} [string trim $out] -> a b c d]} {
        set box [list $a $b $c $d]; set boxok 1
    } else {
        set box "gdsbox.py exit $code: [string trim $out]"; set boxok 0
    }
}
if {[catch {set ntext [slurp $netlist]; set ports [lef::netlist_ports $ntext $cname]; lef::netlist_areas $ntext $cname} areas]} {
    set areasok 0
} else {
    set areasok 1
}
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
    if {$techtext eq ""} {
        term "$what: statements outside the MACRO" 0 "the kit's tech LEF did not read"
    } else {
        lassign [lef::file_check [dict get $texts $what] $techtext] ok detail
        term "$what: statements outside the MACRO" $ok $detail
    }
    set m [dict get $macros $cname]
    foreach r [lef::macro_checks $m $cell $sitew] {
        lassign $r name ok detail
        term "$what: $name" $ok $detail
    }
    if {$boxok} {
        lassign [lef::boundary_check $m $box] ok detail
        term "$what: SIZE, ORIGIN = GDS boundary" $ok $detail
    } else {
        term "$what: SIZE, ORIGIN = GDS boundary" 0 "cannot read the boundary: $box"
    }
    if {$areasok} {
        lassign [lef::antenna_check $m $areas $cell $spec(lef_antenna_abs) $ports] ok detail
        term "$what: antenna areas = netlist" $ok $detail
    } else {
        term "$what: antenna areas = netlist" 0 "cannot read the netlist $netlist: $areas"
    }
    # every RECT of the pins and OBS, for the routing-layer cover
    set cf [file join $outdir $what.rects]
    set fh [open $cf w]
    dict for {p pd} [dict get $m pins] {
        foreach port [dict get $pd ports] { puts $fh "[lindex $port 0] [join [lindex $port 1]]" }
    }
    foreach o [dict get $m obs] { puts $fh "[lindex $o 0] [join [lindex $o 1]]" }
    close $fh
    if {$tool eq "" || ![file exists $gds]} {
        term "$what: routing layers = GDS" 0 [expr {$tool eq "" ? "PYTHON_EXE is not set" : "missing GDS $gds"}]
    } else {
        set code [catch {exec -ignorestderr $tool [file join $here lefcover.py] $gds $cname $cf 2>@1} out]
        set fh [open [file join $outdir $what.lefcover.txt] w]; puts $fh $out; close $fh
        set lines [split $out \n]
        set fails [lsearch -all -inline -regexp $lines {^FAIL }]
        set passes [lsearch -all -inline -regexp $lines {^PASS }]
        set ok [expr {$code == 0 && ![llength $fails] && [llength $passes] > 0 && [regexp -line {^lefcover: \d+ layers, 0 failed$} $out]}]
        term "$what: routing layers = GDS" $ok [expr {$ok ? "[join [lmap l $passes {lindex [split [string range $l 5 end] :] 0}] {, }] as drawn" : "exit $code: [expr {[llength $fails] ? [join $fails { | }] : [string range $out 0 600]}]"}]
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
