# ---------------------------------------------------------------------------
# text.tcl  reading and table printing shared by checks and studies
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc read_whole {script path} {
    if {![file readable $path]} {
        error "$script: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Digits only, so that nan, inf and a cut number are refused
proc is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Values that a log prints under each name, in order. A line that starts
# with one of the names must read NAME = NUMBER.
proc read_figures {script log names} {
    set values [dict create]
    foreach name $names {
        dict set values $name {}
    }
    set number 0
    foreach line [split [read_whole $script $log] \n] {
        incr number
        if {![regexp {^([a-z][a-z0-9_]*)\M(.*)$} $line - name rest] || $name ni $names} continue
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest - value] || ![is_number $value]} {
            error "$script: $log line $number is not read: $line"
        }
        dict lappend values $name $value
    }
    return $values
}

# Devices of an emitted subcircuit as {name width length}, tiles opened and
# dummies kept
proc read_devices {script folder cell} {
    set devices {}
    set count 0
    foreach line [split [read_whole $script [file join $folder $cell.spice]] \n] {
        if {![string match X* $line]} continue
        incr count

        # Device or tile
        if {[regexp {^(X\S+) .* sky130_fd_pr__[np]fet_01v8 w=(\S+) l=(\S+)$} $line - name width length]} {
            if {![is_number $width] || ![is_number $length]} {
                error "$script: $cell has a device without a size: $line"
            }
            lappend devices [list $name $width $length]
        } elseif {[regexp {^X\S+ .* (\S+)$} $line - child]} {
            lappend devices {*}[read_devices $script $folder $child]
        } else {
            error "$script: $cell has an unread line: $line"
        }
    }

    if {$count == 0} {
        error "$script: $cell has no devices"
    }
    return $devices
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# A simple reStructuredText table with one header row
proc simple_table {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]

    set lines [list $rule]
    foreach row [concat [list $header] $rows] {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}
