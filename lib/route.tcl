# ---------------------------------------------------------------------------
# route.tcl  channel buses, margin verticals and edge pins
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable pins
    set bus_height      0.70
    set bus_space       0.22
    set bus_start       0.10
    set margin_gap      0.40
    set ring_gap        0.30
    set vertical_width  0.60
    set vertical_space  0.30
}

# Both metals overhang the via contact on every side, so that any two
# adjacent edges meet the 0.085 um enclosure of via.5a and m2.5. Magic fills
# a larger box with an array of cuts.
proc lombias::via1 {x0 y0 x1 y1} {
    variable rule
    set e $rule(via1_overhang)
    paint m1 [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    paint m2 [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    paint via1 $x0 $y0 $x1 $y1
}

# Bus k of a side lies at this distance range from the diffusion edge.
proc lombias::bus_offsets {k} {
    variable bus_height
    variable bus_space
    variable bus_start
    set low [expr {$bus_start + $k * ($bus_height + $bus_space)}]
    return [list $low [expr {$low + $bus_height}]]
}

# Extent of a side's channel beyond the diffusion edge, for n buses
proc lombias::channel_depth {n} {
    variable bus_space
    lassign [band_offsets] - band_high
    lassign [bus_offsets [expr {$n - 1}]] - bus_high
    return [expr {max($band_high, $bus_high) + $bus_space}]
}

# Label a metal-2 box as a port of the cell, and record it for tiling.
proc lombias::pin {cell net index x0 y0 x1 y1} {
    variable pins
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c metal2
    port make $index
    dict set pins($cell) $net [list $x0 $y0 $x1 $y1]
}
