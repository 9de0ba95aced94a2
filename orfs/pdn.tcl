# orfs/pdn.tcl -- PDN_TCL for OpenROAD-flow-scripts with brthold cells: the
# platform's own power grid ($PLATFORM_DIR/pdn.tcl, sourced unchanged) built
# on the unit rows only. The flow's pdn step runs
#     source $PDN_TCL ; pdngen ; source $POST_PDN_TCL
# so this script hides every row whose site is not the unit site (the
# double-height brthold_dbl rows) before the grid is defined, and
# orfs/pdn_post.tcl (POST_PDN_TCL, set by orfs/brthold.mk) creates them again
# after pdngen. With the double-height rows present, the grid's followpins
# would put the power net on every second ground rail while the router and
# the flow's checks still pass.
set brt_orfs_dir [file dirname [file normalize [info script]]]
source [file join $brt_orfs_dir .. scripts orfs rows.tcl]
set brt_orfs_post [file join $brt_orfs_dir pdn_post.tcl]
if {![info exists ::env(POST_PDN_TCL)] || [file normalize $::env(POST_PDN_TCL)] ne $brt_orfs_post} {
    error "orfs/pdn.tcl: POST_PDN_TCL must be $brt_orfs_post, which restores the rows hidden here"
}
set brt_orfs_block [brt_rows::block]
set ::brt_orfs_pdn_rows [dict create \
    before [brt_rows::list $brt_orfs_block] \
    saved  [brt_rows::hide $brt_orfs_block [brt_rows::site]]]
source $::env(PLATFORM_DIR)/pdn.tcl
