# LVS of one cell: the Magic LVS netlist against the hand schematic.
# Run by:  netgen -batch source scripts/netgen/lvs.tcl
# with these environment variables (set by mk/signoff.mk):
#   LVS_LAYOUT   Magic LVS netlist (ext2spice lvs)
#   LVS_SCHEM    hand schematic
#   LVS_CELL     cell name (the .subckt name in both)
#   LVS_SETUP    the kit's netgen set-up file
#   LVS_OUTDIR   folder for the reports
#   LVS_MODE     merged | strict
# merged: the kit's set-up as it is (parallel devices merged before W is
#   compared, tolerances of the set-up).
# strict: the kit's set-up followed by lines that turn parallel merging off for
#   every sky130_fd_pr__*fet* model, so each device's W and L is compared on its
#   own (a change to one of two parallel devices shows). The set-up netgen reads
#   is written to LVS_OUTDIR/strict_setup.tcl (kit text plus those lines), since
#   netgen runs a set-up line by line and skips a line that fails.
# Writes LVS_OUTDIR/MODE.out (the report), MODE.json, and MODE.done when netgen
# returned from `lvs`. netgen exits 0 whatever the result: the verdict is made
# by scripts/netgen/verdict.tcl from these files.
proc brt_fail {msg} {
    puts stderr "lvs.tcl: $msg"
    exit 2
}
foreach v {LVS_LAYOUT LVS_SCHEM LVS_CELL LVS_SETUP LVS_OUTDIR LVS_MODE} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { brt_fail "$v is not set" }
}
set brt_mode $::env(LVS_MODE)
set brt_out  $::env(LVS_OUTDIR)
set brt_cell $::env(LVS_CELL)
foreach v {LVS_LAYOUT LVS_SCHEM LVS_SETUP} {
    if {![file readable $::env($v)]} { brt_fail "$v: cannot read $::env($v)" }
}
file mkdir $brt_out
foreach ext {out json done} { file delete -force [file join $brt_out $brt_mode.$ext] }

switch -- $brt_mode {
    merged { set brt_setup $::env(LVS_SETUP) }
    strict {
        set brt_setup [file join $brt_out strict_setup.tcl]
        set fi [open $::env(LVS_SETUP)]; set kit [read $fi]; close $fi
        set fo [open $brt_setup w]
        puts $fo $kit
        puts $fo {
#--- brthold strict run: no parallel merging of MOS devices -----------------
foreach brt_c {-circuit1 -circuit2} {
    foreach brt_d [cells list -all $brt_c] {
        if {[string match sky130_fd_pr__*fet* $brt_d]} {
            property "$brt_c $brt_d" parallel disable
            puts stdout "BRTHOLD strict: $brt_c $brt_d parallel=[property "$brt_c $brt_d" parallel]"
        }
    }
}
}
        close $fo
    }
    default { brt_fail "LVS_MODE must be merged or strict, not '$brt_mode'" }
}

set brt_report [file join $brt_out $brt_mode.out]
lvs [list $::env(LVS_LAYOUT) $brt_cell] [list $::env(LVS_SCHEM) $brt_cell] \
    $brt_setup $brt_report -json
set fo [open [file join $brt_out $brt_mode.done] w]
puts $fo "netgen returned from lvs ($brt_mode)"
close $fo
quit
