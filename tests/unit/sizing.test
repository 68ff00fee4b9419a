# ---------------------------------------------------------------------------
# sizing.test  sizing study of the PMOS mirror against fan-out
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root study sizing sizing.tcl]
set cases [file join $::root tests cases sizing]

proc figures {value} {
    return [format %.5g $value]
}

# ---------------------------------------------------------------------------
# Formulas
# ---------------------------------------------------------------------------

# Worked step by step, Cox is 3.9 x 8.8542e-12 / 4.23e-9 = 8.1634e-3 F/m2.
# At fan-out 4, 6 x (2/3) x 8.1634e-3 x 20e-6 x 1e-6 = 6.5307e-13 F. With uP
# 5.302e-3 and IB 10 uA, 5.302e-8 / (2 x 8.1634e-3 x 20e-6 x 1e-18) is
# 1.6237e17, whose root 4.0295e8 times 3/6 is 2.0148e8 rad/s.
test sizing-oxide "Cox from the model's permittivity and oxide thickness" -body {
    figures [sizing::oxide_capacitance 3.9 4.23e-9]
} -result 0.0081634

test sizing-capacitance "equation 8 at fan-out 4" -body {
    figures [sizing::formula_capacitance 4 8.16343e-3 20e-6 1e-6]
} -result 6.5307e-13

test sizing-corner "equation 10 at fan-out 4" -body {
    figures [sizing::formula_corner 4 5.302e-3 10e-6 8.16343e-3 20e-6 1e-6]
} -result 2.0148e+08

test sizing-fanout "fan-out 8 has 10/4 of fan-out 2's capacitance and 4/10 of its corner" -body {
    list [figures [expr {[sizing::formula_capacitance 8 8e-3 20e-6 1e-6] / [sizing::formula_capacitance 2 8e-3 20e-6 1e-6]}]] \
        [figures [expr {[sizing::formula_corner 8 5e-3 10e-6 8e-3 20e-6 1e-6] / [sizing::formula_corner 2 5e-3 10e-6 8e-3 20e-6 1e-6]}]]
} -result {2.5 0.4}

# Points on sqrt(I) = 0.02 (VSG - 0.95), in rising and falling order
test sizing-fit-line "the fit finds the slope and intercept of exact points" -body {
    set points {{9e-6 1.10} {1.024e-5 1.11} {1.156e-5 1.12}}
    lmap order [list $points [lreverse $points]] {
        lmap value [sizing::fit $order] {figures $value}
    }
} -result {{0.02 0.95} {0.02 0.95}}

# The schematic copy's capacitance against fan-out, 10 fF an output over 5 fF
test sizing-line "a line through three points in either order" -body {
    set points {{2 25e-15} {4 45e-15} {8 85e-15}}
    lmap order [list $points [lreverse $points]] {
        lmap value [sizing::line $order] {figures $value}
    }
} -result {{1e-14 5e-15} {1e-14 5e-15}}

test sizing-mobility "uP = 2 L s^2 / (Cox W)" -body {
    figures [sizing::mobility 0.02 8e-3 20e-6 1e-6]
} -result 0.005

