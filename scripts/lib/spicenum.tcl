# brthold -- a SPICE number with a scale suffix (0.65, 420000u, 9.2f, 1meg)
# as a plain number in SI units; anything else is an error. Plain Tcl, read
# by tclsh and Magic alike.
#   source scripts/lib/spicenum.tcl; spicenum 0.08511f  -> 8.511e-17
proc ::spicenum {s} {
    set s [string tolower [string trim $s]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)$} $s -> n suf]} {
        error "not a SPICE number: '$s'"
    }
    return [expr {$n * [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suf]}]
}
