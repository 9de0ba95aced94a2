# brthold -- a small GDSII reader in plain Tcl: the layers of the shapes a
# structure holds itself (not through its instances).
#   br_gds_own_shapes GDS STRUCT  -> sorted list of "layer/datatype"
# Errors when the file cannot be read or has no structure STRUCT.
# Record types used: 4 ENDLIB, 6 STRNAME, 7 ENDSTR, 8 BOUNDARY, 9 PATH,
# 45 BOX, 13 LAYER, 14 DATATYPE, 46 BOXTYPE, 17 ENDEL.
proc br_gds_own_shapes {path sname} {
    set fh [open $path rb]; set d [read $fh]; close $fh
    set n [string length $d]; set i 0
    set in 0; set found 0; set layers {}; set cur ""
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucuc len rtype dtype
        if {$len < 4} { error "$path: bad record at byte $i" }
        set body [string range $d [expr {$i+4}] [expr {$i+$len-1}]]
        switch -- $rtype {
            6 {
                set name [string trimright $body "\0"]
                set in [expr {$name eq $sname}]
                if {$in} { set found 1 }
            }
            7 { set in 0 }
            8 - 9 - 45 { set cur [list $rtype] }
            13 { if {$cur ne ""} { binary scan $body S l; lappend cur $l } }
            14 - 46 { if {$cur ne ""} { binary scan $body S t; lappend cur $t } }
            17 {
                if {$in && [llength $cur] == 3} { lappend layers "[lindex $cur 1]/[lindex $cur 2]" }
                set cur ""
            }
            4 { break }
        }
        incr i $len
    }
    if {!$found} { error "$path has no structure $sname" }
    return [lsort -unique $layers]
}

# Make a GDS written by Magic repeatable: with "gds nodatestamp yes" Magic
# zeroes the creation dates but still writes the current time as the
# modification date of the library (BGNLIB, record 1) and of each structure
# (BGNSTR, record 5).  This copies each record's creation date over its
# modification date, in place.
proc br_gds_fix_dates {path} {
    set fh [open $path rb]; set d [read $fh]; close $fh
    set n [string length $d]; set i 0; set out {}
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucuc len rtype dtype
        if {$len < 4} { error "$path: bad record at byte $i" }
        set rec [string range $d $i [expr {$i+$len-1}]]
        if {($rtype == 1 || $rtype == 5) && $len == 28} {
            set first [string range $rec 4 15]
            set rec [string range $rec 0 15]$first
        }
        lappend out $rec
        incr i $len
        if {$rtype == 4} break
    }
    set fh [open $path wb]; puts -nonewline $fh [join $out ""][string range $d $i end]; close $fh
}
