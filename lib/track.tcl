# ---------------------------------------------------------------------------
# track.tcl  drain and source tracks, gate straps and margin verticals
# ---------------------------------------------------------------------------

# Each routed column meets its net's metal-2 track through a via, over the
# diffusion or, in channel mode, at the end of a metal-1 riser. The track
# runs to the net's vertical, and in its pin row on to the cell edge.
# Returns each net's reach on its vertical as y values, and its pin box.
proc lombias::tracks {layout} {
    variable rule
    set e        $rule(via1_overhang)
    set lc       $rule(licon_size)
    set half     [expr {0.5 * $rule(via1_size)}]
    set vertical [dict get $layout vertical]
    set width    [dict get $layout vertical_width]
    set channel  [expr {[lindex [dict get $layout track_mode] 0] eq "channel"}]
    set reach    {}
    set pins     {}

    set index 0
    foreach row [dict get $layout drawn] {
        set y0 [dict get $row y0]
        set y1 [dict get $row y1]
        foreach net [dict keys [dict get $layout bus]] {
            set centres {}
            lassign [track_span $layout $net $y0 $y1] t0 t1
            foreach column [dict get $row columns] {
                lassign $column cnet cside cx
                if {$cnet ne $net} continue
                set centre [expr {$cx + 0.5 * $lc}]
                if {$channel && $t0 >= $y1} {
                    paint m1 [expr {$cx - $rule(m1_mcon_side)}] $y1 [expr {$cx + $lc + $rule(m1_mcon_side)}] $t1
                } elseif {$channel} {
                    paint m1 [expr {$cx - $rule(m1_mcon_side)}] $t0 [expr {$cx + $lc + $rule(m1_mcon_side)}] $y0
                }
                via1 [expr {$centre - $half}] [expr {$t0 + $e}] [expr {$centre + $half}] [expr {$t1 - $e}]
                lappend centres $centre
            }
            if {![llength $centres]} continue

            set x_low  [expr {[tcl::mathfunc::min {*}$centres] - $half - $e}]
            set x_high [expr {[tcl::mathfunc::max {*}$centres] + $half + $e}]
            if {[dict exists $vertical $net]} {
                set xv [dict get $vertical $net]
                set x_low  [expr {min($x_low, $xv)}]
                set x_high [expr {max($x_high, $xv + $width)}]
                via1 [expr {$xv + $e}] [expr {$t0 + $e}] [expr {$xv + $width - $e}] [expr {$t1 - $e}]
                dict lappend reach $net $t0 $t1
            }
            if {$index == [pin_row $layout $net]} {
                lassign [pin_box $layout $net $t0 $t1] edge box
                set x_low  [expr {min($x_low, $edge)}]
                set x_high [expr {max($x_high, $edge)}]
                dict set pins $net $box
            }
            paint m2 $x_low $t0 $x_high $t1
        }
        incr index
    }
    return [dict create reach $reach pins $pins]
}

# Each side's gates join a poly strap in the gate band, contacted to metal 1
# at the net's vertical, or without one at the row end on its pin side. A
# net with no track takes its pin from a via on that contact at its first
# strap, on metal 2 to the cell edge.
proc lombias::straps {layout ports} {
    variable rule
    set e        $rule(via1_overhang)
    set lc       $rule(licon_size)
    set vertical [dict get $layout vertical]
    set width    [dict get $layout vertical_width]
    set reach    [dict get $ports reach]
    set pins     [dict get $ports pins]

    foreach row [dict get $layout drawn] {
        foreach side {up down} {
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
            if {[dict exists $vertical $net]} {
                set xv [dict get $vertical $net]
            } elseif {[lindex [pin_edge $layout $net] 0] eq "left"} {
                set xv [dict get $layout x0]
            } else {
                set xv [expr {[dict get $layout x0] + [dict get $layout length] - $width}]
            }
            lassign [dict get $row band_$side] g0 g1
            set x_low  [expr {min($xv - 0.02, [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 2}]])}]
            set x_high [expr {max($xv + $width + 0.02, [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]])}]
            paint poly $x_low $g0 $x_high $g1
            set c0 [expr {$xv + 0.5 * ($width - $lc)}]
            set p0 [expr {0.5 * ($g0 + $g1 - $lc)}]
            paint li $c0 [expr {$p0 - $rule(li_licon_end)}] [expr {$c0 + $lc}] [expr {$p0 + $lc + $rule(li_licon_end)}]
            paint pc $c0 $p0 [expr {$c0 + $lc}] [expr {$p0 + $lc}]
            paint mcon $c0 $p0 [expr {$c0 + $lc}] [expr {$p0 + $lc}]
            dict lappend reach $net [expr {$p0 - $rule(m1_mcon_end)}] [expr {$p0 + $lc + $rule(m1_mcon_end)}]

            if {[dict exists $pins $net]} continue
            set t0 [expr {0.5 * ($g0 + $g1) - 0.5 * $rule(via1_size) - $e}]
            set t1 [expr {$t0 + $rule(via1_size) + 2 * $e}]
            via1 [expr {$xv + $e}] [expr {$t0 + $e}] [expr {$xv + $width - $e}] [expr {$t1 - $e}]
            lassign [pin_box $layout $net $t0 $t1] edge box
            paint m2 [expr {min($edge, $xv)}] $t0 [expr {max($edge, $xv + $width)}] $t1
            dict set pins $net $box
        }
    }
    return [dict create reach $reach pins $pins]
}

# Each vertical runs on metal 1 over the reach of its net's vias and contacts.
proc lombias::verticals {layout ports} {
    set width [dict get $layout vertical_width]
    dict for {net xv} [dict get $layout vertical] {
        set ys [dict get $ports reach $net]
        paint m1 $xv [tcl::mathfunc::min {*}$ys] [expr {$xv + $width}] [tcl::mathfunc::max {*}$ys]
    }
}
