# whole.tcl -- is a DEF or GDS file whole? Plain Tcl, sourced by the block
# steps that read them (scripts/openroad/check_rails.tcl, scripts/block/
# gds_merge.tcl, drc_magic.tcl, extract.tcl) and tested by tests/t_block.tcl.
# Tool readers may accept a damaged file (Magic reads a cut GDS up to the cut
# and carries on); these checks do not.
#
# def_whole TEXT  returns a dict section -> items (COMPONENTS, PINS, NETS,
#   SPECIALNETS), design -> name, masters -> the component masters; errors when a section's declared count
#   differs from the items it holds ("- " at the start of an item), when a
#   section is not closed, or when there is no DESIGN or END DESIGN line.
#   Tool readers may accept a DEF with lines missing; this does not.
proc def_whole {text} {
    set r [dict create]
    set lines [split [string map {\r ""} $text] \n]
    set design {}
    set end 0
    set sec {}
    set masters [dict create]
    foreach l $lines {
        set t [string trim $l]
        if {$sec eq ""} {
            if {[regexp {^DESIGN\s+(\S+)\s*;} $t -> design]} continue
            if {[regexp {^END DESIGN} $t]} { set end 1; continue }
            if {[regexp {^(COMPONENTS|PINS|NETS|SPECIALNETS)\s+(\d+)\s*;} $t -> sec want]} {
                set got 0
            }
            continue
        }
        if {[regexp "^END $sec\\M" $t]} {
            if {$got != $want} { error "DEF $sec declares $want items, holds $got" }
            dict set r $sec $got
            set sec {}
            continue
        }
        if {[string match "- *" $t]} {
            incr got
            if {$sec eq "COMPONENTS"} { dict set masters [lindex $t 2] 1 }
        }
    }
    if {$sec ne ""} { error "DEF section $sec is not closed" }
    if {$design eq ""} { error "DEF has no DESIGN line" }
    if {!$end} { error "DEF has no END DESIGN line" }
    foreach s {COMPONENTS PINS NETS SPECIALNETS} {
        if {![dict exists $r $s]} { error "DEF has no $s section" }
    }
    dict set r design $design
    dict set r masters [lsort [dict keys $masters]]
    return $r
}

proc def_whole_file {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return [def_whole $t]
}

# gds_whole PATH  walks the GDSII records of a file: each record's length is
#   even and at least 4, the first record is HEADER, the records end with
#   ENDLIB exactly (only zero padding after it). Returns the record count;
#   errors otherwise.
proc gds_whole {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path rb]; set b [read $fh]; close $fh
    set n [string length $b]
    if {$n < 8} { error "$path: too short for a GDS file" }
    set pos 0
    set count 0
    set ended 0
    while {$pos + 4 <= $n} {
        binary scan $b @${pos}Su1c1 len rtype
        set rtype [expr {$rtype & 0xff}]
        if {$count == 0 && $rtype != 0x00} { error "$path: first record is not HEADER" }
        if {$len < 4 || $len % 2 || $pos + $len > $n} {
            error "$path: bad record length $len at byte $pos"
        }
        incr count
        incr pos $len
        if {$rtype == 0x04} { set ended 1; break }
    }
    if {!$ended} { error "$path: no ENDLIB record (the file is cut short)" }
    if {$pos < $n && [string trim [string range $b $pos end] \x00] ne ""} {
        error "$path: data after ENDLIB"
    }
    return $count
}
