# ---------------------------------------------------------------------------
# tables.tcl  bench result tables of the primitive guide
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval tables {}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc tables::read_text {path} {
    return [read_whole tables $path]
}

# Corner names of the specification, in its order
proc tables::corners {limits} {
    set corners {}
    set section ""
    set number 0
    foreach line [split [read_text $limits] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$section eq "corner"} {
                lappend corners [corner_name $limits $start $name]
            }
            set section [expr {$line eq {[[corner]]} ? "corner" : ""}]
            set start $number
            set name ""
        } elseif {$section eq "corner" && [regexp {^name\s*=\s*"([^"]*)"\s*(#.*)?$} $line - value]} {
            set name $value
        }
    }
    if {$section eq "corner"} {
        lappend corners [corner_name $limits $start $name]
    }
    if {![llength $corners]} {
        error "tables: $limits has no \[\[corner\]\]"
    }
    return $corners
}

proc tables::corner_name {limits start name} {
    if {$name eq ""} {
        error "tables: the corner of $limits at line $start has no name"
    }
    return $name
}

# ---------------------------------------------------------------------------
# Bench positions
# ---------------------------------------------------------------------------

proc tables::outputs {cell count {end ""}} {
    set positions {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend positions [list $cell $k $end]
    }
    return $positions
}

# What each printed value belongs to, {cell output end}, in the order that
# each bench prints it. The ends are the cascode bench's headroom in V. Every
# figure that a bench prints is listed, tables or not, so that a log with a
# value too few or too many stops the tables.
proc tables::positions {} {
    set offsets {}
    foreach cell {pair_nfet_small pair_nfet_medium pair_nfet_large
                  pair_pfet_small pair_pfet_medium pair_pfet_large} {
        lappend offsets [list $cell 1 ""]
    }
    lappend offsets {pair_nfet_tiled 1 ""} {pair_nfet_tiled 2 ""}

    set tiled {}
    foreach tile {1 2 3 4} {
        foreach k {1 2} {
            lappend tiled [list mirror_nfet_tiled ${tile}_$k ""]
        }
    }
    set ratios [concat [outputs mirror_nfet_small 2] $tiled [outputs mirror_pfet_small 2] \
                       [outputs mirror_nfet_medium 4] [outputs mirror_pfet_medium 4] \
                       [outputs mirror_pfet_fanout2 2] [outputs mirror_pfet_fanout8 8] \
                       [outputs mirror_nfet_large 2] [outputs mirror_pfet_large 2]]

    set cascodes [concat [outputs cascode_nfet_small 2] [outputs cascode_pfet_small 2] \
                         [outputs cascode_nfet_medium 4] [outputs cascode_pfet_medium 4] \
                         [outputs cascode_pfet_row 4] [outputs cascode_nfet_reference 1] \
                         [outputs cascode_pfet_reference 1] [outputs cascode_nfet_row 4] \
                         [outputs cascode_nfet_large 2] [outputs cascode_pfet_large 2]]
    set references {}
    set drains {}
    foreach end {0.4 1.4} {
        foreach cell {cascode_nfet_small cascode_nfet_medium cascode_nfet_large
                      cascode_pfet_small cascode_pfet_medium cascode_pfet_large} {
            lappend references [list $cell 0 $end]
        }
        lappend references [list cascode_nfet_reference 0 $end] [list cascode_pfet_reference 0 $end]
        set drains [concat $drains [outputs cascode_nfet_small 2 $end] [outputs cascode_nfet_large 2 $end] \
                                   [outputs cascode_nfet_medium 4 $end] [outputs cascode_pfet_small 2 $end] \
                                   [outputs cascode_pfet_large 2 $end] [outputs cascode_pfet_medium 4 $end] \
                                   [outputs cascode_nfet_reference 1 $end] [outputs cascode_pfet_reference 1 $end]]
    }
    set sources [concat [outputs cascode_pfet_medium 4] [outputs cascode_pfet_row 4] [outputs cascode_pfet_reference 1]]

    return [dict create \
        pair    [dict create offset_uv $offsets] \
        mirror  [dict create ratio_error_pct $ratios] \
        cascode [dict create ratio_error_pct $cascodes compliance_pct $cascodes \
                             vds_reference_mv $references vds_offset_mv $drains \
                             source_compliance_pct $sources]]
}

# Every value of a bench at every corner, as records {figure cell output end
# corner value}, corners outermost in the specification's order
proc tables::records {run bench corners} {
    set expected [dict get [positions] $bench]
    set records {}
    foreach corner $corners {
        set log [file join $run spec $bench $corner run.log]
        set values [read_figures tables $log [dict keys $expected]]
        dict for {figure places} $expected {
            set found [dict get $values $figure]
            if {[llength $found] != [llength $places]} {
                error "tables: $log prints [llength $found] $figure, not [llength $places]"
            }
            foreach place $places value $found {
                lassign $place cell output end
                lappend records [list $figure $cell $output $end $corner $value]
            }
        }
    }
    return $records
}

# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------

# Records whose fields equal the given ones, by field name
proc tables::select {records args} {
    set fields {figure 0 cell 1 output 2 end 3 corner 4}
    set chosen {}
    foreach record $records {
        set keep 1
        foreach {field value} $args {
            if {[lindex $record [dict get $fields $field]] ne $value} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend chosen $record
        }
    }
    if {![llength $chosen]} {
        error "tables: no value of $args"
    }
    return $chosen
}

# The largest record, the first of equal ones
proc tables::worst {records} {
    set worst [lindex $records 0]
    foreach record $records {
        if {[lindex $record 5] > [lindex $worst 5]} {
            set worst $record
        }
    }
    return $worst
}

