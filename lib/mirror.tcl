# ---------------------------------------------------------------------------
# mirror.tcl  multi-output current mirror generator
# ---------------------------------------------------------------------------

proc lombias::mirror_defaults {} {
    return [dict create -name mirror -type nfet -w 1 -l 0.5 -fingers 4 -dummies 1 \
                -outputs 2 -ratio 1]
}

proc lombias::mirror_ports {outputs} {
    return [concat input [output_nets $outputs] source body]
}

# ---------------------------------------------------------------------------
# Option checks
# ---------------------------------------------------------------------------

proc lombias::mirror_check {arguments} {
    set options [options mirror [mirror_defaults] $arguments]
    check_common mirror $options
    check_integer mirror $options -outputs 1 64
    check_integer mirror $options -ratio 1 16

    # Whole units on either side
    set fingers [dict get $options -fingers]
    set ratio   [dict get $options -ratio]
    if {$fingers % 2} {
        fail mirror -fingers "$fingers input fingers are odd; allowed an even number from 2 to 200"
    }
    if {($ratio * $fingers) % 4} {
        fail mirror -ratio "$ratio x $fingers fingers gives each output [expr {$ratio * $fingers}] fingers; allowed a multiple of 4, two units of two fingers on either side"
    }
    return $options
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

# Input in the middle
proc lombias::mirror_units {options} {
    dict with options {}
    set right [output_rounds ${-outputs} [expr {${-ratio} * ${-fingers} / 4}]]
    return [concat [lreverse $right] [lrepeat [expr {${-fingers} / 2}] input] $right]
}

# Half the tracks above
proc lombias::mirror_sides {outputs} {
    set above [expr {min($outputs, ($outputs + 3) / 2)}]
    lassign [output_sides {source {down 0} input {down 1}} $outputs $above] bus up down
    return [list $bus {input source} [output_nets $outputs] $up $down]
}

proc lombias::mirror_plan {options} {
    dict with options {}
    set sides [mirror_sides ${-outputs}]
    set bus   [lindex $sides 0]

    # Two fingers about each drain
    set elements [list [list term source down 0]]
    foreach net [mirror_units $options] {
        lassign [dict get $bus $net] side
        lappend elements [list gate input down 0 ${-l}] [list term $net $side 0] \
                         [list gate input down 0 ${-l}] [list term source down 0]
    }

    # Dummy gate ties above, clear of the one strap below
    set elements [source_dummies $elements ${-dummies} {up up} [list ${-l}]]
    return [plan $options [mirror_ports ${-outputs}] [list $elements] $sides source]
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

proc lombias::mirror_subcircuit {options layout path} {
    dict with options {}

    # Input fingers
    set devices {}
    for {set j 1} {$j <= ${-fingers}} {incr j} {
        lappend devices [list I$j input input source body ${-type} ${-w} ${-l}]
    }

    # Output fingers
    for {set k 1} {$k <= ${-outputs}} {incr k} {
        for {set j 1} {$j <= ${-ratio} * ${-fingers}} {incr j} {
            lappend devices [list O${k}_$j output_$k input source body ${-type} ${-w} ${-l}]
        }
    }

    set devices [concat $devices [dummy_devices $options [list ${-l}]]]
    emit $path [dict get $layout name] [dict get $layout ports] $devices
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc lombias::mirror {args} {
    return [generate mirror $args -outputs "fewer outputs or narrower fingers"]
}
