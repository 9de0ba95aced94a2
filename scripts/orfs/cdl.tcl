#!/usr/bin/env tclsh
# cdl.tcl -- the CDL netlist of the brthold cells, from the hand schematics
# (cells/<c>/<name>.spice), for flows that compare against CDL (the
# OpenROAD-flow-scripts `make lvs` concatenates one with its final netlist).
#   tclsh scripts/orfs/cdl.tcl OUT ROOT CELL ...
# One .SUBCKT a cell, ports in the order of cells/<c>/cell.tcl (the
# schematic's .subckt line must have that order), a *.PININFO line (inputs
# and supplies :I, outputs :O, as the kit's CDL writes them), and one M line
# a device the way the kit's CDL writes its devices:
#   M<device> D G S B nfet_01v8 m=1 w=0.65 l=0.15 mult=1
# (the model without its sky130_fd_pr__ prefix, W and L in um; the kit's
# layout parameters sa/sb/sd/area/perim are not written: the schematics
# have none). Exits 1 when a schematic is missing, cannot be read, or
# disagrees with its definition's ports.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib schematic.tcl]

namespace eval brt_cdl {}

# a size in um as the kit's CDL writes it: 1.0, 0.65, 0.42 (no exponent, at
# least one decimal)
proc brt_cdl::um {v} {
    if {![string is double -strict $v] || $v <= 0} { error "bad size '$v'" }
    set s [string trimright [format %.4f $v] 0]
    if {[string index $s end] eq "."} { append s 0 }
    return $s
}

# the CDL text of one cell: DEF is the cell dict of cell.tcl, SCH the dict of
# schematic::load
proc brt_cdl::cell {def sch} {
    set name [dict get $def name]
    set ports [dict get $def ports]
    if {[dict get $sch ports] ne $ports} {
        error "$name: schematic ports {[dict get $sch ports]} differ from the definition {$ports}"
    }
    set info {}
    foreach p $ports {
        if {$p in [dict get $def outputs]} { lappend info $p:O } else { lappend info $p:I }
    }
    set lines [list ".SUBCKT $name $ports" "*.PININFO [join $info]"]
    foreach d [lsort -dictionary [dict keys [dict get $sch devices]]] {
        set dv [dict get $sch devices $d]
        set nets [dict get $dv nets]
        if {[llength $nets] != 4} { error "$name: device $d has [llength $nets] terminals, not 4" }
        set model [dict get $dv model]
        if {![regsub {^sky130_fd_pr__} $model "" short]} {
            error "$name: device $d model $model is not a sky130_fd_pr__ device"
        }
        lappend lines "M$d [join $nets] $short m=1 w=[brt_cdl::um [dict get $dv w]] l=[brt_cdl::um [dict get $dv l]] mult=1"
    }
    lappend lines ".ENDS $name"
    return [join $lines \n]
}

proc brt_cdl::main {argv} {
    if {[llength $argv] < 3} { error "usage: cdl.tcl OUT ROOT CELL ..." }
    set cells [lassign $argv out root]
    set text [list "* brthold cells in CDL, written by scripts/orfs/cdl.tcl from the hand schematics"]
    foreach c $cells {
        set deff [file join $root cells $c cell.tcl]
        if {![file exists $deff]} { error "no definition $deff" }
        set cell {}
        source $deff
        set name [dict get $cell name]
        set sch [schematic::load [file join $root cells $c $name.spice] $name]
        lappend text "" [brt_cdl::cell $cell $sch]
    }
    set tmp $out.tmp
    set fh [open $tmp w]; puts $fh [join $text \n]; close $fh
    file rename -force $tmp $out
    puts "cdl: [llength $cells] cells -> $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {brt_cdl::main $::argv} err]} { puts stderr "cdl: $err"; exit 1 }
    exit 0
}
