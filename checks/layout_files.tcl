# ---------------------------------------------------------------------------
# layout_files.tcl  reads Magic layouts and their extractions
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval layout_check {
    variable folders {}
    variable layouts
    array set layouts {}

    # Layout being read
    variable reading
    array set reading {}

    # Extraction records left unread
    variable extraction_records {
        timestamp version tech style scale resistclasses parameters port
        substrate node attr equiv merge cap subcap killnode resist distance use abstract
    }
}

proc layout_check::fail {message} {
    return -code error -errorcode LAYOUT_CHECK $message
}

proc layout_check::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    return [read_whole layout_check $path]
}

proc layout_check::find {cell} {
    variable folders
    foreach folder $folders {
        set path [file join $folder $cell.mag]
        if {[file exists $path]} {
            return $path
        }
    }
    fail "cannot read $cell.mag in [join $folders {, }]"
}

proc layout_check::integers {path number values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            fail "$path line $number has '$value' where a coordinate belongs"
        }
    }
}

# ---------------------------------------------------------------------------
# Layout files
# ---------------------------------------------------------------------------

# Every line must be one that Magic writes and the file must reach its end
# marker, so that a truncated or garbled file stops the check
proc layout_check::read_layout {cell} {
    variable layouts
    variable reading
    if {[info exists layouts($cell)]} {
        return $layouts($cell)
    }
    set path [find $cell]
    set lines [split [read_text $path] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail "$path is not a Magic layout: its first line is '[lindex $lines 0]'"
    }

    # Lines to the end marker
    array set reading [list path $path ports {} uses {} magscale {1 1} paint {} \
                           section "" label "" use {} ended 0]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$reading(ended)} {
            fail "$path line $number follows the end marker"
        }
        read_line $number $line
    }
    if {!$reading(ended)} {
        fail "$path ends before its << end >> marker"
    }

    set layout [dict create path $path ports $reading(ports) uses $reading(uses) \
                    magscale $reading(magscale) paint $reading(paint)]
    set layouts($cell) [rescale $layout]
    return $layouts($cell)
}

proc layout_check::read_line {number line} {
    variable reading
    set path $reading(path)
    set words [regexp -all -inline {\S+} $line]
    set keyword [lindex $words 0]
    switch -- $keyword {
        tech - magscale - timestamp {
            read_header $number $words
        }
        << {
            read_section $number $line
        }
        rect {
            read_rect $number $line $words
        }
        rlabel - flabel {
            read_label $number $line $words
        }
        port {
            read_port $number $words
        }
        use - transform - box {
            read_use $number $line $words
        }
        string {
            if {$reading(section) ne "properties"} {
                fail "$path line $number is not read: $line"
            }
        }
        array - tri {
            fail "$path line $number holds '$keyword', which the check does not read"
        }
        default {
            fail "$path line $number is not read: $line"
        }
    }
}

proc layout_check::read_header {number words} {
    variable reading
    set path $reading(path)
    switch -- [lindex $words 0] {
        tech {
            if {[lindex $words 1] ne [magic::tech name]} {
                fail "$path is drawn in technology '[lindex $words 1]', not the loaded [magic::tech name]"
            }
        }
        magscale {
            integers $path $number [lrange $words 1 2]
            set reading(magscale) [lrange $words 1 2]
        }
        timestamp {
            integers $path $number [lrange $words 1 1]
        }
    }
}

proc layout_check::read_section {number line} {
    variable reading
    if {![regexp {^<< (\S+) >>$} $line - section]} {
        fail "$reading(path) line $number is not read: $line"
    }
    set reading(section) $section
    set reading(ended) [expr {$section eq "end"}]
}

proc layout_check::read_rect {number line words} {
    variable reading
    set path $reading(path)
    if {[llength $words] != 5} {
        fail "$path line $number is not read: $line"
    }
    integers $path $number [lrange $words 1 4]
    if {$reading(section) in {"" labels properties}} {
        fail "$path line $number has a rectangle outside a layer section"
    }
    dict lappend reading(paint) $reading(section) [lrange $words 1 4]
}

