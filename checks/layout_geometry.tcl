# ---------------------------------------------------------------------------
# layout_geometry.tcl  transforms, flattening and free space of layouts
# ---------------------------------------------------------------------------

namespace eval layout_check {
    variable bounds
    array set bounds {}
    variable flat
    array set flat {}

    # Sections that draw nothing
    variable not_drawn {checkpaint error_p error_s error_ps}
}

# ---------------------------------------------------------------------------
# Transforms
# ---------------------------------------------------------------------------

proc layout_check::compose {outer inner} {
    lassign $outer A B C D E F
    lassign $inner a b c d e f
    return [list [expr {$A*$a + $B*$d}] [expr {$A*$b + $B*$e}] [expr {$A*$c + $B*$f + $C}] \
                 [expr {$D*$a + $E*$d}] [expr {$D*$b + $E*$e}] [expr {$D*$c + $E*$f + $F}]]
}

proc layout_check::place {transform box} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set u0 [expr {$a * $x0 + $b * $y0 + $c}]
    set v0 [expr {$d * $x0 + $e * $y0 + $f}]
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]]
}

proc layout_check::identity {} {
    return {1 0 0 0 1 0}
}

# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------

proc layout_check::bounds {cell} {
    variable bounds
    variable not_drawn
    if {[info exists bounds($cell)]} {
        return $bounds($cell)
    }
    set layout [read_layout $cell]
    set boxes {}
    dict for {layer rects} [dict get $layout paint] {
        if {$layer ni $not_drawn} {
            lappend boxes {*}$rects
        }
    }
    foreach use [dict get $layout uses] {
        lappend boxes [place [dict get $use transform] [bounds [dict get $use cell]]]
    }
    if {![llength $boxes]} {
        fail "[dict get $layout path] draws nothing"
    }
    set bounds($cell) [enclosing $boxes]
    return $bounds($cell)
}

proc layout_check::enclosing {boxes} {
    lassign [lindex $boxes 0] X0 Y0 X1 Y1
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set X0 [expr {min($X0, $x0)}]
        set Y0 [expr {min($Y0, $y0)}]
        set X1 [expr {max($X1, $x1)}]
        set Y1 [expr {max($Y1, $y1)}]
    }
    return [list $X0 $Y0 $X1 $Y1]
}

proc layout_check::area {rects} {
    set area 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    return $area
}

proc layout_check::flatten {cell layers} {
    variable flat
    if {[info exists flat($cell,$layers)]} {
        return $flat($cell,$layers)
    }
    set layout [read_layout $cell]
    set rects {}
    foreach layer $layers {
        if {[dict exists $layout paint $layer]} {
            lappend rects {*}[dict get $layout paint $layer]
        }
    }
    foreach use [dict get $layout uses] {
        set transform [dict get $use transform]
        foreach rect [flatten [dict get $use cell] $layers] {
            lappend rects [place $transform $rect]
        }
    }
    set flat($cell,$layers) $rects
    return $rects
}

proc layout_check::instances {cell {path ""} {transform {1 0 0 0 1 0}}} {
    set layout [read_layout $cell]
    if {$path eq ""} {
        set path $cell
    }
    if {[kind [dict get $layout ports]] ne ""} {
        return [list [list $path $cell $transform]]
    }
    set found {}
    foreach use [dict get $layout uses] {
        set child [dict get $use cell]
        lappend found {*}[instances $child "$path/[dict get $use id]" \
                              [compose $transform [dict get $use transform]]]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Intervals
# ---------------------------------------------------------------------------

proc layout_check::indices {items} {
    set numbers {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        lappend numbers $i
    }
    return $numbers
}

proc layout_check::merge {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval x0 x1
        if {$x1 <= $x0} continue
        if {[llength $merged] && $x0 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
        } else {
            lappend merged [list $x0 $x1]
        }
    }
    return $merged
}

proc layout_check::intersect {first second} {
    set both {}
    foreach a $first {
        foreach b $second {
            set x0 [expr {max([lindex $a 0], [lindex $b 0])}]
            set x1 [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$x1 > $x0} {
                lappend both [list $x0 $x1]
            }
        }
    }
    return [merge $both]
}

proc layout_check::subtract {first second} {
    set left {}
    foreach a $first {
        lassign $a x0 x1
        foreach b $second {
            lassign $b b0 b1
            if {$b1 <= $x0 || $b0 >= $x1} continue
            if {$b0 > $x0} {
                lappend left [list $x0 $b0]
            }
            set x0 [expr {max($x0, $b1)}]
        }
        if {$x1 > $x0} {
            lappend left [list $x0 $x1]
        }
    }
    return [merge $left]
}

proc layout_check::clip {rects box} {
    lassign $box X0 Y0 X1 Y1
    set clipped {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $X0)}]
        set y0 [expr {max($y0, $Y0)}]
        set x1 [expr {min($x1, $X1)}]
        set y1 [expr {min($y1, $Y1)}]
        if {$x1 > $x0 && $y1 > $y0} {
            lappend clipped [list $x0 $y0 $x1 $y1]
        }
    }
    return $clipped
}

