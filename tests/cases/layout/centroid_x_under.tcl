# ---------------------------------------------------------------------------
# centroid_x_under.tcl  B's centroid 4.9 nm from A's in x
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start centroid_x_under
sketch::near_limit 0.51 0.98 x
sketch::ring psubdiff 7
sketch::finish centroid_x_under
