# ---------------------------------------------------------------------------
# cascode.test  cascode mirror options, row plan and emitter
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set good {-name cascode_case -type nfet -w 1 -l 1 -lc 0.5 -fingers 4 -outputs 2}

proc attempt {arguments} {
    set folder [makeDirectory attempt]
    set saved $lombias::output
    set lombias::output $folder
    set failed [catch {lombias::cascode {*}$arguments} message]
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

foreach {case option value pattern} {
    zero_outputs            -outputs   0      {cascode -outputs: '0' is not allowed; allowed an integer from 1 to 64}
    outputs_over_maximum    -outputs   65     {cascode -outputs: '65' is not allowed*}
    outputs_garbled         -outputs   two    {cascode -outputs: 'two' is not allowed*}
    reference_two           -reference 2      {cascode -reference: '2' is not allowed; allowed an integer from 0 to 1}
    reference_garbled       -reference yes    {cascode -reference: 'yes' is not allowed*}
    fingers_not_four        -fingers   6      {cascode -fingers: 6 fingers is no multiple of 4*}
    zero_fingers            -fingers   0      {cascode -fingers: '0' is not allowed*}
    fingers_over_maximum    -fingers   204    {cascode -fingers: '204' is not allowed*}
    zero_dummies            -dummies   0      {cascode -dummies: '0' is not allowed*}
    dummies_over_maximum    -dummies   9      {cascode -dummies: '9' is not allowed*}
    width_under_minimum     -w         0.415  {cascode -w: 0.415 is outside 0.42 to 1010.0 um*}
    width_off_grid          -w         1.003  {cascode -w: 1.003 is off the 0.005 um grid*}
    length_over_maximum     -l         20.205 {cascode -l: 20.205 is outside 0.15 to 20.2 um*}
    cascode_under_minimum   -lc        0.145  {cascode -lc: 0.145 is outside 0.15 to 20.2 um*}
    cascode_off_grid        -lc        0.503  {cascode -lc: 0.503 is off the 0.005 um grid*}
    cascode_garbled         -lc        0,5    {cascode -lc: '0,5' is not a number*}
    cascode_width_given     -wc        1      {cascode -wc: is not an option*}
    unknown_type            -type      nokit  {cascode -type: 'nokit' is not allowed; allowed nfet or pfet}
    bad_name                -name      2c     {cascode -name: '2c' is not a cell name*}
} {
    test cascode-bad-$case "$option $value is refused in one line and writes nothing" -body {
        lassign [attempt [with $good $option $value]] message written
        list [string match $pattern $message] [string first "\n" $message] $written
    } -result {1 -1 {}}
}

test cascode-bad-missing-value "an option without a value is refused" -body {
    lassign [attempt [concat $good -lc]] message written
    list [string match {cascode -lc: has no value*} $message] $written
} -result {1 {}}

# With 4 fingers the bias gate is 14 times -lc, so -lc 1.45 needs 20.3 um
# against the 20.2 um of the longest bin.
test cascode-bad-bias "a bias gate longer than every model bin is refused in one line" -body {
    lassign [attempt [with $good -lc 1.45]] message written
    list [string match {cascode -fingers: 4 fingers with -lc 1.45 need a bias gate 20.300 um long, for a bias device with 1/30 of the reference cascode's W/L, and no model bin of sky130_fd_pr__nfet_01v8 holds w 1 at that length; allowed more fingers or a shorter -lc} $message] [string first "\n" $message] $written
} -result {1 -1 {}}

test cascode-bad-reach "fingers too wide for the ring's reach name -w" -body {
    lassign [attempt [with $good -w 40 -fingers 40]] message written
    list [string match {cascode -w: 40 um fingers in 1 row(s) * past the 14.915 um of LU.2 and LU.3; allowed narrower fingers} $message] $written
} -result {1 {}}

# ---------------------------------------------------------------------------
# Limits met exactly
# ---------------------------------------------------------------------------

foreach {case arguments} {
    one_output       {-outputs 1}
    most_outputs     {-outputs 64}
    no_reference     {-reference 0}
    most_fingers     {-fingers 200}
    shortest_cascode {-lc 0.15}
    longest_bias     {-lc 1.44}
    no_bias          {-lc 1.45 -reference 0}
} {
    test cascode-edge-$case "$arguments is accepted" -body {
        dict size [lombias::cascode_check [with $good {*}$arguments]]
    } -result 9
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

test cascode-units-reference "the reference stands about the bias unit with the outputs mirrored about both" -body {
    lombias::cascode_units [lombias::cascode_check [with $good -fingers 8]]
} -result {output_1 output_2 output_2 output_1 gate gate cascode gate gate output_1 output_2 output_2 output_1}

test cascode-units-outputs-only "without a reference the outputs are mirrored about the middle" -body {
    lombias::cascode_units [lombias::cascode_check [with $good -reference 0]]
} -result {output_2 output_1 output_1 output_2}

test cascode-units-centroids "every output of a fan-out 3 mirror has the reference's centroid" -body {
    set units [lombias::cascode_units [lombias::cascode_check [with $good -outputs 3 -fingers 12]]]
    set centre [expr {0.5 * ([llength $units] - 1)}]
    set offsets {}
    foreach net [lsort -unique $units] {
        set positions [lsearch -all $units $net]
        lappend offsets $net [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions]) - $centre}]
    }
    set offsets
} -result {cascode 0.0 gate 0.0 output_1 0.0 output_2 0.0 output_3 0.0}

test cascode-finger-order "a unit runs source, mirror gate, middle node, cascode gate, drain and back" -body {
    set plan [lombias::cascode_plan [lombias::cascode_check [with $good -outputs 1 -dummies 1]]]
    set placed [lindex [dict get $plan plans] 0 0]
    set kinds [lmap element $placed {
        lassign $element kind net side flag length
        switch -- $kind {
            term    { list $net }
            node    { list $net }
            default { list $net $length }
        }
    }]
    lrange $kinds 4 12
} -result {source {gate 1} middle_1_1 {cascode 0.5} output_1 {cascode 0.5} middle_1_2 {gate 1} source}

test cascode-sides "the gate and source leave on the left, the cascode gate and outputs on the right" -body {
    lassign [lombias::cascode_sides [lombias::cascode_check $good]] bus left right above below
    list $left $right $above $below
} -result {{gate source} {cascode output_1 output_2} 2 3}

# ---------------------------------------------------------------------------
# Bias length
# ---------------------------------------------------------------------------

# 2 x 30 x lc / fingers - lc, taken up to the 5 nm grid, and at least -l
foreach {case arguments length} {
    small        {}                               7.0
    grid_up      {-l 0.5 -lc 0.155 -fingers 8}    1.01
    mirror_wins  {-w 5 -l 2.5 -fingers 12}        2.5
    bias_wins    {-w 5 -l 1.95 -fingers 12}       2.0
} {
    test cascode-bias-$case "the bias gate of $arguments is $length um" -body {
        format %.3f [lombias::bias_length [lombias::cascode_check [with $good {*}$arguments]]]
    } -result [format %.3f $length]
}

test cascode-bias-plan "the bias unit's inner gates take the bias length, the reference's keep -l" -body {
    set plan [lombias::cascode_plan [lombias::cascode_check [with $good -outputs 1]]]
    lsort -unique [lmap element [lindex [dict get $plan plans] 0 0] {
        lassign $element kind net side dummy length
        if {$kind ne "gate" || $dummy} continue
        list $net $length
    }]
} -result {{cascode 0.5} {cascode 7.0} {gate 1}}

# ---------------------------------------------------------------------------
# Emitter
# ---------------------------------------------------------------------------

test cascode-emit "the subcircuit of a known case equals the expected netlist" -body {
    set folder [makeDirectory emit]
    set saved $lombias::output
    set lombias::output $folder
    lombias::cascode -name cascode_case -type pfet -w 0.42 -l 0.15 -lc 0.15 -fingers 4 -outputs 1
    set lombias::output $saved
    string equal [read_text [file join $folder cascode_case.spice]] [read_text [file join $::root tests cases cascode_expected.spice]]
} -cleanup {
    removeDirectory emit
} -result 1

cleanupTests
