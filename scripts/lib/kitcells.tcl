# brthold -- the kit's sky130_fd_sc_hd cells that a library cell must abut
# (plain Tcl; sourced by Magic, tclsh and the tests).
#
#   kit::macros LEF           -> list of {name class width height} (um), every
#                                MACRO of the kit's LEF, in file order
#   kit::neighbours LEF ?ONLY? -> dict with keys
#        in    list of {name width}: the logic cells, each placed beside
#              every library cell by the kit-neighbour DRC harness
#        out   list of {name reason}: the cells left out, each with its reason
#      ONLY, when not empty, is a list of cell names: the harness of a test
#      that needs a few neighbours; a name that is not a logic cell of the
#      kit is an error.
# The cells left out and why are in the table kit::leave_out below (glob
# patterns on the name without the library prefix, first match wins).  Every
# other single-row cell of the kit is a neighbour; a cell of any other height
# that no pattern names is an error, so a kit with a new kind of cell stops
# here instead of going unplaced.
namespace eval kit {
    variable prefix sky130_fd_sc_hd__
    variable leave_out {
        fill_*              "filler: no device, no implant; the router places it anywhere"
        tap_*               "well tap: placed beside every cell by the tap rules, and in the harness itself"
        tapvgnd*            "well tap (VGND only): as the tap cells"
        tapvpwrvgnd_*       "well tap: the harness's own tap, beside the cell in every row"
        decap_*             "decoupling capacitor: no logic"
        lpflow_decapkapwr_* "decoupling capacitor on the keep-alive supply: no logic"
        diode_*             "antenna diode: no logic"
        probe_p_*           "probe point for test with a met5 pad and via4 over it, placed by hand where a probe lands; two in neighbouring rows break met5.2 and via4.1 between themselves"
        probec_p_*          "probe point for test, as probe_p: met5 pad and via4 over it"
        lpflow_lsbuf_*      "level shifter of two rows with an isolated well and a second supply domain; not a single-supply logic cell"
    }
}

proc kit::macros {lef} {
    if {![file exists $lef]} { error "no kit LEF $lef" }
    set fh [open $lef]; set t [read $fh]; close $fh
    set out {}
    set name ""; set class ""; set size {}
    foreach line [split $t \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            MACRO { set name [lindex $w 1]; set class ""; set size {} }
            CLASS { if {$name ne "" && $class eq ""} { set class [string trimright [join [lrange $w 1 end] " "] " ;"] } }
            SIZE {
                if {$name ne "" && [lindex $w 2] eq "BY"} { set size [list [lindex $w 1] [lindex $w 3]] }
            }
            END {
                if {$name ne "" && [lindex $w 1] eq $name} {
                    if {[llength $size] != 2} { error "$lef: MACRO $name has no SIZE" }
                    lappend out [list $name $class {*}$size]
                    set name ""
                }
            }
        }
    }
    if {![llength $out]} { error "$lef: no MACRO read" }
    return $out
}

proc kit::reason {name} {
    variable prefix; variable leave_out
    set short [string range $name [string length $prefix] end]
    foreach {pat why} $leave_out {
        if {[string match $pat $short]} { return $why }
    }
    return ""
}

proc kit::neighbours {lef {only {}}} {
    variable prefix
    set in {}; set out {}; set names {}
    foreach m [kit::macros $lef] {
        lassign $m name class w h
        if {![string match ${prefix}* $name]} continue
        lappend names $name
        set why [kit::reason $name]
        if {$why ne ""} { lappend out [list $name $why]; continue }
        if {abs($h - 2.72) > 1e-6} { error "$name is $h um high and no rule of kit::leave_out names it" }
        if {![string match "CORE*" $class]} { error "$name has class '$class' and no rule of kit::leave_out names it" }
        lappend in [list $name $w]
    }
    if {[llength $only]} {
        set keep {}
        foreach n $only {
            set i [lsearch -exact -index 0 $in $n]
            if {$i < 0} { error "$n is not a logic cell of the kit's LEF" }
            lappend keep [lindex $in $i]
        }
        set in $keep
    }
    if {![llength $in]} { error "no kit neighbour left" }
    return [dict create in $in out $out]
}