proc layout_check::read_label {number line words} {
    variable reading
    set path $reading(path)

    # Sticky flag left out
    set fields [lrange $words 1 end]
    if {[lindex $fields 1] eq "s"} {
        set fields [lreplace $fields 1 1]
    }

    set count [expr {[lindex $words 0] eq "rlabel" ? 7 : 12}]
    if {[llength $fields] < $count} {
        fail "$path line $number is not read: $line"
    }
    integers $path $number [lrange $fields 1 4]
    set reading(label) [join [lrange $fields [expr {$count - 1}] end]]
}

proc layout_check::read_port {number words} {
    variable reading
    set path $reading(path)
    if {$reading(label) eq ""} {
        fail "$path line $number gives a port to no label"
    }
    integers $path $number [lrange $words 1 1]
    if {$reading(label) ni $reading(ports)} {
        lappend reading(ports) $reading(label)
    }
    set reading(label) ""
}

proc layout_check::read_use {number line words} {
    variable reading
    set path $reading(path)
    switch -- [lindex $words 0] {
        use {
            if {[llength $words] < 3} {
                fail "$path line $number is not read: $line"
            }
            set reading(use) [dict create cell [lindex $words 1] id [lindex $words 2] transform {}]
        }
        transform {
            if {$reading(use) eq {} || [llength $words] != 7} {
                fail "$path line $number is not read: $line"
            }
            integers $path $number [lrange $words 1 6]
            dict set reading(use) transform [lrange $words 1 6]
            lappend reading(uses) $reading(use)
            set reading(use) {}
        }
        box {
            integers $path $number [lrange $words 1 4]
        }
    }
}

# Magic saves a cell at the coarsest scale that holds it, so a file's units
# may be a multiple of the internal units that the extraction uses
proc layout_check::rescale {layout} {
    lassign [dict get $layout magscale] a b
    lassign [magic::tech lambda] A B
    if {($B * $a) % ($A * $b)} {
        fail "[dict get $layout path] has magscale $a $b, finer than Magic's internal $A $B"
    }
    set factor [expr {($B * $a) / ($A * $b)}]
    if {$factor == 1} {
        return $layout
    }

    # Paint and use offsets scaled
    set paint [dict create]
    dict for {layer rects} [dict get $layout paint] {
        dict set paint $layer [lmap rect $rects {lmap value $rect {expr {$value * $factor}}}]
    }
    dict set layout paint $paint
    dict set layout uses [lmap use [dict get $layout uses] {
        set transform [dict get $use transform]
        lset transform 2 [expr {[lindex $transform 2] * $factor}]
        lset transform 5 [expr {[lindex $transform 5] * $factor}]
        dict set use transform $transform
    }]
    return $layout
}

# ---------------------------------------------------------------------------
# Extraction files
# ---------------------------------------------------------------------------

proc layout_check::read_extraction {path} {
    variable extraction_records
    set devices {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set words [lmap word $words {string trim $word \"}]
        set keyword [lindex $words 0]
        if {$keyword eq "device"} {
            lappend devices [read_device $path $number $line $words]
        } elseif {$keyword ni $extraction_records} {
            fail "$path line $number is not read: $line"
        }
    }
    return $devices
}

proc layout_check::read_device {path number line words} {
    if {[lindex $words 1] ne "msubckt"} {
        fail "$path line $number is a [lindex $words 1] device, which the check does not read"
    }
    lassign [lrange $words 3 6] x0 y0 x1 y1
    integers $path $number [list $x0 $y0 $x1 $y1]

    # Length and width
    set length ""
    set width ""
    set rest [lrange $words 7 end]
    while {[llength $rest] && [regexp {^(\w+)=(.*)$} [lindex $rest 0] - key value]} {
        if {$key eq "l"} { set length $value }
        if {$key eq "w"} { set width $value }
        set rest [lrange $rest 1 end]
    }
    if {![string is integer -strict $length] || ![string is integer -strict $width]} {
        fail "$path line $number gives no whole length and width: $line"
    }

    # Substrate, then name, length and attributes of the gate and of
    # each diffusion terminal
    set terminals [lrange $rest 1 end]
    if {[llength $terminals] < 6 || [llength $terminals] % 3} {
        fail "$path line $number is not read: $line"
    }
    set nets {}
    foreach {net - -} [lrange $terminals 3 end] {
        lappend nets $net
    }
    return [dict create x $x0 y $y0 length $length width $width gate [lindex $terminals 0] nets $nets]
}
