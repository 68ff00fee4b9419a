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

# Both metals overhang the via contact on every side, so that any two
# adjacent edges meet the 0.085 um enclosure of via.5a and m2.5. Magic fills
# a larger box with an array of cuts.
proc lombias::via1 {x0 y0 x1 y1} {
    variable rule
    set overhang $rule(via1_overhang)
    paint m1 [expr {$x0 - $overhang}] [expr {$y0 - $overhang}] [expr {$x1 + $overhang}] [expr {$y1 + $overhang}]
    paint m2 [expr {$x0 - $overhang}] [expr {$y0 - $overhang}] [expr {$x1 + $overhang}] [expr {$y1 + $overhang}]
    paint via1 $x0 $y0 $x1 $y1
}

# Offsets of a side's gate band from the diffusion edge. A band that holds a
# strap clears the end caps of the other side's gates by the poly spacing.
# A band that holds only dummy pads keeps its contacts the spacing of
# licon.9 and psdm.5a from the diffusion, which also meets licon.14.
proc lombias::band_offsets {layout side} {
    variable rule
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
        set low [expr {$rule(poly_endcap) + $rule(poly_space)}]
    } else {
        set low [expr {$rule(polycont_pdiff) - $rule(li_licon_end)}]
    }
    return [list $low [expr {$low + $rule(licon_size) + 2 * $rule(li_licon_end)}]]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# Tracks lie over the diffusion, in the order of the bus list from the lowest
# down bus to the highest up bus, where all of them fit at least 0.32 um
# high. The plan's wide nets, the sources, share the height that the others
# leave, because a long source track drops enough to move a mirror's ratio.
# Otherwise each track lies in a channel beyond its side's gate band.
# Returns {over height} or {channel 0}.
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

# y range of a net's track beside or over the row from y0 to y1
proc lombias::track_span {layout net y0 y1} {
    variable track_space
    variable bus_height
    variable bus_space
    variable rule
    lassign [dict get $layout track_mode] mode height
    if {$mode eq "over"} {
        set order [track_order $layout]
        set wide  [lmap name [dict get $layout wide] { if {$name ni $order} continue; set name }]
        set count [llength $order]

        # A track wider than 3 um keeps the wider spacing of met2.3b.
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
    lassign [dict get $layout bus $net] side position
    lassign [dict get $layout band $side] - band_high
    set offset [expr {$band_high + $bus_space + $position * ($bus_height + $bus_space)}]
    if {$side eq "up"} {
        return [list [expr {$y1 + $offset}] [expr {$y1 + $offset + $bus_height}]]
    }
    return [list [expr {$y0 - $offset - $bus_height}] [expr {$y0 - $offset}]]
}

# Extent of a side's band and channel beyond the diffusion edge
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

# A net takes a vertical in its pin side's margin where it must join more
# than one strap or track: a strap and a track of a diode, or those of
# several rows. A strap alone is contacted over the dummies at its row end.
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

# Verticals stand in a margin on each side of the rows, the first of each
# pin list nearest the rows. Sets x0 (the rows' left end), each vertical's x
# and the right end of the space inside the ring.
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
