# ---------------------------------------------------------------------------
# cascode.tcl  wide-swing cascode mirror generator
# ---------------------------------------------------------------------------

namespace eval lombias {
    # Reference cascode's W/L over the bias device's, which holds the mirror's
    # drain-source voltage near n UT ln(bias_ratio) in weak inversion at equal
    # bias and input currents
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

proc lombias::cascode_check {arguments} {
    set options [options cascode [cascode_defaults] $arguments]
    check_common cascode $options
    check_integer cascode $options -outputs 1 64
    check_integer cascode $options -reference 0 1
    check_size cascode $options -lc

    # Whole units on either side
    set fingers [dict get $options -fingers]
    if {$fingers % 4} {
        fail cascode -fingers "$fingers fingers is no multiple of 4; allowed 4 to 200 in steps of 4, two units of two fingers on either side"
    }

    check_bias $options
    return $options
}

proc lombias::bias_length {options} {
    variable bias_ratio
    variable rule
    dict with options {}

    # Two fingers of a bias gate and a cascode gate in series, against the
    # reference's -fingers cascode gates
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

# Reference about the bias unit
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

# Half the outputs above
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

proc lombias::cascode_plan {options} {
    dict with options {}
    set sides [cascode_sides $options]
    set bus   [lindex $sides 0]
    set bias  [bias_length $options]

    # Stacked fingers about each drain
    set elements [list [list term source down 0]]
    set count {}
    foreach net [cascode_units $options] {
        lassign [dict get $bus $net] side

        # The bias unit's inner gates take the cascode strap, which makes the
        # unit a diode through both of its gates
        set mirror [expr {$net eq "cascode" ? [list cascode up 0 $bias] : [list gate down 0 ${-l}]}]
        set inner  [list gate {*}$mirror]
        set outer  [list gate cascode up 0 ${-lc}]

        # Subcircuit's middle node names
        set device [string map {gate 0 cascode bias output_ ""} $net]
        dict incr count $device 2
        set second [list node middle_${device}_[dict get $count $device]]
        set first  [list node middle_${device}_[expr {[dict get $count $device] - 1}]]
        lappend elements $inner $first $outer [list term $net $side 0] \
                         $outer $second $inner [list term source down 0]
    }

    # Dummy gate ties away from the strap that leaves at each end
    set elements [source_dummies $elements ${-dummies} {up down} [list ${-l} ${-lc}]]
    return [plan $options [cascode_ports ${-outputs}] [list $elements] $sides source]
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

proc lombias::cascode_subcircuit {options layout path} {
    dict with options {}

    # Reference and outputs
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

    # Bias unit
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
