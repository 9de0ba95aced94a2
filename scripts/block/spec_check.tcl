# spec_check.tcl -- compares the block's SDC and the flow's corner table with
# the specification file of these values (spec/values.tcl):
#   tclsh spec_check.tcl SPEC SDC CORNER_TABLE PDK PDKPATH
# Prints one line an item and exits 1 when an item differs, is missing or
# cannot be read. The procs are tested directly by tests/t_spec.tcl.
#
# sc::sdc_parse TEXT   reads an SDC in a safe interpreter that knows only the
#   commands this block uses; any other command, a repeated item with another
#   value, or a Tcl error is an error. Returns a dict item -> value.
# sc::sdc_compare SDC SPEC   list of {item got want ok} rows.
# sc::corners_compare TABLE SPEC PDK PDKPATH   list of {item got want ok} rows.

namespace eval sc {}

# SDC items and the spec/values.tcl key each must equal
set sc::sdc_items {
    clock_name       block_clock_name
    clock_port       block_clock_port
    clock_period     block_clock_period
    input_delay      block_input_delay
    output_delay     block_output_delay
    input_transition block_input_transition
    load             block_load
    derate_early     block_derate_early
    derate_late      block_derate_late
    max_transition   block_max_transition
    max_capacitance  block_max_capacitance
    max_fanout       block_max_fanout
}

proc sc::set_item {key val} {
    upvar #0 sc::parsed p
    if {[dict exists $p $key] && [dict get $p $key] ne $val} {
        error "$key set twice ([dict get $p $key] and $val)"
    }
    dict set p $key $val
}

# options: a list of words; spec: dict flag -> takes-value (1) or not (0).
# Returns dict with flags and "args" (the positional words).
proc sc::opts {words spec cmd} {
    set r [dict create args {}]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set w [lindex $words $i]
        if {[string index $w 0] eq "-" && ![string is double -strict $w]} {
            if {![dict exists $spec $w]} { error "$cmd: option $w is not read by this check" }
            if {[dict get $spec $w]} {
                incr i
                if {$i >= [llength $words]} { error "$cmd: $w needs a value" }
                dict set r $w [lindex $words $i]
            } else {
                dict set r $w 1
            }
        } else {
            dict lappend r args $w
        }
    }
    return $r
}

proc sc::num {cmd v} {
    if {![string is double -strict $v]} { error "$cmd: '$v' is not a number" }
    return $v
}

proc sc::sdc_parse {text} {
    set ::sc::parsed [dict create]
    set i [interp create -safe]
    # object queries: return a tagged word naming what was asked for
    foreach c {get_ports get_pins get_nets get_clocks} {
        interp alias $i $c {} sc::q_obj $c
    }
    foreach c {all_inputs all_outputs current_design all_clocks} {
        interp alias $i $c {} sc::q_obj $c
    }
    foreach c {create_clock set_input_delay set_output_delay set_input_transition
               set_load set_timing_derate set_max_transition set_max_capacitance
               set_max_fanout} {
        interp alias $i $c {} sc::c_$c
    }
    # a safe interpreter still has set, expr, puts...; hide what an SDC of
    # this block does not need, so an unknown command is an error
    foreach c [$i eval {info commands}] {
        if {$c in {get_ports get_pins get_nets get_clocks all_inputs all_outputs
                   current_design all_clocks create_clock set_input_delay
                   set_output_delay set_input_transition set_load
                   set_timing_derate set_max_transition set_max_capacitance
                   set_max_fanout set list expr}} continue
        if {[catch {$i hide $c}]} { catch {$i eval [list rename $c {}]} }
    }
    set code [catch {$i eval $text} err]
    interp delete $i
    if {$code} { error "SDC does not read: $err" }
    return $::sc::parsed
}

proc sc::q_obj {cmd args} { return [list OBJ $cmd {*}$args] }

