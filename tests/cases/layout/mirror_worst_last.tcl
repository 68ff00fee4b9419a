# ---------------------------------------------------------------------------
# mirror_worst_last.tcl  a mirror whose second output lies 2.5 nm off
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start mirror_worst_last
sketch::mirror_shifted P
sketch::ring psubdiff 8
sketch::finish mirror_worst_last
