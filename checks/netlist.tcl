# ---------------------------------------------------------------------------
# netlist.tcl  block netlists against their symbols and primitives
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Subcircuits that the kit's model library defines
    variable kit_pattern sky130_fd_pr__*
}

proc netlist::read_text {path} {
    return [read_whole netlist $path]
}

# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

# Records of an xschem file, a property block that spans lines kept whole
proc netlist::records {path} {
    set lines [split [read_text $path] \n]
    if {![string match "v \{xschem version=*" [lindex $lines 0]]} {
        error "netlist: $path is not an xschem symbol"
    }

    set records {}
    set record ""
    set number 0
    foreach line $lines {
        incr number
        if {$record eq ""} {
            set first $number
        }
        set record [expr {$record eq "" ? $line : "$record\n$line"}]
        if {[info complete $record]} {
            lappend records $record
            set record ""
        }
    }
    if {$record ne ""} {
        error "netlist: $path has a record on line $first that never closes"
    }
    return $records
}

# Pins in the order of the symbol file, which xschem keeps on the .subckt line
proc netlist::symbol_pins {path} {
    set pins {}
    foreach record [records $path] {
        if {![string match "B 5 *" $record]} continue
        if {![regexp {^B 5(?: \S+){4} \{(.*)\}$} $record - properties] \
                || ![regexp {(?:^|\s)name=(\S+)} $properties - name]} {
            error "netlist: $path has an unread pin: $record"
        }

        # xschem sorts the pins by this property instead of the file order
        if {[regexp {(?:^|\s)sim_pinnumber=} $properties]} {
            error "netlist: $path orders pin $name by sim_pinnumber, which the check does not read"
        }
        lappend pins {*}[expand_pin $path $name]
    }

    if {[llength $pins] == 0} {
        error "netlist: $path declares no pins"
    }
    return $pins
}

# A bus pin as xschem writes it, trim[2:0] as trim[2] trim[1] trim[0]
# and trim[0:2] as trim[0] trim[1] trim[2]
proc netlist::expand_pin {path name} {
    if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $name - base first last]} {
        set step [expr {$first <= $last ? 1 : -1}]
        set pins {}
        for {set bit $first} {$bit != $last + $step} {incr bit $step} {
            lappend pins $base\[$bit\]
        }
        return $pins
    }
    if {![regexp {^\w+(\[\d+\])?$} $name]} {
        error "netlist: $path has a pin $name that the check cannot expand"
    }
    return [list $name]
}

# Symbols found in the folders, by cell name
proc netlist::symbol_cells {folders} {
    set cells {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "netlist: cannot read the symbol folder $folder"
        }
        foreach path [glob -nocomplain -directory $folder *.sym] {
            lappend cells [file rootname [file tail $path]]
        }
    }
    return [lsort -unique $cells]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Statements as {number text}, continuation lines joined to their first line
proc netlist::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

proc netlist::keyword {statement} {
    return [string tolower [lindex [regexp -all -inline {\S+} [lindex $statement 1]] 0]]
}

# Subcircuit instances as {number name nodes cell parameters}. Quoted
# expressions are dropped first, because they hold spaces.
proc netlist::instances {statements} {
    set instances {}
    foreach statement $statements {
        lassign $statement number line
        if {![regexp -nocase {^x} $line]} continue

        regsub -all {'[^']*'|"[^"]*"|\{[^\}]*\}} $line {} line
        regsub -all {\s*=\s*} $line = line
        set tokens [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $tokens *=*]
        if {$first < 0} {
            set first [llength $tokens]
        }
        if {$first < 2} {
            error "netlist: line $number has an instance without a subcircuit: [lindex $statement 1]"
        }
        lappend instances [list $number [lindex $tokens 0] [lrange $tokens 1 $first-2] \
            [lindex $tokens $first-1] [lrange $tokens $first end]]
    }
    return $instances
}

# Subcircuits defined, each with the pin lists of its .subckt lines
proc netlist::subcircuits {statements} {
    set subcircuits {}
    foreach statement $statements {
        if {[keyword $statement] ne ".subckt"} continue
        set tokens [regexp -all -inline {\S+} [lindex $statement 1]]
        dict lappend subcircuits [lindex $tokens 1] [lrange $tokens 2 end]
    }
    return $subcircuits
}

# Cells instantiated but defined neither in the netlist nor by the kit
proc netlist::undefined {statements} {
    variable kit_pattern
    set defined [subcircuits $statements]
    set cells {}
    foreach instance [instances $statements] {
        set cell [lindex $instance 3]
        if {![dict exists $defined $cell] && ![string match $kit_pattern $cell]} {
            lappend cells $cell
        }
    }
    return [lsort -unique $cells]
}

# ---------------------------------------------------------------------------
# Primitive subcircuits
# ---------------------------------------------------------------------------

