# ---------------------------------------------------------------------------
# pair_clean.tcl  an ABBA pair inside a closed ring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start pair_clean
sketch::row nfet DABBAD
sketch::ring psubdiff 6
sketch::finish pair_clean
