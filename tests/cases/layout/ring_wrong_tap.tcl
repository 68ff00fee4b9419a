# ---------------------------------------------------------------------------
# ring_wrong_tap.tcl  an nfet pair inside a ring of n+ tap
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start ring_wrong_tap
sketch::row nfet DABBAD
sketch::ring nsubdiff 6
sketch::finish ring_wrong_tap
