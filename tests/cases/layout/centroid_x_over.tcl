# ---------------------------------------------------------------------------
# centroid_x_over.tcl  B's centroid 5.1 nm from A's in x
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start centroid_x_over
sketch::near_limit 0.49 1.02 x
sketch::ring psubdiff 7
sketch::finish centroid_x_over
