# ---------------------------------------------------------------------------
# draw.tcl  paint helpers and contacted finger rows
# ---------------------------------------------------------------------------

# Coordinates on the drawing grid
proc lombias::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Down to the grid, so that shapes centred on the value keep their width after snap
proc lombias::on_grid {value} {
    variable rule
    return [expr {floor($value / $rule(grid) + 1e-6) * $rule(grid)}]
}

proc lombias::paint {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    magic::paint $layer
}

proc lombias::new_cell {primitive name} {
    variable output
    file mkdir $output
    addpath $output

    # A cell drawn earlier in the session goes first, or Magic would not save
    # the new drawing over it
    foreach old [list $name [file join $output $name]] {
        if {$old ni [cellname list allcells]} continue
        cellname delete $old
        if {$old in [cellname list allcells]} {
            fail $primitive -name "$name is used by a tile drawn in this session; allowed a new name, or a new session"
        }
    }
    file delete -force [file join $output $name.mag]
    load $name -silent
}

# Layer names of one polarity
proc lombias::layers {type} {
    if {$type eq "nfet"} {
        return {diff ndiff contact ndc tap psd tapcontact psc}
    }
    return {diff pdiff contact pdc tap nsd tapcontact nsc}
}

# ---------------------------------------------------------------------------
# Row placement
# ---------------------------------------------------------------------------

# Elements are {term NET SIDE TIED}, {gate NET SIDE DUMMY LENGTH}, {join},
# {node NAME} and {break}, and placement appends each one's left x.
proc lombias::place_row {elements} {
    variable rule
    set x 0.0
    set open 0
    set start 0.0
    set last 0.0
    set placed {}
    set islands {}

    foreach element $elements {
        switch -- [lindex $element 0] {
            term {
                if {!$open} {
                    set start $x
                    set x [expr {$x + $rule(diff_licon_end)}]
                    set open 1
                }
                lappend placed [concat $element $x]
                set last $x
                set x [expr {$x + $rule(licon_size) + $rule(gate_licon_space)}]
            }
            gate {
                lappend placed [concat $element $x]
                set x [expr {$x + [lindex $element 4] + $rule(gate_licon_space)}]
            }
            join {
                # Uncontacted diffusion between series gates
                set x [expr {$x + $rule(poly_space) - $rule(gate_licon_space)}]
            }
            node {
                lappend placed [concat $element $x]
                set x [expr {$x + $rule(licon_size) + $rule(gate_licon_space)}]
            }
            break {
                set end [expr {$last + $rule(licon_size) + $rule(diff_licon_end)}]
                lappend islands [list $start $end]
                set x [expr {$end + $rule(diff_space)}]
                set open 0
            }
        }
    }
    lappend islands [list $start [expr {$last + $rule(licon_size) + $rule(diff_licon_end)}]]
    return [list $placed $islands]
}

# Dummies stand on an island of their own, because a source column shared
# with a dummy would give that finger another source resistance.
proc lombias::end_dummies {elements count end source side gate_side lengths} {
    # Series gates of one finger
    set finger {}
    foreach length $lengths {
        if {[llength $finger]} {
            lappend finger join
        }
        lappend finger [list gate $source $gate_side 1 $length]
    }

    # Inner column alone routed
    set dummies [list [list term $source $side 0]]
    for {set i 0} {$i < $count} {incr i} {
        set dummies [concat $dummies $finger [list [list term $source $side 1]]]
    }
    if {$end eq "left"} {
        return [concat [lreverse $dummies] [list {break dummy}] $elements]
    }
    return [concat $elements [list {break dummy}] $dummies]
}

# ---------------------------------------------------------------------------
# Row drawing
# ---------------------------------------------------------------------------

proc lombias::draw_row {type placed islands x0 y0 w bands} {
    array set layer [layers $type]
    set y1   [expr {$y0 + $w}]
    set band [row_bands $bands $y0 $y1]

    # Diffusion islands
    foreach island $islands {
        lassign $island left right
        paint $layer(diff) [expr {$x0 + $left}] $y0 [expr {$x0 + $right}] $y1
    }

    # Columns, gates and nodes
    set row     [draw_elements $placed $x0 $y0 $y1 $band]
    set columns [dict get $row columns]

    # Dummy pads and ties
    dummy_pads [dict get $row dummies] $band
    dummy_ties [dict get $row dummies] $columns $y0 $y1 $band

    # Contacts last, so that no later paint splits them
    column_contacts $type $columns $y0 $y1
    node_labels $type [dict get $row nodes] $y0 $w

    # Routed columns for the tracks
    set routed [lmap column $columns { if {![lindex $column 3]} continue; lrange $column 0 2 }]
    return [dict create columns $routed gates [dict get $row gates] band_up [dict get $band up] band_down [dict get $band down] y0 $y0 y1 $y1]
}

