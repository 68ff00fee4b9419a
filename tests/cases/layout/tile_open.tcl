# ---------------------------------------------------------------------------
# tile_open.tcl  two tiles whose unit lacks the left side of its ring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The right tile's open side lies on the left tile's right side, which
# closes it. Nothing closes the left tile's open side.
sketch::start tile_open_unit
sketch::row nfet DABBAD
lassign [sketch::ring psubdiff 6 {bottom top right}] x0 - x1
sketch::finish tile_open_unit

sketch::start tile_open
sketch::place tile_open_unit 0 0
sketch::place tile_open_unit [expr {$x1 - $x0 - $sketch::band}] 0
sketch::finish tile_open
