# ---------------------------------------------------------------------------
# density.tcl  gate-area density of every signed-off primitive cell
# ---------------------------------------------------------------------------

# Prints the guide's density table from the emitted subcircuits and the
# cell areas of a signoff run: tclsh checks/density.tcl LAYOUT REPORT CELLS.
# With --check MISSES it holds the cells to the library's density bar.
package require json
source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval density {}

proc density::read_text {path} {
    return [read_whole density $path]
}

# Bar of the primitive library: every cell of 16 fingers or more, all at
# least 4 um wide, draws its gates at 40% of its area or better.
namespace eval density {
    variable floor_pct     40.0
    variable least_fingers 16
    variable least_width   4.0
}

# Width and length of each device of a cell, dummies left out, tiles opened
proc density::devices {folder cell} {
    set devices {}
    set count 0
    foreach line [split [density::read_text [file join $folder $cell.spice]] \n] {
        if {![string match X* $line]} continue
        incr count
        if {[regexp {^XD[0-9_]+ } $line]} continue
        if {[regexp {sky130_fd_pr__[np]fet_01v8 w=(\S+) l=(\S+)$} $line - w l]} {
            if {![string is double -strict $w] || ![string is double -strict $l]} {
                error "density: $cell has a device without a size: $line"
            }
            lappend devices [list $w $l]
        } elseif {[regexp {^X\S+ .* (\S+)$} $line - child]} {
            set devices [concat $devices [density::devices $folder $child]]
        } else {
            error "density: $cell has an unread line: $line"
        }
    }
    if {$count == 0} {
        error "density: $cell has no devices"
    }
    return $devices
}

proc density::gate_area {folder cell} {
    set area 0.0
    foreach device [density::devices $folder $cell] {
        lassign $device w l
        set area [expr {$area + $w * $l}]
    }
    return $area
}

# Rows of {cell gate area density fingers narrowest}
proc density::density_rows {folder report cells} {
    set figures [dict get [json::json2dict [density::read_text $report]] figures]
    set rows {}
    foreach cell $cells {
        if {![dict exists $figures $cell.area_um2]} {
            error "density: $report has no $cell.area_um2"
        }
        set area [dict get $figures $cell.area_um2]
        if {![string is double -strict $area] || $area <= 0} {
            error "density: $cell.area_um2 is '$area' in $report"
        }
        set devices [density::devices $folder $cell]
        set gate 0.0
        set narrowest Inf
        foreach device $devices {
            lassign $device w l
            set gate [expr {$gate + $w * $l}]
            set narrowest [expr {min($narrowest, $w)}]
        }
        lappend rows [list $cell $gate $area [expr {100.0 * $gate / $area}] [llength $devices] $narrowest]
    }
    return $rows
}

# Lines of the bar's verdict for every cell that it holds, and the count of
# failures. A listed miss stays below the bar without failing, and a listed
# cell that meets the bar or is no longer held fails, so the list stays true.
proc density::check {rows misses} {
    variable floor_pct
    variable least_fingers
    variable least_width
    set lines {}
    set failures 0
    set held {}
    foreach row $rows {
        lassign $row cell gate area density fingers narrowest
        if {$fingers < $least_fingers || $narrowest < $least_width} continue
        lappend held $cell
        set shown [format %.1f $density]
        if {$density >= $floor_pct && [dict exists $misses $cell]} {
            lappend lines "density: $cell $shown% meets the $floor_pct% bar but is listed as a miss"
            incr failures
        } elseif {$density >= $floor_pct} {
            lappend lines "density: $cell $shown% meets the $floor_pct% bar"
        } elseif {[dict exists $misses $cell]} {
            lappend lines "density: $cell $shown% is a listed miss: [dict get $misses $cell]"
        } else {
            lappend lines "density: $cell $shown% is below the $floor_pct% bar"
            incr failures
        }
    }
    foreach cell [dict keys $misses] {
        if {$cell ni $held} {
            lappend lines "density: $cell is listed as a miss but the bar does not hold it"
            incr failures
        }
    }
    return [list $lines $failures]
}

# Listed misses, a cell name and its reason a line, # for comments
proc density::read_misses {path} {
    set misses {}
    foreach line [split [density::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z]\w*)\s+(\S.*)$} $line - cell reason]} {
            error "density: $path has an unread line: $line"
        }
        dict set misses $cell $reason
    }
    return $misses
}

proc density::density_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: 40 20 20 20" "" \
                   "   * - Cell" "     - Gate area (um2)" "     - Cell area (um2)" "     - Density (%)"]
    foreach row $rows {
        lassign $row cell gate area density
        lappend lines "   * - ``$cell``" "     - [format %.1f $gate]" "     - [format %.1f $area]" "     - [format %.1f $density]"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "density.tcl"} {
    set usage "usage: tclsh checks/density.tcl \[--check MISSES\] LAYOUT_FOLDER REPORT_JSON CELL_LIST"
    set misses ""
    if {[lindex $argv 0] eq "--check"} {
        set misses [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 3} {
        puts stderr $usage
        exit 2
    }
    lassign $argv folder report list
    if {[catch {
        source $list
        set rows [density::density_rows $folder $report [lmap call $cells {lindex $call 2}]]
        if {$misses eq ""} {
            puts [density::density_table $rows]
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
