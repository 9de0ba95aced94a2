# Netlists of a cell at other device sizes, made from its extracted netlist
# (the sizing sweep, `make size`, and the local check after extraction).
#   sized::load FILE NAME          .subckt NAME of a SPICE file: {ports devs other}
#   sized::match SCH EXT           each hand-schematic device -> its extracted fingers
#   sized::write EXT MATCH SIZES   the extracted netlist with the devices resized
# A device of the extracted netlist is {inst d g s b model params}; params is a
# dict of its lower-case parameters (w l ad as pd ps ...) as numbers.  The
# extracted netlist keeps its R and C elements as they are: each node's wire
# resistance and capacitance come from the current layout's extraction.  The
# junction areas and perimeters of a resized finger follow the layout's own
# rule for its drawn diffusion: each terminal keeps its drawn length along the
# channel (ad/w as extracted) and the perimeter grows by the same number of
# width edges it has in the layout ((pd - 2 ad/w)/w of them, 1 for a terminal
# shared with a neighbour, 2 at a strip's end).  A device drawn in as many
# fingers as it gets keeps each finger's own terminals; one drawn in fewer
# takes its first finger as the pattern of every finger (a shared drain is
# then not merged: more junction than a folded layout would draw).
namespace eval sized {}

source [file join [file dirname [info script]] .. lib spicenum.tcl]
proc sized::num {s} { return [::spicenum $s] }

# the net a node of the R network belongs to (Magic's extresist names
# sub-nodes NET.t3, NET.n0)
proc sized::base {node} {
    regsub {\.[tn][0-9]+$} $node {} b
    return $b
}

proc sized::load {file name} {
    if {![file exists $file]} { error "no netlist $file" }
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set in 0; set found 0; set ports {}; set devs {}; set other {}
    foreach line [split $t \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} {
            if {[lindex $w 1] eq $name} {
                set in 1; set found 1
                foreach p [lrange $w 2 end] { if {[string first = $p] >= 0} break; lappend ports $p }
            }
            continue
        }
        if {$kw eq ".ends"} { if {$in} { set in 0 }; continue }
        if {!$in || [string match {\**} $kw]} continue
        if {[string match x* $kw]} {
            set pos {}; set params [dict create]
            foreach f [lrange $w 1 end] {
                if {[regexp {^([A-Za-z_]+)=(\S+)$} $f -> k v]} {
                    dict set params [string tolower $k] [num $v]
                } else { lappend pos $f }
            }
            if {[llength $pos] != 5} { error "$file: device [lindex $w 0] has [llength $pos] nodes and model, not 5" }
            lassign $pos d g s b model
            if {![dict exists $params w] || ![dict exists $params l]} { error "$file: device [lindex $w 0] has no w= or l=" }
            lappend devs [dict create inst [lindex $w 0] d $d g $g s $s b $b model $model params $params]
        } else {
            lappend other $line
        }
    }
    if {!$found} { error "$file has no .subckt $name" }
    if {![llength $devs]} { error "$file: .subckt $name has no devices" }
    return [dict create ports $ports devs $devs other $other]
}

# Fingers of the extracted netlist that are one device: same model, length,
# gate net and pair of source/drain nets.  Returns a list of
# {model l g sd w fingers} with w the summed width and fingers the devices.
proc sized::parallel {devs} {
    set groups [dict create]
    foreach d $devs {
        set p [dict get $d params]
        set sd [lsort [list [base [dict get $d d]] [base [dict get $d s]]]]
        set key [list [dict get $d model] [format %.4f [dict get $p l]] [base [dict get $d g]] $sd]
        dict lappend groups $key $d
    }
    set out {}
    dict for {key fs} $groups {
        set w 0.0
        foreach f $fs { set w [expr {$w + [dict get $f params w]}] }
        lappend out [list {*}$key $w $fs]
    }
    return $out
}

