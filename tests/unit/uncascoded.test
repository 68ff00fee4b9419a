# ---------------------------------------------------------------------------
# uncascoded.test  core netlist with its six cascodes shorted
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set command [file join $::root study core uncascoded.tcl]
set cases   [file join $::root tests cases uncascoded]
set good    [file join $cases good.spice]
source $command

set work_setup   {set work [exec mktemp -d]}
set work_cleanup {file delete -force $work}

proc written_lines {path} {
    return [split [read_whole unit $path] \n]
}

# ---------------------------------------------------------------------------
# Good core
# ---------------------------------------------------------------------------

# Output in a folder that the write must make
test uncascoded-sources "each cascode becomes a 0 V source from its drain to its source" -setup $work_setup -body {
    set output [file join $work study core.spice]
    set found  [uncascoded::write $good $output]
    list $found [lsearch -all -inline -regexp [written_lines $output] {^V}]
} -cleanup $work_cleanup -result {{XP3c XMpc XM1c XMnc XMsc XMoc} {{VP3c gate_p diode_p 0} {VMpc gate_n mirror_p 0} {VM1c gate_n diode_n 0} {VMnc gate_p mirror_n 0} {VMsc sink sink_mirror 0} {VMoc source source_mirror 0}}}

test uncascoded-subckt "the core's .subckt line is renamed and keeps its pins" -setup $work_setup -body {
    set output [file join $work core.spice]
    uncascoded::write $good $output
    lsearch -all -inline -regexp [written_lines $output] {^\.subckt}
} -cleanup $work_cleanup -result {{.subckt lombias_core_uncascoded vdd vss sink source} {.subckt pair_nfet_medium drain_a gate_a source_a drain_b gate_b source_b body}}

# XMs keeps its uneven spacing and the file its final newline
test uncascoded-unchanged "every other line passes through as it was" -setup $work_setup -body {
    set output [file join $work core.spice]
    uncascoded::write $good $output
    set input  [written_lines $good]
    set result [written_lines $output]
    set changed {}
    foreach before $input after $result {
        if {$before ne $after} {
            lappend changed [lindex [split $before] 0]
        }
    }
    list [llength $input] [llength $result] $changed
} -cleanup $work_cleanup -result {16 16 {.subckt XP3c XMpc XM1c XMnc XMsc XMoc}}

# ---------------------------------------------------------------------------
# Failing cases
# ---------------------------------------------------------------------------

# Listed misses, one case and its reason a line
proc read_misses {path} {
    set misses {}
    foreach line [split [read_whole unit $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z]\w*)\s+(\S.*)$} $line - name reason]} {
            error "unit: $path has an unread line: $line"
        }
        dict set misses $name $reason
    }
    return $misses
}

set misses [read_misses [file join $cases misses.txt]]

# Message of a write that must fail, the case folder left off its paths, and
# whether it left an output. A write that passes has its message marked.
proc refusal {input} {
    set work [exec mktemp -d]
    try {
        set output [file join $work core.spice]
        set failed [catch {uncascoded::write $input $output} message]
        set message [string map [list $::cases/ ""] $message]
        if {!$failed} {
            set message "passed: $message"
        }
        return [list $message [file exists $output]]
    } finally {
        file delete -force $work
    }
}

# A listed case fails only once it meets its message, so that the list of
# misses stays true
proc verdict {case result expected} {
    if {[dict exists $::misses $case] && $result ne $expected} {
        return "listed miss: [dict get $::misses $case]"
    }
    return $result
}

set failing {
    cascode_missing  {uncascoded: cascode_missing.spice does not hold cascode XMnc once}
    cascode_twice    {uncascoded: cascode_twice.spice does not hold cascode XMsc once}
    subckt_none      {uncascoded: subckt_none.spice holds 0 .subckt lombias_core lines, not one}
    subckt_twice     {uncascoded: subckt_twice.spice holds 2 .subckt lombias_core lines, not one}
    cascode_short    {uncascoded: cascode_short.spice has an unread cascode line: XMpc gate_n cascode_p mirror_p}
    cascode_nodes    {uncascoded: cascode_nodes.spice has an unread cascode line: XMpc gate_n mirror_p sky130_fd_pr__pfet_01v8 L=0.5 W=10}
    absent           {uncascoded: cannot read absent.spice}
}

foreach {case message} $failing {
    set expected [list $message 0]
    if {[dict exists $misses $case]} {
        set expected "listed miss: [dict get $misses $case]"
    }
    test uncascoded-fails-$case "the case $case fails and writes nothing" -body {
        verdict $case [refusal [file join $cases $case.spice]] [list $message 0]
    } -result $expected
}

test uncascoded-misses-listed "every listed miss names a failing case" -body {
    lmap case [dict keys $misses] {
        if {[dict exists $failing $case]} continue
        set case
    }
} -result {}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc run_command {arguments} {
    set status [catch {exec tclsh $::command {*}$arguments 2>@1} output details]
    if {$status != 0} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "uncascoded.tcl did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

test uncascoded-command-usage "the command exits 2 on a wrong number of arguments" -body {
    lmap arguments {{} core.spice {core.spice out.spice extra.spice}} {
        run_command $arguments
    }
} -result [lrepeat 3 {2 {usage: tclsh study/core/uncascoded.tcl CORE_NETLIST OUTPUT}}]

cleanupTests
