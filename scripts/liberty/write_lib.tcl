# Write the Liberty file of the library at one corner from the raw measures of
# scripts/liberty/char.tcl (one raw.tcl a cell).
#   tclsh scripts/liberty/write_lib.tcl -raw {RAW.tcl ...} ?-keep LIB? -out LIB
# With -keep, the cells of that (committed) file that have no raw file here
# are copied into the new file as they are, with their notes (one cell
# recharacterised, the others kept); it is refused when the kept file's words
# before the cells' notes are not those this run's settings give (wl::prelude:
# the kept cells were characterised otherwise). Cells are written in a fixed
# order (by name), whatever the order of the raw files.
# The cell's area is the width x height of the SIZE of its committed LEF
# (cells/<cell>/<name>.lef). Units and defaults are written here as those of
# the kit's sky130_fd_sc_hd Liberty files (time 1ns, capacitance 1pf, leakage
# 1nW, energy pJ = V^2 pF), the grid from spec/values.tcl. The threshold
# attributes and every figure of the header's words (corner, models,
# thresholds, the capacitance bench's input transition, the rule of the power
# window, the leakage options) come from the settings char.tcl records in
# each raw file (wl::settings), which must be the same in all of them.
# What checks them against a source other than this writer: the Liberty
# gate's area check (the area against the cell's boundary in its GDS) and
# attrs check (the other entries no simulation gives against the cell's
# definition, spec/values.tcl and the kit's Liberty file of the corner),
# both in scripts/liberty/gate.tcl; its regen check compares this writer's
# output of two runs, the header's words before the cells' notes included.
# Nothing that changes from run to run (no date, no machine path) is written.
source [file join [file dirname [info script]] common.tcl]

namespace eval wl {}

# The greater of the two side inputs' values at one table point: a Z rise
# through a related pin is characterised with each other input as the one at 1,
# and the Liberty holds the worst (greatest) of the two.
proc wl::worst {a b} {
    return [expr {max($a, $b)}]
}

# The greatest value of a list (max_capacitance: the grid's greatest load).
proc wl::greatest {lst} {
    set g [lindex $lst 0]
    foreach x $lst { if {$x > $g} { set g $x } }
    return $g
}

proc wl::f {x} { return [format %.10f $x] }
proc wl::row {lst} {
    set o {}
    foreach x $lst { lappend o [wl::f $x] }
    return "\"[join $o {, }]\""
}
proc wl::table {ind kind template idx1 idx2 m} {
    set pad [string repeat " " $ind]
    set s "$pad$kind (\"$template\") {\n"
    append s "$pad    index_1([wl::row $idx1]);\n"
    append s "$pad    index_2([wl::row $idx2]);\n"
    set rows {}
    foreach r $m { lappend rows [wl::row $r] }
    append s "$pad    values([join $rows ", \\\n$pad        "]);\n"
    append s "$pad}\n"
    return $s
}

# Area from the SIZE line of a LEF macro.
proc wl::lef_area {lef name} {
    set text [lc::slurp $lef]
    set in 0
    foreach line [split $text \n] {
        if {[regexp "^\\s*MACRO\\s+$name\\s*\$" $line]} { set in 1 }
        if {$in && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $line -> w h]} {
            return [expr {$w*$h}]
        }
        if {$in && [regexp "^\\s*END\\s+$name\\s*\$" $line]} break
    }
    error "LEF $lef has no SIZE for macro $name"
}

