# orfs/pdn_post.tcl -- POST_PDN_TCL for OpenROAD-flow-scripts with brthold
# cells: creates again the rows that orfs/pdn.tcl hid before pdngen, and
# stops the flow when the rows then differ from those before.
source [file join [file dirname [file normalize [info script]]] .. scripts orfs rows.tcl]
if {![info exists ::brt_orfs_pdn_rows]} {
    error "orfs/pdn_post.tcl: no rows were hidden (PDN_TCL is not orfs/pdn.tcl)"
}
set brt_orfs_block [brt_rows::block]
brt_rows::restore $brt_orfs_block [dict get $::brt_orfs_pdn_rows saved]
if {[brt_rows::list $brt_orfs_block] ne [dict get $::brt_orfs_pdn_rows before]} {
    error "orfs/pdn_post.tcl: the rows after pdngen differ from the rows before"
}
unset ::brt_orfs_pdn_rows
