# ---------------------------------------------------------------------------
# channel.tcl  drain and source buses and gate straps beside each row
# ---------------------------------------------------------------------------

# Bus nets of one side of the rows, nearest the diffusion first
proc lombias::side_buses {layout side} {
    set nets {}
    dict for {net place} [dict get $layout bus] {
        lassign $place bus_side k
        if {$bus_side eq $side} {
            lappend nets [list $k $net]
        }
    }
    return [lmap entry [lsort -integer -index 0 $nets] {lindex $entry 1}]
}

# Each routed column rises or falls on metal 1 to its bus, which runs on
# metal 2 to the net's vertical. Each side's gates join a poly strap in the
# gate band, contacted to metal 1 at the vertical. Returns the reach of every
# net as a list of y ranges, for the verticals.
proc lombias::channels {layout} {
    variable rule
    set vertical [dict get $layout vertical]
    set width    [dict get $layout vertical_width]
    set e        $rule(via1_overhang)
    set lc       $rule(licon_size)
    set half     [expr {0.5 * $rule(via1_size)}]
    set reach    {}

    foreach row [dict get $layout drawn] {
        set y0 [dict get $row y0]
        set y1 [dict get $row y1]
        foreach side {up down} {
            foreach net [side_buses $layout $side] {
                lassign [bus_offsets [lindex [dict get $layout bus $net] 1]] low high
                if {$side eq "up"} {
                    set b0 [expr {$y1 + $low}]; set b1 [expr {$y1 + $high}]
                } else {
                    set b0 [expr {$y0 - $high}]; set b1 [expr {$y0 - $low}]
                }
                set centres {}
                foreach column [dict get $row columns] {
                    lassign $column cnet cside cx
                    if {$cside ne $side || $cnet ne $net} continue
                    set centre [expr {$cx + 0.5 * $lc}]
                    if {$side eq "up"} {
                        paint m1 [expr {$cx - $rule(m1_mcon_side)}] $y1 [expr {$cx + $lc + $rule(m1_mcon_side)}] $b1
                    } else {
                        paint m1 [expr {$cx - $rule(m1_mcon_side)}] $b0 [expr {$cx + $lc + $rule(m1_mcon_side)}] $y0
                    }
                    via1 [expr {$centre - $half}] [expr {$b0 + $e}] [expr {$centre + $half}] [expr {$b1 - $e}]
                    lappend centres $centre
                }
                if {![llength $centres]} continue
                set xv [dict get $vertical $net]
                set x_low  [expr {min($xv, [tcl::mathfunc::min {*}$centres] - $half - $e)}]
                set x_high [expr {max($xv + $width, [tcl::mathfunc::max {*}$centres] + $half + $e)}]
                paint m2 $x_low $b0 $x_high $b1
                via1 [expr {$xv + $e}] [expr {$b0 + $e}] [expr {$xv + $width - $e}] [expr {$b1 - $e}]
                dict lappend reach $net $b0 $b1
            }

            # Gate strap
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
            set xv [dict get $vertical $net]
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
        }
    }
    return $reach
}
