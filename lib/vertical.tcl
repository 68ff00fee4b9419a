# ---------------------------------------------------------------------------
# vertical.tcl  margin verticals from the channels to the edge pins
# ---------------------------------------------------------------------------

# Verticals stand in a margin on each side of the rows, the first of each
# list nearest the rows. Sets x0 (the rows' left end), each net's vertical
# and the right end of the space inside the ring.
proc lombias::margins {layout} {
    variable ring_gap
    variable margin_gap
    variable vertical_width
    variable vertical_space
    set width  $vertical_width
    set pitch  [expr {$width + $vertical_space}]
    set left   [dict get $layout left]
    set right  [dict get $layout right]
    set length [dict get $layout length]

    set x0 [expr {$ring_gap + ([llength $left] - 1) * $pitch + $width + $margin_gap}]
    set vertical {}
    set k 0
    foreach net $left {
        dict set vertical $net [expr {$x0 - $margin_gap - $width - $k * $pitch}]
        incr k
    }
    set k 0
    foreach net $right {
        dict set vertical $net [expr {$x0 + $length + $margin_gap + $k * $pitch}]
        incr k
    }
    dict set layout x0             $x0
    dict set layout vertical       $vertical
    dict set layout vertical_width $width
    dict set layout inner_right    [expr {[dict get $vertical [lindex $right end]] + $width + $ring_gap}]
    return $layout
}

# Each vertical runs on metal 1 from the far end of its reach to its pin row
# at the top or bottom edge, where a via takes it to metal 2.
proc lombias::verticals {layout reach} {
    variable rule
    set e     $rule(via1_overhang)
    set width [dict get $layout vertical_width]
    foreach net [concat [dict get $layout left] [dict get $layout right]] {
        set xv [dict get $layout vertical $net]
        set ys [dict get $reach $net]
        if {[dict get $layout edge $net] eq "top"} {
            set pin_y [dict get $layout pin_top]
            set low   [tcl::mathfunc::min {*}$ys]
            set high  [expr {$pin_y + $width}]
        } else {
            set pin_y [dict get $layout pin_bottom]
            set low   $pin_y
            set high  [tcl::mathfunc::max {*}$ys]
        }
        paint m1 $xv $low [expr {$xv + $width}] $high
        via1 [expr {$xv + $e}] [expr {$pin_y + $e}] [expr {$xv + $width - $e}] [expr {$pin_y + $width - $e}]
    }
}
