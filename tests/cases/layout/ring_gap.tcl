# ---------------------------------------------------------------------------
# ring_gap.tcl  a pair whose ring has a gap in its bottom side
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start ring_gap
sketch::row nfet DABBAD
sketch::ring psubdiff 6
sketch::cut psubdiff 3.0 -0.85 3.3 -0.45
sketch::finish ring_gap