# Subcircuits from the layout folder for every cell the netlist leaves
# undefined, and again for the cells that they instantiate, as tiles do.
# A cell is appended once, so that a file which fails to define its cell
# is left for the check to report.
proc netlist::append_primitives {path folder} {
    set text [read_text $path]
    set appended {}
    while 1 {
        set cells {}
        foreach cell [undefined [statements $text]] {
            if {$cell ni $appended && [file readable [file join $folder $cell.spice]]} {
                lappend cells $cell
            }
        }
        if {[llength $cells] == 0} break

        foreach cell $cells {
            set subcircuit [string trimright [read_text [file join $folder $cell.spice]] \n]
            set text "[string trimright $text \n]\n\n$subcircuit\n"
            lappend appended $cell
        }
    }

    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $appended
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

# The netlist of the symbol's cell after xschem exited with status. The
# primitives have their symbols in the primitive folder, and the block's
# cells beside the symbol.
proc netlist::check {path symbol status primitive_folder} {
    set cell [file rootname [file tail $symbol]]
    set name [file tail $symbol]

    # Run
    if {![string is integer -strict $status]} {
        error "netlist: $path: xschem exit status '$status' is not a number"
    }
    if {$status != 0} {
        error "netlist: $path: xschem exited $status"
    }
    set statements [statements [read_text $path]]
    set expected [symbol_pins $symbol]
    set primitives [symbol_cells [list $primitive_folder]]
    set subcircuits [subcircuits $statements]
    set project [lsort -unique [concat [symbol_cells [list $primitive_folder [file dirname $symbol]]] \
        [dict keys $subcircuits]]]

    # Subcircuit and its pins
    set count [expr {[dict exists $subcircuits $cell] ? [llength [dict get $subcircuits $cell]] : 0}]
    if {$count != 1} {
        error "netlist: $path holds $count .subckt $cell lines, not one"
    }
    set pins [lindex [dict get $subcircuits $cell] 0]
    foreach pin $expected {
        if {$pin ni $pins} {
            error "netlist: $path: .subckt $cell lacks pin $pin of $name"
        }
    }
    foreach pin $pins {
        if {$pin ni $expected} {
            error "netlist: $path: .subckt $cell has pin $pin, which $name does not declare"
        }
    }
    if {$pins ne $expected} {
        error "netlist: $path: .subckt $cell has pins '[join $pins]', not in the order '[join $expected]' of $name"
    }

    # Its end
    set ends ""
    set inside 0
    foreach statement $statements {
        set keyword [keyword $statement]
        if {$keyword eq ".subckt"} {
            if {$inside} break
            set inside [expr {[lindex [regexp -all -inline {\S+} [lindex $statement 1]] 1] eq $cell}]
        } elseif {$keyword eq ".ends" && $inside} {
            set ends [regexp -all -inline {\S+} [lindex $statement 1]]
            break
        }
    }
    if {$ends eq ""} {
        error "netlist: $path has no .ends for .subckt $cell"
    }
    if {[llength $ends] > 1 && [lindex $ends 1] ne $cell} {
        error "netlist: $path ends .subckt $cell with '[join $ends]'"
    }

    # Element names, which SPICE reads without case, once in each subcircuit
    set seen {}
    set scope ""
    foreach statement $statements {
        lassign $statement number line
        set keyword [keyword $statement]
        if {$keyword eq ".subckt" || $keyword eq ".ends"} {
            set seen {}
            set scope [expr {$keyword eq ".subckt" ? [lindex [regexp -all -inline {\S+} $line] 1] : ""}]
            continue
        }
        if {![regexp {^[A-Za-z]} $line]} continue
        set element [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {[dict exists $seen $element]} {
            set where [expr {$scope eq "" ? "the top level" : ".subckt $scope"}]
            error "netlist: $path line $number: [lindex [regexp -all -inline {\S+} $line] 0] repeats the element name of line [dict get $seen $element] in $where"
        }
        dict set seen $element $number
    }

    # Instances of project cells
    foreach statement $statements {
        lassign $statement number line
        set last [lindex [regexp -all -inline {\S+} $line] end]
        if {[regexp -nocase {^[^x*.\s]} $line] && $last in $project} {
            error "netlist: $path line $number instantiates $last without an X: $line"
        }
    }
    foreach instance [instances $statements] {
        lassign $instance number instance_name nodes child parameters
        if {$child in $project && [lsearch -glob -nocase $parameters m=*] >= 0} {
            error "netlist: $path line $number: $instance_name of $child carries m="
        }
        if {[dict exists $subcircuits $child]} {
            set count [llength [lindex [dict get $subcircuits $child] 0]]
            if {[llength $nodes] != $count} {
                error "netlist: $path line $number: $instance_name has [llength $nodes] nodes, and $child $count pins"
            }
        }
    }

    # Subcircuits of every instance
    foreach child [undefined $statements] {
        if {$child in $primitives} {
            error "netlist: $path: primitive $child has no subcircuit appended"
        }
        error "netlist: $path instantiates $child, which neither the netlist nor the kit defines"
    }
    return "netlist: $path holds .subckt $cell with the [llength $pins] pins of $name"
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "netlist.tcl"} {
    set usage "usage: tclsh checks/netlist.tcl --status XSCHEM_STATUS \[--append LAYOUT_FOLDER\] NETLIST SYMBOL"
    set status ""
    set layout ""
    while {[string match --* [lindex $argv 0]] && [llength $argv] > 1} {
        set argv [lassign $argv option value]
        switch -- $option {
            --status { set status $value }
            --append { set layout $value }
            default  { puts stderr $usage; exit 2 }
        }
    }
    if {[llength $argv] != 2 || $status eq ""} {
        puts stderr $usage
        exit 2
    }
    lassign $argv path symbol

    if {[catch {
        if {$layout ne "" && $status eq "0" && [file readable $path]} {
            netlist::append_primitives $path $layout
        }
        puts [netlist::check $path $symbol $status [file join $netlist::root cells xschem]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
