# ---------------------------------------------------------------------------
# scale.tcl  netlist copy with the kit's resistor coefficients applied
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval scale {
    variable device sky130_fd_pr__res_xhigh_po
    variable models [file join libs.tech combined continuous models_resistors.spice]
}

# ---------------------------------------------------------------------------
# Kit coefficients
# ---------------------------------------------------------------------------

# The body's length offset and temperature coefficients, as the kit's
# subcircuit states them. tc1 stays an expression of the corner's sheet
# resistance, which each run's own models set.
proc scale::coefficients {model} {
    variable device
    set inside 0
    set found  {}
    foreach line [split [read_whole scale $model] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq $device}] }
            .ends   { set inside 0 }
        }
        if {!$inside} continue

        if {[regexp {^(?:\.param|\+)?\s*leff\s*=\s*\{\s*l\s*-\s*([^\s\}]+)\s*\}} $line - offset]} {
            dict lappend found offset $offset
        }
        if {[regexp {^\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^\}]+)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$} $line - tc1 tc2 tnom]} {
            dict lappend found tc1 $tc1
            dict lappend found tc2 $tc2
            dict lappend found tnom $tnom
        }
    }

    foreach key {offset tc1 tc2 tnom} {
        if {![dict exists $found $key] || [llength [dict get $found $key]] != 1} {
            error "scale: $model does not give $key of $device once"
        }
    }
    foreach key {offset tc2 tnom} {
        if {![is_number [dict get $found $key]]} {
            error "scale: $model gives $key of $device as [dict get $found $key], not a number"
        }
    }
    return [dict map {key values} $found {lindex $values 0}]
}

# The kit's body at TEMPERATURE against its body at tnom, which is the flat
# value that ngspice shows at every temperature
proc scale::factor {coefficients temperature} {
    if {![is_number $temperature]} {
        error "scale: temperature $temperature is not a number"
    }
    set difference [expr {$temperature - [dict get $coefficients tnom]}]
    return [format {(1+(%s)*(%s)+(%s)*(%s)**2)} \
        [dict get $coefficients tc1] $difference [dict get $coefficients tc2] $difference]
}

# ---------------------------------------------------------------------------
# Copy
# ---------------------------------------------------------------------------

# Lines with their continuations joined, each as {number text}
proc scale::statements {lines} {
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            set last [lindex $statements end]
            lset statements end 1 "[lindex $last 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

# An instance of the kit's resistor, at any of its widths
proc scale::is_segment {statement} {
    variable device
    set words [regexp -all -inline {\S+} $statement]
    if {![string match -nocase x* [lindex $words 0]]} {
        return 0
    }
    return [expr {[lsearch -regexp [lrange $words 1 end] "(?i)^${device}(_\[0-9\]+p\[0-9\]+)?$"] >= 0}]
}

# Only the body's effective length scales. The heads keep the coefficients
# that ngspice applies to them, and the rest of the kit's model stays its own
# with a slightly shorter or longer segment.
proc scale::segment {statement offset factor where} {
    set lengths [regexp -all -inline -indices {(?i)(?:^|\s)l\s*=\s*(\S+)} $statement]
    if {[llength $lengths] != 2} {
        error "scale: $where has a segment without one length: $statement"
    }
    lassign [lindex $lengths 1] first last
    set length [string range $statement $first $last]
    if {![is_number $length]} {
        error "scale: $where has a segment whose length is not a number: $statement"
    }
    if {$length <= $offset} {
        error "scale: $where has a segment no longer than the kit's offset of $offset: $statement"
    }
    return [string replace $statement $first $last "{$offset+($length-$offset)*$factor}"]
}

# The copy of INPUT at TEMPERATURE, every other line as it was. Returns the
# number of segments scaled.
proc scale::write {input output temperature coefficients} {
    variable device
    set offset [dict get $coefficients offset]
    set factor [factor $coefficients $temperature]

    set result [list "* Written by study/resistor/scale.tcl from $input, resistor bodies at $temperature C"]
    set count  0
    foreach statement [statements [split [read_whole scale $input] \n]] {
        lassign $statement number text
        if {[is_segment $text]} {
            set text [segment $text $offset $factor "$input line $number"]
            incr count
        }
        lappend result $text
    }

    if {$count == 0} {
        error "scale: $input holds no $device segment"
    }
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file [join $result \n]
    close $file
    return $count
}

# The kit's resistor model under PDK_ROOT
proc scale::model {} {
    variable models
    if {![info exists ::env(PDK_ROOT)]} {
        error "scale: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A $models]
}

if {[info exists argv0] && [file tail $argv0] eq "scale.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh study/resistor/scale.tcl NETLIST OUTPUT TEMPERATURE"
        exit 2
    }
    lassign $argv input output temperature
    if {[catch {scale::write $input $output $temperature [scale::coefficients [scale::model]]} message]} {
        puts stderr $message
        exit 1
    }
}
