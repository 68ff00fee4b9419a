# ---------------------------------------------------------------------------
# layout.tcl  guard-ring and common-centroid check of primitive layouts
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {files geometry devices} {
    source [file join $here layout_$part.tcl]
}

namespace eval layout_check {
    # Tap within this distance of an instance may close its ring, so that a
    # neighbouring tile's ring counts and a ring around a whole block does not
    variable margin_um 1.0

    # Largest centroid offset
    variable limit_um 0.005

    # Tap layers by device kind
    variable tap_layers {
        nfet {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        pfet {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }
    variable tap_names {nfet {p+ tap in the substrate} pfet {n+ tap in the n-well}}
}

proc layout_check::units {} {
    return [format %.6g [magic::cif scale out]]
}

proc layout_check::reset {} {
    foreach name {layouts bounds flat analyses} {
        variable $name
        array unset $name
    }
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

proc layout_check::extract_cell {path work} {
    set cell [file rootname [file tail $path]]
    file delete -force $work
    file mkdir $work

    # Hierarchy into the work folder
    magic::addpath [file dirname $path]
    if {[catch {magic::load [file rootname $path]} message]} {
        fail "Magic cannot load $path: $message"
    }
    magic::extract path $work
    if {[catch {magic::extract all} message]} {
        fail "Magic cannot extract $cell: $message"
    }
    if {![file exists [file join $work $cell.ext]]} {
        fail "Magic wrote no extraction of $cell into $work"
    }
}

proc layout_check::analyse {cell work} {
    variable analyses
    if {![info exists analyses($cell)]} {
        set layout [read_layout $cell]
        if {[llength [dict get $layout uses]]} {
            fail "primitive $cell holds subcells, whose devices the check does not read"
        }
        set extracted [read_extraction [file join $work $cell.ext]]
        set analyses($cell) [devices $cell $extracted]
    }
    return $analyses($cell)
}

# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

proc layout_check::rings {top child transform devices} {
    set gates [dict create]
    foreach device $devices {
        foreach rect [dict get $device rects] {
            dict lappend gates [dict get $device kind] [place $transform $rect]
        }
    }
    set failures {}
    dict for {kind rects} $gates {
        lappend failures {*}[ring $top $child $transform $kind $rects]
    }
    return $failures
}

proc layout_check::ring {top child transform kind gates} {
    variable margin_um
    variable tap_layers

    # Box around the instance
    set margin [expr {round($margin_um / [units])}]
    lassign [place $transform [bounds $child]] x0 y0 x1 y1
    set box [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]

    # An opening is reported on the outline of the instance's own tap, or of
    # the instance where it draws none
    set own [lmap rect [flatten $child [dict get $tap_layers $kind]] {place $transform $rect}]
    set outline [expr {[llength $own] ? [enclosing $own] : [list $x0 $y0 $x1 $y1]}]
    lassign $outline - outline_bottom - outline_top

    # Tap in the right well
    set wells [clip [flatten $top nwell] $box]
    set taps [clip [flatten $top [dict get $tap_layers $kind]] $box]
    set combine [expr {$kind eq "nfet" ? "subtract" : "intersect"}]
    lassign [bands $box $taps $wells $combine [list $outline_bottom $outline_top]] heights covered
    if {![llength [join $covered]]} {
        return [list [missing_tap $top $box $kind]]
    }

    # Free space reaching a gate
    lassign [reach $box $covered] free reached
    foreach gate $gates {
        if {[touches $gate $heights $free $reached]} {
            return [list [open_ring $kind $gate $outline $heights $free $reached]]
        }
    }
    return {}
}

proc layout_check::missing_tap {top box kind} {
    variable tap_layers
    variable tap_names
    set other [expr {$kind eq "nfet" ? "pfet" : "nfet"}]
    set found [clip [flatten $top [dict get $tap_layers $other]] $box]
    set instead [expr {[llength $found] ? ", only [lindex [dict get $tap_names $other] 0] tap" : ""}]
    return "ring around the $kind devices has no [dict get $tap_names $kind]$instead"
}

proc layout_check::open_ring {kind gate outline heights free reached} {
    variable tap_names
    set name [dict get $tap_names $kind]
    set openings [openings $outline $heights $free $reached]
    if {![llength $openings]} {
        return "ring of $name does not enclose the $kind gate at ([micro [lindex $gate 0]], [micro [lindex $gate 1]]) um"
    }
    lassign [lindex $openings 0] edge from to
    set axis [expr {$edge in {bottom top} ? "x" : "y"}]
    set more [expr {[llength $openings] > 1 ? ", and at [expr {[llength $openings] - 1}] more places" : ""}]
    return "ring of $name is open on the $edge edge at $axis [micro $from] to [micro $to] um$more"
}

# ---------------------------------------------------------------------------
# Common centroids
# ---------------------------------------------------------------------------

proc layout_check::centroid_check {where child devices worst} {
    variable limit_um
    set ports [dict get [read_layout $child] ports]
    set kind [kind $ports]
    set centroids [centroids $devices]
    set failures {}

    # Sides without devices
    foreach side [dict get [roles $kind $ports] required] {
        if {![dict exists $centroids $side]} {
            lappend failures "$kind has no device on side $side"
        }
    }

    # Offsets in the primitive's axes
    lassign [comparisons $kind $centroids $ports] reference others
    foreach side $others {
        if {![dict exists $centroids $side] || ![dict exists $centroids $reference]} continue
        lassign [dict get $centroids $reference] - reference_x reference_y
        lassign [dict get $centroids $side] - side_x side_y
        set dx [expr {($side_x - $reference_x) * [units]}]
        set dy [expr {($side_y - $reference_y) * [units]}]
        set offset [expr {max(abs($dx), abs($dy))}]
        if {![llength $worst] || $offset > [lindex $worst 0]} {
            set worst [list $offset "$side against $reference in $where"]
        }
        if {abs($dx) > $limit_um + 1e-9 || abs($dy) > $limit_um + 1e-9} {
            lappend failures [format "centroid of %s is offset from %s by dx %.2f nm and dy %.2f nm, past %.0f nm; %s at (%.5f, %.5f) um, %s at (%.5f, %.5f) um" \
                $side $reference [expr {$dx * 1e3}] [expr {$dy * 1e3}] [expr {$limit_um * 1e3}] \
                $reference [expr {$reference_x * [units]}] [expr {$reference_y * [units]}] \
                $side [expr {$side_x * [units]}] [expr {$side_y * [units]}]]
        }
    }
    return [list $failures $worst]
}

# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

proc layout_check::check_file {path work} {
    variable folders
    reset
    set cell [file rootname [file tail $path]]
    set folders [list [file dirname $path]]
    set failures {}
    set worst {}
    set count 0

    if {[catch {
        foreach instance [primitives $path $cell $work] {
            lassign $instance where child transform
            if {$child ne $cell} {
                set where "$where ($child)"
            }
            lassign [analyse $child $work] devices problems
            lappend failures {*}[prefixed $where $problems]
            lappend failures {*}[prefixed $where [rings $cell $child $transform $devices]]
            lassign [centroid_check $where $child $devices $worst] problems worst
            lappend failures {*}[prefixed $where $problems]
            incr count
        }
    } message options]} {
        if {[dict get $options -errorcode] ne "LAYOUT_CHECK"} {
            set message "the check stopped: $message"
        }
        lappend failures "$cell: $message"
    }

    return [list $failures [summary $cell $failures $count $worst]]
}

proc layout_check::primitives {path cell work} {
    if {![file exists $path]} {
        fail "cannot read $path"
    }
    set found [instances $cell]
    if {![llength $found]} {
        fail "holds no primitive: no cell has the ports of a pair, a mirror or a cascode mirror"
    }
    extract_cell $path $work
    return $found
}

proc layout_check::prefixed {where problems} {
    return [lmap problem $problems {string cat $where ": " $problem}]
}

proc layout_check::summary {cell failures count worst} {
    if {[llength $failures]} {
        return "$cell: [llength $failures] failure(s)"
    }
    set summary "$cell: $count primitive instance(s), rings closed"
    if {[llength $worst]} {
        append summary [format ", largest centroid offset %.2f nm (%s)" [expr {[lindex $worst 0] * 1e3}] [lindex $worst 1]]
    }
    return $summary
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# Magic renames Tcl's clock to orig_clock, which times each cell here
# unless the unit tests have aliased clock back
proc layout_check::now {} {
    return [expr {[info commands ::clock] ne "" ? [::clock milliseconds] : [::orig_clock milliseconds]}]
}

proc layout_check::run {paths work} {
    if {![llength $paths]} {
        puts "FAIL layout check: no layout files given"
        return 1
    }

    # Lines of failures and cells
    set total 0
    foreach path $paths {
        set start [now]
        set cell [file rootname [file tail $path]]
        lassign [check_file $path [file join $work $cell]] failures summary
        foreach line $failures {
            puts "FAIL $line"
        }
        set seconds [expr {([now] - $start) / 1000.0}]
        puts [format "%s %s, %.2f s" [expr {[llength $failures] ? "fail" : "pass"}] $summary $seconds]
        incr total [llength $failures]
    }
    puts "layout check: [llength $paths] cell(s), $total failure(s)"
    return $total
}

# Magic passes a script no arguments, so the files come from the environment
if {[info exists ::env(LAYOUT_CHECK_FILES)]} {
    set work [expr {[info exists ::env(LAYOUT_CHECK_WORK)] ? $::env(LAYOUT_CHECK_WORK) : "build/layout_check"}]
    set failures [layout_check::run $::env(LAYOUT_CHECK_FILES) [file normalize $work]]
    if {$failures} {
        exit 1
    }
    quit -noprompt
}
