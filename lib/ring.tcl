# ---------------------------------------------------------------------------
# ring.tcl  guard rings, their tap reach and its check
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable ring_gap   0.30
    variable ring_gap_y 0.20
}

proc lombias::ring_width {} {
    variable rule
    return [expr {$rule(licon_size) + 2 * $rule(tap_licon_end)}]
}

# Rings around inner boxes
proc lombias::rings {type boxes} {
    variable rule
    array set layer [layers $type]
    set width     [ring_width]
    set enclosure $rule(nwell_tap_enclose)
    set outers    {}
    set wells     {}
    set strips    {{} {} {} {}}
    foreach box $boxes {
        # Outer box and well
        lassign $box x0 y0 x1 y1
        set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
        lassign $outer outer_x0 outer_y0 outer_x1 outer_y1
        lappend outers $outer
        lappend wells [list [expr {$outer_x0 - $enclosure}] [expr {$outer_y0 - $enclosure}] [expr {$outer_x1 + $enclosure}] [expr {$outer_y1 + $enclosure}]]

        # Strips of each layer
        set layer_index 0
        foreach {inset strip_width} [ring_insets] {
            lset strips $layer_index [concat [lindex $strips $layer_index] [ring_sides $outer $inset $strip_width]]
            incr layer_index
        }
    }
    lassign $strips taps cuts locals metals

    # Contacts of all rings last, so that no later paint splits them
    if {$type eq "pfet"} {
        foreach box $wells { paint nwell {*}$box }
    }
    foreach box $taps   { paint $layer(tap) {*}$box }
    foreach box $locals { paint li {*}$box }
    foreach box $metals { paint m1 {*}$box }
    foreach box $cuts   { paint $layer(tapcontact) {*}$box }
    foreach box $cuts   { paint mcon {*}$box }
    return $outers
}

# Tap, contact, li, m1 strips
proc lombias::ring_insets {} {
    variable rule
    set li_inset [expr {$rule(tap_licon_end) - $rule(li_licon_end)}]
    set m1_inset [expr {$rule(tap_licon_end) - $rule(m1_mcon_end)}]
    return [list 0 [ring_width] \
                 $rule(tap_licon_end) $rule(licon_size) \
                 $li_inset [expr {$rule(licon_size) + 2 * $rule(li_licon_end)}] \
                 $m1_inset [expr {$rule(licon_size) + 2 * $rule(m1_mcon_end)}]]
}

# Bottom, top, left and right
proc lombias::ring_sides {outer inset width} {
    lassign $outer outer_x0 outer_y0 outer_x1 outer_y1
    set x0 [expr {$outer_x0 + $inset}]
    set y0 [expr {$outer_y0 + $inset}]
    set x1 [expr {$outer_x1 - $inset}]
    set y1 [expr {$outer_y1 - $inset}]
    return [list [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
                 [list $x0 [expr {$y1 - $width}] $x1 $y1] \
                 [list $x0 $y0 [expr {$x0 + $width}] $y1] \
                 [list [expr {$x1 - $width}] $y0 $x1 $y1]]
}

# Outline kept for the tiles
proc lombias::cell_ring {layout} {
    variable outlines
    set inner [list 0 0 [dict get $layout inner_right] [dict get $layout inner_top]]
    set outer [lindex [rings [dict get $layout type] [list $inner]] 0]
    set outlines([dict get $layout name]) $outer
    return $outer
}

# ---------------------------------------------------------------------------
# Tap reach
# ---------------------------------------------------------------------------

# Farthest diffusion from the ring
proc lombias::tap_reach {layout} {
    set reach_x 0
    set reach_y 0
    set inner_right [dict get $layout inner_right]
    set inner_top   [dict get $layout inner_top]
    foreach plan [dict get $layout plans] y0 [dict get $layout row_y] {
        set y1 [expr {$y0 + [dict get $layout w]}]
        set reach_y [expr {max($reach_y, [span_reach $y0 $y1 $inner_top])}]
        foreach island [lindex $plan 1] {
            lassign $island left right
            set x0 [expr {[dict get $layout x0] + $left}]
            set x1 [expr {[dict get $layout x0] + $right}]
            set reach_x [expr {max($reach_x, [span_reach $x0 $x1 $inner_right])}]
        }
    }
    return [expr {min($reach_x, $reach_y)}]
}

# Farthest point from both ends
proc lombias::span_reach {low high size} {
    set middle [expr {0.5 * $size}]
    if {$low <= $middle && $high >= $middle} {
        return $middle
    }
    return [expr {max(min($low, $size - $low), min($high, $size - $high))}]
}

# Latch-up reach, LU.2 and LU.3
proc lombias::check_reach {primitive layout option advice} {
    variable rule
    set reach [expr {[tap_reach $layout] + [ring_width] - $rule(tap_licon_end) - $rule(licon_size)}]
    if {$reach >= $rule(tap_reach)} {
        fail $primitive $option "[dict get $layout w] um fingers in [llength [dict get $layout plans]] row(s) put diffusion [format %.3f $reach] um from the ring's tap contact, past the $rule(tap_reach) um of LU.2 and LU.3; allowed $advice"
    }
}
