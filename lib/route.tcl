# ---------------------------------------------------------------------------
# route.tcl  band, track and margin geometry
# ---------------------------------------------------------------------------

namespace eval lombias {
    set track_space     0.20
    set track_least     0.32
    set track_most      0.50
    set bus_height      0.70
    set bus_space       0.22
    set margin_gap      0.20
    set row_gap         0.30
    set vertical_width  0.32
    set vertical_space  0.20
}

# Both metals overhang the cut on every side, so that any two adjacent edges
# meet via.5a and m2.5.
proc lombias::via1 {x0 y0 x1 y1} {
    variable rule
    set overhang $rule(via1_overhang)
    paint m1 [expr {$x0 - $overhang}] [expr {$y0 - $overhang}] [expr {$x1 + $overhang}] [expr {$y1 + $overhang}]
    paint m2 [expr {$x0 - $overhang}] [expr {$y0 - $overhang}] [expr {$x1 + $overhang}] [expr {$y1 + $overhang}]
    paint via1 $x0 $y0 $x1 $y1
}

proc lombias::band_offsets {layout side} {
    variable rule

    # Straps in the band
    set strap 0
    foreach plan [dict get $layout plans] {
        foreach element [lindex $plan 0] {
            lassign $element kind net gate_side dummy
            if {$kind eq "gate" && !$dummy && $gate_side eq $side} {
                set strap 1
            }
        }
    }

    if {$strap} {
        # Clear of end caps
        set low [expr {$rule(poly_endcap) + $rule(poly_space)}]
    } else {
        # Pad contacts at licon.9 with psdm.5a, which also meets licon.14
        set low [expr {$rule(polycont_pdiff) - $rule(li_licon_end)}]
    }
    return [list $low [expr {$low + $rule(licon_size) + 2 * $rule(li_licon_end)}]]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# Over rows or in channels
proc lombias::track_mode {layout} {
    variable track_space
    variable track_least
    variable track_most
    set count  [dict size [dict get $layout bus]]
    set height [on_grid [expr {min($track_most, ([dict get $layout w] - ($count - 1) * $track_space) / $count)}]]
    if {$height >= $track_least} {
        return [list over $height]
    }
    return {channel 0}
}

proc lombias::track_order {layout} {
    set nets {}
    dict for {net place} [dict get $layout bus] {
        lassign $place side position
        lappend nets [list [expr {$side eq "down" ? -1 - $position : $position}] $net]
    }
    return [lmap entry [lsort -integer -index 0 $nets] {lindex $entry 1}]
}

proc lombias::track_span {layout net y0 y1} {
    variable track_space
    variable bus_height
    variable bus_space
    variable rule
    lassign [dict get $layout track_mode] mode height

    # Over the row
    if {$mode eq "over"} {
        set order [track_order $layout]
        set wide  [lmap name [dict get $layout wide] { if {$name ni $order} continue; set name }]
        set count [llength $order]

        # Sources share the spare height, because a long source track drops
        # enough to move a mirror's ratio. A wide one keeps met2.3b's spacing.
        foreach space [list $track_space $rule(m2_wide_space)] {
            set spare [expr {$y1 - $y0 - $count * $height - ($count - 1) * $space}]
            set extra [expr {[llength $wide] ? [on_grid [expr {$spare / [llength $wide]}]] : 0}]
            if {$height + $extra <= $rule(m2_wide_width)} break
        }
        set low [expr {$y0 + ([llength $wide] ? 0 : [on_grid [expr {0.5 * $spare}]])}]
        foreach name $order {
            set high [expr {$low + $height + ($name in $wide ? $extra : 0)}]
            if {$name eq $net} {
                return [list $low $high]
            }
            set low [expr {$high + $space}]
        }
    }

    # Channel beside the row
    lassign [dict get $layout bus $net] side position
    lassign [dict get $layout band $side] - band_high
    set offset [expr {$band_high + $bus_space + $position * ($bus_height + $bus_space)}]
    if {$side eq "up"} {
        return [list [expr {$y1 + $offset}] [expr {$y1 + $offset + $bus_height}]]
    }
    return [list [expr {$y0 - $offset - $bus_height}] [expr {$y0 - $offset}]]
}

# Band and channel depth
proc lombias::side_depth {layout side} {
    variable bus_height
    variable bus_space
    lassign [dict get $layout band $side] - band_high
    if {[lindex [dict get $layout track_mode] 0] eq "over"} {
        return $band_high
    }
    return [expr {$band_high + [dict get $layout bus_count $side] * ($bus_height + $bus_space)}]
}

# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

# Nets joining several routes
proc lombias::vertical_nets {layout} {
    set joins {}
    set index 0
    foreach plan [dict get $layout plans] {
        foreach element [lindex $plan 0] {
            lassign $element kind net side flag
            if {$kind in {gate term} && !$flag} {
                dict set joins $net $index,$kind 1
            }
        }
        incr index
    }
    set nets {}
    foreach net [concat [dict get $layout left] [dict get $layout right]] {
        if {[dict exists $joins $net] && [dict size [dict get $joins $net]] > 1} {
            lappend nets $net
        }
    }
    return $nets
}

proc lombias::margins {layout} {
    variable ring_gap
    variable margin_gap
    variable vertical_width
    variable vertical_space
    set pitch  [expr {$vertical_width + $vertical_space}]
    set needed [vertical_nets $layout]
    foreach side {left right} {
        set nets($side) [lmap net [dict get $layout $side] { if {$net ni $needed} continue; set net }]
        set count [llength $nets($side)]
        set depth($side) [expr {$count ? $count * $pitch - $vertical_space + $margin_gap : 0}]
    }

    # Verticals outward from the rows
    set x0 [expr {$ring_gap + $depth(left)}]
    set right_end [expr {$x0 + [dict get $layout length]}]
    set vertical {}
    set position 0
    foreach net $nets(left) {
        dict set vertical $net [expr {$x0 - $margin_gap - $vertical_width - $position * $pitch}]
        incr position
    }
    set position 0
    foreach net $nets(right) {
        dict set vertical $net [expr {$right_end + $margin_gap + $position * $pitch}]
        incr position
    }
    dict set layout x0             $x0
    dict set layout vertical       $vertical
    dict set layout vertical_width $vertical_width
    dict set layout inner_right    [expr {$right_end + $depth(right) + $ring_gap}]
    return $layout
}
