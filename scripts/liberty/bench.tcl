# The characterisation (char.tcl) and the separate bench (indep.tcl) of
# several cells in one pool of LIB_JOBS ngspice runs, longest decks first.
#   tclsh scripts/liberty/bench.tcl -cell {c1 ...} -netlist {N1 ...} -corner tt
#         -char {DIR1 ...} ?-indep {DIR1 ...}? ?-pins all|first?
# -char and -indep name one output folder a cell (an empty -indep skips the
# separate bench). A cell that fails does not stop the others; the script
# exits 1 when any failed.
source [file join [file dirname [info script]] char.tcl]
source [file join [file dirname [info script]] indep.tcl]

array set opt {-cell th23st -netlist "" -corner tt -char "" -indep "" -pins all}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "bench.tcl: unknown option $k"; exit 2 }
    set opt($k) $v
}
if {[catch {
    lc::percell $opt(-cell) -netlist $opt(-netlist)
    lc::percell $opt(-cell) -char $opt(-char)
    if {$opt(-indep) ne ""} { lc::percell $opt(-cell) -indep $opt(-indep) }
} e]} { puts stderr "bench.tcl: $e"; exit 2 }

set jobs {}
set todo {}
set fail 0
set i 0
foreach c $opt(-cell) nl $opt(-netlist) {
    set cd [lindex $opt(-char) $i]
    if {[catch {ch::probe $c $nl $opt(-corner) $cd} j]} {
        puts stderr "bench.tcl: char $c: $j"; set fail 1
    } else { lappend jobs $j; lappend todo ch $c $cd }
    if {$opt(-indep) ne ""} {
        set id [lindex $opt(-indep) $i]
        if {[catch {ib::prepare $c $nl $opt(-corner) $id $opt(-pins)} j]} {
            puts stderr "bench.tcl: indep $c: $j"; set fail 1
        } else { lappend jobs {*}$j; lappend todo ib $c $id }
    }
    incr i
}
set t0 [clock milliseconds]
puts "bench.tcl: [llength $opt(-cell)] cells, at most $lc::maxpar ngspice runs at once"
set res [lc::run_pool $jobs]
foreach {ns c dir} $todo {
    if {[catch {${ns}::finish $dir $res} r]} { puts stderr "bench.tcl: $r"; set fail 1; continue }
    puts "bench.tcl: $c -> [lc::relpath $r]"
}
puts "bench.tcl: [dict size $res] decks, [expr {([clock milliseconds]-$t0)/1000.0}] s"
exit $fail
