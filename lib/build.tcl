# ---------------------------------------------------------------------------
# build.tcl  builds every listed primitive variant in Magic
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lombias.tcl]

# List and output folder from the environment, because Magic passes a script no arguments
set list   [expr {[info exists ::env(LOMBIAS_CELLS)]  ? $::env(LOMBIAS_CELLS)  : "cells/primitives.tcl"}]
set output [expr {[info exists ::env(LOMBIAS_OUTPUT)] ? $::env(LOMBIAS_OUTPUT) : "build/layout"}]
file mkdir $output
set lombias::output [file normalize $output]
addpath $lombias::output

# GDS with its subcells
proc write_gds {name output} {
    set path [file join $output $name.gds]
    file delete $path
    load $name
    select top cell
    expand
    gds write $path

    # Magic reports a failed write without raising an error
    if {![file isfile $path] || [file size $path] == 0} {
        error "Magic wrote no $path"
    }
}

# Listed calls and their GDS
set status 0
if {[catch {source $list} message]} {
    puts stderr "build: $list: $message"
    set status 1
} else {
    foreach call $cells {
        if {[catch {lombias::[lindex $call 0] {*}[lrange $call 1 end]} message]} {
            puts stderr "build: [lindex $call 2]: $message"
            set status 1
        } elseif {[catch {write_gds $message $output} problem]} {
            puts stderr "build: $message: GDS not written: $problem"
            set status 1
        } else {
            puts "built $message"
        }
    }
}
if {$status} {
    exit 1
}
quit -noprompt