# Matrix (rows: slews, columns: loads) of one measure of one arc deck.
proc wl::matrix {decks deck pre ns nl scale {offset {}}} {
    set m {}
    for {set i 0} {$i < $ns} {incr i} {
        set r {}
        for {set j 0} {$j < $nl} {incr j} {
            if {![dict exists $decks $deck ${pre}_${i}_$j]} { error "raw data has no $deck ${pre}_${i}_$j" }
            set v [expr {[dict get $decks $deck ${pre}_${i}_$j]*$scale}]
            if {$offset ne ""} { set v [expr {$v - [lindex $offset $j]}] }
            lappend r $v
        }
        lappend m $r
    }
    return $m
}
proc wl::worst_matrix {a b} {
    set m {}
    foreach ra $a rb $b {
        set r {}
        foreach x $ra y $rb { lappend r [wl::worst $x $y] }
        lappend m $r
    }
    return $m
}
# The worst (greatest) of several tables, point by point (one table: itself).
proc wl::worst_of {matrices} {
    set m [lindex $matrices 0]
    foreach o [lrange $matrices 1 end] { set m [wl::worst_matrix $m $o] }
    return $m
}
# For each table of a list, at how many points it is the greatest (a tie goes
# to the earlier table).
proc wl::argmax_counts {matrices} {
    set counts [lrepeat [llength $matrices] 0]
    set m0 [lindex $matrices 0]
    for {set i 0} {$i < [llength $m0]} {incr i} {
        for {set j 0} {$j < [llength [lindex $m0 $i]]} {incr j} {
            set best 0
            for {set k 1} {$k < [llength $matrices]} {incr k} {
                if {[lindex $matrices $k $i $j] > [lindex $matrices $best $i $j]} { set best $k }
            }
            lset counts $best [expr {[lindex $counts $best]+1}]
        }
    }
    return $counts
}
# how many points of a are greater than those of b
proc wl::count_greater {a b} {
    set n 0
    foreach ra $a rb $b { foreach x $ra y $rb { if {$x > $y} { incr n } } }
    return $n
}

proc wl::when {inputs bits z} {
    set t {}
    foreach q $inputs b $bits { lappend t [expr {$b ? $q : "!$q"}] }
    lappend t [expr {$z ? "Z" : "!Z"}]
    return [join $t &]
}

