# ---------------------------------------------------------------------------
# layout_devices.tcl  gates, sides and centroids of a primitive
# ---------------------------------------------------------------------------

namespace eval layout_check {
    variable analyses
    array set analyses {}

    # Gate layers by device kind
    variable gate_layers {
        nfet {nmos nmoslvt nnmos mvnmos mvnnmos scnmos npd npass}
        pfet {pmos pmoslvt pmosmvt pmoshvt mvpmos scpmos scpmoshvt ppu}
    }
}

# ---------------------------------------------------------------------------
# Kinds of primitive
# ---------------------------------------------------------------------------

proc layout_check::kind {ports} {
    if {"cascode" in $ports && "gate" in $ports && [outputs $ports] ne ""} {
        return cascode
    }
    if {"input" in $ports && [outputs $ports] ne ""} {
        return mirror
    }
    if {"drain_a" in $ports && "drain_b" in $ports} {
        return pair
    }
    return ""
}

proc layout_check::outputs {ports} {
    set names [lsearch -all -inline -regexp $ports {^output_[0-9]+$}]
    return [lsort -dictionary $names]
}

proc layout_check::roles {kind ports} {
    set outputs [outputs $ports]
    switch -- $kind {
        pair {
            return [dict create sides {drain_a a source_a a drain_b b source_b b} \
                        rails {source_a source_b body} required {a b}]
        }
        mirror {
            set sides [dict create input input]
            foreach output $outputs {
                dict set sides $output $output
            }
            return [dict create sides $sides rails {source body} required [concat input $outputs]]
        }
        cascode {
            set sides [dict create gate input cascode bias]
            foreach output $outputs {
                dict set sides $output $output
            }
            return [dict create sides $sides rails {source body} required $outputs]
        }
    }
}

# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

# Connected gate regions
proc layout_check::gate_regions {cell} {
    variable gate_layers
    set layout [read_layout $cell]
    set regions {}
    dict for {kind layers} $gate_layers {
        foreach layer $layers {
            if {![dict exists $layout paint $layer]} continue
            set rects [dict get $layout paint $layer]
            set count [llength $rects]
            set parent [indices $rects]

            # Join rectangles sharing an edge
            for {set i 0} {$i < $count} {incr i} {
                lassign [lindex $rects $i] a0 b0 a1 b1
                for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                    lassign [lindex $rects $j] c0 d0 c1 d1
                    set beside [expr {($a1 == $c0 || $c1 == $a0) && min($b1, $d1) > max($b0, $d0)}]
                    set stacked [expr {($b1 == $d0 || $d1 == $b0) && min($a1, $c1) > max($a0, $c0)}]
                    if {$beside || $stacked} {
                        lset parent [root $parent $j] [root $parent $i]
                    }
                }
            }

            # One region a group
            set members [dict create]
            for {set i 0} {$i < $count} {incr i} {
                dict lappend members [root $parent $i] [lindex $rects $i]
            }
            dict for {- group} $members {
                lappend regions [list $kind $layer $group]
            }
        }
    }
    return $regions
}

proc layout_check::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# ---------------------------------------------------------------------------
# Devices and sides
# ---------------------------------------------------------------------------

proc layout_check::micro {value} {
    return [format %.3f [expr {$value * [units]}]]
}

proc layout_check::devices {cell extracted} {
    set ports [dict get [read_layout $cell] ports]
    set roles [roles [kind $ports] $ports]
    lassign [gates $cell $extracted] devices failures
    lassign [sides $devices $ports $roles] assigned problems
    lappend failures {*}$problems
    return [list $assigned $failures]
}

