# ---------------------------------------------------------------------------
# spice.tcl  subcircuit emitter
# ---------------------------------------------------------------------------

proc lombias::model {type} {
    return "sky130_fd_pr__${type}_01v8"
}

# From the generator's options, never from the layout, so that LVS compares
# two independent descriptions
proc lombias::emit {path name ports devices {instances {}}} {
    set lines [list "* $name, emitted by the lombias primitive library from its options" \
                    ".subckt $name [join $ports]"]

    # Devices, then instances
    foreach device $devices {
        lassign $device id drain gate source body type w l
        lappend lines "X$id $drain $gate $source $body [model $type] w=[snap $w] l=[snap $l]"
    }
    foreach instance $instances {
        lassign $instance id subcircuit nets
        lappend lines "X$id [join $nets] $subcircuit"
    }
    lappend lines ".ends $name"

    # Netlist file
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}
