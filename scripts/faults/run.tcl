#!/usr/bin/env tclsh
# Apply each fault of the lists `make faults` wrote to a copy of the tree and
# run its gate (make faults-run):
#   tclsh scripts/faults/run.tcl -root ROOT -build BUILD -cells {c ...} -faults DIR -lib LIBERTY -kitlib KITLIB -python PYTHON
# (KITLIB: the kit's Liberty file of the same corner, read by the Liberty
# gate; PYTHON: the python with the klayout module, given to the LEF and
# Liberty gates as PYTHON_EXE; each option is required)
# For each cell: first the gates on an unchanged copy (each must pass: a fault
# counts as caught only against a clean start), then one copy a fault.
# Prints one line a (cell, fault): "fault <cell> <fault>: caught by <gate>
# (...)", "missed (...)", or for a twin just inside a tolerance "passes
# <gate>"; ends "faults: N run, M not as listed" and exits 1 when M > 0.
# Copies go to BUILD/faults-run/ (each removed after its run).
source [file join [file dirname [info script]] faults.tcl]

array set opt {-root "" -build "" -cells "" -faults "" -lib "" -kitlib "" -python ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "run.tcl: unknown option $k"; exit 2 }
    set opt($k) $v
}
foreach k {-root -build -cells -faults -lib -kitlib -python} {
    if {$opt($k) eq ""} { puts stderr "run.tcl: $k is required"; exit 2 }
}
set root [file normalize $opt(-root)]
set build [file normalize $opt(-build)]
set lib [file normalize $opt(-lib)]
set librel [string range $lib [string length $root]+1 end]
set work [file join $build faults-run]

# a copy of the project's files (tracked, and new ones not ignored)
proc copy_tree {name} {
    global root work
    set dst [file join $work $name]
    file delete -force $dst
    file mkdir $dst
    foreach f [split [exec git -C $root ls-files --cached --others --exclude-standard] \n] {
        if {$f eq "" || ![file exists [file join $root $f]]} continue
        file mkdir [file join $dst [file dirname $f]]
        file copy -force [file join $root $f] [file join $dst $f]
    }
    return $dst
}
proc run {cmd} {
    set code [catch {exec -ignorestderr {*}$cmd 2>@1} out]
    return [list $code $out]
}

set n 0; set bad 0
foreach key $opt(-cells) {
    if {[catch {faults::read_list [file join $opt(-faults) $key]} fl]} {
        puts "fault $key: no list ($fl)"; incr bad; continue
    }
    # the gates on an unchanged copy
    set dir [copy_tree $key-clean]
    set clean 1
    foreach how [lsort -unique [lmap f $fl {dict get $f how}]] {
        if {[catch {faults::command $how $dir $root $build $key $librel $opt(-kitlib) $opt(-python)} cmd]} {
            puts "fault $key clean: $how cannot run: $cmd"; set clean 0; continue
        }
        lassign [run $cmd] code out
        if {$code} { puts "fault $key clean: $how fails on the unchanged copy: [faults::terms $out]"; set clean 0 }
    }
    file delete -force $dir
    if {!$clean} { incr bad; puts "fault $key: the unchanged copy fails a gate; its faults are not judged"; continue }
    puts "fault $key clean: every gate of the list passes on the unchanged copy"
    foreach f $fl {
        incr n
        set dir [copy_tree $key-[dict get $f name]]
        lassign [run [list patch -d $dir -p1 --no-backup-if-mismatch -i [dict get $f patch]]] code out
        if {$code} { puts "fault $key [dict get $f name]: the patch does not apply: $out"; incr bad; continue }
        if {[catch {faults::command [dict get $f how] $dir $root $build $key $librel $opt(-kitlib) $opt(-python)} cmd]} {
            puts "fault $key [dict get $f name]: cannot run: $cmd"; incr bad; continue
        }
        lassign [run $cmd] code out
        lassign [faults::judge $key $f $code $out] ok line
        puts $line
        flush stdout
        if {!$ok} { incr bad }
        file delete -force $dir
    }
}
puts "faults: $n run, $bad not as listed"
exit [expr {$bad > 0}]
