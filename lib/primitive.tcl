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
# Outputs of the mirrors
# ---------------------------------------------------------------------------

proc lombias::output_nets {outputs} {
    set nets {}
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend nets output_$k
    }
    return $nets
}

# Units of each output outward on the right of a mirror's middle, in rounds
# that turn direction each time. The left half is their mirror image.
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
