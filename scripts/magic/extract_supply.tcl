# brthold -- extract a cell with resistance on its supplies, each rail line a
# port.
#   env BR_ROOT BR_CELL BR_OUT BR_SUPPLY_NETLIST [BR_MAG]
#     -> $BR_SUPPLY_NETLIST           (<name>.rcs.spice: devices, R and C)
#        $BR_OUT/extract/             work files: the copy of the .mag, .ext,
#                                     .sim, .nodes, .res.ext, the C-only netlist
#                                     (<name>.c.spice), Magic's R+C output
#                                     (<name>.rcs_raw.spice), the netlist before
#                                     the rails are joined (<name>.rcs_point.spice)
#                                     and rail_nodes.txt (each node joined)
#
# As scripts/magic/extract.tcl (extresist tolerance 10, cthresh 0, the
# capacitors of the C-only extraction placed on the resistor network), except
# that extresist also runs on the supplies of cell.tcl's class ground and
# power (VGND, VPWR); the well nets VPB and VNB are still ignored (otherwise
# extresist makes well resistors that are not there).
#
# Each rail line a port. Magic's extresist drives a net from one point only:
# its port handling (ResCheckPorts in Magic's source) takes the drive point
# from the last port label of the net's name, and a label over the whole rail
# gives the rail's lower-left corner (seen in a run on th23ss with Magic
# 8.3.629). So the rail is joined afterwards: every resistor-network node of a supply that
# lies on one of that supply's rail lines (the cell-wide metal1 rows around
# y = 0, half the height and the height, and the li1 under them) is renamed to
# the supply's port, and resistors and capacitors whose two ends become the
# port are dropped. Node locations are the rnode records of the .res.ext;
# device terminals (S.t#) and nodes strictly inside a contact from li1 to
# diffusion or poly, or inside a device, are never joined (scripts/magic/supply_lib.tcl, supply::rail_nodes).
# In a block the power grid drives every rail along its length, so what is
# left is the resistance from the rail line to each device.
#
# The .subckt ports stay exactly the cell's ports in the order of cell.tcl.
# The cell's .mag is never written: the script works on a copy.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) scripts magic supply_lib.tcl]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

br::main {
    set def [br::definition]
    set name [dict get $::cell name]
    set out [br::outdir]
    set rcs [file normalize [br::env BR_SUPPLY_NETLIST]]
    if {[info exists ::env(BR_MAG)] && $::env(BR_MAG) ne ""} {
        set src $::env(BR_MAG)
    } else {
        set src [file join $::br::root cells [br::env BR_CELL] $name.mag]
    }
    set probs [br_magfile_problems $src]
    if {[llength $probs]} { br::fail "$src: [join $probs {; }]" }
    set work [file join $out extract]
    if {[file normalize $work] eq [file normalize [file dirname $src]]} { br::fail "work folder $work holds the source" }
    file delete -force $work
    file mkdir $work
    file mkdir [file dirname $rcs]
    file delete -force $rcs
    set copy [file join $work $name.mag]
    file copy $src $copy
    set ::env(BR_MAG) $copy
    br::open_cell
    if {[cellname list window] ne $name} { br::fail "could not load $copy" }

    set supplies {}
    dict for {p cls} [dict get $::cell supplies] {
        if {$cls in {ground power}} { lappend supplies $p }
    }
    if {![llength $supplies]} { br::fail "cell.tcl names no ground or power supply" }
    set wells {}
    dict for {p cls} [dict get $::cell supplies] { if {$p ni $supplies} { lappend wells $p } }

    cd $work
    extract path $work
    extract all
    ext2sim labels on
    ext2sim -p $work -o [file join $work $name.sim]
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist off
    set plain [file join $work $name.c.spice]
    ext2spice -p $work -o $plain
    extresist tolerance 10
    foreach n $wells { extresist ignore $n }
    extresist all
    ext2spice extresist on
    set raw [file join $work $name.rcs_raw.spice]
    ext2spice -p $work -o $raw
    # the capacitors of the C-only extraction on Magic's resistor network
    # (Magic's own R+C output counts coupling twice: scripts/lib/rccap.tcl)
    set point [file join $work $name.rcs_point.spice]
    br::write_rc $name $raw $plain $point
    set resext [file join $work $name.res.ext]
    if {![file exists $resext]} { br::fail "extresist wrote no $resext" }

    # rails and the nodes on them
    set mag [supply::mag_read [slurp $copy]]
    set rails [supply::rails $mag $supplies]
    set nodes [supply::resext_nodes [slurp $resext]]
    set map [supply::rail_nodes $nodes $rails $mag]
    set ptext [slurp $point]
    set sub [supply::subckt $ptext $name]

    set listing {}
    foreach s $supplies {
        # the supply must be resistive (extresist ran on it)
        set nres 0
        foreach l [dict get $sub elements] {
            if {[regexp {^[Rr]} $l] && [supply::net_of [lindex [supply::element_nodes $l] 0]] eq $s} { incr nres }
        }
        if {!$nres} { br::fail "$point has no resistor on $s: extresist did not run on it" }
    }
    # every supply node of the netlist has a location
    foreach l [dict get $sub elements] {
        foreach n [supply::element_nodes $l] {
            if {[supply::net_of $n] in $supplies && $n ni $supplies && ![dict exists $nodes $n]} {
                br::fail "node $n of $point has no rnode in $resext"
            }
        }
    }
    # each rail line holds at least one node of its supply
    foreach r $rails {
        set n 0
        dict for {nm s} $map {
            foreach loc [dict get $nodes $nm] {
                lassign $loc x y
                if {$s eq [dict get $r supply] && $y >= [dict get $r yb] && $y <= [dict get $r yt]} { incr n; break }
            }
        }
        if {!$n} { br::fail "no node of [dict get $r supply] found on the rail at y [dict get $r yc]" }
        lappend listing "rail [dict get $r supply] y [dict get $r yc] band [dict get $r yb] [dict get $r yt] x [dict get $r x0] [dict get $r x1]: $n node(s)"
    }
    dict for {nm s} $map { lappend listing "join $nm -> $s at [dict get $nodes $nm]" }
    dict for {nm locs} $nodes {
        if {[supply::net_of $nm] in $supplies && ![dict exists $map $nm]} { lappend listing "keep $nm at $locs" }
    }

    lassign [supply::merge_nodes $ptext $map] ntext ndrop
    set ntext "* [file tail $rcs]: $name with resistive supplies ([join $supplies { }]),\n* each rail line joined to its port ([dict size $map] rail nodes, $ndrop R/C elements\n* between joined nodes dropped); written by scripts/magic/extract_supply.tcl\n$ntext"
    spit $rcs $ntext
    lappend listing "dropped R/C elements: $ndrop"
    spit [file join $work rail_nodes.txt] [join $listing \n]\n

    # checks on what was written
    set want [dict get $::cell ports]
    foreach f [list $point $rcs] {
        set got [dict get [supply::subckt [slurp $f] $name] ports]
        if {$got ne $want} { br::fail "$f: .subckt ports '$got', want '$want'" }
    }
    set orph [supply::port_orphans $ntext $name]
    if {[llength $orph]} { br::fail "$rcs: port(s) no element touches: $orph" }
    foreach l [dict get [supply::subckt $ntext $name] elements] {
        if {[regexp {^[Rr]} $l]} {
            set v [supply::num [lindex [regexp -all -inline {\S+} $l] 3]]
            if {$v <= 0} { br::fail "$rcs: resistor of $v ohm: $l" }
        }
    }
    puts [join $listing \n]
    puts "wrote $rcs"
}
