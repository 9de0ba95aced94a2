# rows.tcl -- hide the rows of every site but the platform's unit site while
# pdngen runs, and create the same rows again after. Sourced inside OpenROAD
# by the OpenROAD-flow-scripts hooks orfs/pdn.tcl (PDN_TCL) and
# orfs/pdn_post.tcl (POST_PDN_TCL), and by the block flow
# (scripts/openroad/pnr.tcl) around tapcell, pdngen and filler placement. Why: with the double-height rows of
# brthold_dbl present, the followpins of the platform's grid take a rail from
# every row, and a 5.44 um row puts the power net on every second ground rail
# (the tool-traps notes, OpenROAD section).
#
#   brt_rows::list BLOCK          every row as {site x y orient sites spacing},
#                                 sorted (to compare before and after)
#   brt_rows::hide BLOCK SITE     destroys every row whose site is not SITE;
#                                 returns what create needs to make them again
#   brt_rows::restore BLOCK SAVED creates the saved rows again
#   brt_rows::site                the unit site (PLACE_SITE, else unithd)
# Each raises an error on a missing block; hide raises one when there is no
# row of SITE (nothing would be left to build the grid on).
namespace eval brt_rows {}

proc brt_rows::site {} {
    if {[info exists ::env(PLACE_SITE)] && $::env(PLACE_SITE) ne ""} { return $::env(PLACE_SITE) }
    return unithd
}

proc brt_rows::block {} {
    set b [ord::get_db_block]
    if {$b eq "NULL" || $b eq ""} { error "brt_rows: no block loaded" }
    return $b
}

proc brt_rows::list {block} {
    set l {}
    foreach row [$block getRows] {
        lappend l [::list [[$row getSite] getName] {*}[$row getOrigin] \
            [$row getOrient] [$row getSiteCount] [$row getSpacing]]
    }
    return [lsort $l]
}

proc brt_rows::hide {block site} {
    set saved {}
    set kept 0
    foreach row [$block getRows] {
        set s [$row getSite]
        if {[$s getName] eq $site} { incr kept; continue }
        lassign [$row getOrigin] x y
        lappend saved [::list [$row getName] $s $x $y [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
    if {!$kept} { error "brt_rows: no row of site $site" }
    puts "brt_rows: hid [llength $saved] rows of sites other than $site ($kept $site rows kept)"
    return $saved
}

proc brt_rows::restore {block saved} {
    foreach r $saved {
        lassign $r name site x y orient dir n sp
        odb::dbRow_create $block $name $site $x $y $orient $dir $n $sp
    }
    puts "brt_rows: restored [llength $saved] rows"
}
