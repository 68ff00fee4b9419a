# ---------------------------------------------------------------------------
# budget.test  noise budget lines of one branch from its spectrum
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set command [file join $::root study tree budget.tcl]
set cases   [file join $::root tests cases budget]
set good    [file join $cases good.raw]
source $command

set work_setup   {set work [exec mktemp -d]}
set work_cleanup {file delete -force $work}

# Lines of a result in pA/rtHz to three decimals, a list a line
proc shown {result} {
    lmap part {mirror thermal flicker cascode filter rest sum total} {
        list $part {*}[lmap value [dict get $result $part] {format %.3f [expr {1e12 * $value}]}]
    }
}

# ---------------------------------------------------------------------------
# Good spectra
# ---------------------------------------------------------------------------

# Mirror 3 and 4, cascode 0.6 and 0.8, filter 2 and a bare kit segment, rest
# 3 (core), 3 (sink2) and 1 (other filter), at 1 kHz. All halve at 100 kHz.
test budget-lines "each device total falls in its line and the lines make the total" -body {
    set result [budget::lines $good sink1]
    list [dict get $result frequency] [dict get $result devices] [shown $result]
} -result {{1.000000000000000e+03 1.000000000000000e+05} {mirror 2 cascode 2 filter 2 rest 4} {{mirror 5.000 2.500} {thermal 4.000 2.000} {flicker 3.000 1.500} {cascode 1.000 0.500} {filter 2.000 1.000} {rest 4.359 2.179} {sum 7.000 3.500} {total 7.000 3.500}}}

test budget-order "the variables in reverse order give the same lines" -body {
    expr {[budget::lines [file join $cases order.raw] sink1] eq [budget::lines $good sink1]}
} -result 1

# The sink's mirror, the source's dummy and the n filter go to the rest
test budget-source "a source takes its own row and the p filter" -body {
    set result [budget::lines [file join $cases source.raw] source1]
    list [dict get $result devices] [shown $result]
} -result {{mirror 1 cascode 1 filter 2 rest 4} {{mirror 3.000} {thermal 2.400} {flicker 1.800} {cascode 1.000} {filter 2.000} {rest 3.317} {sum 5.000} {total 5.000}}}

test budget-within "a total 0.09% above the lines passes" -body {
    lindex [shown [budget::lines [file join $cases total_within.raw] sink1]] end
} -result {total 7.006 3.500}

test budget-table "the table gives a column a frequency" -body {
    budget::table [budget::lines $good sink1]
} -result {==========================  =======  =====  =======
Budget line                 Devices  1 kHz  100 kHz
==========================  =======  =====  =======
Output mirror device        2        5.000  2.500
Mirror thermal part                  4.000  2.000
Mirror flicker part                  3.000  1.500
Cascode device              2        1.000  0.500
Filter resistor             2        2.000  1.000
Core, copies and reference  4        4.359  2.179
Sum of the lines                     7.000  3.500
ngspice total                        7.000  3.500
==========================  =======  =====  =======}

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

# Message of a budget that must fail, the case folder left off its paths
# and tabs shown as \t. A budget that passes gives "passed".
proc refusal {input branch} {
    if {![catch {budget::lines $input $branch} message]} {
        return passed
    }
    return [string map [list $::cases/ "" \t {\t}] $message]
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
    total_past      total_past.raw      sink1   {budget: the lines of total_past.raw sum to 7.0000 pA/rtHz at 1000 Hz, against its total of 7.0077}
    unplaced        unplaced.raw        sink1   {budget: unplaced.raw holds m.x1.xspare.msky130_fd_pr__nfet_01v8, which no budget line takes}
    no_mirror       good.raw            source1 {budget: good.raw holds no device of the mirror line of source1}
    flicker_missing flicker_missing.raw sink1   {budget: flicker_missing.raw has no flicker part of mirror device m.x1.xsinks.x1.xm1_2.msky130_fd_pr__nfet_01v8}
    flicker_high    flicker_high.raw    sink1   {budget: flicker_high.raw gives the mirror 5.5462 pA/rtHz of flicker noise at 1000 Hz, above its total 5.0000}
    garbled_value   garbled_value.raw   sink1   {budget: garbled_value.raw line 59 is not read: \tnan}
    garbled_cut     garbled_cut.raw     sink1   {budget: garbled_cut.raw ends before its 2 points}
    garbled_binary  garbled_binary.raw  sink1   {budget: garbled_binary.raw line 36 is not read: Binary:}
    branch          good.raw            sink5   {budget: branch sink5 is none of sink1 to sink4 and source1 to source4}
    absent          absent.raw          sink1   {budget: cannot read absent.raw}
}

set listed {}
foreach {case file branch message} $failing {
    lappend listed $case
    set expected $message
    if {[dict exists $misses $case]} {
        set expected "listed miss: [dict get $misses $case]"
    }
    test budget-fails-$case "the case $case fails with its message" -body {
        verdict $case [refusal [file join $cases $file] $branch] $message
    } -result $expected
}

test budget-misses-listed "every listed miss names a failing case" -body {
    lmap case [dict keys $misses] {
        if {$case in $listed} continue
        set case
    }
} -result {}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Exit status, standard output and the first line of standard error
proc run_command {arguments} {
    set work [exec mktemp -d]
    try {
        set errors [file join $work stderr]
        set status [catch {exec tclsh $::command {*}$arguments 2> $errors} output details]
        if {$status != 0} {
            set code [dict get $details -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "budget.tcl did not run: $output"
            }
            set status [lindex $code 2]
            set output [string trimright [string map [list "child process exited abnormally" ""] $output]]
        }
        return [list $status $output [lindex [split [read_whole unit $errors] \n] 0]]
    } finally {
        file delete -force $work
    }
}

test budget-command-usage "the command exits 2 on a wrong number of arguments" -body {
    lmap arguments {{} good.raw {good.raw sink1 extra}} {
        run_command $arguments
    }
} -result [lrepeat 3 {2 {} {usage: tclsh study/tree/budget.tcl SPECTRUM BRANCH}}]

test budget-command-table "the command prints the branch, its file and the table" -body {
    lassign [run_command [list $good sink1]] status output errors
    list $status [lindex [split $output \n] 0] [expr {[string first [budget::table [budget::lines $good sink1]] $output] > 0}] $errors
} -result [list 0 "sink1 noise in pA/rtHz, from $good" 1 {}]

test budget-command-fails "the command exits 1 with the message on standard error alone" -body {
    run_command [list [file join $cases total_past.raw] sink1]
} -result [list 1 {} "budget: the lines of [file join $cases total_past.raw] sum to 7.0000 pA/rtHz at 1000 Hz, against its total of 7.0077"]

cleanupTests
