# ---------------------------------------------------------------------------
# cascode.tcl  wide-swing cascode mirror generator
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable bias_ratio 30
}

proc lombias::cascode_defaults {} {
    return [dict create -name cascode -type nfet -w 1 -l 1 -lc 0.5 -fingers 4 -dummies 1 \
                -outputs 2 -reference 1]
}

proc lombias::cascode_ports {outputs} {
    return [concat gate cascode [output_nets $outputs] source body]
}

# ---------------------------------------------------------------------------
# Option checks
# ---------------------------------------------------------------------------

# Each finger is a mirror gate and a cascode gate in series on one
# diffusion, so the cascode takes the mirror's width and only its own length.
# The reference's units stand on both sides of the bias unit and each output
# puts half of its units on either side, so the fingers come in fours.
proc lombias::cascode_check {arguments} {
    set options [options cascode [cascode_defaults] $arguments]
    check_common cascode $options
    check_integer cascode $options -outputs 1 64
    check_integer cascode $options -reference 0 1
    check_size cascode $options -lc
    set fingers [dict get $options -fingers]
    if {$fingers % 4} {
        fail cascode -fingers "$fingers fingers is no multiple of 4; allowed 4 to 200 in steps of 4, two units of two fingers on either side"
    }
    check_bias $options
    return $options
}

# The bias device's W/L is that of the reference cascode divided by
# bias_ratio. In weak inversion that sets the mirror's drain-source voltage
# near n UT ln 30 at equal bias and input currents, whatever the current.
# The bias gate is never shorter than -l.
proc lombias::bias_length {options} {
    variable bias_ratio
    variable rule
    dict with options {}
    set length [expr {2.0 * $bias_ratio * ${-lc} / ${-fingers} - ${-lc}}]
    set length [expr {ceil($length / $rule(grid) - 1e-6) * $rule(grid)}]
    return [expr {max(${-l}, $length)}]
}

proc lombias::check_bias {options} {
    variable bias_ratio
    dict with options {}
    if {!${-reference}} {
        return
    }
    set length [bias_length $options]
    if {![in_bins ${-type} ${-w} $length]} {
        fail cascode -fingers "${-fingers} fingers with -lc ${-lc} need a bias gate [snap $length] um long, for a bias device with 1/$bias_ratio of the reference cascode's W/L, and no model bin of [model ${-type}] holds w ${-w} at that length; allowed more fingers or a shorter -lc"
    }
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

# The reference's units stand about the bias unit in the middle of the row,
# and the outputs' units follow outward in rounds that turn direction each
# time; the left half is the mirror image of the right.
proc lombias::cascode_units {options} {
    dict with options {}
    set rounds [expr {${-fingers} / 4}]
    set right  [output_rounds ${-outputs} $rounds]
    set middle {}
    if {${-reference}} {
        set half [lrepeat $rounds gate]
        set middle [concat $half cascode $half]
    }
    return [concat [lreverse $right] $middle $right]
}

# The gate and the source leave the cell on its left side, the cascode gate
# and the outputs on its right. In channel mode the cascode track and the
# first outputs lie above the row, the source, the gate and the others below.
proc lombias::cascode_sides {options} {
    dict with options {}
    set bus {source {down 0}}
    if {${-reference}} {
        dict set bus gate    {down 1}
        dict set bus cascode {up 0}
    }
    lassign [output_sides $bus ${-outputs} [expr {(${-outputs} + 1) / 2}]] bus up down
    return [list $bus {gate source} [concat cascode [output_nets ${-outputs}]] $up $down]
}

# Each unit is two stacked fingers about a drain column, the mirror gate on
# the source side and the cascode gate on the drain side, with a node column
# between them that carries the subcircuit's name for it. Mirror gates join a strap below the row and
# cascode gates one above it. The bias unit is diode-connected through both
# of its gates, so all four take the cascode strap, and its inner gates have
# the bias length.
proc lombias::cascode_plan {options} {
    dict with options {}
    set sides [cascode_sides $options]
    set bus   [lindex $sides 0]
    set bias [bias_length $options]
    set elements [list [list term source down 0]]
    set count {}
    foreach net [cascode_units $options] {
        lassign [dict get $bus $net] side
        set mirror [expr {$net eq "cascode" ? [list cascode up 0 $bias] : [list gate down 0 ${-l}]}]
        set inner  [list gate {*}$mirror]
        set outer  [list gate cascode up 0 ${-lc}]
        set device [string map {gate 0 cascode bias output_ ""} $net]
        dict incr count $device 2
        set second [list node middle_${device}_[dict get $count $device]]
        set first  [list node middle_${device}_[expr {[dict get $count $device] - 1}]]
        lappend elements $inner $first $outer [list term $net $side 0] \
                         $outer $second $inner [list term source down 0]
    }
    set lengths [list ${-l} ${-lc}]
    set elements [source_dummies $elements ${-dummies} {up down} $lengths]
    return [plan $options [cascode_ports ${-outputs}] [list $elements] $sides source]
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

# Each stacked finger has a node of its own between its two gates, named
# middle_K_J for finger J of output K, with K = 0 for the reference.
proc lombias::cascode_subcircuit {options layout path} {
    dict with options {}
    set devices {}
    set drains {}
    if {${-reference}} {
        lappend drains 0 gate
    }
    for {set k 1} {$k <= ${-outputs}} {incr k} {
        lappend drains $k output_$k
    }
    foreach {k drain} $drains {
        for {set j 1} {$j <= ${-fingers}} {incr j} {
            lappend devices [list M${k}_$j middle_${k}_$j gate source body ${-type} ${-w} ${-l}] \
                            [list C${k}_$j $drain cascode middle_${k}_$j body ${-type} ${-w} ${-lc}]
        }
    }
    if {${-reference}} {
        set bias [bias_length $options]
        for {set j 1} {$j <= 2} {incr j} {
            lappend devices [list B${j}_1 middle_bias_$j cascode source body ${-type} ${-w} $bias] \
                            [list B${j}_2 cascode cascode middle_bias_$j body ${-type} ${-w} ${-lc}]
        }
    }
    set devices [concat $devices [dummy_devices $options [list ${-l} ${-lc}]]]
    emit $path [dict get $layout name] [dict get $layout ports] $devices
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc lombias::cascode {args} {
    return [generate cascode $args -w "narrower fingers"]
}
