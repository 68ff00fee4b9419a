# ---------------------------------------------------------------------------
# pair.tcl  common-centroid pair generator
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable pair_ports {drain_a gate_a source_a drain_b gate_b source_b body}
}

proc lombias::pair_defaults {} {
    return [dict create -name pair -type nfet -w 1 -l 0.5 -fingers 2 -dummies 1 \
                -pattern ABBA -ratio 1]
}

# ---------------------------------------------------------------------------
# Option checks
# ---------------------------------------------------------------------------

proc lombias::pattern_rows {pattern} {
    if {![regexp {^[AB]+(/[AB]+)?$} $pattern]} {
        fail pair -pattern "'$pattern' is not allowed; allowed one or two rows of A and B, such as ABBA or ABBA/BAAB"
    }
    set rows [split $pattern /]
    if {[llength [lsort -unique [lmap row $rows {string length $row}]]] != 1} {
        fail pair -pattern "'$pattern' has rows of unequal length; allowed rows of one length"
    }
    return $rows
}

# Unit counts and place sums
proc lombias::pattern_sums {rows} {
    set sums {A,count 0 B,count 0 A,x 0 B,x 0 A,y 0 B,y 0}
    set y 0
    foreach row $rows {
        set x 0
        foreach letter [split $row {}] {
            dict incr sums $letter,count
            dict incr sums $letter,x $x
            dict incr sums $letter,y $y
            incr x
        }
        incr y
    }
    return $sums
}

proc lombias::check_pattern {options} {
    set pattern [dict get $options -pattern]
    set ratio   [dict get $options -ratio]
    set fingers [dict get $options -fingers]
    check_integer pair $options -ratio 1 16
    set rows [pattern_rows $pattern]

    # Units of A and B
    set sums    [pattern_sums $rows]
    set units_a [dict get $sums A,count]
    set units_b [dict get $sums B,count]
    if {$units_a == 0 || $units_b != $ratio * $units_a} {
        fail pair -pattern "'$pattern' has $units_a A and $units_b B; allowed B = $ratio x A with -ratio $ratio"
    }

    # Common centroid
    foreach axis {x y} {
        if {[dict get $sums A,$axis] * $units_b != [dict get $sums B,$axis] * $units_a} {
            fail pair -pattern "'$pattern' is unbalanced: A and B have different centroids in $axis; allowed a common-centroid pattern"
        }
    }

    # Whole fingers per unit
    if {$fingers % $units_a != 0} {
        fail pair -fingers "$fingers fingers do not divide among $units_a A units; allowed a multiple of $units_a"
    }
    return $rows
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

proc lombias::island {letter fingers mirrored l} {
    lassign [pair_nets $letter] drain gate source side
    set terms [expr {$mirrored ? [list $drain $source] : [list $source $drain]}]
    set elements {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend elements [list term [lindex $terms [expr {$i % 2}]] $side 0]
        if {$i < $fingers} {
            lappend elements [list gate $gate $side 0 $l]
        }
    }
    return $elements
}

# Gate ties away from the strap that leaves at this end
proc lombias::pair_dummies {elements count end l} {
    set outer [lindex $elements [expr {$end eq "left" ? 0 : "end"}]]
    lassign $outer - net side
    lassign [pair_nets [string toupper [string index $net end]]] - - source
    return [end_dummies $elements $count $end $source $side [expr {$end eq "left" ? "down" : "up"}] [list $l]]
}

proc lombias::pair_row {row unit dummies l} {
    set length [string length $row]
    set elements {}
    set start 0
    foreach run [regexp -all -inline {A+|B+} $row] {
        set size    [string length $run]
        set fingers [expr {$size * $unit}]
        set right   [expr {$start + 0.5 * $size > 0.5 * $length}]

        # Islands of two fingers at most, so that every finger has a source
        # column of its own and sees the same contact resistance
        set chunks [lrepeat [expr {$fingers / 2}] 2]
        if {$fingers % 2} {
            lappend chunks 1
        }

        # Right half mirrored
        if {$right} {
            set chunks [lreverse $chunks]
        }
        foreach chunk $chunks {
            if {[llength $elements]} {
                lappend elements break
            }
            set elements [concat $elements [island [string index $run 0] $chunk [expr {$chunk == 1 && $right}] $l]]
        }
        incr start $size
    }

    return [pair_dummies [pair_dummies $elements $dummies left $l] $dummies right $l]
}

# Sides of A and B
proc lombias::pair_sides {} {
    set bus {drain_a {up 0} source_a {up 1} drain_b {down 0} source_b {down 1}}
    return [list $bus {gate_a drain_a source_a} {gate_b drain_b source_b} 2 2]
}

proc lombias::pair_plan {options} {
    variable pair_ports
    dict with options {}
    set unit [expr {${-fingers} / [string length [string map {B "" / ""} ${-pattern}]]}]
    set rows [lmap row [lreverse [split ${-pattern} /]] {pair_row $row $unit ${-dummies} ${-l}}]
    return [plan $options $pair_ports $rows [pair_sides] {source_a source_b}]
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

# Numbered from the lower left
proc lombias::pair_subcircuit {options layout path} {
    set type [dict get $options -type]
    set w    [dict get $options -w]
    set l    [dict get $options -l]
    set devices {}
    set number 0
    foreach plan [dict get $layout plans] {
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
    emit $path [dict get $layout name] [dict get $layout ports] [lsort -index 0 -dictionary $devices]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc lombias::pair {args} {
    return [generate pair $args -w "narrower fingers or one row"]
}
