# ---------------------------------------------------------------------------
# pair_no_side.tcl  a pair with a device on no port's diffusion
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start pair_no_side
sketch::row nfet DABBAD
sketch::finger nfet 8.4 0 "" gate_a ""
sketch::ring psubdiff 7
sketch::finish pair_no_side
