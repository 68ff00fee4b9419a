# ---------------------------------------------------------------------------
# uncascoded.tcl  core netlist with its six cascodes shorted
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval uncascoded {
    # Cascode instances of the core and both copies
    variable cascodes {XP3c XMpc XM1c XMnc XMsc XMoc}
}

# Each cascode becomes a 0 V source from its drain to its source, so that
# the device below it sees the node above, as in the uncascoded core
proc uncascoded::write {input output} {
    variable cascodes
    set lines [split [read_whole uncascoded $input] \n]

    set found {}
    set renamed 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string tolower $name] eq ".subckt" && [lindex $words 1] eq "lombias_core"} {
            lset words 1 lombias_core_uncascoded
            set line [join $words]
            incr renamed
        } elseif {$name in $cascodes} {
            # Four nodes, then the kit device
            if {![string match sky130_fd_pr__* [lindex $words 5]]} {
                error "uncascoded: $input has an unread cascode line: $line"
            }
            lappend found $name
            set line "V[string range $name 1 end] [lindex $words 1] [lindex $words 3] 0"
        }
        lappend result $line
    }

    if {$renamed != 1} {
        error "uncascoded: $input holds $renamed .subckt lombias_core lines, not one"
    }
    foreach name $cascodes {
        if {[llength [lsearch -all -exact $found $name]] != 1} {
            error "uncascoded: $input does not hold cascode $name once"
        }
    }

    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file [join $result \n]
    close $file
    return $found
}

if {[info exists argv0] && [file tail $argv0] eq "uncascoded.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh study/core/uncascoded.tcl CORE_NETLIST OUTPUT"
        exit 2
    }
    if {[catch {uncascoded::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
