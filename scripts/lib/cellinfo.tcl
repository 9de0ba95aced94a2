# tclsh scripts/lib/cellinfo.tcl cells/<cell>/cell.tcl KEY
# Prints one field of a cell's definition (a list prints space-separated).
lassign $argv def key
if {![file exists $def]} { puts stderr "no definition $def"; exit 1 }
source $def
if {![dict exists $cell $key]} { puts stderr "$def has no '$key'"; exit 1 }
puts [dict get $cell $key]
