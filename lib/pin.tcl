# ---------------------------------------------------------------------------
# pin.tcl  edge pins of primitives and tiles
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable pins
}

proc lombias::pin {cell net index x0 y0 x1 y1} {
    variable pins
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c metal2
    port make $index

    # Kept for the cell's tiles
    dict set pins($cell) $net [list $x0 $y0 $x1 $y1]
}

# Pin side and edge x
proc lombias::pin_edge {layout net} {
    set width [ring_width]
    if {$net in [dict get $layout left]} {
        return [list left [expr {-$width}]]
    }
    return [list right [expr {[dict get $layout inner_right] + $width}]]
}

# Pin box over the ring
proc lombias::pin_box {layout net y0 y1} {
    lassign [pin_edge $layout $net] side edge
    set inner [expr {$side eq "left" ? $edge + [ring_width] : $edge - [ring_width]}]
    return [list $edge [list [expr {min($edge, $inner)}] $y0 [expr {max($edge, $inner)}] $y1]]
}

# First row of the net
proc lombias::pin_row {layout net} {
    set index 0
    foreach row [dict get $layout drawn] {
        foreach column [dict get $row columns] {
            if {[lindex $column 0] eq $net} {
                return $index
            }
        }
        incr index
    }
    return -1
}

# Numbered in port order
proc lombias::port_pins {layout ports} {
    set index 1
    foreach net [dict get $layout ports] {
        if {$net ne "body"} {
            pin [dict get $layout name] $net $index {*}[dict get $ports pins $net]
        }
        incr index
    }
}

# Top centre of the ring
proc lombias::body_pin {cell index outer} {
    variable rule
    lassign $outer left - right top
    set overhang $rule(via1_overhang)
    set half     [expr {0.5 * $rule(via1_size)}]
    set centre_x [on_grid [expr {0.5 * ($left + $right)}]]
    set centre_y [expr {$top - 0.5 * [ring_width]}]
    via1 [expr {$centre_x - $half}] [expr {$centre_y - $half}] [expr {$centre_x + $half}] [expr {$centre_y + $half}]
    paint m2 [expr {$centre_x - $half - $overhang}] $centre_y [expr {$centre_x + $half + $overhang}] $top
    pin $cell body $index [expr {$centre_x - $half - $overhang}] [expr {$top - 2 * $half}] [expr {$centre_x + $half + $overhang}] $top
}
