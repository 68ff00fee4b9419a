# ---------------------------------------------------------------------------
# ring_outside_well.tcl  a pfet pair whose n+ tap ring lies outside the n-well
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start ring_outside_well
sketch::row pfet DABBAD
sketch::paint nwell {*}[sketch::inner 6]
sketch::ring nsubdiff 6
sketch::finish ring_outside_well
