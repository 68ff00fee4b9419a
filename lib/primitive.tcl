# ---------------------------------------------------------------------------
# primitive.tcl  steps shared by the primitive generators
# ---------------------------------------------------------------------------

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
