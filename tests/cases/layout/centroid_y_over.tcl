# ---------------------------------------------------------------------------
# centroid_y_over.tcl  B's centroid 5.1 nm from A's in y
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start centroid_y_over
sketch::near_limit 0.49 1.02 y
sketch::ring psubdiff 7
sketch::finish centroid_y_over