proc tables::span {records} {
    set values [lmap record $records {lindex $record 5}]
    return "[number [tcl::mathfunc::min {*}$values]] to [number [tcl::mathfunc::max {*}$values]]"
}

# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

# Three significant digits, at most three decimals
proc tables::number {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {min(3, max(0, 2 - int(floor(log10(abs($value))))))}]
    return [format %.${decimals}f $value]
}

proc tables::literal {name} {
    return "``$name``"
}

# Cells of the list that a figure holds, in the list's order
proc tables::measured {records figure cells} {
    set held [lmap record [select $records figure $figure] {lindex $record 1}]
    set chosen {}
    foreach cell $cells {
        if {$cell in $held} {
            lappend chosen $cell
        }
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# Worst over every output of a cell, at TT and over the corners
proc tables::worst_table {records figure unit cells} {
    set rows {}
    foreach cell [measured $records $figure $cells] {
        set typical [worst [select $records figure $figure cell $cell corner tt]]
        set worst   [worst [select $records figure $figure cell $cell]]
        lappend rows [list [literal $cell] [number [lindex $typical 5]] [number [lindex $worst 5]] [literal [lindex $worst 4]]]
    }
    return [simple_table [list Cell "TT ($unit)" "Worst ($unit)" Corner] $rows]
}

proc tables::cascode_table {records cells} {
    set rows {}
    foreach cell [measured $records ratio_error_pct $cells] {
        set typical    [worst [select $records figure ratio_error_pct cell $cell corner tt]]
        set ratio      [worst [select $records figure ratio_error_pct cell $cell]]
        set compliance [worst [select $records figure compliance_pct cell $cell]]
        lappend rows [list [literal $cell] [number [lindex $typical 5]] [number [lindex $ratio 5]] [literal [lindex $ratio 4]] \
                           [number [lindex $compliance 5]] [literal [lindex $compliance 4]]]
    }
    return [simple_table {Cell "Ratio, TT (%)" "Ratio, worst (%)" Corner "Compliance, worst (%)" Corner} $rows]
}

# The bias device is two fingers of a bias gate and a cascode gate in
# series, against the reference cascode's fingers in parallel.
proc tables::bias {layout cell} {
    set reference 0.0
    set fingers {}
    foreach device [read_devices tables $layout $cell] {
        lassign $device name w l
        if {[regexp {^XC0_[0-9]+$} $name]} {
            set reference [expr {$reference + $w / $l}]
        } elseif {[regexp {^XB([0-9]+)_([0-9]+)$} $name - finger gate]} {
            dict set fingers $finger $gate [list $w $l]
        }
    }
    if {![llength $fingers] || $reference == 0} {
        error "tables: $cell has no reference cascode and bias device"
    }
    set bias 0.0
    dict for {finger gates} $fingers {
        if {[lsort [dict keys $gates]] ne {1 2}} {
            error "tables: $cell has a bias finger without its two gates"
        }
        lassign [dict get $gates 1] w length
        set bias [expr {$bias + $w / ($length + [lindex [dict get $gates 2] 1])}]
    }
    set first [lindex [dict values $fingers] 0]
    return [list [lindex [dict get $first 1] 1] [expr {$reference / $bias}]]
}

proc tables::bias_table {records layout cells} {
    set rows {}
    foreach cell [measured $records vds_reference_mv $cells] {
        lassign [bias $layout $cell] length ratio
        set typical [select $records figure vds_reference_mv cell $cell corner tt end 0.4]
        lappend rows [list [literal $cell] [format %.3f $length] [format %.1f $ratio] \
                           [number [lindex $typical 0 5]] [span [select $records figure vds_reference_mv cell $cell]]]
    }
    return [simple_table {Cell "Bias gate (um)" "W/L ratio" "Reference VDS, TT (mV)" "Reference VDS, all corners (mV)"} $rows]
}

proc tables::drain_table {records cells} {
    set rows {}
    foreach cell [measured $records vds_offset_mv $cells] {
        lappend rows [list [literal $cell] \
                           [span [select $records figure vds_offset_mv cell $cell corner tt end 0.4]] \
                           [span [select $records figure vds_offset_mv cell $cell corner tt end 1.4]] \
                           [span [select $records figure vds_offset_mv cell $cell]]]
    }
    return [simple_table {Cell "At 0.4 V, TT (mV)" "At 1.4 V, TT (mV)" "All corners (mV)"} $rows]
}

# Every table, each after a comment line that names it
proc tables::tables {layout run calls limits} {
    set cells   [lmap call $calls {lindex $call 2}]
    set corners [corners $limits]
    if {"tt" ni $corners} {
        error "tables: $limits has no corner tt"
    }
    set pair    [records $run pair $corners]
    set mirror  [records $run mirror $corners]
    set cascode [records $run cascode $corners]

    set parts [list \
        pair_offset   [worst_table $pair offset_uv uV $cells] \
        mirror_ratio  [worst_table $mirror ratio_error_pct % $cells] \
        cascode       [cascode_table $cascode $cells] \
        cascode_bias  [bias_table $cascode $layout $cells] \
        cascode_drain [drain_table $cascode $cells]]
    set text {}
    foreach {name table} $parts {
        lappend text ".. tables.tcl $name\n\n$table"
    }
    return [join $text \n\n]
}

if {[info exists argv0] && [file tail $argv0] eq "tables.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh study/primitives/tables.tcl LAYOUT_FOLDER RUN_FOLDER CELL_LIST LIMITS"
        exit 2
    }
    lassign $argv layout run list limits
    if {[catch {
        source $list
        puts [tables::tables $layout $run $cells $limits]
    } message]} {
        puts stderr $message
        exit 1
    }
}
