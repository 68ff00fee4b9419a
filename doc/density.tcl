# ---------------------------------------------------------------------------
# density.tcl  gate-area density of every signed-off primitive cell
# ---------------------------------------------------------------------------

# Prints the guide's density table from the emitted subcircuits and the
# cell areas of a signoff run: tclsh doc/density.tcl LAYOUT REPORT CELLS.
package require json
source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval density {}

proc density::read_text {path} {
    return [read_whole density $path]
}

# Gate area of a cell's devices in um2, dummies left out, tiles summed
proc density::gate_area {folder cell} {
    set area 0.0
    set devices 0
    foreach line [split [density::read_text [file join $folder $cell.spice]] \n] {
        if {![string match X* $line]} continue
        if {[regexp {^XD\d+ } $line]} continue
        if {[regexp {sky130_fd_pr__[np]fet_01v8 w=(\S+) l=(\S+)$} $line - w l]} {
            if {![string is double -strict $w] || ![string is double -strict $l]} {
                error "density: $cell has a device without a size: $line"
            }
            set area [expr {$area + $w * $l}]
        } elseif {[regexp {^X\S+ .* (\S+)$} $line - child]} {
            set area [expr {$area + [density::gate_area $folder $child]}]
        } else {
            error "density: $cell has an unread line: $line"
        }
        incr devices
    }
    if {$devices == 0} {
        error "density: $cell has no devices"
    }
    return $area
}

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
        set gate [density::gate_area $folder $cell]
        lappend rows [list $cell $gate $area [expr {100.0 * $gate / $area}]]
    }
    return $rows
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
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh doc/density.tcl LAYOUT_FOLDER REPORT_JSON CELL_LIST"
        exit 2
    }
    lassign $argv folder report list
    if {[catch {
        source $list
        puts [density::density_table [density::density_rows $folder $report [lmap call $cells {lindex $call 2}]]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
