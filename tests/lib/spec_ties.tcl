# The specification's figures for the values of spec/values.tcl, each beside
# a quote of the specification's own words (tests/t_spec.tcl ties each value
# to its figure and finds each quote in the specification; tests/t_liberty.tcl
# plants its cases of the re-simulation limit at these figures).
namespace eval ::spec_ties {}
# Kinds of tie:
#   equal    the value equals the figure (in the unit of spec/values.tcl)
#   below    the value is below the figure: a bound the specification's words
#            set (a tolerance of the comparison with the separate bench at 50 %
#            or more would pass an entry halved, and the specification wants a
#            factor of 2 caught)
#   corners  the corners named hold a typical (process tt) and a slow (ss)
#            corner of spec(process_corners)
#   match    the value matches the glob pattern
# Rows: key kind figure figure-as-written quote
set ::spec_ties::rows {
    lib_regen_rel equal 0.01   "1%"
        "each committed Liberty figure lies within 1% of it (or 0.5 ps)"
    lib_regen_abs equal 0.0005 "0.5 ps"
        "each committed Liberty figure lies within 1% of it (or 0.5 ps)"
    lib_resim_rel equal 0.05   "5%"
        "one arc a cell re-simulates within 5% or 2 ps of its table, whichever is larger"
    lib_resim_abs equal 0.002  "2 ps"
        "one arc a cell re-simulates within 5% or 2 ps of its table, whichever is larger"
    ci_minutes    equal 60     "60 minutes"
        "each of which must be caught, and ends within 60 minutes"
    lib_resim_rel        below 0.5 "a factor of 2"
        "Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max."
    lib_indep_energy_rel below 0.5 "a factor of 2"
        "Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max."
    lib_indep_cap_rel    below 0.5 "a factor of 2"
        "Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max."
    lib_indep_leak_rel   below 0.5 "a factor of 2"
        "Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max."
    sim_corners   corners {tt ss} "a typical and a slow corner"
        "ngspice on the Magic-extracted netlist with parasitics matches the Verilog model at a typical and a slow corner"
    magic_drc_style match drc(full) "full style"
        "Magic DRC (full style) and the kit's KLayout deck report zero errors on each cell placed between tap cells and on an abutment array"
    study_kit_cell match sky130_fd_sc_hd__maj3_* "sky130_fd_sc_hd majority gate"
        "Put the kit's sky130_fd_sc_hd majority gate beside them for comparison."
}

# The figure of KEY's tie of KIND (equal by default).
proc ::spec_ties::figure {key {kind equal}} {
    foreach {k kd fig written quote} $::spec_ties::rows {
        if {$k eq $key && $kd eq $kind} { return $fig }
    }
    error "no $kind tie of $key among the specification's figures"
}
