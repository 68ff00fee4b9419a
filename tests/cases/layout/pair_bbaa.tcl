# ---------------------------------------------------------------------------
# pair_bbaa.tcl  a pair drawn BBAA, with A right of B
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start pair_bbaa
sketch::row nfet DBBAAD
sketch::ring psubdiff 6
sketch::finish pair_bbaa
