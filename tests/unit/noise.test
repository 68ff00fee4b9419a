# ---------------------------------------------------------------------------
# noise.test  filter resistor noise that the noise bench adds
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks text.tcl]
source [file join $::root tests unit decks.tcl]
set cases   [file join $::root tests cases noise]
set bench   [file join $::root benches noise.sp]

# Thermal noise density of a resistor at 27 C, in V/rtHz
proc thermal {resistance} {
    return [expr {sqrt(4 * 1.380649e-23 * 300.15 * $resistance)}]
}

# ---------------------------------------------------------------------------
# Case runs
# ---------------------------------------------------------------------------

# A case deck of the folder behind the kit's TT models
proc case_figures {name names} {
    return [case_deck_figures noise $::cases $name $names]
}

# The resistor case runs once for the tests that read it
proc resistor_figures {} {
    if {![info exists ::resistor]} {
        set ::resistor [case_figures resistor.sp {kit_resistance known_resistance kit_noise injected_noise}]
    }
    return $::resistor
}

# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

# A kit whose res_xhigh_po gains its thermal noise fails here, where the
# bench would start counting the filters twice
test noise-kit "the kit's res_xhigh_po shows under 5% of its thermal noise" -body {
    set figures [resistor_figures]
    set ratio [expr {[dict get $figures kit_noise] / [thermal [dict get $figures kit_resistance]]}]
    puts "noise: kit segment [format %.4g [dict get $figures kit_resistance]] Ohm, [format %.2f [expr {100 * $ratio}]]% of sqrt(4kTR)"
    expr {$ratio < 0.05}
} -result 1

# The case starts Rnoise at 1 Mohm, so a lost alter reads sqrt(2) high
test noise-injection "the bench's injection gives sqrt(4kTR) within 2% across 2 Mohm" -body {
    set figures [resistor_figures]
    set ratio [expr {[dict get $figures injected_noise] / [thermal [dict get $figures known_resistance]]}]
    puts "noise: injection [format %.4f $ratio] of sqrt(4kTR)"
    list [expr {abs([dict get $figures known_resistance] / 2e6 - 1) < 1e-3}] [expr {abs($ratio - 1) < 0.02}]
} -result {1 1}

test noise-bench "the bench injects across both filters as the case does" -body {
    set text [read_whole noise $bench]
    lmap line {p n} {
        list [regexp -line "^Rnoise_$line +noise_$line +0 +\\S+\$" $text] \
            [regexp -line "^Vnoise_$line +noise_$line +0 +0\$" $text] \
            [regexp -line "^Fnoise_$line +x1.reference_$line +x1.line_$line +Vnoise_$line +\\{filter_noise\\}\$" $text]
    }
} -result {{1 1 1} {1 1 1}}

test noise-bench-alter "the bench sets each Rnoise to its filter's measured resistance" -body {
    set text [read_whole noise $bench]
    list [regexp -line {^foreach line p n$} $text] [regexp -line {^\s*alter rnoise_\$line = \$&resistance$} $text]
} -result {1 1}

# ---------------------------------------------------------------------------
# Failing cases
# ---------------------------------------------------------------------------

foreach {case name pattern} {
    missing  nosuch.sp   {noise: cannot read *nosuch.sp}
    garbled  garbled.sp  {noise: ngspice failed on garbled.sp: *unknown subckt*}
    silent   silent.sp   {noise: silent.sp prints kit_resistance 0 times, not once}
} {
    test noise-case-$case "a $case case stops the test" -body {
        list [catch {case_figures $name {kit_resistance}} message] [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
