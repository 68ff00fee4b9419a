# ---------------------------------------------------------------------------
# ring.tcl  guard rings that close and tile
# ---------------------------------------------------------------------------

proc lombias::ring_width {} {
    variable rule
    return [expr {$rule(licon_size) + 2 * $rule(tap_licon_end)}]
}

# Ring around the inner box {x0 y0 x1 y1}: a p+ tap in the substrate for nfet,
# an n+ tap in the n-well for pfet, contacted to metal 1 all round. Returns
# the ring's outer box, which is the cell edge.
proc lombias::ring {type x0 y0 x1 y1} {
    variable rule
    array set layer [layers $type]
    set band [ring_width]
    set X0 [expr {$x0 - $band}]
    set Y0 [expr {$y0 - $band}]
    set X1 [expr {$x1 + $band}]
    set Y1 [expr {$y1 + $band}]

    # Four sides of one band, each drawn at an offset from the outer edge
    set sides {}
    # The metals enclose the corner contacts on both outer edges too.
    set li_inset [expr {$rule(tap_licon_end) - $rule(li_licon_end)}]
    set m1_inset [expr {$rule(tap_licon_end) - $rule(m1_mcon_end)}]
    foreach {inset width} [list 0 $band \
                               $rule(tap_licon_end) $rule(licon_size) \
                               $li_inset [expr {$rule(licon_size) + 2 * $rule(li_licon_end)}] \
                               $m1_inset [expr {$rule(licon_size) + 2 * $rule(m1_mcon_end)}]] {
        set a0 [expr {$X0 + $inset}]
        set b0 [expr {$Y0 + $inset}]
        set a1 [expr {$X1 - $inset}]
        set b1 [expr {$Y1 - $inset}]
        lappend sides [list \
            [list $a0 $b0 $a1 [expr {$b0 + $width}]] \
            [list $a0 [expr {$b1 - $width}] $a1 $b1] \
            [list $a0 $b0 [expr {$a0 + $width}] $b1] \
            [list [expr {$a1 - $width}] $b0 $a1 $b1]]
    }
    lassign $sides tap cut local metal

    if {$type eq "pfet"} {
        set e $rule(nwell_tap_enclose)
        paint nwell [expr {$X0 - $e}] [expr {$Y0 - $e}] [expr {$X1 + $e}] [expr {$Y1 + $e}]
    }
    foreach box $tap   { paint $layer(tap) {*}$box }
    foreach box $local { paint li {*}$box }
    foreach box $metal { paint m1 {*}$box }
    foreach box $cut   { paint $layer(tapcontact) {*}$box }
    foreach box $cut   { paint mcon {*}$box }
    return [list $X0 $Y0 $X1 $Y1]
}

# ---------------------------------------------------------------------------
# Ring and pins of a primitive
# ---------------------------------------------------------------------------

# Each port is labelled where its metal 2 crosses the ring at a side edge.
# The body pin sits on the ring at the top centre.
proc lombias::ring_and_pins {layout ports} {
    variable rule
    variable outlines
    set name [dict get $layout name]
    set e    $rule(via1_overhang)
    set half [expr {0.5 * $rule(via1_size)}]

    set outer [ring [dict get $layout type] 0 0 [dict get $layout inner_right] [dict get $layout inner_top]]
    lassign $outer X0 Y0 X1 Y1
    set outlines($name) $outer

    set index 1
    foreach net [dict get $layout ports] {
        if {$net eq "body"} {
            set xc [on_grid [expr {0.5 * ($X0 + $X1)}]]
            set yc [expr {$Y1 - 0.5 * [ring_width]}]
            via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
            paint m2 [expr {$xc - $half - $e}] $yc [expr {$xc + $half + $e}] $Y1
            pin $name body $index [expr {$xc - $half - $e}] [expr {$Y1 - 2 * $half}] [expr {$xc + $half + $e}] $Y1
        } else {
            pin $name $net $index {*}[dict get $ports pins $net]
        }
        incr index
    }
    return $outer
}