proc lombias::row_bands {bands y0 y1} {
    lassign [dict get $bands up] low high
    set up [list [expr {$y1 + $low}] [expr {$y1 + $high}]]
    lassign [dict get $bands down] low high
    set down [list [expr {$y0 - $high}] [expr {$y0 - $low}]]
    return [dict create up $up down $down]
}

proc lombias::draw_elements {placed x0 y0 y1 band} {
    variable rule
    set columns {}
    set gates   {}
    set dummies {}
    set nodes   {}
    set group   0
    foreach element $placed {
        switch -- [lindex $element 0] {
            term {
                lassign $element - net side tied x
                set x [expr {$x0 + $x}]
                lappend columns [list $net $side $x [expr {!$tied}]]
                column_local $x $y0 $y1

                # Tied columns take no metal, so that they open no second path to the track
                if {!$tied} {
                    paint m1 [expr {$x - $rule(m1_mcon_side)}] $y0 [expr {$x + $rule(licon_size) + $rule(m1_mcon_side)}] $y1
                }
            }
            gate {
                lassign $element - net side dummy length x
                set x [expr {$x0 + $x}]
                gate_poly $x $length $side $dummy $y0 $y1 [dict get $band $side]
                if {$dummy} {
                    lappend dummies [list $net $side $x [expr {$x + $length}] $group [on_grid [expr {$x + 0.5 * $length}]]]
                } else {
                    lappend gates [list $net $side $x [expr {$x + $length}]]
                    incr group
                }
            }
            node {
                lassign $element - name x
                set x [expr {$x0 + $x}]
                column_local $x $y0 $y1
                lappend nodes $name $x
            }
        }
    }
    return [dict create columns $columns gates $gates dummies $dummies nodes $nodes]
}

proc lombias::column_local {x y0 y1} {
    variable rule
    set inset $rule(diff_licon_end)
    paint li $x [expr {$y0 - $rule(li_licon_end) + $inset}] [expr {$x + $rule(licon_size)}] [expr {$y1 + $rule(li_licon_end) - $inset}]
}

# Gates to strap or pad
proc lombias::gate_poly {x length side dummy y0 y1 band} {
    variable rule
    lassign $band low high
    if {$side eq "up"} {
        set bottom [expr {$y0 - $rule(poly_endcap)}]
        set top    [expr {$dummy ? $high : $low + 0.5 * ($high - $low)}]
    } else {
        set bottom [expr {$dummy ? $low : $low + 0.5 * ($high - $low)}]
        set top    [expr {$y1 + $rule(poly_endcap)}]
    }
    paint poly $x $bottom [expr {$x + $length}] $top
}

# One pad across the dummies of each row end, because pads of their own
# would stand closer than poly.2 at short lengths.
proc lombias::dummy_pads {dummies band} {
    variable rule
    set half [expr {0.5 * $rule(licon_size) + 0.05}]
    set pads {}
    foreach dummy $dummies {
        lassign $dummy net side left right group middle
        if {$right - $left >= 2 * $half} {
            set pad_left  $left
            set pad_right $right
        } else {
            # Widened about the middle
            set pad_left  [expr {$middle - $half}]
            set pad_right [expr {$middle + $half}]
        }
        if {[dict exists $pads $group]} {
            dict set pads $group [lreplace [dict get $pads $group] 2 2 $pad_right]
        } else {
            dict set pads $group [list $side $pad_left $pad_right]
        }
    }

    # Pad poly
    foreach {group pad} $pads {
        lassign $pad side pad_left pad_right
        lassign [dict get $band $side] low high
        paint poly $pad_left $low $pad_right $high
    }
}

