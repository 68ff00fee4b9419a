# ---------------------------------------------------------------------------
# pair.test  pair generator options, emitter and variant list
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set good {-name pair_case -type nfet -w 1 -l 0.5 -fingers 2 -pattern ABBA}

# Runs the generator into an empty folder: {error message, files written}
proc attempt {arguments} {
    set folder [makeDirectory attempt]
    set saved $lombias::output
    set lombias::output $folder
    set failed [catch {lombias::pair {*}$arguments} message]
    set written [glob -nocomplain -tails -directory $folder *]
    set lombias::output $saved
    removeDirectory attempt
    return [list [expr {$failed ? $message : ""}] $written]
}

proc with {arguments args} {
    set options [dict create {*}$arguments]
    foreach {key value} $args {
        dict set options $key $value
    }
    return $options
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# ---------------------------------------------------------------------------
# Bad options
# ---------------------------------------------------------------------------

# Each bad value stops the generator with one line naming the option, and no file is written.
foreach {case option value pattern} {
    width_under_minimum   -w       0.415   {pair -w: 0.415 is outside 0.42 to 1010.0 um*}
    width_off_grid        -w       1.003   {pair -w: 1.003 is off the 0.005 um grid*}
    width_garbled         -w       1,5     {pair -w: '1,5' is not a number*}
    length_under_minimum  -l       0.145   {pair -l: 0.145 is outside 0.15 to 20.2 um*}
    length_over_maximum   -l       20.205  {pair -l: 20.205 is outside 0.15 to 20.2 um*}
    length_off_grid       -l       0.502   {pair -l: 0.502 is off the 0.005 um grid*}
    zero_fingers          -fingers 0       {pair -fingers: '0' is not allowed; allowed an integer from 1 to 200}
    fingers_not_divided   -fingers 3       {pair -fingers: 3 fingers do not divide among 2 A units*}
    zero_dummies          -dummies 0       {pair -dummies: '0' is not allowed; allowed an integer from 1 to 8}
    a_left_of_b           -pattern AABB    {pair -pattern: 'AABB' is unbalanced: A and B have different centroids in x*}
    b_left_of_a           -pattern BBAA    {pair -pattern: 'BBAA' is unbalanced: A and B have different centroids in x*}
    a_below_b             -pattern AAAA/BBBB {pair -pattern: 'AAAA/BBBB' is unbalanced: A and B have different centroids in y*}
    b_below_a             -pattern BBBB/AAAA {pair -pattern: 'BBBB/AAAA' is unbalanced: A and B have different centroids in y*}
    ratio_a_left          -pattern ABBBBB  {pair -pattern: 'ABBBBB' has 1 A and 5 B*}
    unequal_rows          -pattern ABBA/BA {pair -pattern: 'ABBA/BA' has rows of unequal length*}
    garbled_pattern       -pattern ABXA    {pair -pattern: 'ABXA' is not allowed*}
    three_rows            -pattern AB/BA/AB {pair -pattern: 'AB/BA/AB' is not allowed*}
    ratio_against_pattern -ratio   4       {pair -pattern: 'ABBA' has 2 A and 2 B; allowed B = 4 x A*}
    zero_ratio            -ratio   0       {pair -ratio: '0' is not allowed*}
    unknown_type          -type    nokit   {pair -type: 'nokit' is not allowed; allowed nfet or pfet}
    bad_name              -name    2pair   {pair -name: '2pair' is not a cell name*}
    ring_left_out         -ring    0       {pair -ring: is not an option*}
} {
    test pair-bad-$case "$option $value is refused in one line and writes nothing" -body {
        lassign [attempt [with $good $option $value]] message written
        list [string match $pattern $message] [string first "\n" $message] $written
    } -result {1 -1 {}}
}

test pair-bad-unknown-option "an unknown option is refused" -body {
    lassign [attempt [concat $good -width 2]] message written
    list [string match {pair -width: is not an option*} $message] $written
} -result {1 {}}

test pair-bad-missing-value "an option without a value is refused" -body {
    lassign [attempt [concat $good -w]] message written
    list [string match {pair -w: has no value*} $message] $written
} -result {1 {}}

test pair-bad-value-skipped "an option followed by another option is named" -body {
    lassign [attempt {-name pair_case -w -l 0.5}] message written
    list [string match {pair -w: has no value*} $message] $written
} -result {1 {}}

# ---------------------------------------------------------------------------
# Limits met exactly
# ---------------------------------------------------------------------------

foreach {case option value} {
    width_at_minimum  -w 0.42
    length_at_minimum -l 0.15
    length_at_maximum -l 20.2
} {
    test pair-edge-$case "$option $value is accepted" -body {
        dict size [lombias::pair_check [with $good $option $value]]
    } -result 8
}

test pair-edge-ratio "a 1:4 common-centroid pattern is accepted" -body {
    lombias::check_pattern [with $good -pattern BBABBBBABB -ratio 4]
} -result {BBABBBBABB}

foreach {case pattern} {a_left_of_centre ABBBB b_left_of_centre BBBBA} {
    test pair-bad-ratio-$case "the 1:4 pattern $pattern is unbalanced in x" -body {
        lassign [attempt [with $good -pattern $pattern -ratio 4 -fingers 1]] message written
        list [string match "pair -pattern: '$pattern' is unbalanced: A and B have different centroids in x*" $message] $written
    } -result {1 {}}
}

# ---------------------------------------------------------------------------
# Latch-up reach of the ring
# ---------------------------------------------------------------------------

# Reach of the planned cell, without drawing it
proc reach {arguments} {
    set options [lombias::pair_check $arguments]
    list [catch {lombias::lay_out pair [lombias::pair_plan $options] -w "narrower fingers or one row"} message] $message
}

# A long single row is bound by its height, a short one by its length.
foreach {case arguments result} {
    row_height_inside  {-w 27.8  -fingers 40} 0
    row_height_past    {-w 27.85 -fingers 40} 1
    rows_inside        {-type pfet -w 13.92  -fingers 40 -pattern ABBA/BAAB} 0
    rows_past          {-type pfet -w 13.925 -fingers 40 -pattern ABBA/BAAB} 1
    short_row_inside   {-w 30 -fingers 2} 0
} {
    test pair-reach-$case "$arguments is [expr {$result ? {refused} : {accepted}}] by the ring's reach" -body {
        lindex [reach [with $good {*}$arguments]] 0
    } -result $result
}

test pair-reach-message "a call past the reach names the distance and the rule" -body {
    lindex [reach [with $good -w 27.85 -fingers 40]] 1
} -result {pair -w: 27.85 um fingers in 1 row(s) put diffusion 14.915 um from the ring's tap contact, past the 14.915 um of LU.2 and LU.3; allowed narrower fingers or one row}

foreach {case a b size result} {
    left_of_middle    1 2 10 2
    right_of_middle   8 9 10 2
    across_middle     4 6 10 5.0
} {
    test pair-span-$case "the farthest point of $a to $b lies $result from the ends of 0 to $size" -body {
        lombias::span_reach $a $b $size
    } -result $result
}

# ---------------------------------------------------------------------------
# Emitter
# ---------------------------------------------------------------------------

test pair-emit "the subcircuit of a known case equals the expected netlist" -body {
    set folder [makeDirectory emit]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair {*}$good
    set lombias::output $saved
    string equal [read_text [file join $folder pair_case.spice]] [read_text [file join $::root tests cases pair_expected.spice]]
} -cleanup {
    removeDirectory emit
} -result 1

test pair-emit-ratio "a 1:2 pfet pair with minimum devices equals its expected netlist" -body {
    set folder [makeDirectory emit]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_ratio_case -type pfet -w 0.42 -l 0.15 -fingers 1 -ratio 2 -pattern BAB
    set lombias::output $saved
    string equal [read_text [file join $folder pair_ratio_case.spice]] [read_text [file join $::root tests cases pair_ratio_expected.spice]]
} -cleanup {
    removeDirectory emit
} -result 1

# ---------------------------------------------------------------------------
# Variant list
# ---------------------------------------------------------------------------

foreach config {signoff/primitives.toml tests/cases/r9.toml} {
    test pair-variants-[file rootname [file tail $config]] "$config lists the cells of cells/primitives.tcl in order" -body {
        source [file join $::root cells primitives.tcl]
        set listed [lmap call $cells {lindex $call 2}]
        regexp {cells = \[([^\]]*)\]} [read_text [file join $::root $config]] - block
        set configured [regexp -all -inline {[A-Za-z0-9_]+} $block]
        expr {$listed eq $configured ? "equal" : "$listed != $configured"}
    } -result equal
}

# ---------------------------------------------------------------------------
# Drawing again in one session
# ---------------------------------------------------------------------------

test pair-redraw "a cell drawn again in the session is saved again" -body {
    set folder [makeDirectory redraw]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_redraw -fingers 2
    set first [file size [file join $folder pair_redraw.mag]]
    lombias::pair -name pair_redraw -fingers 4
    set lombias::output $saved
    list [expr {[file size [file join $folder pair_redraw.mag]] > $first}] \
        [regexp -all {\nXA} [read_text [file join $folder pair_redraw.spice]]]
} -cleanup {
    removeDirectory redraw
} -result {1 4}

test pair-redraw-tiled "a new cell under the name of a tile's ring-less copy is refused" -body {
    set folder [makeDirectory redraw]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_under_tile -fingers 2
    lombias::tile -name tiles_over_pair -cell pair_under_tile -columns 2
    set copy [read_text [file join $folder tiles_over_pair_inner.mag]]
    set failed [catch {lombias::pair -name tiles_over_pair_inner -fingers 4} message]
    set lombias::output $saved
    list $failed [string match {pair -name: tiles_over_pair_inner is used by a tile drawn in this session*} $message] \
        [string equal $copy [read_text [file join $folder tiles_over_pair_inner.mag]]] \
        [file exists [file join $folder tiles_over_pair_inner.spice]]
} -cleanup {
    removeDirectory redraw
} -result {1 1 1 0}

# Width of a cell as Magic holds it in the session
proc cell_width {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x0 - x1
    return [expr {$x1 - $x0}]
}

test pair-redraw-after-tile "a cell drawn again after a tile of it leaves the tile's copy as it was" -body {
    set folder [makeDirectory redraw]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_under_tile -fingers 2
    lombias::tile -name tiles_over_pair -cell pair_under_tile -columns 2
    set copy  [read_text [file join $folder tiles_over_pair_inner.mag]]
    set width [cell_width tiles_over_pair_inner]
    lombias::pair -name pair_under_tile -fingers 4
    set lombias::output $saved
    list [regexp -all {\nXA} [read_text [file join $folder pair_under_tile.spice]]] \
        [string equal $copy [read_text [file join $folder tiles_over_pair_inner.mag]]] \
        [expr {[cell_width tiles_over_pair_inner] == $width}] \
        [expr {[cell_width pair_under_tile] > $width}]
} -cleanup {
    removeDirectory redraw
} -result {4 1 1 1}

test tile-bad-tile "a tile of a tile is refused" -body {
    set folder [makeDirectory tiles]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_in_tile -fingers 2
    lombias::tile -name tiles_once -cell pair_in_tile -columns 2
    set failed [catch {lombias::tile -name tiles_twice -cell tiles_once} message]
    set lombias::output $saved
    list $failed [string match {tile -cell: 'tiles_once' is not a primitive drawn in this session*} $message]
} -cleanup {
    removeDirectory tiles
} -result {1 1}

test tile-bad-tile-reason "a tile of a tile is refused because only a primitive's own ring steps the tiles" -body {
    set folder [makeDirectory tiles]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_in_tile -fingers 2
    lombias::tile -name tiles_once -cell pair_in_tile -columns 2
    set failed [catch {lombias::tile -name tiles_twice -cell tiles_once} message result]
    set lombias::output $saved
    list $failed [dict get $result -errorcode] $message [file exists [file join $folder tiles_twice.mag]]
} -cleanup {
    removeDirectory tiles
} -result [list 1 {LOMBIAS -cell} "tile -cell: 'tiles_once' is not a primitive drawn in this session but a tile, and a tile cannot be tiled, because only a primitive's own ring steps the tiles; allowed -cell pair_in_tile with more -columns or -rows" 0]

test tile-bad-tile-renamed "a tile drawn under the name of a primitive is refused as a tile" -body {
    set folder [makeDirectory tiles]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_in_tile -fingers 2
    lombias::pair -name pair_renamed -fingers 2
    lombias::tile -name pair_renamed -cell pair_in_tile -columns 2
    set failed [catch {lombias::tile -name tiles_twice -cell pair_renamed} message result]
    set lombias::output $saved
    list $failed [dict get $result -errorcode] $message
} -cleanup {
    removeDirectory tiles
} -result [list 1 {LOMBIAS -cell} "tile -cell: 'pair_renamed' is not a primitive drawn in this session but a tile, and a tile cannot be tiled, because only a primitive's own ring steps the tiles; allowed -cell pair_in_tile with more -columns or -rows"]

test tile-bad-cell "a tile of a cell not drawn in the run is refused" -body {
    list [catch {lombias::tile -name tiles_case -cell nokit_pair} message] [string match {tile -cell: 'nokit_pair' is not a primitive drawn in this session*} $message]
} -result {1 1}

# The cell under the copy's name is a primitive, or a tile.
foreach {case first} {
    primitive {lombias::pair -name tiles_named_inner -fingers 2}
    tile      {lombias::tile -name tiles_named_inner -cell pair_in_tile}
} {
    test tile-bad-copy-$case "a tile whose copy would take the name of a $case is refused" -body {
        set folder [makeDirectory tiles]
        set saved $lombias::output
        set lombias::output $folder
        lombias::pair -name pair_in_tile -fingers 2
        {*}$first
        set before [read_text [file join $folder tiles_named_inner.mag]]
        set failed [catch {lombias::tile -name tiles_named -cell pair_in_tile} message]
        set lombias::output $saved
        list $failed [string match {tile -name: 'tiles_named' would draw its copy over the cell tiles_named_inner of this session*} $message] \
            [string equal $before [read_text [file join $folder tiles_named_inner.mag]]] \
            [file exists [file join $folder tiles_named.mag]]
    } -cleanup {
        removeDirectory tiles
    } -result {1 1 1 0}
}

# ---------------------------------------------------------------------------
# Tile rings and copies
# ---------------------------------------------------------------------------

# Tap section and copy n-well of each polarity
foreach {type tap well} {nfet psubdiff 0 pfet nsubdiff 1} {
    test tile-ring-$type "a $type tile paints the ring in its own cell and its copy draws no tap" -body {
        set folder [makeDirectory tiles]
        set saved $lombias::output
        set lombias::output $folder
        lombias::pair -name pair_ring_$type -type $type -fingers 2
        lombias::tile -name tiles_ring_$type -cell pair_ring_$type -columns 2 -rows 2
        set lombias::output $saved
        set tile [read_text [file join $folder tiles_ring_$type.mag]]
        set copy [read_text [file join $folder tiles_ring_${type}_inner.mag]]
        list [regexp -all {\nuse \S+} $tile] [regexp -all "\nuse tiles_ring_${type}_inner " $tile] \
            [regexp "<< $tap >>" $tile] [regexp "<< ${tap}cont >>" $tile] \
            [regexp "<< ${tap}(cont)? >>" $copy] [regexp {<< nwell >>} $copy]
    } -cleanup {
        removeDirectory tiles
    } -result [list 4 4 1 1 0 $well]
}

test tile-copies "two tiles of one cell each draw their own copy, and neither redraws the other's" -body {
    set folder [makeDirectory tiles]
    set saved $lombias::output
    set lombias::output $folder
    lombias::pair -name pair_twice -fingers 2
    lombias::tile -name tiles_first -cell pair_twice -columns 2
    lombias::tile -name tiles_second -cell pair_twice -rows 2 -columns 1
    set second [read_text [file join $folder tiles_second_inner.mag]]
    lombias::tile -name tiles_first -cell pair_twice -columns 3
    set lombias::output $saved
    set first [read_text [file join $folder tiles_first.mag]]
    list [regexp -all {\nuse tiles_first_inner } $first] [regexp -all {\nuse \S+} $first] \
        [regexp -all {\nuse tiles_second_inner } [read_text [file join $folder tiles_second.mag]]] \
        [string equal $second [read_text [file join $folder tiles_second_inner.mag]]]
} -cleanup {
    removeDirectory tiles
} -result {3 3 2 1}

cleanupTests
