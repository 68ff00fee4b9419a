# ---------------------------------------------------------------------------
# lombias.tcl  primitive library loader
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable home   [file dirname [file normalize [info script]]]
    variable output [file join [pwd] build layout]
}

foreach part {rules check draw ring route track pin spice primitive pair mirror cascode tile} {
    source [file join $lombias::home $part.tcl]
}
lombias::load_rules
lombias::load_bins