# Match each device of the hand schematic SCH (from sized::load) with a
# device of the extracted netlist EXT: same model, W and L, and nets that
# correspond, the ports known from the start.  Nets are mapped as devices
# match (a device whose every candidate but one is ruled out by the nets
# mapped so far); an error if any device stays unmatched or ambiguous.
# Returns {devmap netmap}: devmap schematic instance -> list of extracted
# fingers (parallel schematic devices map to the same list), netmap
# schematic net -> extracted net.
proc sized::match {sch ext} {
    set netmap [dict create]; set used [dict create]
    foreach p [dict get $sch ports] { dict set netmap $p $p; dict set used $p 1 }
    if {[lsort [dict get $sch ports]] ne [lsort [dict get $ext ports]]} {
        error "ports differ: schematic {[dict get $sch ports]}, extracted {[dict get $ext ports]}"
    }
    set cands [parallel [dict get $ext devs]]
    # the schematic's parallel devices (a device drawn as fingers, written
    # one line a finger) are matched as one, with their widths summed
    set todo {}
    foreach g [parallel [dict get $sch devs]] {
        lassign $g model l gn pair w devs
        set sd [lindex $devs 0]
        dict set sd params w $w
        dict set sd partners [lmap d $devs {dict get $d inst}]
        lappend todo $sd
    }
    set devmap [dict create]
    while {[llength $todo]} {
        set progress 0; set left {}
        foreach sd $todo {
            set p [dict get $sd params]
            set hits {}
            set k 0
            foreach c $cands {
                if {$c eq ""} { incr k; continue }
                lassign $c model l g pair w fingers
                if {$model eq [dict get $sd model] && abs($l - [dict get $p l]) < 1e-3 \
                        && abs($w - [dict get $p w]) < 1e-3 && [fits $netmap $used [dict get $sd g] $g]} {
                    # source and drain either way round
                    lassign $pair x1 x2
                    foreach {a b} [list $x1 $x2 $x2 $x1] {
                        if {[fits $netmap $used [dict get $sd d] $a] && [fits $netmap $used [dict get $sd s] $b]} {
                            lappend hits [list $k $a $b]
                        }
                    }
                }
                incr k
            }
            set idx [lsort -unique [lmap h $hits {lindex $h 0}]]
            set ends [lsort -unique [lmap h $hits {lrange $h 1 2}]]
            if {[llength $idx] == 1 && [llength $ends] == 1} {
                lassign [lindex $hits 0] k a b
                lassign [lindex $cands $k] model l g pair w fingers
                foreach {sn xn} [list [dict get $sd g] $g [dict get $sd d] $a [dict get $sd s] $b] {
                    dict set netmap $sn $xn; dict set used $xn 1
                }
                foreach inst [dict get $sd partners] { dict set devmap $inst $fingers }
                lset cands $k {}
                set progress 1
            } elseif {![llength $idx]} {
                error "schematic device [dict get $sd inst] ([dict get $sd model] w=[dict get $p w] l=[dict get $p l]) has no twin in the extracted netlist"
            } else {
                lappend left $sd
            }
        }
        if {!$progress} {
            error "devices [lmap d $left {dict get $d inst}] match more than one extracted device"
        }
        set todo $left
    }
    foreach c $cands {
        if {$c ne ""} { error "extracted device(s) [lmap f [lindex $c 5] {dict get $f inst}] have no schematic twin" }
    }
    return [list $devmap $netmap]
}

# a schematic net may stand for an extracted net: the same if mapped, else
# any extracted net not yet taken
proc sized::fits {netmap used sn xn} {
    if {[dict exists $netmap $sn]} { return [expr {[dict get $netmap $sn] eq $xn}] }
    return [expr {![dict exists $used $xn]}]
}

# Widths of one finger for total width W (um) when a finger holds at most
# FMAX: {nf wfinger}.
proc sized::fold {w fmax} {
    set nf [expr {int(ceil($w / $fmax - 1e-9))}]
    if {$nf < 1} { set nf 1 }
    return [list $nf [expr {$w / $nf}]]
}

# Junction area and perimeter of a terminal drawn as (a p) at finger width w0,
# at finger width w1.
proc sized::junction {a p w0 w1} {
    set len [expr {$a / $w0}]
    set edges [expr {($p - 2*$len) / $w0}]
    if {$edges < 0} { set edges 0 } elseif {$edges > 2} { set edges 2 }
    return [list [expr {$len * $w1}] [expr {$p + $edges * ($w1 - $w0)}]]
}

# The extracted netlist EXT (sized::load) with the schematic devices of
# DEVMAP resized: SIZES is a dict schematic instance -> {model w l fmax}, the
# width of one schematic device (k parallel devices give k times its fingers).
# Devices not in SIZES keep their extracted lines.  Returns netlist text.
proc sized::write {name ext devmap sizes {title ""}} {
    set L [list "* $name resized from its extracted netlist (scripts/study/sized.tcl)$title" \
        ".subckt $name [join [dict get $ext ports]]"]
    set done [dict create]
    dict for {inst fingers} $devmap {
        # parallel schematic devices share their fingers: written once, as
        # many devices as there are partners
        set key [dict get [lindex $fingers 0] inst]
        if {[dict exists $done $key]} continue
        dict set done $key 1
        set partners [llength [lsearch -all -exact [dict values $devmap] $fingers]]
        if {![dict exists $sizes $inst]} {
            foreach f $fingers { lappend L [devline $f [dict get $f model] [dict get $f params]] }
            continue
        }
        lassign [dict get $sizes $inst] model w l fmax
        lassign [fold $w $fmax] nf wf
        set nf [expr {$nf * $partners}]
        # as many fingers as drawn: each is resized from itself; else the
        # first finger as drawn is the pattern of every finger
        for {set k 0} {$k < $nf} {incr k} {
            set f0 [lindex $fingers [expr {$nf == [llength $fingers] ? $k : 0}]]
            set p0 [dict get $f0 params]; set w0 [dict get $p0 w]
            set p $p0
            dict set p w $wf; dict set p l $l
            foreach {a pr} {ad pd as ps} {
                if {[dict exists $p0 $a] && [dict exists $p0 $pr]} {
                    lassign [junction [dict get $p0 $a] [dict get $p0 $pr] $w0 $wf] na np
                    dict set p $a $na; dict set p $pr $np
                }
            }
            set f $f0
            dict set f inst "[dict get $f0 inst]_f$k"
            lappend L [devline $f $model $p]
        }
    }
    foreach line [dict get $ext other] { lappend L $line }
    lappend L ".ends $name"
    return [join $L \n]
}

proc sized::devline {f model p} {
    set s "[dict get $f inst] [dict get $f d] [dict get $f g] [dict get $f s] [dict get $f b] $model"
    foreach k {ad pd as ps} { if {[dict exists $p $k]} { append s " $k=[format %.6g [dict get $p $k]]" } }
    foreach k [dict keys $p] { if {$k ni {ad pd as ps w l}} { append s " $k=[format %.6g [dict get $p $k]]" } }
    append s " w=[format %.6g [dict get $p w]] l=[format %.6g [dict get $p l]]"
    return $s
}