# The cell group of one raw record; returns {text notes}
proc wl::cell {raw lefdir} {
    global spec
    set meta [dict get $raw meta]
    set decks [dict get $raw decks]
    set cname [dict get $meta cell]
    set cellkey [lindex [split [lc::relpath $lefdir] /] end]
    set vdd [dict get $meta vdd]
    set slews [dict get $meta slews]
    set loads [dict get $meta loads]
    set ns [llength $slews]; set nl [llength $loads]
    set def [lc::celldef $cellkey]
    set inputs [dict get $def inputs]
    set out [lindex [dict get $def outputs] 0]
    set area [wl::lef_area [file join $lefdir $cname.lef] $cname]

    # C_load VDD^2 (pJ) of each load: the energy a Z rise takes to charge the load
    set cv2 {}
    foreach c $loads { lappend cv2 [expr {$c*$vdd*$vdd}] }
    set notes {}
    set timing ""
    set power ""
    # the arc benches of the raw file (scripts/liberty/arcs.tcl, la::decks)
    if {![dict exists $meta arcs]} { error "$cname: the raw file names no arc benches" }
    set arcs [dict get $meta arcs]
    if {$arcs ne [la::decks $def]} { error "$cname: the raw file's arc benches are not those of the cell's function now (characterise again)" }
    foreach p $inputs {
        set rdecks {}; set fdecks {}
        foreach dk $arcs {
            if {[dict get $dk pin] ne $p} continue
            if {[dict get $dk use_rise]} { lappend rdecks $dk }
            if {[dict get $dk use_fall]} { lappend fdecks $dk }
        }
        if {![llength $rdecks] || ![llength $fdecks]} { error "$cname: no Z rise or no Z fall bench related to $p" }
        # delays and transitions in ns; energies in pJ (charge from VPWR+VPB
        # is negative in ngspice's sign: -q VDD is the energy drawn); every
        # table point holds the worst (greatest) over the side assignments
        set dr {}; set tr {}; set er {}
        foreach dk $rdecks {
            set dn [dict get $dk deck]
            lappend dr [wl::matrix $decks $dn dr $ns $nl 1e9]
            lappend tr [wl::matrix $decks $dn tr $ns $nl 1e9]
            lappend er [wl::matrix $decks $dn qr $ns $nl [expr {-1e12*$vdd}] $cv2]
        }
        set df {}; set tf {}; set ef {}
        foreach dk $fdecks {
            set dn [dict get $dk deck]
            lappend df [wl::matrix $decks $dn df $ns $nl 1e9]
            lappend tf [wl::matrix $decks $dn tf $ns $nl 1e9]
            lappend ef [wl::matrix $decks $dn qf $ns $nl [expr {-1e12*$vdd}]]
        }
        set cell_rise [wl::worst_of $dr]
        set rise_tr   [wl::worst_of $tr]
        set rise_pw   [wl::worst_of $er]
        set cell_fall [wl::worst_of $df]
        set fall_tr   [wl::worst_of $tf]
        set fall_pw   [wl::worst_of $ef]
        foreach e {rise fall} dks [list $rdecks $fdecks] ms [list $dr $df] {
            set txt "$p $e: with [join [lmap dk $dks {la::desc [dict get $dk $e]}] {; }]"
            if {[llength $dks] > 1} {
                set cnt [wl::argmax_counts $ms]
                append txt " (each point the greatest; cell_$e the greatest with "
                append txt [join [lmap dk $dks c $cnt {string cat [la::desc [dict get $dk $e]] " at $c"}] ", "]
                append txt " of [expr {$ns*$nl}] points)"
            }
            lappend notes $txt
        }

        set ind "            "
        append timing "        timing () {\n"
        append timing "            related_pin : \"$p\";\n"
        append timing "            timing_sense : \"positive_unate\";\n"
        append timing "            timing_type : \"combinational\";\n"
        append timing [wl::table 12 cell_rise del_${ns}x$nl $slews $loads $cell_rise]
        append timing [wl::table 12 rise_transition del_${ns}x$nl $slews $loads $rise_tr]
        append timing [wl::table 12 cell_fall del_${ns}x$nl $slews $loads $cell_fall]
        append timing [wl::table 12 fall_transition del_${ns}x$nl $slews $loads $fall_tr]
        append timing "        }\n"
        append power "        internal_power () {\n"
        append power "            related_pin : \"$p\";\n"
        append power [wl::table 12 rise_power pwr_${ns}x$nl $slews $loads $rise_pw]
        append power [wl::table 12 fall_power pwr_${ns}x$nl $slews $loads $fall_pw]
        append power "        }\n"
    }

    # input capacitance (pF): charge through the input's source over one edge / VDD
    set incap [dict get $decks incap]
    set pins ""
    foreach p $inputs {
        set cr [expr {-[dict get $incap qinr_$p]/$vdd*1e12}]
        set cf [expr {[dict get $incap qinf_$p]/$vdd*1e12}]
        if {$cr <= 0 || $cf <= 0} { error "input $p: a capacitance is not positive (rise $cr, fall $cf pF)" }
        set c [expr {($cr+$cf)/2.0}]
        append pins "    pin (\"$p\") {\n"
        append pins "        direction : \"input\";\n"
        append pins "        capacitance : [wl::f $c];\n"
        append pins "        rise_capacitance : [wl::f $cr];\n"
        append pins "        fall_capacitance : [wl::f $cf];\n"
        append pins "        max_transition : [wl::f $spec(lib_max_transition)];\n"
        append pins "        related_ground_pin : \"VGND\";\n"
        append pins "        related_power_pin : \"VPWR\";\n"
        append pins "    }\n"
    }

    # leakage (nW): VDD (I(VPWR) + I(VPB)) of each vector and held state
    set leak [dict get $decks leak]
    set lk ""
    set sum 0.0
    set n 0
    foreach st [dict get $meta leak_states] {
        lassign $st k bits z
        set vz [dict get $leak vz_$k]
        if {($z && $vz < 0.9*$vdd) || (!$z && $vz > 0.1*$vdd)} {
            error "leakage state $k ($bits, Z=$z): the operating point has Z at $vz V"
        }
        set p [expr {$vdd*([dict get $leak ipwr_$k]+[dict get $leak ipb_$k])*1e9}]
        append lk "    leakage_power () {\n        value : [wl::f $p];\n        when : \"[wl::when $inputs $bits $z]\";\n    }\n"
        set sum [expr {$sum+$p}]
        incr n
    }
    set avg [expr {$sum/$n}]

    set fn [dict get $def function]
    set maxcap [wl::greatest $loads]
    set s "cell (\"$cname\") {\n"
    append s "    area : [wl::f $area];\n"
    append s "    cell_footprint : \"[regsub {_[0-9]+$} $cname {}]\";\n"
    append s "    cell_leakage_power : [wl::f $avg];\n"
    append s "    dont_use : true;\n"
    append s $lk
    append s "    pg_pin (\"VGND\") {\n        pg_type : \"primary_ground\";\n        related_bias_pin : \"VNB\";\n        voltage_name : \"VGND\";\n    }\n"
    append s "    pg_pin (\"VNB\") {\n        pg_type : \"pwell\";\n        physical_connection : \"device_layer\";\n        voltage_name : \"VNB\";\n    }\n"
    append s "    pg_pin (\"VPB\") {\n        pg_type : \"nwell\";\n        physical_connection : \"device_layer\";\n        voltage_name : \"VPB\";\n    }\n"
    append s "    pg_pin (\"VPWR\") {\n        pg_type : \"primary_power\";\n        related_bias_pin : \"VPB\";\n        voltage_name : \"VPWR\";\n    }\n"
    append s $pins
    append s "    pin (\"$out\") {\n"
    append s "        direction : \"output\";\n"
    append s "        function : \"$fn\";\n"
    append s "        max_capacitance : [wl::f $maxcap];\n"
    append s "        max_transition : [wl::f $spec(lib_max_transition)];\n"
    append s "        related_ground_pin : \"VGND\";\n"
    append s "        related_power_pin : \"VPWR\";\n"
    append s "        power_down_function : \"(!VPWR + VGND)\";\n"
    append s $power
    append s $timing
    append s "    }\n"
    append s "}\n"
    lappend notes "cell_leakage_power is the mean of the $n leakage_power entries"
    if {[dict exists $meta settle]} {
        lappend notes "settling time S [dict get $meta settle] ns (greatest delay in the probe run [dict get $meta probe_delay] ns)"
    }
    if {[dict exists $meta kload]} {
        lappend notes "window time per pF of load K [dict get $meta kload] ns"
    }
    return [list $s $notes $meta]
}

