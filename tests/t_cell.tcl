# Cell definitions against their hand schematics, and the definition reader.
source [file join $::T(root) scripts lib schematic.tcl]

proc ::cell_def {c} {
    set f [file join $::T(root) cells $c cell.tcl]
    source $f
    return $cell
}
set ::cells [split [exec make -s -C $::T(root) --no-print-directory print-cells] " "]

foreach c $::cells {
    test cell/$c/definition-fields [list apply {{c} {
        set cell [::cell_def $c]
        foreach k {name gate topology drive ports inputs outputs supplies function sizes site height} {
            if {![dict exists $cell $k]} { error "cells/$c/cell.tcl has no $k" }
        }
        foreach p [concat [dict get $cell inputs] [dict get $cell outputs]] {
            if {$p ni [dict get $cell ports]} { error "$p is not among the ports" }
        }
    }} $c]
    test cell/$c/schematic-matches-definition [list apply {{c} {
        set cell [::cell_def $c]
        set sch [schematic::load [file join $::T(root) cells $c [dict get $cell name].spice] [dict get $cell name]]
        set d [schematic::against_definition $sch $cell]
        if {[llength $d]} { error [join $d \n] }
    }} $c]
}

# The comparer itself: each kind of difference is caught, on a copy.
foreach {case what} {
    cell/swapped-ports.patch   "two ports swapped on the subcircuit line"
    cell/width-changed.patch   "one device's W differs from its group"
    cell/extra-device.patch    "a device in no group"
} {
    test cell/compare-catches/[file rootname [file tail $case]] [list apply {{case} {
        set dir [tree_copy cell-[file rootname [file tail $case]]]
        apply_case $dir $case
        source [file join $dir cells th23st cell.tcl]
        set sch [schematic::load [file join $dir cells th23st [dict get $cell name].spice] [dict get $cell name]]
        if {![llength [schematic::against_definition $sch $cell]]} { error "the comparer found no difference" }
    }} $case]
}

test cell/schematic-missing-fails {
    if {![catch {schematic::load [file join $::T(scratch) no-such.spice] x}]} { error "a missing schematic read as fine" }
}
test cell/schematic-garbled-fails {
    set f [file join $::T(scratch) garbled.spice]
    set fh [open $f w]; puts $fh ".subckt x A B\nXM1 a b c d sky130_fd_pr__nfet_01v8 w=0.42\n.ends"; close $fh
    if {![catch {schematic::load $f x}]} { error "a device without l= read as fine" }
}
test cell/cellinfo-missing-key-fails {
    must_fail tclsh [file join $::T(root) scripts lib cellinfo.tcl] [file join $::T(root) cells th23st cell.tcl] nosuchkey
}
test cell/wrong-kit-name-fails {
    must_fail make -s -C $::T(root) --no-print-directory check-env PDK=nokit
}

# The committed LEF holds no NOWIREEXTENSIONATPIN (obsolete since LEF 5.6;
# scripts/magic/lef.tcl takes out the line Magic writes, and the LEF gate
# compares the committed file with the regenerated one).
foreach c $::cells {
    test cell/$c/lef-no-obsolete-statement [list apply {{c} {
        set cell [::cell_def $c]
        set f [file join $::T(root) cells $c [dict get $cell name].lef]
        set fh [open $f]; set t [read $fh]; close $fh
        if {[string first NOWIREEXTENSIONATPIN $t] >= 0} { error "$f holds NOWIREEXTENSIONATPIN" }
        if {![string match "VERSION 5.7 ;*" $t]} { error "$f does not start with VERSION 5.7" }
    }} $c]
}
