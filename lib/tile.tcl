# ---------------------------------------------------------------------------
# tile.tcl  abutted tiles of one primitive inside one ring
# ---------------------------------------------------------------------------

proc lombias::tile_defaults {} {
    return [dict create -name tiles -cell "" -columns 2 -rows 1]
}

# ---------------------------------------------------------------------------
# Option checks
# ---------------------------------------------------------------------------

proc lombias::tile_check {arguments} {
    variable outlines
    variable tiles
    set options [options tile [tile_defaults] $arguments]
    set name    [dict get $options -name]
    set cell    [dict get $options -cell]
    check_name tile $name

    # A primitive of this session
    if {![info exists outlines($cell)] && [info exists tiles($cell)]} {
        fail tile -cell "'$cell' is not a primitive drawn in this session but a tile, and a tile cannot be tiled, because only a primitive's own ring steps the tiles; allowed -cell $tiles($cell) with more -columns or -rows"
    }
    if {![info exists outlines($cell)]} {
        fail tile -cell "'$cell' is not a primitive drawn in this session; allowed [join [lsort [array names outlines]] {, }], or draw it first"
    }

    # Free name for the copy
    set copy [copy_name $name]
    if {[info exists outlines($copy)] || [info exists tiles($copy)]} {
        fail tile -name "'$name' would draw its copy over the cell $copy of this session; allowed another name"
    }

    foreach option {-columns -rows} {
        check_integer tile $options $option 1 16
    }
    return $options
}

proc lombias::copy_name {tile} {
    return ${tile}_inner
}

# ---------------------------------------------------------------------------
# Copies and pins
# ---------------------------------------------------------------------------

# Ring-less copy of a primitive
proc lombias::tile_copy {cell name} {
    variable output
    variable planned
    set layout $planned($cell)
    dict set layout name $name
    new_cell tile $name
    set layout [draw_rows $layout]
    port_pins $layout [draw_routes $layout]

    # N-well over a pfet copy's inside, so that no device of the copy alone
    # stands outside n-well
    if {[dict get $layout type] eq "pfet"} {
        paint nwell 0 0 [dict get $layout inner_right] [dict get $layout inner_top]
    }
    save [file join $output $name]
}

proc lombias::tile_ports {cell} {
    variable output
    set source [file join $output $cell.spice]
    set file [open $source]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt $cell (.*)$" $text - ports]} {
        fail tile -cell "$source holds no .subckt $cell"
    }
    return $ports
}

proc lombias::place_copies {cell copy columns rows} {
    variable outlines
    variable planned

    # Steps of the ring's outer size less one ring width, so that neighbours
    # share one ring edge
    lassign $outlines($cell) left bottom right top
    set ring        [ring_width]
    set pitch_x     [expr {$right - $left - $ring}]
    set pitch_y     [expr {$top - $bottom - $ring}]
    set inner_right [dict get $planned($cell) inner_right]
    set inner_top   [dict get $planned($cell) inner_top]

    # Copies, rows from the bottom
    set offsets {}
    set inners  {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set dx [expr {$column * $pitch_x}]
            set dy [expr {$row * $pitch_y}]
            box values [snap $dx]um [snap $dy]um [snap $dx]um [snap $dy]um
            getcell $copy child 0 0 parent [snap $dx]um [snap $dy]um
            lappend offsets [list $dx $dy]
            lappend inners  [list $dx $dy [expr {$dx + $inner_right}] [expr {$dy + $inner_top}]]
        }
    }
    return [list $offsets $inners]
}

# Ports NET_K of copy K
proc lombias::tile_pins {name cell ports offsets outline} {
    variable pins
    set instances {}
    set top_ports {}
    set index 1
    set k 0
    foreach offset $offsets {
        lassign $offset dx dy
        incr k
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

    # One body for all copies
    if {"body" in $ports} {
        body_pin $name $index $outline
        lappend top_ports body
    }
    return [list $top_ports $instances]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc lombias::tile {args} {
    variable output
    variable planned
    variable outlines
    variable tiles
    set options [tile_check $args]
    dict with options {}
    set name  ${-name}
    set cell  ${-cell}
    set copy  [copy_name $name]
    set ports [tile_ports $cell]

    # Old tile first, which frees its copy to be drawn again
    new_cell tile $name
    tile_copy $cell $copy
    load $name -silent
    lassign [place_copies $cell $copy ${-columns} ${-rows}] offsets inners

    # Ring in the tile itself, so that no layer of it lies in two subcells,
    # and before the labels, because Magic adjusts every label after each paint
    set outers  [rings [dict get $planned($cell) type] $inners]
    set outline [concat [lrange [lindex $outers 0] 0 1] [lrange [lindex $outers end] 2 3]]
    lassign [tile_pins $name $cell $ports $offsets $outline] top_ports instances

    # Cell and subcircuit
    save [file join $output $name]
    emit [file join $output $name.spice] $name $top_ports {} $instances

    # Name no longer a primitive
    unset -nocomplain outlines($name)
    set tiles($name) $cell
    return $name
}
