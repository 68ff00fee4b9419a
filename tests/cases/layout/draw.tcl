# ---------------------------------------------------------------------------
# draw.tcl  hand-drawn test layouts of the layout check
# ---------------------------------------------------------------------------

# A case script sources this file and draws one cell into the folder named
# by LAYOUT_CASES, or beside itself. The fingers are bare diffusion crossed
# by poly, labelled on each piece, and the rings are tap alone: the check
# reads only gates, diffusion nets, tap and n-well.
namespace eval sketch {
    variable here [file dirname [file normalize [info script]]]
    variable output [expr {[info exists ::env(LAYOUT_CASES)] ? $::env(LAYOUT_CASES) : $here}]

    variable pitch     1.4
    variable length    0.5
    variable width     1.0
    variable overhang  0.3
    variable endcap    0.15
    variable ring_gap  0.6
    variable band      0.4

    # Drain, gate and source nets of each letter of a pattern
    variable roles {
        A {drain_a  gate_a source_a}
        B {drain_b  gate_b source_b}
        D {source_a source_a source_a}
        I {input    input  source}
        O {output_1 input  source}
        P {output_2 input  source}
        E {source   source source}
    }
    variable diffusion {nfet ndiff pfet pdiff}
}

proc sketch::paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    magic::paint $layer
}

proc sketch::pin {net layer x0 y0 x1 y1} {
    if {$net eq ""} return
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

proc sketch::start {name} {
    variable output
    file mkdir $output
    addpath $output
    if {$name in [cellname list allcells]} {
        cellname delete $name
    }
    file delete -force [file join $output $name.mag]
    load $name -silent
}

# The saved cell names the script that drew it, which make layout-cases runs.
proc sketch::finish {name} {
    variable output
    property drawn_by tests/cases/layout/[file tail [info script]]
    save [file join $output $name]
}

proc sketch::place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# One finger with its gate's lower-left corner at (x, y), its source on the
# left and its drain on the right
proc sketch::finger {type x y drain gate source {size ""}} {
    variable length
    variable overhang
    variable endcap
    variable diffusion
    variable width
    set wide [expr {$size eq "" ? $width : $size}]
    set layer [dict get $diffusion $type]
    set x1 [expr {$x + $length}]
    set y1 [expr {$y + $wide}]
    set middle [expr {$y + $wide / 2.0}]
    paint $layer [expr {$x - $overhang}] $y [expr {$x1 + $overhang}] $y1
    paint poly $x [expr {$y - $endcap}] $x1 [expr {$y1 + $endcap}]
    pin $source $layer [expr {$x - $overhang}] [expr {$middle - 0.05}] [expr {$x - 0.2}] [expr {$middle + 0.05}]
    pin $drain  $layer [expr {$x1 + 0.2}] [expr {$middle - 0.05}] [expr {$x1 + $overhang}] [expr {$middle + 0.05}]
    pin $gate   poly $x $y1 $x1 [expr {$y1 + $endcap}]
}

# A row of equal fingers, one for each letter of the pattern
proc sketch::row {type pattern} {
    variable pitch
    variable roles
    set x 0.0
    foreach letter [split $pattern ""] {
        finger $type $x 0 {*}[dict get $roles $letter]
        set x [expr {$x + $pitch}]
    }
}

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

# Inner box around a row of COUNT fingers
proc sketch::inner {count} {
    variable pitch
    variable length
    variable width
    variable ring_gap
    set x1 [expr {($count - 1) * $pitch + $length + $ring_gap}]
    return [list -$ring_gap [expr {-$ring_gap + 0.15}] $x1 [expr {$width + $ring_gap - 0.15}]]
}

# Tap of one layer round a row of COUNT fingers, on the sides listed
proc sketch::ring {layer count {sides {bottom top left right}}} {
    variable band
    lassign [inner $count] x0 y0 x1 y1
    set X0 [expr {$x0 - $band}]
    set Y0 [expr {$y0 - $band}]
    set X1 [expr {$x1 + $band}]
    set Y1 [expr {$y1 + $band}]
    set boxes [dict create \
        bottom [list $X0 $Y0 $X1 $y0] \
        top    [list $X0 $y1 $X1 $Y1] \
        left   [list $X0 $Y0 $x0 $Y1] \
        right  [list $x1 $Y0 $X1 $Y1]]
    foreach side $sides {
        paint $layer {*}[dict get $boxes $side]
    }
    return [list $X0 $Y0 $X1 $Y1]
}

proc sketch::cut {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

# ---------------------------------------------------------------------------
# Centroids near the limit
# ---------------------------------------------------------------------------

# Fingers DBABABD of one length. The outer B fingers are OUTER um wide and
# the centre one CENTRE um wide, all centred on one height, so that A and B
# share a centroid. Moving the centre B finger by 10 nm along AXIS moves B's
# centroid by 10 nm x CENTRE / (2 OUTER + CENTRE).
proc sketch::near_limit {outer centre axis} {
    variable pitch
    variable width
    variable roles
    set x 0.0
    foreach letter {D B A B A B D} index {0 1 2 3 4 5 6} {
        set left $x
        set bottom 0.0
        set size ""
        if {$letter eq "B"} {
            set size [expr {$index == 3 ? $centre : $outer}]
            set bottom [expr {($width - $size) / 2.0}]
            if {$index == 3 && $axis eq "x"} {
                set left [expr {$left + 0.01}]
            }
            if {$index == 3 && $axis eq "y"} {
                set bottom [expr {$bottom + 0.01}]
            }
        }
        finger nfet [format %.3f $left] [format %.3f $bottom] {*}[dict get $roles $letter] $size
        set x [expr {$x + $pitch}]
    }
}

# Fingers EIOPPOIE of a two-output mirror, with the first finger of one
# output moved 5 nm right, which moves that output's centroid by 2.5 nm
proc sketch::mirror_shifted {moved} {
    variable pitch
    variable roles
    set x 0.0
    set shifted 0
    foreach letter [split EIOPPOIE ""] {
        set left $x
        if {$letter eq $moved && !$shifted} {
            set left [expr {$x + 0.005}]
            set shifted 1
        }
        finger nfet [format %.3f $left] 0 {*}[dict get $roles $letter]
        set x [expr {$x + $pitch}]
    }
}
