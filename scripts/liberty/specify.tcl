# Write the Liberty delays into the specify blocks of cells' Verilog models.
#   tclsh scripts/liberty/specify.tcl -cell {c1 ...} -lib LIB -verilog {MODEL.v ...}
# (one model a cell, in the order of -cell)
# The block lies between the lines "// BEGIN specify" and "// END specify"; its
# lines "( P +=> Z ) = ( r:r:r , f:f:f ) ;" get, for each input P, cell_rise and
# cell_fall of the arc P -> Z at the table point of the middle slew and the
# middle load (the same value as min, typ and max: the file is one corner).
# The comment that opens the block (from "// BEGIN specify" to the line
# before "specify") is written too: it says where the delays come from
# (lg::specify_comment). The delay numbers and that comment are changed; the
# rest of the file is left as it is.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] checks.tcl]

array set opt {-cell th23st -lib "" -verilog ""}
array set opt $argv
if {[llength $opt(-cell)] != [llength $opt(-verilog)]} {
    puts stderr "specify.tcl: -verilog has [llength $opt(-verilog)] files for [llength $opt(-cell)] cells"; exit 2
}
if {[catch {lp::parse [lc::slurp $opt(-lib)]} tree]} { puts stderr "specify.tcl: $tree"; exit 1 }
set fail 0
foreach cellkey $opt(-cell) vfile $opt(-verilog) {
if {[catch {
    set cell [lc::celldef $cellkey]
    set cname [dict get $cell name]
    set inputs [dict get $cell inputs]
    set outpin [lindex [dict get $cell outputs] 0]
    set mid [lg::lib_mid $tree $cname $outpin $inputs]
    set text [lc::slurp $vfile]
    set lines [split $text \n]
    lassign [dict get $mid [lindex $inputs 0]] - - s l
    set comment [lg::specify_comment [lc::relpath $opt(-lib)] $s $l]
    lg::specify_comment_of $text
    set in 0; set done {}; set incomment 0
    set out {}
    foreach line $lines {
        if {$incomment} {
            if {![regexp {^\s*specify\s*$} $line]} continue
            set incomment 0
        }
        if {[regexp {^\s*// BEGIN specify} $line]} {
            set in 1; set incomment 1
            lappend out {*}$comment
            continue
        }
        if {[regexp {^\s*// END specify} $line]} { set in 0 }
        if {$in && [regexp {^(\s*\(\s*)(\w+)(\s*\+?=>\s*)(\w+)(\s*\)\s*=\s*\().*$} $line -> a p b z c]} {
            if {$z ne $outpin || ![dict exists $mid $p]} { error "specify line for $p => $z: not an arc of $cname" }
            lassign [dict get $mid $p] r f
            set line "$a$p$b$z$c $r:$r:$r , $f:$f:$f ) ;"
            lappend done $p
        }
        lappend out $line
    }
    foreach p $inputs { if {$p ni $done} { error "the specify block has no line for $p" } }
    set new [join $out \n]
    if {$new ne $text} {
        set fh [open $vfile w]; puts -nonewline $fh $new; close $fh
    }
    puts "specify.tcl: [lc::relpath $vfile]: delays of slew $s ns, load $l pF"
} err]} {
    puts stderr "specify.tcl: $cellkey: $err"
    set fail 1
}
}
exit $fail
