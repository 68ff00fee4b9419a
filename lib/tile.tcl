# ---------------------------------------------------------------------------
# tile.tcl  abutted tiles of one primitive with shared ring edges
# ---------------------------------------------------------------------------

proc lombias::tile_defaults {} {
    return [dict create -name tiles -cell "" -columns 2 -rows 1]
}

# Only a primitive's own ring steps the tiles, so a tile is not tiled again.
proc lombias::tile_check {arguments} {
    variable outlines
    set options [options tile [tile_defaults] $arguments]
    check_name tile [dict get $options -name]
    if {![info exists outlines([dict get $options -cell])]} {
        fail tile -cell "'[dict get $options -cell]' is not a primitive drawn in this session; allowed [join [lsort [array names outlines]] {, }], or draw it first"
    }
    foreach option {-columns -rows} {
        check_integer tile $options $option 1 16
    }
    return $options
}

# Tiles step by the ring's outer size less one ring width, so that the rings
# of neighbours lie on each other and stay closed. Each tile's ports become
# NET_K in the top cell, K counted along rows from the lower left; body is one.
proc lombias::tile {args} {
    variable output
    variable pins
    set options [tile_check $args]
    dict with options {}
    set name ${-name}
    set cell ${-cell}

    set source [file join $output $cell.spice]
    set file [open $source]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt $cell (.*)$" $text - ports]} {
        fail tile -cell "$source holds no .subckt $cell"
    }

    new_cell tile $name
    variable outlines
    lassign $outlines($cell) X0 Y0 X1 Y1
    set band [ring_width]
    set pitch_x [expr {$X1 - $X0 - $band}]
    set pitch_y [expr {$Y1 - $Y0 - $band}]

    # Tiles
    set k 0
    set instances {}
    set top_ports {}
    set index 1
    for {set row 0} {$row < ${-rows}} {incr row} {
        for {set column 0} {$column < ${-columns}} {incr column} {
            incr k
            set dx [expr {$column * $pitch_x}]
            set dy [expr {$row * $pitch_y}]
            box values [snap $dx]um [snap $dy]um [snap $dx]um [snap $dy]um
            getcell $cell child 0 0 parent [snap $dx]um [snap $dy]um
            set nets {}
            foreach port $ports {
                if {$port eq "body"} {
                    lappend nets body
                    continue
                }
                lappend nets ${port}_$k
                lappend top_ports ${port}_$k
                lassign [dict get $pins($cell) $port] x0 y0 x1 y1
                pin $name ${port}_$k $index [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
                incr index
            }
            lappend instances [list $k $cell $nets]
        }
    }
    if {"body" in $ports} {
        lassign [dict get $pins($cell) body] x0 y0 x1 y1
        pin $name body $index $x0 $y0 $x1 $y1
        lappend top_ports body
    }
    save [file join $output $name]
    emit [file join $output $name.spice] $name $top_ports {} $instances
    return $name
}
