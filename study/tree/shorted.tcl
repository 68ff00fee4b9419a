# ---------------------------------------------------------------------------
# shorted.tcl  block netlist with its sink cascode line shorted
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval shorted {
    variable block   lombias
    variable copy    lombias_shorted
    variable mirror  line_n
    variable cascode cascode_n
}

# Nodes of a device line, its name and any parameters left off
proc shorted::nodes {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[string index [lindex $words 0] 0] eq "+"} {
        set words [lrange $words 1 end]
    }
    return [lsearch -all -inline -not -glob $words *=*]
}

# The block's subcircuit is renamed and its mirror line becomes the cascode
# line, so that the two nets are one. Comments and other subcircuits pass
# through, as does the rest of the netlist that the copy instantiates.
proc shorted::write {input output} {
    variable block
    variable copy
    variable mirror
    variable cascode
    set lines [split [read_whole shorted $input] \n]

    set found   0
    set inside  0
    set ended   0
    set renamed 0
    set seen    0
    set result  {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # Subcircuit start and end
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $block]} {
                if {[lsearch -exact -nocase [lrange $words 2 end] $mirror] >= 0} {
                    error "shorted: $input has $mirror as a pin of $block"
                }
                lset words 1 $copy
                set line [join $words]
                set inside 1
                incr found
            }
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
            incr ended
        } elseif {$inside && $first ne "" && [string index $first 0] ne "*"} {

            # Device lines and their continuations
            set nodes [nodes $line]
            if {[lsearch -exact -nocase $nodes $cascode] >= 0} {
                incr seen
            }
            if {[lsearch -exact -nocase $nodes $mirror] >= 0} {
                set line [regsub -all -nocase [format {(^|\s)%s(?=\s|$)} $mirror] $line "\\1$cascode"]
                incr renamed
            }
        }
        lappend result $line
    }

    # Checks before anything is written
    if {$found != 1} {
        error "shorted: $input holds $found .subckt $block lines, not one"
    }
    if {$ended != 1} {
        error "shorted: $input does not end .subckt $block"
    }
    if {$renamed == 0} {
        error "shorted: $input has no $mirror in .subckt $block"
    }
    if {$seen == 0} {
        error "shorted: $input has no $cascode in .subckt $block"
    }

    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file [join $result \n]
    close $file
    return $renamed
}

if {[info exists argv0] && [file tail $argv0] eq "shorted.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh study/tree/shorted.tcl BLOCK_NETLIST OUTPUT"
        exit 2
    }
    if {[catch {shorted::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
