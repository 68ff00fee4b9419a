# ---------------------------------------------------------------------------
# filter_step.test  settling of the NMOS gate line on an ideal step
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks text.tcl]
source [file join $::root tests unit decks.tcl]
set cases [file join $::root tests cases r1]
set names {
    final_voltage
    gm_over_id_open   time_constant_open   settle_time_open   gap_open
    gm_over_id_closed time_constant_closed settle_time_closed gap_closed
}

# The open line reads 16% under the prediction, because its MOS capacitor
# holds under half its final charge per volt below threshold, so the line
# starts faster than its final time constant. The closed line reads 5% under,
# and a 10% window there also refuses a factor of 2 in gm/I.
set tolerance {open 0.20 closed 0.10}

# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

# Time to 90% of the current from a line at its rail, the gate within
# ln(1/0.9)/(gm/I) of its final voltage
proc predicted {time_constant final_voltage gm_over_id} {
    return [expr {$time_constant * log($final_voltage * $gm_over_id / log(1 / 0.9))}]
}

proc agrees {measured predicted tolerance} {
    return [expr {abs($measured / $predicted - 1) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# Case runs
# ---------------------------------------------------------------------------

# A case deck of the folder behind the kit's TT models
proc step_figures {name names} {
    return [case_deck_figures filter_step $::cases $name $names]
}

# The step deck runs once for the tests that read it
proc measured_figures {} {
    if {![info exists ::filter_step_figures]} {
        set ::filter_step_figures [step_figures step.sp $::names]
    }
    return $::filter_step_figures
}

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

foreach state {open closed} {
    test filter-step-$state "90% of the current with the switch $state comes as tau ln(Vfinal (gm/I) / ln(1/0.9)) predicts" -body {
        set figures    [measured_figures]
        set final      [dict get $figures final_voltage]
        set gm_over_id [dict get $figures gm_over_id_$state]
        set tau        [dict get $figures time_constant_$state]
        set settle     [dict get $figures settle_time_$state]
        set expected   [predicted $tau $final $gm_over_id]
        puts [format "filter_step: %s, t90 %.4g s, tau %.4g s, gm/I %.4g /V, Vfinal %.4f V, predicted %.4g s, ratio %.3f, t90/tau %.3f" \
            $state $settle $tau $gm_over_id $final $expected [expr {$settle / $expected}] [expr {$settle / $tau}]]
        agrees $settle $expected [dict get $::tolerance $state]
    } -result 1
}

# The line's gap to its final voltage at t90 is the term that gm/I sets, so
# it is held tightly on the open line. The closed line's current lags its
# gate by the cascodes' inner node, about 2.5 ns of 34 ns, and is left to
# the time test above.
test filter-step-gap "the open line is ln(1/0.9)/(gm/I) short of its final voltage at t90" -body {
    set figures  [measured_figures]
    set gap      [dict get $figures gap_open]
    set expected [expr {log(1 / 0.9) / [dict get $figures gm_over_id_open]}]
    puts [format "filter_step: open, gap %.4g V at t90, ln(1/0.9)/(gm/I) %.4g V" $gap $expected]
    list [agrees $gap $expected 0.05] [agrees $gap [expr {2 * $expected}] 0.05] [agrees $gap [expr {$expected / 2}] 0.05]
} -result {1 0 0}

# Listed miss. The plan's 4 to 5.5 time constants assume a linear capacitor.
# The MOS capacitor holds under half its final charge per volt below
# threshold, so the line starts fast and the current reaches 90% in 3.95
# time constants. The test fails once the ratio comes inside the range, so
# that the listing stays true.
test filter-step-plan "the open line takes 4 to 5.5 time constants to 90% of the current" -body {
    set figures [measured_figures]
    set ratio   [expr {[dict get $figures settle_time_open] / [dict get $figures time_constant_open]}]
    puts [format "filter_step: open, %.3f time constants" $ratio]
    if {$ratio >= 4 && $ratio <= 5.5} {
        return met
    }
    return "listed miss"
} -result "listed miss"

# Predictions with one mistake each, tau doubled and halved, 2.3 tau for 90%
# of the voltage, gm/I doubled and halved. A halved gm/I takes ln 2 off about
# 4.7 time constants and stays inside the open window.
foreach {state expected} {
    open   {0 0 0 0 1}
    closed {0 0 0 0 0}
} {
    test filter-step-mistakes-$state "the $state window refuses a factor of 2 in tau or gm/I and the voltage's 2.3 tau" -body {
        set figures    [measured_figures]
        set final      [dict get $figures final_voltage]
        set gm_over_id [dict get $figures gm_over_id_$state]
        set tau        [dict get $figures time_constant_$state]
        set mistakes [list \
            [predicted [expr {2 * $tau}] $final $gm_over_id] \
            [predicted [expr {$tau / 2}] $final $gm_over_id] \
            [expr {log(10) * $tau}] \
            [predicted $tau $final [expr {2 * $gm_over_id}]] \
            [predicted $tau $final [expr {$gm_over_id / 2}]]]
        lmap wrong $mistakes {agrees [dict get $figures settle_time_$state] $wrong [dict get $::tolerance $state]}
    } -result $expected
}

# ---------------------------------------------------------------------------
# Window edges
# ---------------------------------------------------------------------------

dict for {state limit} $tolerance {
    foreach {side sign} {above 1 below -1} {
        foreach {place margin expected} {inside -0.005 1 outside 0.005 0} {
            test filter-step-edge-$state-$side-$place "a t90 $side the prediction, just $place the $state window" -body {
                agrees [expr {100e-6 * (1 + $sign * ($limit + $margin))}] 100e-6 $limit
            } -result $expected
        }
    }
}

# ---------------------------------------------------------------------------
# Failing cases
# ---------------------------------------------------------------------------

foreach {case name pattern} {
    missing  nosuch.sp   {filter_step: cannot read *nosuch.sp}
    garbled  garbled.sp  {filter_step: ngspice failed on garbled.sp: *unknown subckt*}
    silent   silent.sp   {filter_step: silent.sp prints final_voltage 0 times, not once}
    twice    twice.sp    {filter_step: twice.sp prints final_voltage 2 times, not once}
} {
    test filter-step-case-$case "a $case case stops the test" -body {
        list [catch {step_figures $name {final_voltage}} message] [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
