# ---------------------------------------------------------------------------
# budget.tcl  noise budget lines of one branch from its spectrum
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval budget {
    # Parts that ngspice writes after each device's total, for the BSIM4
    # transistors and for the resistors
    variable generators {
        .rd .rs .rg .rbps .rbpd .rbpb .rbsb .rbdb .id .1overf .igs .igd .igb
        _thermal _1overf
    }

    # Instances of the block, each outside the branch's own mirror, cascode
    # and filter
    variable others {
        xcore xreferencep xreferencen xsinks xsources xfilterp[0-9]* xfiltern[0-9]*
        xcapacitorp xcapacitorn xswitchn xswitchpn xswitchpp
        xclosefastp xclosesettlep xclosefastn xclosesettlen xclosep xclosen
        xoutp xoutn xpullreferencep xpullcascodep xpullreferencen xpullcascoden
    }

    # Noisy elements of the deck, the filters' Norton sources and the input
    variable bench {rnoise_p rnoise_n rinput}

    # Lines and their names in the table
    variable titles {
        mirror  "Output mirror device"
        cascode "Cascode device"
        filter  "Filter resistor"
        rest    "Core, copies and reference"
    }

    # Match of the lines' sum to ngspice's total
    variable tolerance 1e-3
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc budget::unread {path number line} {
    error "budget: $path line $number is not read: $line"
}

# Frequencies and the values of every other variable of an ngspice ASCII
# plot of real values
proc budget::read_plot {path} {
    set lines [split [string trimright [read_whole budget $path]] \n]
    set total [llength $lines]

    # Header
    set header {}
    set at 0
    while {$at < $total && [lindex $lines $at] ne "Variables:"} {
        set line [lindex $lines $at]
        incr at
        if {![regexp {^([A-Za-z. ]+):\s*(.*?)\s*$} $line - key value]} {
            unread $path $at $line
        }
        dict set header $key $value
    }
    if {$at >= $total} {
        error "budget: $path has no variables"
    }
    incr at
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "budget: $path has no \"$key\" in its header"
        }
    }
    set count  [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {[dict get $header Flags] ne "real"} {
        error "budget: $path holds a plot of [dict get $header Flags] values, not real"
    }
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 2 || $points < 1} {
        error "budget: $path gives $count variables and $points points"
    }

    # Variables, numbered from 0
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $at]
        incr at
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S} $line - number name] || $number != $index} {
            unread $path $at $line
        }
        set name [string tolower $name]
        if {$name in $names} {
            error "budget: $path names $name twice"
        }
        lappend names $name
    }
    if {[lindex $names 0] ne "frequency"} {
        error "budget: $path starts with [lindex $names 0], not frequency"
    }
    if {[lindex $lines $at] ne "Values:"} {
        unread $path [expr {$at + 1}] [lindex $lines $at]
    }
    incr at

    # Values, each point its number and then one value a line, points apart
    # by blank lines
    for {set point 0} {$point < $points} {incr point} {
        while {$at < $total && [string trim [lindex $lines $at]] eq ""} {
            incr at
        }
        for {set index 0} {$index < $count} {incr index} {
            if {$at >= $total} {
                error "budget: $path ends before its $points points"
            }
            set line [lindex $lines $at]
            incr at
            if {$index == 0} {
                set read [expr {[regexp {^\s*(\d+)\s+(\S+)\s*$} $line - number value] && $number == $point}]
            } else {
                set read [regexp {^\s+(\S+)\s*$} $line - value]
            }
            if {!$read || ![is_number $value]} {
                unread $path $at $line
            }
            lappend column($index) $value
        }
    }
    while {$at < $total && [string trim [lindex $lines $at]] eq ""} {
        incr at
    }
    if {$at < $total} {
        unread $path [expr {$at + 1}] [lindex $lines $at]
    }

    set values {}
    for {set index 1} {$index < $count} {incr index} {
        dict set values [lindex $names $index] $column($index)
    }
    return [list frequency $column(0) values $values]
}

# ---------------------------------------------------------------------------
# Placing
# ---------------------------------------------------------------------------

# The device whose part a variable is, or nothing for a device's total
proc budget::owner {name values} {
    variable generators
    foreach generator $generators {
        set stem [string range $name 0 end-[string length $generator]]
        if {[string match *$generator $name] && [dict exists $values $stem]} {
            return $stem
        }
    }
    return ""
}

# Budget line of a device for a branch, or nothing when none takes it
proc budget::place {device row number side} {
    variable others
    variable bench

    # Deck elements
    if {$device eq "rnoise_$side"} {
        return filter
    }
    if {$device in $bench} {
        return rest
    }

    # Devices of the block X1, by its instance
    if {![regexp {^[a-z]\.x1\.([^.]+)\.(.+)$} $device - instance inside]} {
        return ""
    }
    if {$instance eq $row && [regexp "^x$number\\.xm1_\[0-9\]+\\." $inside]} {
        return mirror
    }
    if {$instance eq $row && [regexp "^x$number\\.xc1_\[0-9\]+\\." $inside]} {
        return cascode
    }
    if {[string match "xfilter$side\[0-9\]*" $instance]} {
        return filter
    }
    foreach pattern $others {
        if {[string match $pattern $instance]} {
            return rest
        }
    }
    return ""
}

