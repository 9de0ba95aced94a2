# rcx.tcl -- parasitics of the routed block at one corner, with OpenRCX:
#   openroad -no_splash -exit rcx.tcl
# Environment: BLOCK_ODB (routed database), RCX_DECK (the corner's OpenRCX
# rule deck, from the corner table build/block/corners.txt), RCX_CORNER (its
# name), OUT_SPEF. Exits non-zero when an input is missing or nothing was
# written.
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "rcx: $name is not set"; exit 2
    }
    return $::env($name)
}
set odb  [need BLOCK_ODB]
set deck [need RCX_DECK]
set corner [need RCX_CORNER]
set out  [need OUT_SPEF]
foreach f [list $odb $deck] {
    if {![file readable $f]} { puts stderr "rcx: cannot read $f"; exit 2 }
}
file delete -force $out
read_db $odb
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $deck
write_spef $out
if {![file exists $out] || [file size $out] == 0} { puts stderr "rcx: no SPEF written"; exit 1 }
puts "rcx: corner $corner deck [file tail $deck] -> $out"