proc sc::c_create_clock {args} {
    set o [sc::opts $args {-name 1 -period 1 -waveform 1 -add 0} create_clock]
    if {![dict exists $o -period]} { error "create_clock: no -period" }
    sc::set_item clock_period [sc::num create_clock [dict get $o -period]]
    if {[dict exists $o -name]} { sc::set_item clock_name [dict get $o -name] }
    set src [dict get $o args]
    if {[llength $src] != 1 || [lrange [lindex $src 0] 0 1] ne {OBJ get_ports}} {
        error "create_clock: source is not one get_ports"
    }
    set ports [lrange [lindex $src 0] 2 end]
    if {[llength $ports] != 1} { error "create_clock: source is not one port" }
    sc::set_item clock_port [lindex $ports 0]
}
proc sc::c_set_input_delay {args} {
    set o [sc::opts $args {-clock 1 -max 0 -min 0 -rise 0 -fall 0 -add_delay 0} set_input_delay]
    set a [dict get $o args]
    if {[llength $a] != 2} { error "set_input_delay: want a value and ports" }
    if {![dict exists $o -clock]} { error "set_input_delay: no -clock" }
    sc::set_item input_delay_clock [dict get $o -clock]
    sc::set_item input_delay [sc::num set_input_delay [lindex $a 0]]
}
proc sc::c_set_output_delay {args} {
    set o [sc::opts $args {-clock 1 -max 0 -min 0 -rise 0 -fall 0 -add_delay 0} set_output_delay]
    set a [dict get $o args]
    if {[llength $a] != 2} { error "set_output_delay: want a value and ports" }
    if {![dict exists $o -clock]} { error "set_output_delay: no -clock" }
    sc::set_item output_delay_clock [dict get $o -clock]
    sc::set_item output_delay [sc::num set_output_delay [lindex $a 0]]
}
proc sc::c_set_input_transition {args} {
    set a [dict get [sc::opts $args {} set_input_transition] args]
    if {[llength $a] != 2} { error "set_input_transition: want a value and ports" }
    sc::set_item input_transition [sc::num set_input_transition [lindex $a 0]]
}
proc sc::c_set_load {args} {
    set a [dict get [sc::opts $args {-pin_load 0 -wire_load 0} set_load] args]
    if {[llength $a] != 2} { error "set_load: want a value and ports" }
    sc::set_item load [sc::num set_load [lindex $a 0]]
}
proc sc::c_set_timing_derate {args} {
    set o [sc::opts $args {-early 0 -late 0 -data 0 -clock 0 -cell_delay 0 -net_delay 0} set_timing_derate]
    set a [dict get $o args]
    if {[llength $a] != 1} { error "set_timing_derate: want one value" }
    set e [dict exists $o -early]; set l [dict exists $o -late]
    if {$e == $l} { error "set_timing_derate: give exactly one of -early and -late" }
    foreach k {-data -clock -cell_delay -net_delay} {
        if {[dict exists $o $k]} { error "set_timing_derate: $k narrows the derate; this check reads whole-design derates only" }
    }
    sc::set_item [expr {$e ? "derate_early" : "derate_late"}] [sc::num set_timing_derate [lindex $a 0]]
}
foreach {c k} {set_max_transition max_transition set_max_capacitance max_capacitance set_max_fanout max_fanout} {
    proc sc::c_$c {args} [string map [list @C@ $c @K@ $k] {
        set a [dict get [sc::opts $args {} @C@] args]
        if {[llength $a] != 2 || [lindex $a 1] ne {OBJ current_design}} {
            error "@C@: want a value and \[current_design\]"
        }
        sc::set_item @K@ [sc::num @C@ [lindex $a 0]]
    }]
}

proc sc::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
    }
    return [expr {$a eq $b}]
}

# sdc: dict from sdc_parse; spec: the spec array as a dict (array get spec)
proc sc::sdc_compare {sdc spec} {
    set rows {}
    foreach {item key} $sc::sdc_items {
        if {![dict exists $spec $key]} { error "spec has no $key" }
        set want [dict get $spec $key]
        set got [expr {[dict exists $sdc $item] ? [dict get $sdc $item] : "(missing)"}]
        lappend rows [list $item $got $want [sc::same $got $want]]
    }
    # the IO delays must be relative to the spec's clock
    foreach item {input_delay_clock output_delay_clock} {
        set want [dict get $spec block_clock_name]
        set got [expr {[dict exists $sdc $item] ? [dict get $sdc $item] : "(missing)"}]
        lappend rows [list $item $got $want [expr {$got eq $want}]]
    }
    return $rows
}

