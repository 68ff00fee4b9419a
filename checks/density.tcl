# ---------------------------------------------------------------------------
# density.tcl  gate-area density table and bar of the primitives
# ---------------------------------------------------------------------------

package require json
source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval density {
    # Bar and cells it holds
    variable floor_percent 40.0
    variable least_fingers 16
    variable least_width   4.0
}

proc density::read_text {path} {
    return [read_whole density $path]
}

# ---------------------------------------------------------------------------
# Gate area
# ---------------------------------------------------------------------------

# Every device but the dummies
proc density::devices {folder cell} {
    set devices {}
    foreach device [read_devices density $folder $cell] {
        lassign $device name width length
        if {[regexp {^XD[0-9_]+$} $name]} continue
        lappend devices [list $width $length]
    }
    return $devices
}

proc density::gate_area {folder cell} {
    return [total_area [devices $folder $cell]]
}

proc density::total_area {devices} {
    set area 0.0
    foreach device $devices {
        lassign $device width length
        set area [expr {$area + $width * $length}]
    }
    return $area
}

proc density::narrowest {devices} {
    set narrowest Inf
    foreach device $devices {
        set narrowest [expr {min($narrowest, [lindex $device 0])}]
    }
    return $narrowest
}

# ---------------------------------------------------------------------------
# Density of each cell
# ---------------------------------------------------------------------------

proc density::density_rows {folder report cells} {
    set figures [figures $report]
    set rows {}
    foreach cell $cells {
        set area [cell_area $figures $report $cell]
        set devices [devices $folder $cell]
        set gate [total_area $devices]
        lappend rows [list $cell $gate $area [expr {100.0 * $gate / $area}] [llength $devices] [narrowest $devices]]
    }
    return $rows
}

proc density::figures {report} {
    set text [read_text $report]
    if {[catch {json::json2dict $text} content] || ![dict exists $content figures]} {
        error "density: $report is not a sign-off report"
    }
    return [dict get $content figures]
}

proc density::cell_area {figures report cell} {
    if {![dict exists $figures $cell.area_um2]} {
        error "density: $report has no $cell.area_um2"
    }
    set area [dict get $figures $cell.area_um2]
    if {![is_number $area] || $area <= 0} {
        error "density: $cell.area_um2 is '$area' in $report"
    }
    return $area
}

# Each cell's call without its name, its area and its density
proc density::density_table {calls rows} {
    set entries {}
    foreach row $rows {
        lassign $row cell gate area density
        set call [lsearch -exact -inline -index 2 $calls $cell]
        lappend entries [list "``$cell``" "``[join [lreplace $call 1 2]]``" [format %.1f $area] [format %.1f $density]]
    }
    return [simple_table {Cell Call "Area (um2)" "Density (%)"} $entries]
}

# ---------------------------------------------------------------------------
# Density bar
# ---------------------------------------------------------------------------

# A listed cell that meets the bar or that the bar no longer holds fails, so
# that the list of misses stays true
proc density::check {rows misses} {
    variable floor_percent
    variable least_fingers
    variable least_width
    set lines {}
    set failures 0

    # Cells the bar holds
    set held {}
    foreach row $rows {
        lassign $row cell gate area density fingers narrowest
        if {$fingers < $least_fingers || $narrowest < $least_width} continue
        lappend held $cell
        set shown [format %.1f $density]
        if {$density >= $floor_percent && [dict exists $misses $cell]} {
            lappend lines "density: $cell $shown% meets the $floor_percent% bar but is listed as a miss"
            incr failures
        } elseif {$density >= $floor_percent} {
            lappend lines "density: $cell $shown% meets the $floor_percent% bar"
        } elseif {[dict exists $misses $cell]} {
            lappend lines "density: $cell $shown% is a listed miss: [dict get $misses $cell]"
        } else {
            lappend lines "density: $cell $shown% is below the $floor_percent% bar"
            incr failures
        }
    }

    # Listed cells no longer held
    foreach cell [dict keys $misses] {
        if {$cell ni $held} {
            lappend lines "density: $cell is listed as a miss but the bar does not hold it"
            incr failures
        }
    }
    return [list $lines $failures]
}

proc density::read_misses {path} {
    set misses {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z]\w*)\s+(\S.*)$} $line - cell reason]} {
            error "density: $path has an unread line: $line"
        }
        dict set misses $cell $reason
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "density.tcl"} {
    set misses ""
    if {[lindex $argv 0] eq "--check"} {
        set misses [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh checks/density.tcl \[--check MISSES\] LAYOUT_FOLDER REPORT_JSON CELL_LIST"
        exit 2
    }
    lassign $argv folder report cell_list

    # Table or bar verdict
    if {[catch {
        source $cell_list
        set rows [density::density_rows $folder $report [lmap call $cells {lindex $call 2}]]
        if {$misses eq ""} {
            puts [density::density_table $cells $rows]
            set failures 0
        } else {
            lassign [density::check $rows [density::read_misses $misses]] lines failures
            puts [join $lines \n]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    exit [expr {$failures > 0}]
}
