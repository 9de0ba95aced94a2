# Reads a hand-written SPICE subcircuit: its port list and devices.
#   schematic::load FILE NAME -> dict {ports {..} devices {NAME {model M w W l L nets {...}} ...}}
# Continuation lines (+) are joined; comments (*) are dropped. A device line
# that is not an X instance with w= and l= is an error, never skipped.
namespace eval schematic {}

proc schematic::load {file name} {
    if {![file exists $file]} { error "no schematic $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set lines {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            if {![llength $lines]} { error "continuation before any line in $file" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set ports {}; set devs [dict create]; set found 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $w 0]]
        if {$kw eq ".subckt"} {
            if {[lindex $w 1] eq $name} { set in 1; set found 1; set ports [lrange $w 2 end] }
            continue
        }
        if {$kw eq ".ends"} { set in 0; continue }
        if {!$in} continue
        if {![string match -nocase x* [lindex $w 0]]} { error "unexpected line in $name: $l" }
        set params [dict create]; set pos {}
        foreach t [lrange $w 1 end] {
            if {[regexp {^([A-Za-z_]+)=(\S+)$} $t -> k v]} { dict set params [string tolower $k] $v } else { lappend pos $t }
        }
        if {![dict exists $params w] || ![dict exists $params l]} { error "device without w= and l=: $l" }
        dict set devs [string range [lindex $w 0] 1 end] [dict create \
            model [lindex $pos end] nets [lrange $pos 0 end-1] \
            w [dict get $params w] l [dict get $params l]]
    }
    if {!$found} { error "no .subckt $name in $file" }
    return [dict create ports $ports devices $devs]
}

# Compare a schematic with a cell definition: ports in order, and each device
# with its group's model, W and L; every device in exactly one group.
# Returns a list of differences (empty when they agree).
proc schematic::against_definition {sch cell} {
    set diffs {}
    if {[dict get $sch ports] ne [dict get $cell ports]} {
        lappend diffs "port order: schematic {[dict get $sch ports]} definition {[dict get $cell ports]}"
    }
    set seen {}
    foreach {group model w l devices} [dict get $cell sizes] {
        foreach d $devices {
            if {![dict exists $sch devices $d]} { lappend diffs "$d ($group) not in the schematic"; continue }
            lappend seen $d
            set s [dict get $sch devices $d]
            if {[dict get $s model] ne $model} { lappend diffs "$d model [dict get $s model], definition $model" }
            if {abs([dict get $s w] - $w) > 1e-9} { lappend diffs "$d w=[dict get $s w], definition $w" }
            if {abs([dict get $s l] - $l) > 1e-9} { lappend diffs "$d l=[dict get $s l], definition $l" }
        }
    }
    foreach d [dict keys [dict get $sch devices]] {
        if {$d ni $seen} { lappend diffs "$d is in the schematic but in no group of the definition" }
    }
    return $diffs
}