# The corner table (scripts/block/corners.tcl) against spec(corners) and
# spec(liberty_corners), for the kit PDK at PDKPATH.
proc sc::corners_compare {table spec pdk pdkpath} {
    set rows {}
    set got {}
    foreach l [split [string map {\r ""} $table] \n] {
        if {[string trim $l] eq ""} continue
        if {[catch {llength $l}] || [lindex $l 0] ne "corner" || [llength $l] % 2} {
            error "unparsed line in the corner table: $l"
        }
        set d [lrange $l 2 end]
        foreach k {rc deck kitlib celllib celllib_corner} {
            if {![dict exists $d $k]} { error "corner [lindex $l 1] has no $k" }
        }
        lappend got [lindex $l 1] $d
    }
    set want_names {}
    set wantd [dict create]
    foreach {name process temp vdd rc kitcorner} [dict get $spec corners] {
        lappend want_names $name
        dict set wantd $name [list $rc $kitcorner]
    }
    set got_names [dict keys $got]
    if {[llength $got_names] != [llength $got] / 2} { error "a corner is listed twice" }
    lappend rows [list corners $got_names $want_names [expr {$got_names eq $want_names}]]
    set tt_kit [lindex [dict get $wantd tt] 1]
    foreach name $want_names {
        if {![dict exists $got $name]} continue
        lassign [dict get $wantd $name] rc kitcorner
        set d [dict get $got $name]
        lappend rows [list "$name rc" [dict get $d rc] $rc [expr {[dict get $d rc] eq $rc}]]
        set deck [dict get $d deck]
        set wdeck [file join $pdkpath libs.tech openlane rules.openrcx.$pdk.$rc.calibre]
        lappend rows [list "$name deck" $deck $wdeck \
            [expr {[file normalize $deck] eq [file normalize $wdeck] && [file readable $wdeck]}]]
        set kl [dict get $d kitlib]
        set wkl [file join $pdkpath libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$kitcorner.lib]
        lappend rows [list "$name kitlib" $kl $wkl \
            [expr {[file normalize $kl] eq [file normalize $wkl] && [file readable $wkl]}]]
        set has [expr {[lsearch -exact [dict get $spec liberty_corners] $name] >= 0}]
        set wcc [expr {$has ? $name : "tt"}]
        set wcl brthold__[expr {$has ? $kitcorner : $tt_kit}].lib
        lappend rows [list "$name celllib" [file tail [dict get $d celllib]] $wcl \
            [expr {[file tail [dict get $d celllib]] eq $wcl}]]
        lappend rows [list "$name celllib_corner" [dict get $d celllib_corner] $wcc \
            [expr {[dict get $d celllib_corner] eq $wcc}]]
    }
    return $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} { puts "usage: spec_check.tcl SPEC SDC CORNER_TABLE PDK PDKPATH"; exit 2 }
    lassign $argv specf sdcf tablef pdk pdkpath
    set rows {}
    if {[catch {
        foreach f [list $specf $sdcf $tablef] {
            if {![file readable $f]} { error "cannot read $f" }
        }
        source $specf
        set sp [array get spec]
        set fh [open $sdcf]; set sdct [read $fh]; close $fh
        set fh [open $tablef]; set tab [read $fh]; close $fh
        set rows [concat [sc::sdc_compare [sc::sdc_parse $sdct] $sp] \
                         [sc::corners_compare $tab $sp $pdk $pdkpath]]
    } err]} {
        puts "spec_check: MISS: $err"
        exit 1
    }
    set bad 0
    foreach r $rows {
        lassign $r item got want ok
        if {!$ok} { incr bad }
        puts [format "%-4s %-22s got %-s  spec %s" [expr {$ok ? "OK" : "DIFF"}] $item $got $want]
    }
    puts "spec_check: [llength $rows] items, $bad differ"
    exit [expr {$bad ? 1 : 0}]
}