proc layout_check::gates {cell extracted} {
    set regions [gate_regions $cell]
    set claimed [lrepeat [llength $regions] 0]
    set devices {}
    set failures {}
    foreach device $extracted {
        set x [dict get $device x]
        set y [dict get $device y]
        set where "device at ([micro $x], [micro $y]) um"
        set found [region_at $regions $x $y]
        if {$found < 0} {
            lappend failures "$where has no gate on a MOS gate layer"
            continue
        }
        lset claimed $found [expr {[lindex $claimed $found] + 1}]

        # Gate area against extraction
        lassign [lindex $regions $found] kind layer rects
        set area [area $rects]
        set product [expr {[dict get $device length] * [dict get $device width]}]
        if {$area != $product} {
            lappend failures "$where has [format %.4f [expr {$area * [units] ** 2}]] um2 of $layer, but extraction gives [micro [dict get $device width]] by [micro [dict get $device length]] um"
            continue
        }
        dict set device kind $kind
        dict set device rects $rects
        dict set device where $where
        lappend devices $device
    }

    # Unclaimed and shared gates
    foreach region $regions count $claimed {
        if {$count != 1} {
            lassign [lindex $region 2 0] x0 y0
            lappend failures "gate of [lindex $region 1] at ([micro $x0], [micro $y0]) um is claimed by $count extracted devices"
        }
    }
    return [list $devices $failures]
}

proc layout_check::region_at {regions x y} {
    set found -1
    foreach region $regions index [indices $regions] {
        foreach rect [lindex $region 2] {
            lassign $rect x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                set found $index
            }
        }
    }
    return $found
}

proc layout_check::sides {devices ports roles} {
    set rails [dict get $roles rails]
    set sides [dict get $roles sides]
    set groups [side_groups $devices $ports $rails]

    # Sides named by ports
    set named [dict create]
    foreach device $devices i [indices $devices] {
        foreach net [dict get $device nets] {
            if {[dict exists $sides $net]} {
                dict lappend named [root $groups $i] [dict get $sides $net]
            }
        }
    }

    # Side of each device
    set assigned {}
    set failures {}
    foreach device $devices i [indices $devices] {
        set group [root $groups $i]
        set names [expr {[dict exists $named $group] ? [lsort -unique [dict get $named $group]] : {}}]
        if {[dict get $device gate] in $rails} {
            dict set device side dummy
        } elseif {[llength $names] == 1} {
            dict set device side [lindex $names 0]
        } elseif {[llength $names] == 0} {
            lappend failures "[dict get $device where] (gate [dict get $device gate], diffusion [join [dict get $device nets] {, }]) belongs to no side"
            continue
        } else {
            lappend failures "[dict get $device where] (gate [dict get $device gate]) joins sides [join $names { and }]"
            continue
        }
        lappend assigned $device
    }
    return [list $assigned $failures]
}

# Devices joined by a net that is no port, such as the middle of a cascode
# finger, share one side
proc layout_check::side_groups {devices ports rails} {
    set groups [indices $devices]
    foreach device $devices i [indices $devices] {
        if {[dict get $device gate] in $rails} continue
        foreach other $devices j [indices $devices] {
            if {$j <= $i || [dict get $other gate] in $rails} continue
            foreach net [dict get $device nets] {
                if {$net ni $ports && $net in [dict get $other nets]} {
                    lset groups [root $groups $j] [root $groups $i]
                }
            }
        }
    }
    return $groups
}

# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

proc layout_check::centroids {devices} {
    # Area and moments by side
    set sums [dict create]
    foreach device $devices {
        set side [dict get $device side]
        if {$side eq "dummy"} continue
        foreach rect [dict get $device rects] {
            lassign $rect x0 y0 x1 y1
            set area [expr {($x1 - $x0) * ($y1 - $y0)}]
            lassign [expr {[dict exists $sums $side] ? [dict get $sums $side] : {0 0 0}}] total sum_x sum_y
            dict set sums $side [list [expr {$total + $area}] \
                                     [expr {$sum_x + $area * ($x0 + $x1) / 2.0}] \
                                     [expr {$sum_y + $area * ($y0 + $y1) / 2.0}]]
        }
    }

    # Area-weighted centre of each side
    set centroids [dict create]
    dict for {side sum} $sums {
        lassign $sum total sum_x sum_y
        dict set centroids $side [list $total [expr {$sum_x / $total}] [expr {$sum_y / $total}]]
    }
    return $centroids
}

# A cascode mirror without its input side holds its outputs to the first
proc layout_check::comparisons {kind centroids ports} {
    if {$kind eq "pair"} {
        return {a {b}}
    }
    set others [outputs $ports]
    if {[dict exists $centroids bias]} {
        lappend others bias
    }
    if {[dict exists $centroids input]} {
        return [list input $others]
    }
    return [list [lindex $others 0] [lrange $others 1 end]]
}
