# ---------------------------------------------------------------------------
# primitive.tcl  steps shared by the primitive generators
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

proc lombias::generate {primitive arguments option advice} {
    variable output
    set options [${primitive}_check $arguments]
    set layout  [lay_out $primitive [${primitive}_plan $options] $option $advice]
    draw_cell $primitive $layout
    ${primitive}_subcircuit $options $layout [file join $output [dict get $layout name].spice]
    return [dict get $layout name]
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

proc lombias::plan {options ports rows sides wide} {
    dict with options {}
    lassign $sides bus left right above below
    set plans  {}
    set length 0
    foreach elements $rows {
        lassign [place_row $elements] placed islands
        lappend plans [list $placed $islands]
        set length [expr {max($length, [lindex $islands end 1])}]
    }
    return [dict create name ${-name} type ${-type} w ${-w} l ${-l} ports $ports \
                plans $plans length $length \
                left $left right $right bus $bus bus_count [list up $above down $below] wide $wide]
}

# ---------------------------------------------------------------------------
# Outputs of the mirrors
# ---------------------------------------------------------------------------

proc lombias::output_nets {outputs} {
    set nets {}
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend nets output_$k
    }
    return $nets
}

# Rounds that turn each time
proc lombias::output_rounds {outputs rounds} {
    set right {}
    for {set round 0} {$round < $rounds} {incr round} {
        set order [output_nets $outputs]
        if {$round % 2} {
            set order [lreverse $order]
        }
        set right [concat $right $order]
    }
    return $right
}

# Outputs after the bus's tracks
proc lombias::output_sides {bus outputs above} {
    set count {up 0 down 0}
    foreach place [dict values $bus] {
        dict incr count [lindex $place 0]
    }

    for {set k 1} {$k <= $outputs} {incr k} {
        set side [expr {$k <= $above ? "up" : "down"}]
        dict set bus output_$k [list $side [dict get $count $side]]
        dict incr count $side
    }
    return [list $bus [dict get $count up] [dict get $count down]]
}

# ---------------------------------------------------------------------------
# Dummies of the mirrors
# ---------------------------------------------------------------------------

proc lombias::source_dummies {elements count gate_sides lengths} {
    foreach end {left right} gate_side $gate_sides {
        set elements [end_dummies $elements $count $end source down $gate_side $lengths]
    }
    return $elements
}

# Single or stacked dummy fingers
proc lombias::dummy_devices {options lengths} {
    dict with options {}
    lassign $lengths first second
    set devices {}
    for {set j 1} {$j <= 2 * ${-dummies}} {incr j} {
        if {[llength $lengths] == 1} {
            lappend devices [list D$j source source source body ${-type} ${-w} $first]
        } else {
            lappend devices [list D${j}_1 middle_dummy_$j source source body ${-type} ${-w} $first] \
                            [list D${j}_2 source source middle_dummy_$j body ${-type} ${-w} $second]
        }
    }
    return $devices
}
