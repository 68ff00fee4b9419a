# ---------------------------------------------------------------------------
# draw.tcl  paint helpers and contacted finger rows
# ---------------------------------------------------------------------------

# Every coordinate goes through snap, so that no shape leaves the 5 nm grid.
proc lombias::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# A dummy's middle that falls between grid points is taken down to the
# grid, so that shapes centred on it keep their width after snap.
proc lombias::on_grid {value} {
    variable rule
    return [expr {floor($value / $rule(grid) + 1e-6) * $rule(grid)}]
}

proc lombias::paint {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    magic::paint $layer
}

# Opens an empty cell for a generator in the output folder. Magic keeps a
# saved cell under its file path, so a cell drawn earlier in the session is
# deleted first, or the new drawing would not be saved over it. A tile's
# ring-less copy cannot be deleted while the tile exists, and would be
# painted over.
proc lombias::new_cell {primitive name} {
    variable output
    file mkdir $output
    addpath $output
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

# A row is a list of elements: {term NET SIDE TIED}, {gate NET SIDE DUMMY
# LENGTH}, {join}, {node NAME} and {break}. A tied column belongs to dummies
# only and is joined to its net by local interconnect alone, so that it
# opens no second path to the track. A join is uncontacted diffusion between
# two gates in series, one poly spacing long. A node is a contact column
# between two gates in series that no track takes, labelled NAME on its
# local interconnect so that benches can probe it after extraction.
# Placement adds the left x of each contact column, gate or node, and returns
# {placed islands}, with islands as {x0 x1}.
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

# Dummies stand on an island of their own at a row end, one diffusion
# spacing from the row, with gate, source and drain on the source net of the
# device beside them. A shared source column would put a dummy's terminal on
# that device's contact and give its finger a different source resistance
# from the other fingers. Each dummy is a finger of the given gate lengths in
# series, as the row's own fingers are. Only the column nearest the row is
# routed, on the side of that device's source track, and the gate ties go to
# gate_side.
proc lombias::end_dummies {elements count end source side gate_side lengths} {
    set finger {}
    foreach length $lengths {
        if {[llength $finger]} {
            lappend finger join
        }
        lappend finger [list gate $source $gate_side 1 $length]
    }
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

# Draw one placed row with its diffusion from y0 to y0 + w. Returns a dict of
# what the router needs: term columns and gate extents of each side.
proc lombias::draw_row {type placed islands x0 y0 w bands} {
    variable rule
    array set layer [layers $type]
    set y1 [expr {$y0 + $w}]
    lassign [dict get $bands up] low high
    set band(up)   [list [expr {$y1 + $low}] [expr {$y1 + $high}]]
    lassign [dict get $bands down] low high
    set band(down) [list [expr {$y0 - $high}] [expr {$y0 - $low}]]
    set lc $rule(licon_size)
    set inset $rule(diff_licon_end)

    # Diffusion
    foreach island $islands {
        lassign $island a b
        paint $layer(diff) [expr {$x0 + $a}] $y0 [expr {$x0 + $b}] $y1
    }

    set columns {}
    set gates {}
    set dummies {}
    set nodes {}
    set group 0
    foreach element $placed {
        switch -- [lindex $element 0] {
            term {
                lassign $element - net side tied x
                set x [expr {$x0 + $x}]
                lappend columns [list $net $side $x [expr {!$tied}]]
                paint li $x [expr {$y0 - $rule(li_licon_end) + $inset}] [expr {$x + $lc}] [expr {$y1 + $rule(li_licon_end) - $inset}]
                if {!$tied} {
                    paint m1 [expr {$x - $rule(m1_mcon_side)}] $y0 [expr {$x + $lc + $rule(m1_mcon_side)}] $y1
                }
            }
            gate {
                lassign $element - net side dummy l x
                set x [expr {$x0 + $x}]
                lassign $band($side) b0 b1
                if {$side eq "up"} {
                    set g0 [expr {$y0 - $rule(poly_endcap)}]
                    set g1 [expr {$dummy ? $b1 : $b0 + 0.5 * ($b1 - $b0)}]
                } else {
                    set g0 [expr {$dummy ? $b0 : $b0 + 0.5 * ($b1 - $b0)}]
                    set g1 [expr {$y1 + $rule(poly_endcap)}]
                }
                paint poly $x $g0 [expr {$x + $l}] $g1
                if {$dummy} {
                    lappend dummies [list $net $side $x [expr {$x + $l}] $group [on_grid [expr {$x + 0.5 * $l}]]]
                } else {
                    lappend gates [list $net $side $x [expr {$x + $l}]]
                    incr group
                }
            }
            node {
                lassign $element - name x
                set x [expr {$x0 + $x}]
                paint li $x [expr {$y0 - $rule(li_licon_end) + $inset}] [expr {$x + $lc}] [expr {$y1 + $rule(li_licon_end) - $inset}]
                lappend nodes $name $x
            }
        }
    }

    # Dummy gate pads, one across the dummies of each row end, because pads
    # of their own would stand closer than poly.2 at short lengths. A short
    # gate's pad widens about its middle, taken down to the grid, so that an
    # odd length on the 5 nm grid leaves contact and pad their full size.
    set pad_half [expr {0.5 * $lc + 0.05}]
    set pads {}
    foreach dummy $dummies {
        lassign $dummy net side a b group middle
        if {$b - $a >= 2 * $pad_half} {
            set p0 $a
            set p1 $b
        } else {
            set p0 [expr {$middle - $pad_half}]
            set p1 [expr {$middle + $pad_half}]
        }
        if {[dict exists $pads $group]} {
            set pad [dict get $pads $group]
            dict set pads $group [lreplace $pad 2 2 $p1]
        } else {
            dict set pads $group [list $side $p0 $p1]
        }
    }
    foreach {group pad} $pads {
        lassign $pad side p0 p1
        lassign $band($side) b0 b1
        paint poly $p0 $b0 $p1 $b1
    }

    # Dummy ties to their columns
    foreach dummy $dummies {
        lassign $dummy net side a b group middle
        lassign $band($side) b0 b1
        set reach [expr {0.5 * ($b - $a) + $lc + $rule(gate_licon_space) + 0.01}]
        set ties [lmap column $columns {
            lassign $column cnet cside cx -
            if {$cnet ne $net || abs($cx + 0.5 * $lc - $middle) > $reach} continue
            set cx
        }]
        set left  [expr {min([tcl::mathfunc::min {*}$ties], $middle - 0.5 * $lc)}]
        set right [expr {max([tcl::mathfunc::max {*}$ties] + $lc, $middle + 0.5 * $lc)}]
        if {$side eq "up"} {
            paint li $left $y1 $right $b1
            foreach cx $ties { paint li $cx $y1 [expr {$cx + $lc}] $b1 }
        } else {
            paint li $left $b0 $right $y0
            foreach cx $ties { paint li $cx $b0 [expr {$cx + $lc}] $y0 }
        }
        set pc0 [expr {0.5 * ($b0 + $b1) - 0.5 * $lc}]
        paint pc [expr {$middle - 0.5 * $lc}] $pc0 [expr {$middle + 0.5 * $lc}] [expr {$pc0 + $lc}]
    }

    # Contacts last, so that no later paint splits them
    foreach column $columns {
        lassign $column net side x routed
        paint $layer(contact) $x [expr {$y0 + $inset}] [expr {$x + $lc}] [expr {$y1 - $inset}]
        if {$routed} {
            paint mcon $x [expr {$y0 + $inset}] [expr {$x + $lc}] [expr {$y1 - $inset}]
        }
    }
    set columns [lmap column $columns { if {![lindex $column 3]} continue; lrange $column 0 2 }]

    # Nodes between series gates, labelled at their middles
    foreach {name x} $nodes {
        paint $layer(contact) $x [expr {$y0 + $inset}] [expr {$x + $lc}] [expr {$y1 - $inset}]
        set middle [snap [expr {$x + 0.5 * $lc}]]
        box values ${middle}um [snap [expr {$y0 + 0.5 * $w}]]um ${middle}um [snap [expr {$y0 + 0.5 * $w}]]um
        label $name c li
    }

    return [dict create columns $columns gates $gates band_up $band(up) band_down $band(down) y0 $y0 y1 $y1]
}

# Rows from the bottom, each between its down and up bands and channels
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

# Places a row plan between its margins and bands, and refuses it where
# the ring cannot reach its diffusion, naming the option to change.
proc lombias::lay_out {primitive plan option advice} {
    set layout [margins $plan]
    dict set layout track_mode [track_mode $layout]
    dict set layout band       [dict create up [band_offsets $layout up] down [band_offsets $layout down]]
    set layout [stack_rows $layout]
    check_reach $primitive $layout $option $advice
    return $layout
}

# Tracks, straps and verticals of the drawn rows. Returns each net's reach
# on its vertical and its pin box.
proc lombias::draw_routes {layout} {
    set ports [tracks $layout]
    set ports [straps $layout $ports]
    verticals $layout $ports
    return $ports
}

# The planned layout is kept by cell name, so that a tile can draw the
# cell again without its ring.
proc lombias::draw_cell {primitive layout} {
    variable output
    variable rows_drawn
    variable planned
    set name [dict get $layout name]
    new_cell $primitive $name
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