# The cell folder whose definition names CNAME (cells/<key>/cell.tcl).
proc wl::celldir {cname} {
    foreach d [lsort [glob -nocomplain -directory [file join $lc::root cells] -type d *]] {
        if {[file exists [file join $d cell.tcl]] && [dict get [lc::celldef [file tail $d]] name] eq $cname} { return $d }
    }
    error "no cell definition names $cname"
}

# Split a file this writer wrote into its cells: dict name -> {notes text},
# notes the lines of the header's block of the cell, text its cell group
# (indented as in the file). Raises when the file is not of this writer's form.
proc wl::split_lib {text} {
    set lines [split $text \n]
    set res [dict create]
    set cur ""
    set inhdr 1
    set notes [dict create]
    foreach l $lines {
        if {$inhdr} {
            if {[string match "*/" [string trim $l]]} { set inhdr 0; set cur ""; continue }
            if {[regexp {^   (\S+) \(from \S+\):$} $l -> n]} { set cur $n; dict set notes $n [list $l]; continue }
            if {$cur ne "" && [string match "     *" $l]} { dict lappend notes $cur $l; continue }
            set cur ""
            continue
        }
        if {[regexp {^    cell \("([^"]+)"\) \{$} $l -> n]} { set cur $n; set body [list $l]; continue }
        if {$cur ne ""} {
            lappend body $l
            if {$l eq "    \}"} {
                if {![dict exists $notes $cur]} { error "cell $cur has no notes in the file's header" }
                if {[dict exists $res $cur]} { error "cell $cur is twice in the file" }
                dict set res $cur [list [dict get $notes $cur] [join $body \n]]
                set cur ""
            }
        }
    }
    if {$cur ne ""} { error "cell $cur does not end" }
    return $res
}

# The same grid in a kept cell as in this run: every index_1 and index_2 of
# its tables equals the run's slews and loads.
proc wl::check_grid {name text slews loads} {
    set i1 [wl::row $slews]; set i2 [wl::row $loads]
    foreach {- a} [regexp -all -inline {index_1\(("[^"]*")\)} $text] { if {$a ne $i1} { error "kept cell $name has another grid (index_1 $a)" } }
    foreach {- a} [regexp -all -inline {index_2\(("[^"]*")\)} $text] { if {$a ne $i2} { error "kept cell $name has another grid (index_2 $a)" } }
}

# The settings of a run that the header's words and the threshold
# attributes are made from (char.tcl records them in each raw file's meta):
# the keys, each required, each the same in every raw file of one library.
proc wl::setting_keys {} {
    return {corner slews loads cap_slew thresholds leak_options settle_rule kload_rule probe_at models}
}
proc wl::settings {meta} {
    set d [dict create]
    foreach k [wl::setting_keys] {
        if {![dict exists $meta $k] || [dict get $meta $k] eq ""} { error "[dict get $meta cell]: the raw file records no $k (characterise again)" }
        dict set d $k [dict get $meta $k]
    }
    foreach k {delay slew_lower slew_upper} { if {![dict exists $meta thresholds $k]} { error "[dict get $meta cell]: the raw file's thresholds have no $k" } }
    foreach k {gmin abstol} { if {![dict exists $meta leak_options $k]} { error "[dict get $meta cell]: the raw file's leak_options have no $k" } }
    foreach k {factor min step} { if {![dict exists $meta settle_rule $k]} { error "[dict get $meta cell]: the raw file's settle_rule has no $k" } }
    foreach k {base factor step} { if {![dict exists $meta kload_rule $k]} { error "[dict get $meta cell]: the raw file's kload_rule has no $k" } }
    foreach k {slew load load_big} { if {![dict exists $meta probe_at $k]} { error "[dict get $meta cell]: the raw file's probe_at has no $k" } }
    return $d
}
proc wl::g {x} { return [format %g $x] }

# The header's words before the cells' notes, from the settings SET
# (wl::settings) of the run: every figure in them is one the run used.
proc wl::prelude {set} {
    set c [spice::corner [dict get $set corner]]
    set libname "brthold__[dict get $c kitlib]"
    set th [dict get $set thresholds]
    set d [wl::g [dict get $th delay]]; set lo [wl::g [dict get $th slew_lower]]; set hi [wl::g [dict get $th slew_upper]]
    set sr [dict get $set settle_rule]; set kr [dict get $set kload_rule]; set pa [dict get $set probe_at]
    set lk [dict get $set leak_options]
    set h "/* $libname -- Liberty file of the brthold library (NCL threshold gates on\n"
    append h "   SKY130), corner [dict get $c name]: process [dict get $c process], [dict get $c temp] C, [dict get $c vdd] V.\n"
    append h "   Written by scripts/liberty/write_lib.tcl from ngspice runs of\n"
    append h "   scripts/liberty/char.tcl on the netlist named below for each cell\n"
    append h "   (models: the kit's [dict get $set models], corner [dict get $c process]).\n"
    append h "   Thresholds: delay from $d % of VDD at the input to $d % at the output;\n"
    append h "   transition $lo-$hi % of VDD (the *_threshold_pct_* attributes below).\n"
    append h "   Inputs are linear ramps whose $lo-$hi % time is the table's input transition.\n"
    append h "   Arcs, from each cell's function (Z may appear in it: Z holds): a Z rise\n"
    append h "   (cell_rise, rise_transition, rise_power) of a related pin is the pin's\n"
    append h "   rising edge under an assignment of the other inputs where Z=0 holds with\n"
    append h "   the pin at 0 and not with it at 1; a Z fall (cell_fall, fall_transition,\n"
    append h "   fall_power) its falling edge where Z=1 holds with the pin at 1 and not at 0.\n"
    append h "   Each such assignment was characterised; where a pin has several, every\n"
    append h "   table point holds the greatest (worst) of them. The assignments of each\n"
    append h "   pin and edge are listed below with the cell.\n"
    append h "   Input capacitance: the charge through the input's source over one edge\n"
    append h "   (the other inputs at 0, input transition [dict get $set cap_slew] ns; Z does what the function\n"
    append h "   says for that input alone) divided by VDD, for the rising and the falling\n"
    append h "   edge; capacitance is their mean.\n"
    append h "   Internal power (pJ an event): VDD times the charge drawn from VPWR and VPB\n"
    append h "   over the event's window (the input's ramp, then the cell's settling time S\n"
    append h "   plus K ns a pF of load; S is [wl::g [dict get $sr factor]] times the cell's greatest delay at\n"
    append h "   input transition [wl::g [dict get $pa slew]] ns and load [wl::g [dict get $pa load]] pF in a probe run, at least\n"
    append h "   [wl::g [dict get $sr min]] ns, rounded up to [wl::g [dict get $sr step]] ns; K is [wl::g [dict get $kr base]], or more where\n"
    append h "   [wl::g [dict get $kr factor]] times the cell's greatest delay at load [wl::g [dict get $pa load_big]] pF in the probe\n"
    append h "   run needs it, rounded up to [wl::g [dict get $kr step]]; both are given\n"
    append h "   with the cell below), less C_load VDD^2 for a Z rise\n"
    append h "   (the energy that charges the load, which a power tool counts as\n"
    append h "   switching power). The simulation of a grid point ends with its windows.\n"
    append h "   Leakage (nW): VDD times the currents of VPWR and VPB at a DC operating\n"
    append h "   point (gmin [dict get $lk gmin], abstol [dict get $lk abstol]) for every input vector and each state of\n"
    append h "   Z the function holds for it; cell_leakage_power is their mean.\n"
    append h "   dont_use: the cells are instanced by name; a function that feeds Z back\n"
    append h "   (hysteresis) is one synthesis must not map to.\n"
    append h "   Cells, in the order of their names, each with the netlist it was\n"
    append h "   characterised from:\n"
    return $h
}
# The words of a file this writer wrote before its cells' notes (the lines up
# to the first "   <cell> (from <netlist>):"); errors when there is none.
proc wl::prelude_of {text} {
    set out ""
    foreach l [split $text \n] {
        if {[regexp {^   \S+ \(from \S+\):$} $l]} { return $out }
        append out "$l\n"
    }
    error "no cell notes in the file's header"
}

proc wl::library {raws {keep ""}} {
    global spec
    set cells [dict create]
    set meta0 {}
    set set0 {}
    foreach r $raws {
        set raw {}
        source $r
        set cname [dict get $raw meta cell]
        if {[dict exists $cells $cname]} { error "two raw files of $cname" }
        lassign [wl::cell $raw [wl::celldir $cname]] text notes meta
        set nl [list "   $cname (from [dict get $meta netlist]):"]
        foreach x $notes { lappend nl "     $x" }
        regsub -all {(?m)^(.)} $text {    \1} text
        dict set cells $cname [list $nl [string trimright $text \n]]
        set set1 [wl::settings $meta]
        if {$meta0 eq ""} { set meta0 $meta; set set0 $set1 } elseif {$set1 ne $set0} {
            error "raw files of one library differ in their settings (corner, grid, bench, thresholds, options): [dict get $meta0 cell] {$set0}, $cname {$set1}"
        }
    }
    if {$meta0 eq ""} { error "no raw file" }
    set slews [dict get $meta0 slews]; set loads [dict get $meta0 loads]
    set h [wl::prelude $set0]
    set kept {}
    if {$keep ne "" && [file exists $keep]} {
        set ktext [lc::slurp $keep]
        dict for {cname nt} [wl::split_lib $ktext] {
            if {[dict exists $cells $cname]} continue
            wl::check_grid $cname [lindex $nt 1] $slews $loads
            dict set cells $cname $nt
            lappend kept $cname
        }
        # a kept cell was characterised with the settings its file's words
        # give: they must be this run's
        if {[llength $kept] && [wl::prelude_of $ktext] ne $h} {
            error "kept cells [join $kept {, }]: the words of [lc::relpath $keep] before the cells' notes are not those of this run's settings (characterise every cell)"
        }
    }
    set c [spice::corner [dict get $meta0 corner]]
    set libname "brthold__[dict get $c kitlib]"
    set vdd [dict get $c vdd]
    set ns [llength $slews]; set nl [llength $loads]
    set th [dict get $meta0 thresholds]

    foreach cname [lsort [dict keys $cells]] {
        foreach n [lindex [dict get $cells $cname] 0] { append h "$n\n" }
    }
    append h "*/\n"

    set s $h
    append s "library (\"$libname\") {\n"
    append s "    technology (\"cmos\");\n"
    append s "    delay_model : \"table_lookup\";\n"
    append s "    time_unit : \"1ns\";\n"
    append s "    voltage_unit : \"1V\";\n"
    append s "    current_unit : \"1mA\";\n"
    append s "    leakage_power_unit : \"1nW\";\n"
    append s "    pulling_resistance_unit : \"1kohm\";\n"
    append s "    capacitive_load_unit (1.0000000000, \"pf\");\n"
    append s "    revision : 1.0000000000;\n"
    append s "    default_cell_leakage_power : 0.0000000000;\n"
    append s "    default_fanout_load : 1.0000000000;\n"
    append s "    default_inout_pin_cap : 0.0000000000;\n"
    append s "    default_input_pin_cap : 0.0000000000;\n"
    append s "    default_output_pin_cap : 0.0000000000;\n"
    append s "    default_leakage_power_density : 0.0000000000;\n"
    append s "    default_max_transition : [wl::f $spec(lib_max_transition)];\n"
    append s "    default_operating_conditions : \"[dict get $c kitlib]\";\n"
    append s "    operating_conditions (\"[dict get $c kitlib]\") {\n"
    append s "        voltage : [wl::f $vdd];\n"
    append s "        process : 1.0000000000;\n"
    append s "        temperature : [wl::f [dict get $c temp]];\n"
    append s "        tree_type : \"balanced_tree\";\n"
    append s "    }\n"
    append s "    nom_process : 1.0000000000;\n"
    append s "    nom_temperature : [wl::f [dict get $c temp]];\n"
    append s "    nom_voltage : [wl::f $vdd];\n"
    append s "    voltage_map (\"VPWR\", [wl::f $vdd]);\n"
    append s "    voltage_map (\"VPB\", [wl::f $vdd]);\n"
    append s "    voltage_map (\"VGND\", 0.0000000000);\n"
    append s "    voltage_map (\"VNB\", 0.0000000000);\n"
    foreach k {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} {
        append s "    $k : [wl::f [dict get $th delay]];\n"
    }
    foreach k {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} { append s "    $k : [wl::f [dict get $th slew_lower]];\n" }
    foreach k {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} { append s "    $k : [wl::f [dict get $th slew_upper]];\n" }
    append s "    slew_derate_from_library : 1.0000000000;\n"
    append s "    lu_table_template (\"del_${ns}x$nl\") {\n"
    append s "        variable_1 : \"input_net_transition\";\n"
    append s "        variable_2 : \"total_output_net_capacitance\";\n"
    append s "        index_1([wl::row $slews]);\n"
    append s "        index_2([wl::row $loads]);\n"
    append s "    }\n"
    append s "    power_lut_template (\"pwr_${ns}x$nl\") {\n"
    append s "        variable_1 : \"input_transition_time\";\n"
    append s "        variable_2 : \"total_output_net_capacitance\";\n"
    append s "        index_1([wl::row $slews]);\n"
    append s "        index_2([wl::row $loads]);\n"
    append s "    }\n"
    foreach cname [lsort [dict keys $cells]] {
        append s "[lindex [dict get $cells $cname] 1]\n"
    }
    append s "}\n"
    return [list $s $kept]
}

if {[info exists argv0] && [file tail $argv0] eq "write_lib.tcl"} {
    array set opt {-raw "" -out "" -keep ""}
    array set opt $argv
    if {$opt(-raw) eq "" || $opt(-out) eq ""} { puts stderr "usage: write_lib.tcl -raw {RAW ...} ?-keep LIB? -out LIB"; exit 2 }
    if {[catch {wl::library $opt(-raw) $opt(-keep)} res]} { puts stderr "write_lib.tcl: $res"; exit 1 }
    lassign $res text kept
    lc::spit $opt(-out) $text
    puts "write_lib.tcl: [lc::relpath $opt(-out)][expr {[llength $kept] ? " (kept from [lc::relpath $opt(-keep)]: [join $kept {, }])" : ""}]"
}