# Sum of the squares of the named variables at every point
proc budget::power {values names count} {
    set sums [lrepeat $count 0.0]
    foreach name $names {
        set sums [lmap sum $sums value [dict get $values $name] {expr {$sum + $value * $value}}]
    }
    return $sums
}

# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

# Budget lines of a branch from its spectrum, in A/rtHz at every point of
# the plot. The mirror line also gives its flicker part, and as its thermal
# part the rest of the mirror's noise (channel, gate and series resistances).
proc budget::lines {path branch} {
    variable tolerance
    if {![regexp {^(sink|source)([1-4])$} $branch - kind number]} {
        error "budget: branch $branch is none of sink1 to sink4 and source1 to source4"
    }
    set row  [dict get {sink xsinks source xsources} $kind]
    set side [dict get {sink n source p} $kind]

    set plot      [read_plot $path]
    set frequency [dict get $plot frequency]
    set values    [dict get $plot values]
    set count     [llength $frequency]
    if {![dict exists $values onoise_spectrum]} {
        error "budget: $path has no onoise_spectrum"
    }

    # Device totals into lines
    set members [dict create mirror {} cascode {} filter {} rest {}]
    foreach name [dict keys $values] {
        if {$name in {inoise_spectrum onoise_spectrum} || [owner $name $values] ne ""} continue
        if {![regexp {^onoise[._](.+)$} $name - device]} {
            error "budget: $path holds $name, which is no output noise"
        }
        set part [place $device $row $number $side]
        if {$part eq ""} {
            error "budget: $path holds $device, which no budget line takes"
        }
        dict lappend members $part $name
    }
    dict for {part names} $members {
        if {[llength $names] == 0} {
            error "budget: $path holds no device of the $part line of $branch"
        }
    }

    # Flicker parts of the mirror
    set flickers {}
    foreach name [dict get $members mirror] {
        if {![dict exists $values $name.1overf]} {
            error "budget: $path has no flicker part of mirror device [string range $name 7 end]"
        }
        lappend flickers $name.1overf
    }

    # Lines and their sum
    set result [dict create frequency $frequency]
    set sums [lrepeat $count 0.0]
    dict for {part names} $members {
        dict set result devices $part [llength $names]
        set powers [power $values $names $count]
        dict set result $part [lmap value $powers {expr {sqrt($value)}}]
        set sums [lmap sum $sums value $powers {expr {$sum + $value}}]
        if {$part eq "mirror"} {
            set flicker [power $values $flickers $count]
            dict set result flicker [lmap value $flicker {expr {sqrt($value)}}]
            dict set result thermal [lmap value $flicker all $powers {expr {sqrt(max(0.0, $all - $value))}}]
        }
    }
    dict set result sum [lmap value $sums {expr {sqrt($value)}}]
    dict set result total [dict get $values onoise_spectrum]

    # Checks at every point
    foreach hertz $frequency sum [dict get $result sum] total [dict get $result total] \
            flicker [dict get $result flicker] mirror [dict get $result mirror] {
        if {$flicker > $mirror * (1 + $tolerance)} {
            error [format "budget: %s gives the mirror %.4f pA/rtHz of flicker noise at %g Hz, above its total %.4f" \
                $path [expr {1e12 * $flicker}] $hertz [expr {1e12 * $mirror}]]
        }
        if {$total <= 0 || abs($sum - $total) > $tolerance * $total} {
            error [format "budget: the lines of %s sum to %.4f pA/rtHz at %g Hz, against its total of %.4f" \
                $path [expr {1e12 * $sum}] $hertz [expr {1e12 * $total}]]
        }
    }
    return $result
}

# The budget of a branch as a table in pA/rtHz, a column a frequency
proc budget::table {result} {
    variable titles
    set header [list "Budget line" Devices]
    foreach hertz [dict get $result frequency] {
        lappend header [expr {$hertz < 1e3 ? [format "%g Hz" $hertz] : [format "%g kHz" [expr {$hertz / 1e3}]]}]
    }

    set rows {}
    set names [dict merge $titles {
        thermal "Mirror thermal part"
        flicker "Mirror flicker part"
        sum     "Sum of the lines"
        total   "ngspice total"
    }]
    foreach part {mirror thermal flicker cascode filter rest sum total} {
        set devices [expr {[dict exists $result devices $part] ? [dict get $result devices $part] : ""}]
        set row [list [dict get $names $part] $devices]
        foreach value [dict get $result $part] {
            lappend row [format %.3f [expr {1e12 * $value}]]
        }
        lappend rows $row
    }
    return [simple_table $header $rows]
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh study/tree/budget.tcl SPECTRUM BRANCH"
        exit 2
    }
    lassign $argv path branch
    if {[catch {budget::lines $path $branch} result]} {
        puts stderr $result
        exit 1
    }
    puts "$branch noise in pA/rtHz, from $path"
    puts ""
    puts [budget::table $result]
}
