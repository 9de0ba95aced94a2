# brthold -- write the GDS of a cell from its .mag.
#   env BR_ROOT BR_CELL BR_OUT  ->  $BR_OUT/<name>.gds
# The GDS carries fixed dates (creation date zero, modification date set to
# it), so a rewrite of an unchanged .mag gives the same bytes.
source [file join $::env(BR_ROOT) scripts magic lib.tcl]
source [file join $::env(BR_ROOT) scripts magic gdscheck.tcl]
br::main {
    set name [br::open_cell]
    set out [br::outdir]
    gds nodatestamp yes
    gds labels yes
    set f [file join $out $name.gds]
    file delete -force $f
    gds write $f
    if {![file exists $f] || [file size $f] < 100} { br::fail "GDS not written: $f" }
    br_gds_fix_dates $f
    puts "wrote $f"
}
