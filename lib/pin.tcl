# ---------------------------------------------------------------------------
# pin.tcl  edge pins of primitives and tiles
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable pins
}

# Label a metal-2 box as a port of the cell, and record it for tiling.
proc lombias::pin {cell net index x0 y0 x1 y1} {
    variable pins
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c metal2
    port make $index
    dict set pins($cell) $net [list $x0 $y0 $x1 $y1]
}

# Pin side of a net and the x of the cell edge on that side
proc lombias::pin_edge {layout net} {
    set band [ring_width]
    if {$net in [dict get $layout left]} {
        return [list left [expr {-$band}]]
    }
    return [list right [expr {[dict get $layout inner_right] + $band}]]
}

# Edge x of a net's pin and its box over the ring, from y0 to y1
proc lombias::pin_box {layout net y0 y1} {
    lassign [pin_edge $layout $net] side edge
    set inner [expr {$side eq "left" ? $edge + [ring_width] : $edge - [ring_width]}]
    return [list $edge [list [expr {min($edge, $inner)}] $y0 [expr {max($edge, $inner)}] $y1]]
}

# First row in which a net has routed columns; its track there is the pin.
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

# Each port is labelled where its metal 2 crosses the ring at a side edge,
# numbered by its place in the port list.
proc lombias::port_pins {layout ports} {
    set index 1
    foreach net [dict get $layout ports] {
        if {$net ne "body"} {
            pin [dict get $layout name] $net $index {*}[dict get $ports pins $net]
        }
        incr index
    }
}

# The body pin sits on the ring at the top centre of the outer box.
proc lombias::body_pin {cell index outer} {
    variable rule
    lassign $outer X0 Y0 X1 Y1
    set e    $rule(via1_overhang)
    set half [expr {0.5 * $rule(via1_size)}]
    set xc   [on_grid [expr {0.5 * ($X0 + $X1)}]]
    set yc   [expr {$Y1 - 0.5 * [ring_width]}]
    via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    paint m2 [expr {$xc - $half - $e}] $yc [expr {$xc + $half + $e}] $Y1
    pin $cell body $index [expr {$xc - $half - $e}] [expr {$Y1 - 2 * $half}] [expr {$xc + $half + $e}] $Y1
}