# ---------------------------------------------------------------------------
# Free space inside a box
# ---------------------------------------------------------------------------

proc layout_check::bands {box first second combine cuts} {
    # Band edges
    lassign $box X0 Y0 X1 Y1
    set heights [list $Y0 $Y1]
    foreach rect [concat $first $second] {
        lappend heights [lindex $rect 1] [lindex $rect 3]
    }
    foreach y $cuts {
        if {$y > $Y0 && $y < $Y1} {
            lappend heights $y
        }
    }
    set heights [lsort -integer -unique $heights]

    # Cover of each band
    set covered {}
    foreach y [lrange $heights 0 end-1] {
        lappend covered [$combine [spans $first $y] [spans $second $y]]
    }
    return [list $heights $covered]
}

proc layout_check::spans {rects y} {
    set spans {}
    foreach rect $rects {
        if {[lindex $rect 1] <= $y && [lindex $rect 3] > $y} {
            lappend spans [list [lindex $rect 0] [lindex $rect 2]]
        }
    }
    return [merge $spans]
}

proc layout_check::reach {box covered} {
    lassign $box X0 Y0 X1 Y1

    # Free space of each band
    set free {}
    foreach blocked $covered {
        lappend free [subtract [list [list $X0 $X1]] $blocked]
    }

    # Free space on the edge
    set last [expr {[llength $free] - 1}]
    set reached {}
    set queue {}
    foreach intervals $free band [indices $free] {
        set flags {}
        foreach interval $intervals index [indices $intervals] {
            lassign $interval x0 x1
            set edge [expr {$band == 0 || $band == $last || $x0 == $X0 || $x1 == $X1}]
            lappend flags $edge
            if {$edge} {
                lappend queue [list $band $index]
            }
        }
        lappend reached $flags
    }

    # Spread into overlapping bands
    while {[llength $queue]} {
        set queue [lassign $queue here]
        lassign $here band index
        lassign [lindex $free $band $index] x0 x1
        foreach next [list [expr {$band - 1}] [expr {$band + 1}]] {
            if {$next < 0 || $next > $last} continue
            foreach interval [lindex $free $next] other [indices [lindex $free $next]] {
                if {[lindex $reached $next $other]} continue
                if {min($x1, [lindex $interval 1]) > max($x0, [lindex $interval 0])} {
                    lset reached $next $other 1
                    lappend queue [list $next $other]
                }
            }
        }
    }
    return [list $free $reached]
}

proc layout_check::touches {rect heights free reached} {
    lassign $rect x0 y0 x1 y1
    foreach b0 [lrange $heights 0 end-1] b1 [lrange $heights 1 end] intervals $free flags $reached {
        if {$b1 <= $y0 || $b0 >= $y1} continue
        foreach interval $intervals flag $flags {
            if {$flag && min($x1, [lindex $interval 1]) > max($x0, [lindex $interval 0])} {
                return 1
            }
        }
    }
    return 0
}

proc layout_check::openings {inner heights free reached} {
    lassign $inner x0 y0 x1 y1
    set openings {}

    # Bottom and top edges
    foreach edge {bottom top} at [list $y0 $y1] {
        foreach b0 [lrange $heights 0 end-1] b1 [lrange $heights 1 end] intervals $free flags $reached {
            if {($edge eq "bottom" && $b0 != $at) || ($edge eq "top" && $b1 != $at)} continue
            foreach interval $intervals flag $flags {
                set a [expr {max($x0, [lindex $interval 0])}]
                set b [expr {min($x1, [lindex $interval 1])}]
                if {$flag && $b > $a} {
                    lappend openings [list $edge $a $b]
                }
            }
        }
    }

    # Left and right edges
    foreach edge {left right} at [list $x0 $x1] {
        set run {}
        foreach b0 [lrange $heights 0 end-1] b1 [lrange $heights 1 end] intervals $free flags $reached {
            set open 0
            if {$b0 >= $y0 && $b1 <= $y1} {
                foreach interval $intervals flag $flags {
                    lassign $interval a b
                    if {$flag && (($edge eq "left" && $a <= $at && $b > $at) ||
                                  ($edge eq "right" && $a < $at && $b >= $at))} {
                        set open 1
                    }
                }
            }
            if {$open && [llength $run] && [lindex $run 1] == $b0} {
                lset run 1 $b1
            } elseif {$open} {
                if {[llength $run]} {
                    lappend openings [list $edge {*}$run]
                }
                set run [list $b0 $b1]
            }
        }
        if {[llength $run]} {
            lappend openings [list $edge {*}$run]
        }
    }
    return $openings
}
