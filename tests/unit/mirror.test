# ---------------------------------------------------------------------------
# mirror.test  mirror generator options, row plan and emitter
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set good {-name mirror_case -type nfet -w 1 -l 0.5 -fingers 4 -outputs 2}

proc attempt {arguments} {
    set folder [makeDirectory attempt]
    set saved $lombias::output
    set lombias::output $folder
    set failed [catch {lombias::mirror {*}$arguments} message]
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
    zero_outputs          -outputs 0      {mirror -outputs: '0' is not allowed; allowed an integer from 1 to 64}
    outputs_over_maximum  -outputs 65     {mirror -outputs: '65' is not allowed*}
    outputs_garbled       -outputs two    {mirror -outputs: 'two' is not allowed*}
    zero_ratio            -ratio   0      {mirror -ratio: '0' is not allowed; allowed an integer from 1 to 16}
    ratio_over_maximum    -ratio   17     {mirror -ratio: '17' is not allowed*}
    odd_fingers           -fingers 3      {mirror -fingers: 3 input fingers are odd*}
    zero_fingers          -fingers 0      {mirror -fingers: '0' is not allowed*}
    fingers_over_maximum  -fingers 202    {mirror -fingers: '202' is not allowed*}
    zero_dummies          -dummies 0      {mirror -dummies: '0' is not allowed*}
    width_under_minimum   -w       0.415  {mirror -w: 0.415 is outside 0.42 to 1010.0 um*}
    width_off_grid        -w       1.003  {mirror -w: 1.003 is off the 0.005 um grid*}
    length_garbled        -l       0,5    {mirror -l: '0,5' is not a number*}
    length_over_maximum   -l       20.205 {mirror -l: 20.205 is outside 0.15 to 20.2 um*}
    unknown_type          -type    nokit  {mirror -type: 'nokit' is not allowed; allowed nfet or pfet}
    bad_name              -name    2m     {mirror -name: '2m' is not a cell name*}
    ring_left_out         -ring    0      {mirror -ring: is not an option*}
} {
    test mirror-bad-$case "$option $value is refused in one line and writes nothing" -body {
        lassign [attempt [with $good $option $value]] message written
        list [string match $pattern $message] [string first "\n" $message] $written
    } -result {1 -1 {}}
}

test mirror-bad-units "outputs of two fingers cannot split into units on both sides" -body {
    lassign [attempt [with $good -fingers 2 -ratio 1]] message written
    list [string match {mirror -ratio: 1 x 2 fingers gives each output 2 fingers; allowed a multiple of 4*} $message] $written
} -result {1 {}}

test mirror-bad-reach "a fan-out whose tracks put the row past the ring's reach names -outputs" -body {
    lassign [attempt [with $good -outputs 64]] message written
    list [string match {mirror -outputs: 1 um fingers in 1 row(s) put diffusion * past the 14.915 um of LU.2 and LU.3; allowed fewer outputs or narrower fingers} $message] $written
} -result {1 {}}

test mirror-bad-missing-value "an option without a value is refused" -body {
    lassign [attempt [concat $good -outputs]] message written
    list [string match {mirror -outputs: has no value*} $message] $written
} -result {1 {}}

# ---------------------------------------------------------------------------
# Limits met exactly
# ---------------------------------------------------------------------------

foreach {case arguments} {
    one_output       {-outputs 1}
    most_outputs     {-outputs 64}
    largest_ratio    {-ratio 16}
    two_fingers      {-fingers 2 -ratio 2}
} {
    test mirror-edge-$case "$arguments is accepted" -body {
        dict size [lombias::mirror_check [with $good {*}$arguments]]
    } -result 8
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

test mirror-units-one-round "the input sits in the middle with the outputs mirrored about it" -body {
    lombias::mirror_units [lombias::mirror_check $good]
} -result {output_2 output_1 input input output_1 output_2}

test mirror-units-two-rounds "a second round turns direction" -body {
    lombias::mirror_units [lombias::mirror_check [with $good -ratio 2]]
} -result {output_1 output_2 output_2 output_1 input input output_1 output_2 output_2 output_1}

test mirror-units-centroids "every output of a fan-out 5 mirror has the input's centroid" -body {
    set units [lombias::mirror_units [lombias::mirror_check [with $good -outputs 5 -ratio 3]]]
    set centre [expr {0.5 * ([llength $units] - 1)}]
    set offsets {}
    foreach net [lsort -unique $units] {
        set positions [lsearch -all $units $net]
        lappend offsets $net [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions]) - $centre}]
    }
    set offsets
} -result {input 0.0 output_1 0.0 output_2 0.0 output_3 0.0 output_4 0.0 output_5 0.0}

test mirror-sides-balanced "a fan-out 8 mirror has five channel tracks on each side" -body {
    lrange [lombias::mirror_sides 8] 3 4
} -result {5 5}

test mirror-sides-single "a single output has its track above and the source and input below" -body {
    lassign [lombias::mirror_sides 1] bus left right above below
    list $bus $left $right $above $below
} -result {{source {down 0} input {down 1} output_1 {up 0}} {input source} output_1 1 2}

# ---------------------------------------------------------------------------
# Emitter
# ---------------------------------------------------------------------------

test mirror-emit "the subcircuit of a known case equals the expected netlist" -body {
    set folder [makeDirectory emit]
    set saved $lombias::output
    set lombias::output $folder
    lombias::mirror -name mirror_case -type pfet -w 0.42 -l 0.15 -fingers 2 -ratio 2 -outputs 1
    set lombias::output $saved
    string equal [read_text [file join $folder mirror_case.spice]] [read_text [file join $::root tests cases mirror_expected.spice]]
} -cleanup {
    removeDirectory emit
} -result 1

cleanupTests
