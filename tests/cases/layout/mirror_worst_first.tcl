# ---------------------------------------------------------------------------
# mirror_worst_first.tcl  a mirror whose first output lies 2.5 nm off
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start mirror_worst_first
sketch::mirror_shifted O
sketch::ring psubdiff 8
sketch::finish mirror_worst_first
