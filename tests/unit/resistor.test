# ---------------------------------------------------------------------------
# resistor.test  resistor study plan, run decks and row reading
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set command [file join $::root study resistor resistor.tcl]
set cases   [file join $::root tests cases resistor]
source $command

# The message of SCRIPT that fails, the case folder left off
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "passed: $message"
    }
    return [string map [list $::cases/ ""] $message]
}

proc row {name value limits {where tt}} {
    return [dict create name $name status met value $value unit % limits $limits where $where]
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

test resistor-corners "corners of both files in order, a row's temperatures left out" -body {
    resistor::read_corners [list [file join $cases corners.toml] [file join $cases crossings.toml]]
} -result {tt 27 ss_cold 0 ff_hot 85 ss_hot_low_res 85}

set failing {
    corners_no_temp {resistor: corners_no_temp.toml has a corner without temp}
    corners_garbled {resistor: corners_garbled.toml line 4 is not read: temp    27}
    corners_cut     {resistor: corners_cut.toml gives corner tt the temperature 2x7, not a number}
    corners_twice   {resistor: corners_twice.toml names corner tt twice}
    corners_none    {resistor: corners_none.toml hold no corner}
    absent          {resistor: cannot read absent.toml}
}
foreach {case message} $failing {
    test resistor-corners-$case "the corner case $case fails" -body {
        failure {resistor::read_corners [list [file join $cases $case.toml]]}
    } -result $message
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

set corners {tt 27 ss_cold 0 ff_hot 85 ss_hot_low_res 85}

proc summary {calls} {
    lmap call $calls {
        list [dict get $call name] [dict get $call corner] [dict get $call temperature] [dict get $call at] [dict get $call rows]
    }
}

test resistor-plan-ci "ci holds the nominal row and two corners with both ramps" -body {
    summary [resistor::plan ci $corners]
} -result {{tt.dc tt 27 {} {}} {ff_hot.block ff_hot 85 {} {}} {ff_hot.startup ff_hot 85 ramp=1u,1m {}} {ss_cold.block ss_cold 0 {} {}} {ss_cold.startup ss_cold 0 ramp=1u,1m {}}}

test resistor-plan-full "full holds every corner at its own temperature and the dc bench at each level" -body {
    summary [resistor::plan full $corners]
} -result {{tt.dc tt 27 {} {}} {tt.block tt 27 {} {}} {tt.startup tt 27 {} {}} {ss_cold.block ss_cold 0 {} {}} {ss_cold.startup ss_cold 0 {} {}} {ff_hot.block ff_hot 85 {} {}} {ff_hot.startup ff_hot 85 {} {}} {ss_hot_low_res.block ss_hot_low_res 85 {} {}} {ss_hot_low_res.startup ss_hot_low_res 85 {} {}} {t0.dc {} 0 {} {untrimmed overhead}} {t27.dc {} 27 {} {untrimmed overhead}} {t85.dc {} 85 {} {untrimmed overhead}}}

test resistor-plan-fails "an unknown plan, or corners without ss_cold, fail" -body {
    list [failure {resistor::plan quick $corners}] [failure {resistor::plan ci {tt 27 ff_hot 85}}]
} -result {{resistor: there is no plan quick; there are full and ci} {resistor: the corners hold no ss_cold}}

test resistor-arguments "a call pins its temperature, netlists, corner and ramps" -body {
    resistor::arguments [lindex [resistor::plan ci $corners] 2] copies/t85 out
} -result {sim signoff/resistor.toml startup --schematic --samples 0 --at temp=85 -D netlists=copies/t85 --out out --corner ff_hot --at ramp=1u,1m}

test resistor-arguments-levels "a call at a level runs the rows' own corners of the block's configuration" -body {
    resistor::arguments [lindex [resistor::plan full $corners] end] copies/t85 out
} -result {sim signoff/lombias.toml dc --schematic --samples 0 --at temp=85 -D netlists=copies/t85 --out out}

# ---------------------------------------------------------------------------
# Run decks
# ---------------------------------------------------------------------------

test resistor-decks "every deck of a call at the copy's temperature is counted" -body {
    resistor::check_temperature [file join $cases decks good] 0
} -result 2

set failing {
    wrong   {resistor: decks/wrong/spec/startup/ss_cold_ramp_1u/run.sp runs at 27 C on resistors scaled to 0 C}
    missing {resistor: decks/missing/spec/startup/ss_cold_ramp_1u/run.sp does not set one temperature}
    twice   {resistor: decks/twice/spec/startup/ss_cold_ramp_1u/run.sp does not set one temperature}
    empty   {resistor: decks/empty holds no run deck}
    absent  {resistor: decks/absent holds no run deck}
}
foreach {case message} $failing {
    test resistor-decks-$case "the deck case $case fails" -body {
        failure {resistor::check_temperature [file join $cases decks $case] 0}
    } -result $message
}

test resistor-decks-other "good decks fail against another temperature" -body {
    failure {resistor::check_temperature [file join $cases decks good] 85}
} -match glob -result {resistor: decks/good/spec/startup/ss_cold_ramp_1*/run.sp runs at 0* C on resistors scaled to 85 C}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

test resistor-rows-schematic "a schematic run's rows, each with its worst and where" -body {
    lmap row [resistor::read_rows [file join $cases rows_schematic.log]] {
        dict values $row
    }
} -result {{startup met 1.592885 us {at most 20} {ss_cold ramp=1u temp=0.0}} {startup_final met 7.322842 uA {at least 5} {ss_cold ramp=1m temp=0.0}} {startup_ramps met 1.592885 us {at most 20} {ss_cold ramp=1u temp=0.0}} {startup_ramps_final met 7.322842 uA {at least 5} {ss_cold ramp=1m temp=0.0}}}

test resistor-rows-layout "a layout run's rows, missed and measured ones too" -body {
    lmap row [resistor::read_rows [file join $cases rows_layout.log]] {
        dict values $row
    }
} -result {{nominal missed 10.53 uA {at least 9.5, at most 10.5} {tt temp=27.0}} {overhead missed 71.7 uA {at most 30} {tt temp=27.0}} {area measured 2.6e+04 um2 {no limit} tt}}

set failing {
    rows_unmeasured {resistor: rows_unmeasured.log line 2 has a row that no run measured: row startup, not measured: the bench exited with 1}
    rows_garbled    {resistor: rows_garbled.log line 1 is not read: row startup, met on the schematic: 1.5x us (at most 20) at ss_cold ramp=1u temp=0.0}
    rows_unread     {resistor: rows_unread.log line 1 is not read: row startup met on the schematic 1.59 us}
    rows_none       {resistor: rows_none.log prints no row}
    absent          {resistor: cannot read absent.log}
}
foreach {case message} $failing {
    test resistor-rows-$case "the log case $case fails" -body {
        failure {resistor::read_rows [file join $cases $case.log]}
    } -result $message
}

# ---------------------------------------------------------------------------
# Margins and worst
# ---------------------------------------------------------------------------

test resistor-margin-past "a value just past each limit has a margin of minus the step" -body {
    lmap {limits value} {{at most 2} 2.001 {at least 5} 4.999 {at least 9.5, at most 10.5} 10.501 {at least 9.5, at most 10.5} 9.499} {
        expr {abs([resistor::margin $limits $value] + 0.001) < 1e-9}
    }
} -result {1 1 1 1}

test resistor-margin-within "a value just within each limit has a positive margin" -body {
    lmap {limits value} {{at most 2} 1.999 {at least 5} 5.001 {at least 9.5, at most 10.5} 10.499 {no limit} 3} {
        expr {[resistor::margin $limits $value] >= 0}
    }
} -result {1 1 1 1}

test resistor-margin-garbled "limits that are not signoff's words fail" -body {
    list [failure {resistor::margin {below 2} 1}] [failure {resistor::margin {at most two} 1}]
} -result {{resistor: limits 'below 2' are not read} {resistor: limits 'at most two' are not read}}

# Unequal values in both orders, for each kind of limit
test resistor-worst-most "the greatest of an upper limit, in either order" -body {
    list [dict get [resistor::worst [list [row line 0.3 {at most 3} a] [row line 0.4 {at most 3} b]]] line where] \
        [dict get [resistor::worst [list [row line 0.4 {at most 3} b] [row line 0.3 {at most 3} a]]] line where]
} -result {b b}

test resistor-worst-least "the least of a lower limit, in either order" -body {
    list [dict get [resistor::worst [list [row final 7.1 {at least 5} a] [row final 18.4 {at least 5} b]]] final where] \
        [dict get [resistor::worst [list [row final 18.4 {at least 5} b] [row final 7.1 {at least 5} a]]] final where]
} -result {a a}

test resistor-worst-both "the nearer side of two limits, in either order" -body {
    set high [row nominal 10.4 {at least 9.5, at most 10.5} high]
    set low  [row nominal 9.7 {at least 9.5, at most 10.5} low]
    list [dict get [resistor::worst [list $high $low]] nominal where] [dict get [resistor::worst [list $low $high]] nominal where]
} -result {high high}

test resistor-worst-rows "each row keeps its own worst" -body {
    set worst [resistor::worst [list [row line 0.3 {at most 3} a] [row final 7 {at least 5} b] [row line 0.5 {at most 3} c]]]
    list [dict keys $worst] [dict get $worst line where] [dict get $worst final where]
} -result {{line final} c b}

test resistor-report "the report sets the coefficient beside the block's own figure" -body {
    resistor::report [list [row line 0.35 {at most 3} ss_cold] [row final 7.1 {at least 5} ss_cold]] [list [row line 0.33 {at most 3} ff_hot]]
} -result {=====  ==========  ====================  ================
Row    Limit       With the coefficient  Without it
=====  ==========  ====================  ================
line   at most 3   0.35 % at ss_cold     0.33 % at ff_hot
final  at least 5  7.1 % at ss_cold      not run
=====  ==========  ====================  ================}

test resistor-kept "a call at another temperature keeps only the rows it names" -body {
    set call [lindex [resistor::plan full $corners] end]
    lmap row [resistor::kept $call [file join $cases rows_layout.log]] {dict get $row name}
} -result {overhead}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

test resistor-command-usage "the command exits 2 on wrong arguments" -body {
    lmap arguments {{} full {quick build/study} {full build/study extra}} {
        set status [catch {exec tclsh $command {*}$arguments 2>@1} output details]
        list [lindex [dict get $details -errorcode] 2] [lindex [split $output \n] 0]
    }
} -result [lrepeat 4 {2 {usage: tclsh study/resistor/resistor.tcl full|ci FOLDER}}]

cleanupTests
