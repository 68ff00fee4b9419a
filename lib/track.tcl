# ---------------------------------------------------------------------------
# track.tcl  drain and source tracks, gate straps and margin verticals
# ---------------------------------------------------------------------------

proc lombias::tracks {layout} {
    variable rule
    set overhang $rule(via1_overhang)
    set half     [expr {0.5 * $rule(via1_size)}]
    set vertical [dict get $layout vertical]
    set width    [dict get $layout vertical_width]
    set reach    {}
    set pins     {}

    set index 0
    foreach row [dict get $layout drawn] {
        foreach net [dict keys [dict get $layout bus]] {
            lassign [track_span $layout $net [dict get $row y0] [dict get $row y1]] low high
            set centres [track_vias $layout $row $net $low $high]
            if {![llength $centres]} continue

            # To the vertical
            set left  [expr {[tcl::mathfunc::min {*}$centres] - $half - $overhang}]
            set right [expr {[tcl::mathfunc::max {*}$centres] + $half + $overhang}]
            if {[dict exists $vertical $net]} {
                set vertical_x [dict get $vertical $net]
                set left  [expr {min($left, $vertical_x)}]
                set right [expr {max($right, $vertical_x + $width)}]
                via1 [expr {$vertical_x + $overhang}] [expr {$low + $overhang}] [expr {$vertical_x + $width - $overhang}] [expr {$high - $overhang}]
                dict lappend reach $net $low $high
            }

            # Pin row to the edge
            if {$index == [pin_row $layout $net]} {
                lassign [pin_box $layout $net $low $high] edge box
                set left  [expr {min($left, $edge)}]
                set right [expr {max($right, $edge)}]
                dict set pins $net $box
            }
            paint m2 $left $low $right $high
        }
        incr index
    }
    return [dict create reach $reach pins $pins]
}

# Column vias of one net
proc lombias::track_vias {layout row net low high} {
    variable rule
    set overhang $rule(via1_overhang)
    set cut      $rule(licon_size)
    set half     [expr {0.5 * $rule(via1_size)}]
    set channel  [expr {[lindex [dict get $layout track_mode] 0] eq "channel"}]
    set y0       [dict get $row y0]
    set y1       [dict get $row y1]
    set centres  {}
    foreach column [dict get $row columns] {
        lassign $column column_net - x
        if {$column_net ne $net} continue
        set centre [expr {$x + 0.5 * $cut}]

        # Risers to a channel
        if {$channel && $low >= $y1} {
            paint m1 [expr {$x - $rule(m1_mcon_side)}] $y1 [expr {$x + $cut + $rule(m1_mcon_side)}] $high
        } elseif {$channel} {
            paint m1 [expr {$x - $rule(m1_mcon_side)}] $low [expr {$x + $cut + $rule(m1_mcon_side)}] $y0
        }
        via1 [expr {$centre - $half}] [expr {$low + $overhang}] [expr {$centre + $half}] [expr {$high - $overhang}]
        lappend centres $centre
    }
    return $centres
}

# ---------------------------------------------------------------------------
# Gate straps
# ---------------------------------------------------------------------------

proc lombias::straps {layout ports} {
    variable rule
    set reach [dict get $ports reach]
    set pins  [dict get $ports pins]
    foreach row [dict get $layout drawn] {
        foreach side {up down} {
            # Gates of one net
            set gates [lmap gate [dict get $row gates] {
                if {[lindex $gate 1] ne $side} continue
                set gate
            }]
            if {![llength $gates]} continue
            set nets [lsort -unique [lmap gate $gates {lindex $gate 0}]]
            if {[llength $nets] > 1} {
                error "lombias: gates of [join $nets { and }] share the $side band of one row"
            }
            set net [lindex $nets 0]

            # Strap and contact
            set vertical_x [strap_x $layout $net]
            lassign [dict get $row band_$side] low high
            set contact_y [strap $layout $gates $vertical_x $low $high]
            dict lappend reach $net [expr {$contact_y - $rule(m1_mcon_end)}] [expr {$contact_y + $rule(licon_size) + $rule(m1_mcon_end)}]

            # Pin of trackless nets
            if {![dict exists $pins $net]} {
                dict set pins $net [strap_pin $layout $net $vertical_x $low $high]
            }
        }
    }
    return [dict create reach $reach pins $pins]
}

# Vertical, or the row end
proc lombias::strap_x {layout net} {
    if {[dict exists $layout vertical $net]} {
        return [dict get $layout vertical $net]
    }
    if {[lindex [pin_edge $layout $net] 0] eq "left"} {
        return [dict get $layout x0]
    }
    return [expr {[dict get $layout x0] + [dict get $layout length] - [dict get $layout vertical_width]}]
}

proc lombias::strap {layout gates vertical_x low high} {
    variable rule
    set cut   $rule(licon_size)
    set width [dict get $layout vertical_width]

    # Past the vertical, so that the poly encloses the contact by licon.8a's
    # 0.08 um on all four sides, where the rule asks it on one of two adjacent
    # sides
    set left  [expr {min($vertical_x - 0.02, [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 2}]])}]
    set right [expr {max($vertical_x + $width + 0.02, [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]])}]
    paint poly $left $low $right $high

    # Contact to the vertical
    set contact_x [expr {$vertical_x + 0.5 * ($width - $cut)}]
    set contact_y [expr {0.5 * ($low + $high - $cut)}]
    paint li $contact_x [expr {$contact_y - $rule(li_licon_end)}] [expr {$contact_x + $cut}] [expr {$contact_y + $cut + $rule(li_licon_end)}]
    paint pc $contact_x $contact_y [expr {$contact_x + $cut}] [expr {$contact_y + $cut}]
    paint mcon $contact_x $contact_y [expr {$contact_x + $cut}] [expr {$contact_y + $cut}]
    return $contact_y
}

proc lombias::strap_pin {layout net vertical_x low high} {
    variable rule
    set overhang $rule(via1_overhang)
    set width    [dict get $layout vertical_width]
    set bottom   [expr {0.5 * ($low + $high) - 0.5 * $rule(via1_size) - $overhang}]
    set top      [expr {$bottom + $rule(via1_size) + 2 * $overhang}]
    via1 [expr {$vertical_x + $overhang}] [expr {$bottom + $overhang}] [expr {$vertical_x + $width - $overhang}] [expr {$top - $overhang}]
    lassign [pin_box $layout $net $bottom $top] edge box
    paint m2 [expr {min($edge, $vertical_x)}] $bottom [expr {max($edge, $vertical_x + $width)}] $top
    return $box
}

# ---------------------------------------------------------------------------
# Verticals
# ---------------------------------------------------------------------------

proc lombias::verticals {layout ports} {
    set width [dict get $layout vertical_width]
    dict for {net vertical_x} [dict get $layout vertical] {
        set reach [dict get $ports reach $net]
        paint m1 $vertical_x [tcl::mathfunc::min {*}$reach] [expr {$vertical_x + $width}] [tcl::mathfunc::max {*}$reach]
    }
}
