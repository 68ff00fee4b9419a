# ---------------------------------------------------------------------------
# mirror_offset.tcl  a mirror drawn IIOO, output left of input
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start mirror_offset
sketch::row nfet EOOIIE
sketch::ring psubdiff 6
sketch::finish mirror_offset
