# ---------------------------------------------------------------------------
# pair_aabb.tcl  a pair drawn AABB, with A left of B
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start pair_aabb
sketch::row nfet DAABBD
sketch::ring psubdiff 6
sketch::finish pair_aabb
