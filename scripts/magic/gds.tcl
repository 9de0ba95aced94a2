# brthold -- write the GDS of a cell from its .mag.
#   env BR_ROOT BR_CELL BR_OUT  ->  $BR_OUT/<name>.gds
# The GDS carries no date stamp, so a rewrite of an unchanged .mag gives the
# same bytes.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
br::main {
    set name [br::open_cell]
    set out [br::outdir]
    gds nodatestamp yes
    gds labels yes
    set f [file join $out $name.gds]
    file delete -force $f
    gds write $f
    if {![file exists $f] || [file size $f] < 100} { br::fail "GDS not written: $f" }
    puts "wrote $f"
}
