# ---------------------------------------------------------------------------
# no_primitive.tcl  a ring of fingers without the ports of a primitive
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start no_primitive
sketch::row nfet DAAD
sketch::ring psubdiff 4
sketch::finish no_primitive
