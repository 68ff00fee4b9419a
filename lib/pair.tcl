# ---------------------------------------------------------------------------
# pair.tcl  common-centroid pair generator
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable pair_ports {drain_a gate_a source_a drain_b gate_b source_b body}
}

proc lombias::pair_defaults {} {
    return [dict create -name pair -type nfet -w 1 -l 0.5 -fingers 2 -dummies 1 \
                -pattern ABBA -ratio 1 -ring 1]
}

# ---------------------------------------------------------------------------
# Option checks
# ---------------------------------------------------------------------------

proc lombias::fail {primitive option message} {
    return -code error -errorcode [list LOMBIAS $option] "$primitive $option: $message"
}

proc lombias::check_size {primitive options} {
    variable rule
    set type [dict get $options -type]
    lassign [bin_range $type] lmin lmax wmin wmax
    foreach {option low high} [list -w $wmin $wmax -l $lmin $lmax] {
        set value [dict get $options $option]
        if {![string is double -strict $value]} {
            fail $primitive $option "'$value' is not a number; allowed $low to $high um"
        }
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            fail $primitive $option "$value is outside $low to $high um, the model bins of [model $type]"
        }
        if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
            fail $primitive $option "$value is off the $rule(grid) um grid; allowed $low to $high um on that grid"
        }
    }
    if {![in_bins $type [dict get $options -w] [dict get $options -l]]} {
        fail $primitive -w "w [dict get $options -w] with l [dict get $options -l] falls in no model bin of [model $type]"
    }
}

proc lombias::check_common {primitive options} {
    set name [dict get $options -name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $primitive -name "'$name' is not a cell name; allowed a letter, then letters, digits and underscores"
    }
    if {[dict get $options -type] ni {nfet pfet}} {
        fail $primitive -type "'[dict get $options -type]' is not allowed; allowed nfet or pfet"
    }
    foreach {option low high} {-fingers 1 200 -dummies 1 8} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            fail $primitive $option "'$value' is not allowed; allowed an integer from $low to $high"
        }
    }
    if {[dict get $options -ring] ni {0 1}} {
        fail $primitive -ring "'[dict get $options -ring]' is not allowed; allowed 0 or 1"
    }
    check_size $primitive $options
}

# Returns the pattern's rows, after checking that both devices share one
# centroid, that B has -ratio times the units of A, and that every unit holds
# the same whole number of fingers.
proc lombias::check_pattern {options} {
    set pattern [dict get $options -pattern]
    set ratio [dict get $options -ratio]
    if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 16} {
        fail pair -ratio "'$ratio' is not allowed; allowed an integer from 1 to 16"
    }
    set rows [split $pattern /]
    if {![regexp {^[AB]+(/[AB]+)?$} $pattern]} {
        fail pair -pattern "'$pattern' is not allowed; allowed one or two rows of A and B, such as ABBA or ABBA/BAAB"
    }
    if {[llength [lsort -unique [lmap row $rows {string length $row}]]] != 1} {
        fail pair -pattern "'$pattern' has rows of unequal length; allowed rows of one length"
    }
    set count(A) 0; set count(B) 0
    set sum(A,x) 0; set sum(B,x) 0; set sum(A,y) 0; set sum(B,y) 0
    set y 0
    foreach row $rows {
        set x 0
        foreach letter [split $row {}] {
            incr count($letter)
            incr sum($letter,x) $x
            incr sum($letter,y) $y
            incr x
        }
        incr y
    }
    if {$count(A) == 0 || $count(B) != $ratio * $count(A)} {
        fail pair -pattern "'$pattern' has $count(A) A and $count(B) B; allowed B = $ratio x A with -ratio $ratio"
    }
    foreach axis {x y} {
        if {$sum(A,$axis) * $count(B) != $sum(B,$axis) * $count(A)} {
            fail pair -pattern "'$pattern' is unbalanced: A and B have different centroids in $axis; allowed a common-centroid pattern"
        }
    }
    set fingers [dict get $options -fingers]
    if {$fingers % $count(A) != 0} {
        fail pair -fingers "$fingers fingers do not divide among $count(A) A units; allowed a multiple of $count(A)"
    }
    return $rows
}

