# brthold -- helpers for the Magic batch scripts (sourced inside Magic).
#
# Scripts are run as
#   magic -dnull -noconsole -rcfile $(MAGICRC) scripts/magic/STEP.tcl </dev/null
# with their arguments in environment variables:
#   BR_ROOT   project root (absolute)
#   BR_CELL   cell folder name under cells/ (e.g. th23st)
#   BR_OUT    output folder (absolute; created if missing)
#   BR_MAG    optional: the .mag to read instead of cells/<cell>/<name>.mag
#
# Magic swallows a Tcl error in a script and exits 0, so each script runs its
# body through br::main, which turns any error into exit status 1.

namespace eval br {}

# Several Magic runs may read one .mag at once (make -j, the test lanes). With
# Magic's file locking on, the second reader gets the cell read-only and
# `cellname list self` comes back empty (seen under make -j8). No step here
# saves a cell over its source, so locking is switched off.
locking disable

proc br::fail {msg} {
    puts stderr "ERROR: $msg"
    flush stdout; flush stderr
    exit 1
}

proc br::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        br::fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc br::main {body} {
    if {[catch {uplevel #0 $body} err opts]} {
        br::fail "$err\n[dict get $opts -errorinfo]"
    }
    flush stdout
    exit 0
}

set ::br::root [br::env BR_ROOT]
source [file join $::br::root scripts magic magcheck.tcl]

# The definition of cell KEY (a folder under cells/; default BR_CELL): sources
# it at global level (sets ::cell) and returns its path.
proc br::definition {{key ""}} {
    if {$key eq ""} { set key [br::env BR_CELL] }
    set def [file join $::br::root cells $key cell.tcl]
    if {![file exists $def]} { br::fail "no definition $def" }
    uplevel #0 [list source $def]
    return $def
}

# Check and load the .mag of cell KEY (default BR_CELL; BR_MAG, when set,
# names the .mag to read for that default cell only); returns the cell name
# and leaves the path of the .mag in ::br::mag.  Fails on a missing or
# damaged file and on ports that differ from the definition.
proc br::open_cell {{key ""}} {
    set own [expr {$key eq ""}]
    if {$own} { set key [br::env BR_CELL] }
    set def [br::definition $key]
    set name [dict get $::cell name]
    if {$own && [info exists ::env(BR_MAG)] && $::env(BR_MAG) ne ""} {
        set mag $::env(BR_MAG)
    } else {
        set mag [file join $::br::root cells $key $name.mag]
    }
    set probs [br_magfile_problems $mag]
    if {[llength $probs]} { br::fail "$mag: [join $probs {; }]" }
    set probs [br_ports_problems $mag $def]
    if {[llength $probs]} { br::fail "$mag: [join $probs {; }]" }
    if {[file rootname [file tail $mag]] ne $name} { br::fail "$mag is not named $name.mag" }
    load [file rootname $mag]
    # (after a second load, `cellname list self` can still name the first cell)
    if {[cellname list window] ne $name} { br::fail "loaded [cellname list window], want $name" }
    select top cell
    if {[catch {property FIXED_BBOX} bb] || [llength $bb] != 4} { br::fail "$name has no FIXED_BBOX" }
    set ::br::mag $mag
    return $name
}

# Write the harness being built in the loaded cell TMP as NAME (NAME.mag and
# NAME.gds in OUT, the current folder after), its FIXED_BBOX BBOX (internal
# units); then check both files are there, set the GDS dates, and fail when
# the harness cell holds shapes of its own (only Magic's 235/4 boundary may
# stand there: every shape must come from the instances). The GDS procs are
# those of scripts/magic/gdscheck.tcl, which each harness script sources.
proc br::write_harness {tmp name bbox out} {
    cellname rename $tmp $name
    property FIXED_BBOX $bbox
    cd $out
    gds write $name.gds
    save $name
    foreach ext {mag gds} {
        if {![file exists [file join $out $name.$ext]]} { br::fail "not written: $name.$ext" }
    }
    br_gds_fix_dates [file join $out $name.gds]
    set own [br_gds_own_shapes [file join $out $name.gds] $name]
    if {$own ne {} && $own ne {235/4}} {
        br::fail "$name.gds: the harness cell holds shapes of its own on layers $own"
    }
}

proc br::outdir {} {
    set out [br::env BR_OUT]
    file mkdir $out
    return $out
}

# Wait for Magic's DRC to finish on the current top cell, then return
# a list of {rule {llx lly urx ury}} in um (box coordinates are internal
# units, 0.005 um with magscale 1 2).
proc br::drc_errors {} {
    drc catchup
    set errs {}
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * 0.005}]] }
            lappend errs [list $why $um]
        }
    }
    return $errs
}

# The extraction of a loaded top cell NAME, every work file (.ext .sim
# .nodes .res.ext) in WORK: LVS, the devices-only netlist; RC, devices with
# R and C.  The R+C netlist: extresist on every signal net; extresist ignores
# the well nets VPB and VNB and the supply nets VGND and VPWR
# (scripts/magic/extract.tcl says why).  Its capacitors are those of the
# C-only extraction of the same .ext (cthresh 0, no extresist; WORK/NAME.c.spice),
# placed on the resistor network by rccap::rebuild (scripts/lib/rccap.tcl):
# Magic's own R+C output (kept as WORK/NAME.rcraw.spice) counts each
# coupling capacitance twice (Magic issue 550).  The netlist is written only
# when every net carries the C-only extraction's total capacitance.
# `ext2spice lvs` also sets options the R+C netlist keeps.  Our cells
# (extract.tcl) and the kit's cells (extract_kit.tcl) go through this one
# procedure, so both sides of the study carry the same extraction.
# The extraction's files of cell NAME under the output folder: a fresh work
# folder OUT/extract, and OUT/NAME.lvs.spice and OUT/NAME.rc.spice with any
# earlier copy removed.  Returns {work lvs rc}.
proc br::extract_files {name} {
    set out [br::outdir]
    set work [file join $out extract]
    file delete -force $work
    file mkdir $work
    set lvs [file join $out $name.lvs.spice]
    set rc  [file join $out $name.rc.spice]
    file delete -force $lvs $rc
    return [list $work $lvs $rc]
}

proc br::extract_netlists {name work lvs rc} {
    cd $work
    extract path $work
    extract all
    ext2spice lvs
    ext2spice -p $work -o $lvs
    ext2sim labels on
    ext2sim -p $work -o [file join $work $name.sim]
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist off
    set plain [file join $work $name.c.spice]
    ext2spice -p $work -o $plain
    extresist tolerance 10
    foreach n {VPB VNB VGND VPWR} { extresist ignore $n }
    extresist all
    ext2spice extresist on
    set raw [file join $work $name.rcraw.spice]
    ext2spice -p $work -o $raw
    br::write_rc $name $raw $plain $rc
}

# RC from Magic's R+C netlist RAW with the capacitors of the C-only netlist
# PLAIN (scripts/lib/rccap.tcl); fails when a file is missing or a net's total
# capacitance would differ from PLAIN's.
proc br::write_rc {name raw plain rc} {
    source [file join $::br::root scripts lib rccap.tcl]
    foreach f [list $raw $plain] {
        if {![file exists $f] || [file size $f] == 0} { br::fail "ext2spice wrote no $f" }
    }
    set fh [open $raw]; set rt [read $fh]; close $fh
    set fh [open $plain]; set pt [read $fh]; close $fh
    if {[catch {rccap::rebuild $rt $pt $name} text]} { br::fail "$rc not written: $text" }
    set fh [open $rc w]; puts $fh $text; close $fh
}
