# brthold -- read a KLayout report database (.lyrdb) in plain Tcl (used by
# scripts/klayout/drc_run.tcl, the DRC gate and tests).
#   br_lyrdb_items PATH   -> list with one category name per <item>
# A Tcl error when the file is missing, empty, not a whole report-database
# (truncated, or a write that failed), has no items section, or holds an
# item without a category: the DRC deck exits 0 even when its report could
# not be written, so a report that cannot be read is never a zero.
proc br_lyrdb_items {path} {
    if {![file exists $path]} { error "no KLayout report $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    set t [string trim $t]
    if {$t eq ""} { error "$path is empty" }
    if {![string match "<?xml *" $t]} { error "$path: not an XML file" }
    if {![regexp {<report-database>} $t] || ![string match "*</report-database>" $t]} {
        error "$path: not a whole report-database"
    }
    # the items section: <items/> (none) or <items> ... </items>, once
    set nopen [regexp -all {<items>} $t]
    set nempty [regexp -all {<items/>} $t]
    set nclose [regexp -all {</items>} $t]
    if {$nopen + $nempty != 1 || $nopen != $nclose} { error "$path: no single items section" }
    if {$nempty} { return {} }
    regexp {<items>(.*)</items>} $t -> body
    set nitem [regexp -all {<item>} $body]
    set nitemend [regexp -all {</item>} $body]
    set nitemany [regexp -all {<item[\s>/]} $body]
    if {$nitem != $nitemend || $nitem != $nitemany} { error "$path: items not well formed" }
    set cats {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>([^<]*)</category>} $item -> cat]} {
            error "$path: an item without a category"
        }
        lappend cats [string trim $cat "'\""]
    }
    if {[llength $cats] != $nitem} { error "$path: read [llength $cats] of $nitem items" }
    return $cats
}

# count per category: dict name -> n
proc br_lyrdb_summary {cats} {
    set d [dict create]
    foreach c $cats { dict incr d $c }
    return $d
}