proc lombias::options {primitive defaults arguments} {
    if {[llength $arguments] % 2} {
        fail $primitive [lindex $arguments end] "has no value; allowed [join [dict keys $defaults] {, }]"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail $primitive $key "is not an option; allowed [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

proc lombias::pair_check {arguments} {
    set options [options pair [pair_defaults] $arguments]
    check_common pair $options
    check_pattern $options
    return $options
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

proc lombias::pair_nets {letter} {
    set x [string tolower $letter]
    set side [expr {$letter eq "A" ? "up" : "down"}]
    return [list drain_$x gate_$x source_$x $side]
}

# Terminals alternate from a source. An island holds one or two fingers, so
# that every finger of either device has a source column of its own and sees
# the same contact resistance. An odd island in the right half of the row is
# mirrored, so the row stays symmetric.
proc lombias::island {letter fingers mirrored} {
    lassign [pair_nets $letter] drain gate source side
    set terms [expr {$mirrored ? [list $drain $source] : [list $source $drain]}]
    set elements {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend elements [list term [lindex $terms [expr {$i % 2}]] $side 0]
        if {$i < $fingers} {
            lappend elements [list gate $gate $side 0]
        }
    }
    return $elements
}

# Dummies stand on an island of their own at each row end, one diffusion
# spacing from the pair, tied to the source of the device beside them. A
# shared source column would put a dummy's terminal on that device's contact
# and give its finger a different source resistance from the other fingers.
# Left dummies take their gate tie below the row and right dummies above it,
# away from the straps. Only the column nearest the pair is routed.
proc lombias::end_dummies {elements count end} {
    set outer [lindex $elements [expr {$end eq "left" ? 0 : "end"}]]
    lassign $outer - net side
    lassign [pair_nets [string toupper [string index $net end]]] - - source
    set gate_side [expr {$end eq "left" ? "down" : "up"}]
    set dummies [list [list term $source $side 0]]
    for {set i 0} {$i < $count} {incr i} {
        lappend dummies [list gate $source $gate_side 1] [list term $source $side 1]
    }
    if {$end eq "left"} {
        return [concat [lreverse $dummies] [list break] $elements]
    }
    return [concat $elements [list break] $dummies]
}

proc lombias::pair_row {row unit dummies} {
    set length [string length $row]
    set elements {}
    set start 0
    foreach run [regexp -all -inline {A+|B+} $row] {
        set size [string length $run]
        set fingers [expr {$size * $unit}]
        set right [expr {$start + 0.5 * $size > 0.5 * $length}]
        set chunks [lrepeat [expr {$fingers / 2}] 2]
        if {$fingers % 2} {
            lappend chunks 1
        }
        if {$right} {
            set chunks [lreverse $chunks]
        }
        foreach chunk $chunks {
            if {[llength $elements]} {
                lappend elements break
            }
            set elements [concat $elements [island [string index $run 0] $chunk [expr {$chunk == 1 && $right}]]]
        }
        incr start $size
    }
    return [end_dummies [end_dummies $elements $dummies left] $dummies right]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc lombias::pair {args} {
    variable pair_ports
    variable output
    variable outlines
    variable rule
    variable margin_gap
    variable ring_gap
    variable vertical_width
    variable vertical_space

    set options [pair_check $args]
    set rows [split [dict get $options -pattern] /]
    dict with options {}
    set name ${-name}
    set type ${-type}
    set w ${-w}
    set l ${-l}
    set unit [expr {${-fingers} / [string length [string map {B "" / ""} ${-pattern}]]}]

    set plans {}
    set length 0
    foreach row [lreverse $rows] {
        lassign [place_row [pair_row $row $unit ${-dummies}] $l] placed islands
        lappend plans [list $placed $islands]
        set length [expr {max($length, [lindex $islands end 1])}]
    }

    # Margins: gate, drain and source verticals of A on the left, of B on the right
    set width $vertical_width
    set pitch [expr {$width + $vertical_space}]
    set x0 [expr {$ring_gap + 2 * $pitch + $width + $margin_gap}]
    set vertical {}
    foreach {net k} {gate_a 0 drain_a 1 source_a 2} {
        dict set vertical $net [expr {$x0 - $margin_gap - $width - $k * $pitch}]
    }
    foreach {net k} {gate_b 0 drain_b 1 source_b 2} {
        dict set vertical $net [expr {$x0 + $length + $margin_gap + $k * $pitch}]
    }
    set inner_right [expr {[dict get $vertical source_b] + $width + $ring_gap}]

    # Rows from the bottom, each between its B channel and its A channel
    set depth [channel_depth 2]
    set pin_bottom $ring_gap
    set y [expr {$pin_bottom + $width + $depth}]

    file delete -force [file join $output $name.mag]
    load $name -silent
    set drawn {}
    foreach plan $plans {
        lassign $plan placed islands
        lappend drawn [draw_row $type $placed $islands $x0 $y $w $l]
        set y [expr {$y + $w + 2 * $depth}]
    }
    variable rows_drawn
    set rows_drawn($name) $drawn
    set pin_top [expr {$y - $depth}]
    set inner_top [expr {$pin_top + $width + $ring_gap}]

    # Channels
    set e $rule(via1_overhang)
    set lc $rule(licon_size)
    set half [expr {0.5 * $rule(via1_size)}]
    set reach {}
    foreach row $drawn {
        set y0 [dict get $row y0]
        set y1 [dict get $row y1]
        foreach side {up down} {
            foreach {role k} {drain 0 source 1} {
                lassign [bus_offsets $k] low high
                if {$side eq "up"} {
                    set b0 [expr {$y1 + $low}]; set b1 [expr {$y1 + $high}]
                } else {
                    set b0 [expr {$y0 - $high}]; set b1 [expr {$y0 - $low}]
                }
                set centres {}
                foreach column [dict get $row columns] {
                    lassign $column net cside cx
                    if {$cside ne $side || ![string match ${role}_* $net]} continue
                    set bus $net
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
                set xv [dict get $vertical $bus]
                if {$side eq "up"} {
                    paint m2 $xv $b0 [expr {[tcl::mathfunc::max {*}$centres] + $half + $e}] $b1
                } else {
                    paint m2 [expr {[tcl::mathfunc::min {*}$centres] - $half - $e}] $b0 [expr {$xv + $width}] $b1
                }
                via1 [expr {$xv + $e}] [expr {$b0 + $e}] [expr {$xv + $width - $e}] [expr {$b1 - $e}]
                dict lappend reach $bus $b0 $b1
            }

            # Gate strap to the gate vertical, contacted there
            set gates [lmap gate [dict get $row gates] {
                if {[lindex $gate 1] ne $side} continue
                set gate
            }]
            if {![llength $gates]} continue
            set net [lindex $gates 0 0]
            set xv [dict get $vertical $net]
            lassign [dict get $row band_$side] g0 g1
            if {$side eq "up"} {
                paint poly [expr {$xv - 0.02}] $g0 [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]] $g1
            } else {
                paint poly [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 2}]] $g0 [expr {$xv + $width + 0.02}] $g1
            }
            set c0 [expr {$xv + 0.5 * ($width - $lc)}]
            set p0 [expr {0.5 * ($g0 + $g1 - $lc)}]
            paint li $c0 [expr {$p0 - $rule(li_licon_end)}] [expr {$c0 + $lc}] [expr {$p0 + $lc + $rule(li_licon_end)}]
            paint pc $c0 $p0 [expr {$c0 + $lc}] [expr {$p0 + $lc}]
            paint mcon $c0 $p0 [expr {$c0 + $lc}] [expr {$p0 + $lc}]
            dict lappend reach $net [expr {$p0 - $rule(m1_mcon_end)}] [expr {$p0 + $lc + $rule(m1_mcon_end)}]
        }
    }

    # Verticals, each to its pin row
    foreach net {gate_a drain_a source_a gate_b drain_b source_b} {
        set xv [dict get $vertical $net]
        set ys [dict get $reach $net]
        if {[string index $net end] eq "a"} {
            set pin_y $pin_top
            set low [tcl::mathfunc::min {*}$ys]
            set high [expr {$pin_top + $width}]
        } else {
            set pin_y $pin_bottom
            set low $pin_bottom
            set high [tcl::mathfunc::max {*}$ys]
        }
        paint m1 $xv $low [expr {$xv + $width}] $high
        via1 [expr {$xv + $e}] [expr {$pin_y + $e}] [expr {$xv + $width - $e}] [expr {$pin_y + $width - $e}]
    }

    # Ring and pins
    set inner [list 0 0 $inner_right $inner_top]
    if {${-ring}} {
        set outer [ring $type {*}$inner]
    } else {
        set outer $inner
    }
    lassign $outer X0 Y0 X1 Y1
    set outlines($name) $outer
    set index 1
    foreach net $pair_ports {
        if {$net eq "body"} {
            if {!${-ring}} continue
            set xc [expr {0.5 * ($X0 + $X1)}]
            set yc [expr {$Y1 - 0.5 * [ring_width]}]
            via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
            paint m2 [expr {$xc - $half - $e}] $yc [expr {$xc + $half + $e}] $Y1
            pin $name body $index [expr {$xc - $half - $e}] [expr {$Y1 - 2 * $half}] [expr {$xc + $half + $e}] $Y1
        } elseif {[string index $net end] eq "a"} {
            set xv [dict get $vertical $net]
            paint m2 $xv $pin_top [expr {$xv + $width}] $Y1
            pin $name $net $index $xv [expr {$Y1 - $width}] [expr {$xv + $width}] $Y1
        } else {
            set xv [dict get $vertical $net]
            paint m2 $xv $Y0 [expr {$xv + $width}] [expr {$pin_bottom + $width}]
            pin $name $net $index $xv $Y0 [expr {$xv + $width}] [expr {$Y0 + $width}]
        }
        incr index
    }

    save [file join $output $name]

    # Subcircuit from the same options
    set devices {}
    set number 0
    foreach plan $plans {
        foreach element [lindex $plan 0] {
            if {[lindex $element 0] ne "gate"} continue
            lassign $element - net side dummy
            set letter [string index $net end]
            set id [expr {$dummy ? "D" : [string toupper $letter]}][incr number]
            if {$dummy} {
                lappend devices [list $id $net $net $net body $type $w $l]
            } else {
                lappend devices [list $id drain_$letter gate_$letter source_$letter body $type $w $l]
            }
        }
    }
    set devices [lsort -index 0 -dictionary $devices]
    emit [file join $output $name.spice] $name $pair_ports $devices
    return $name
}