proc lombias::dummy_ties {dummies columns y0 y1 band} {
    variable rule
    set cut $rule(licon_size)
    foreach dummy $dummies {
        lassign $dummy net side left right group middle
        lassign [dict get $band $side] low high

        # Columns beside the dummy
        set reach [expr {0.5 * ($right - $left) + $cut + $rule(gate_licon_space) + 0.01}]
        set ties [lmap column $columns {
            lassign $column column_net - column_x -
            if {$column_net ne $net || abs($column_x + 0.5 * $cut - $middle) > $reach} continue
            set column_x
        }]

        # Ties and the pad contact
        set tie_left  [expr {min([tcl::mathfunc::min {*}$ties], $middle - 0.5 * $cut)}]
        set tie_right [expr {max([tcl::mathfunc::max {*}$ties] + $cut, $middle + 0.5 * $cut)}]
        if {$side eq "up"} {
            paint li $tie_left $y1 $tie_right $high
            foreach x $ties { paint li $x $y1 [expr {$x + $cut}] $high }
        } else {
            paint li $tie_left $low $tie_right $y0
            foreach x $ties { paint li $x $low [expr {$x + $cut}] $y0 }
        }
        set contact_y [expr {0.5 * ($low + $high) - 0.5 * $cut}]
        paint pc [expr {$middle - 0.5 * $cut}] $contact_y [expr {$middle + 0.5 * $cut}] [expr {$contact_y + $cut}]
    }
}

proc lombias::column_contacts {type columns y0 y1} {
    variable rule
    array set layer [layers $type]
    set inset $rule(diff_licon_end)
    foreach column $columns {
        lassign $column net side x routed
        paint $layer(contact) $x [expr {$y0 + $inset}] [expr {$x + $rule(licon_size)}] [expr {$y1 - $inset}]
        if {$routed} {
            paint mcon $x [expr {$y0 + $inset}] [expr {$x + $rule(licon_size)}] [expr {$y1 - $inset}]
        }
    }
}

# Labels for the benches
proc lombias::node_labels {type nodes y0 w} {
    variable rule
    array set layer [layers $type]
    set cut   $rule(licon_size)
    set inset $rule(diff_licon_end)
    set y1    [expr {$y0 + $w}]
    set label [snap [expr {$y0 + 0.5 * $w}]]
    foreach {name x} $nodes {
        paint $layer(contact) $x [expr {$y0 + $inset}] [expr {$x + $cut}] [expr {$y1 - $inset}]
        set middle [snap [expr {$x + 0.5 * $cut}]]
        box values ${middle}um ${label}um ${middle}um ${label}um
        label $name c li
    }
}

# Rows stacked from the bottom
proc lombias::stack_rows {layout} {
    variable ring_gap_y
    variable row_gap
    set up   [side_depth $layout up]
    set down [side_depth $layout down]
    set y [expr {$ring_gap_y + $down}]
    set row_y {}
    foreach plan [dict get $layout plans] {
        if {[llength $row_y]} {
            set y [expr {$y + $up + $row_gap + $down}]
        }
        lappend row_y $y
        set y [expr {$y + [dict get $layout w]}]
    }
    dict set layout row_y     $row_y
    dict set layout inner_top [expr {$y + $up + $ring_gap_y}]
    return $layout
}

proc lombias::draw_rows {layout} {
    set drawn {}
    foreach plan [dict get $layout plans] y [dict get $layout row_y] {
        lassign $plan placed islands
        lappend drawn [draw_row [dict get $layout type] $placed $islands [dict get $layout x0] $y [dict get $layout w] [dict get $layout band]]
    }
    dict set layout drawn $drawn
    return $layout
}

# ---------------------------------------------------------------------------
# Planned cell
# ---------------------------------------------------------------------------

proc lombias::lay_out {primitive plan option advice} {
    set layout [margins $plan]
    dict set layout track_mode [track_mode $layout]
    dict set layout band       [dict create up [band_offsets $layout up] down [band_offsets $layout down]]
    set layout [stack_rows $layout]
    check_reach $primitive $layout $option $advice
    return $layout
}

proc lombias::draw_routes {layout} {
    set ports [tracks $layout]
    set ports [straps $layout $ports]
    verticals $layout $ports
    return $ports
}

proc lombias::draw_cell {primitive layout} {
    variable output
    variable rows_drawn
    variable planned
    set name [dict get $layout name]
    new_cell $primitive $name

    # Plan kept for tiles
    set planned($name) $layout
    set layout [draw_rows $layout]
    set rows_drawn($name) [dict get $layout drawn]
    set ports [draw_routes $layout]

    # Ring before the labels, because Magic adjusts every label after each paint
    set outer [cell_ring $layout]
    port_pins $layout $ports
    body_pin $name [expr {[lsearch -exact [dict get $layout ports] body] + 1}] $outer
    save [file join $output $name]
}