foreach {case points pattern} {
    two_points  {{9e-6 1.10} {1e-5 1.11}}               {sizing: a line needs 3 points or more, not 2}
    negative    {{9e-6 1.10} {-1e-5 1.11} {1.1e-5 1.12}} {sizing: the fit holds a current of -1e-5 A}
    one_vsg     {{9e-6 1.10} {1e-5 1.10} {1.1e-5 1.10}}  {sizing: the points of a line share one abscissa}
    falling     {{1.1e-5 1.10} {1e-5 1.11} {9e-6 1.12}}  {sizing: the fit's slope is -*, not positive}
} {
    test sizing-fit-$case "a $case sweep stops the fit" -body {
        list [catch {sizing::fit $points} message] [string match $pattern $message]
    } -result {1 1}
}

test sizing-extremes "least and greatest in either order" -body {
    list [sizing::extremes {6 -28 7}] [sizing::extremes {7 -28 6}]
} -result {{-28 7} {-28 7}}

test sizing-extremes-empty "no values stop the comparison" -body {
    list [catch {sizing::extremes {}} message] $message
} -result {1 {sizing: no values to compare}}

# ---------------------------------------------------------------------------
# Device
# ---------------------------------------------------------------------------

test sizing-device "the studied cells share 4 fingers of 5 um by 1 um" -body {
    source [file join $::root cells primitives.tcl]
    sizing::device $cells
} -result {5 1 4}

foreach {case calls pattern} {
    missing  {{mirror -name mirror_pfet_fanout2 -type pfet -w 5 -l 1 -fingers 4 -outputs 2}}
             {sizing: the cell list has no call for mirror_pfet_medium}
    outputs  {{mirror -name mirror_pfet_fanout2 -type pfet -w 5 -l 1 -fingers 4 -outputs 4}}
             {sizing: mirror_pfet_fanout2 has 4 outputs, not 2}
    nfet     {{mirror -name mirror_pfet_fanout2 -type nfet -w 5 -l 1 -fingers 4 -outputs 2}}
             {sizing: mirror_pfet_fanout2 is not a pfet mirror}
    ratio    {{mirror -name mirror_pfet_fanout2 -type pfet -w 5 -l 1 -fingers 4 -outputs 2 -ratio 2}}
             {sizing: mirror_pfet_fanout2 has outputs of ratio 2, not 1}
    sizes    {{mirror -name mirror_pfet_fanout2 -type pfet -w 5 -l 1 -fingers 4 -outputs 2}
              {mirror -name mirror_pfet_medium  -type pfet -w 5 -l 2 -fingers 4 -outputs 4}
              {mirror -name mirror_pfet_fanout8 -type pfet -w 5 -l 1 -fingers 4 -outputs 8}}
             {sizing: the studied cells differ in device size: *}
} {
    test sizing-device-$case "a cell list with a $case call stops the study" -body {
        list [catch {sizing::device $calls} message] [string match $pattern $message]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Decks and netlists
# ---------------------------------------------------------------------------

test sizing-ac-deck "each copy of a fan-out 2 deck has its outputs held at its input" -body {
    set deck [sizing::ac_deck 2 mirror_pfet_fanout2]
    list [regexp -all -line {^X} $deck] [regexp -all -line {^V\S+_output_\d+ } $deck] \
        [regexp -all -line {^alter } $deck] [regexp -all -line {^meas ac } $deck] \
        [regexp -line {^Xschematic schematic_input schematic_output_1 schematic_output_2 vdd vdd mirror_pfet_fanout2_schematic$} $deck]
} -result {3 6 6 3 1}

test sizing-fit-deck "the fit deck repeats the finger, with no m=" -body {
    set deck [sizing::fit_deck 5 1 4]
    list [regexp -all -line {^XP\d drain drain vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1$} $deck] [string match *m=* $deck]
} -result {4 0}

test sizing-shorted "the shorted copy holds every wiring resistance at 1 mOhm" -body {
    set text [sizing::extraction [file join $cases extracted] mirror_pfet_fanout2]
    set shorted [sizing::renamed [sizing::shorted $text] mirror_pfet_fanout2 mirror_pfet_fanout2_shorted]
    list [regexp -all -line {^Rw\S+ \S+ \S+ 1m$} $shorted] [regexp -line {^Rfloat0 untied_substrate 0 1e15$} $shorted] \
        [regexp -line {^\.subckt mirror_pfet_fanout2_shorted input } $shorted] [regexp -line {^\.ends mirror_pfet_fanout2_shorted$} $shorted]
} -result {3 1 1 1}

foreach {case cell pattern} {
    missing   mirror_pfet_fanout8 {sizing: cannot read *mirror_pfet_fanout8.spice}
    garbled   mirror_pfet_medium  {sizing: *mirror_pfet_medium.spice holds no subcircuit mirror_pfet_medium}
} {
    test sizing-extraction-$case "a $case extraction stops the study" -body {
        list [catch {sizing::extraction [file join $cases extracted] $cell} message] [string match $pattern $message]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

test sizing-read-fanout "the values of a fan-out run" -body {
    set values [sizing::read_fanout [file join $cases fanout]]
    list [dict size $values] [dict get $values extracted_corner] [dict get $values schematic_capacitance]
} -result {12 7.681896e+07 2.6090934037e-13}

foreach {case folder pattern} {
    garbled  garbled  {sizing: * line 32 is not read: extracted_capacitance = nan}
    short    short    {sizing: * prints schematic_capacitance 0 times, not once}
    twice    twice    {sizing: * prints schematic_gain 2 times, not once}
    failed   failed   {sizing: * reports: Error: measure  extracted_corner  when(WHEN) : out of interval}
    missing  nolog    {sizing: cannot read *nolog/run.log}
} {
    test sizing-read-$case "a $case ngspice result stops the study" -body {
        list [catch {sizing::read_fanout [file join $cases $folder]} message] [string match $pattern $message]
    } -result {1 1}
}

test sizing-read-fit "model, operating point and sweep of the fit run" -body {
    set fit [sizing::read_fit [file join $cases fit]]
    list [dict get $fit model] [dict get $fit toxe] [dict get $fit epsrox] [llength [dict get $fit points]] \
        [lindex [dict get $fit points] 10]
} -result {pshort_model.12 4.23e-09 3.9 21 {9.9999999998e-06 1.0989118529e+00}}

foreach {case folder pattern} {
    uneven   fit_uneven  {sizing: * prints 21 sweep currents and 20 voltages}
    nomodel  fit_nomodel {sizing: * gives no toxe}
    missing  nolog       {sizing: cannot read *nolog/run.log}
} {
    test sizing-fit-read-$case "a $case fit run stops the study" -body {
        list [catch {sizing::read_fit [file join $cases $folder]} message] [string match $pattern $message]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

test sizing-hand "the worked fan-out 4 point of the report" -body {
    set hand [sizing::hand {cox 8.16343e-3 mobility 5.302e-3 width 20e-6 length 1e-6 bias 10e-6}]
    list [figures [dict get $hand capacitance]] [figures [dict get $hand corner]] [lindex [dict get $hand lines] end]
} -result {6.528e-13 3.207e+07 {f0 = w0 / (2 pi) = 32.07 MHz}}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

set row {
    fanout 4 capacitance_ratio 0.6 frequency_ratio 1.4 pole_ratio 1.0
    extracted_gain 1.0 shorted_gain 1.0 schematic_gain 1.0
}
set parameters {gm_fit 1.0e-4 gm 1.0e-4}
set hand {capacitance 1.0 formula_capacitance 1.0 corner 1.0 formula_corner 1.0}

test sizing-check-pass "ratios and guards at their band edges pass" -body {
    set misses {}
    foreach {key value} {
        capacitance_ratio 0.5 capacitance_ratio 0.9 frequency_ratio 1.1 frequency_ratio 2.0
        extracted_gain 0.9 schematic_gain 1.1 pole_ratio 0.9 pole_ratio 1.1
    } {
        lappend misses {*}[sizing::misses [list [dict replace $row $key $value]] $parameters $hand]
    }
    foreach value {0.981e-4 1.019e-4} {
        lappend misses {*}[sizing::misses [list $row] [dict replace $parameters gm_fit $value] $hand]
    }
    foreach value {0.9951 1.0049} {
        lappend misses {*}[sizing::misses [list $row] $parameters [dict replace $hand corner $value]]
    }
    set misses
} -result {}

foreach {case key value miss} {
    capacitance_low   capacitance_ratio 0.499 {fan-out 4: capacitance ratio 0.499 is outside 0.5 to 2}
    capacitance_high  capacitance_ratio 0.901 {fan-out 4: capacitance ratio 0.901 is outside the band 0.50 to 0.90}
    frequency_low     frequency_ratio   1.099 {fan-out 4: frequency ratio 1.099 is outside the band 1.10 to 2.00}
    frequency_high    frequency_ratio   2.001 {fan-out 4: frequency ratio 2.001 is outside 0.5 to 2}
    gain_low          shorted_gain      0.899 {fan-out 4: the shorted copy's low-frequency gain is 0.899}
    gain_high         extracted_gain    1.101 {fan-out 4: the extracted copy's low-frequency gain is 1.101}
    pole_low          pole_ratio        0.899 {fan-out 4: the schematic pole is 0.899 of its corner}
    pole_high         pole_ratio        1.101 {fan-out 4: the schematic pole is 1.101 of its corner}
} {
    test sizing-check-$case "a $case ratio is a miss" -body {
        sizing::misses [list [dict replace $row $key $value]] $parameters $hand
    } -result [list $miss]
}

foreach {case value miss} {
    gm_low   0.979e-4 {the fit's gm is 0.979 of the operating point's}
    gm_high  1.021e-4 {the fit's gm is 1.021 of the operating point's}
} {
    test sizing-check-$case "a fit whose gm is off is a miss" -body {
        sizing::misses [list $row] [dict replace $parameters gm_fit $value] $hand
    } -result [list $miss]
}

foreach {case key value miss} {
    hand_low   capacitance 0.9949 {the hand calculation's capacitance is 0.9949 of the script's}
    hand_high  corner      1.0051 {the hand calculation's corner is 1.0051 of the script's}
} {
    test sizing-check-$case "a hand calculation away from the formula is a miss" -body {
        sizing::misses [list $row] $parameters [dict replace $hand $key $value]
    } -result [list $miss]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

test sizing-paragraph "a paragraph is filled to 78 characters" -body {
    set text [sizing::paragraph [string repeat "mirror node " 20]]
    list [lindex [sizing::extremes [lmap line [split [string trimright $text] \n] {string length $line}]] 1] \
        [string equal [regexp -all -inline {\S+} $text] [regexp -all -inline {\S+} [string repeat "mirror node " 20]]]
} -result {78 1}

cleanupTests
