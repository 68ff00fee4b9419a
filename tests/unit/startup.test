# ---------------------------------------------------------------------------
# startup.test  figures of the startup bench on stand-in cells
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks text.tcl]
set cases [file join $::root tests cases startup]
set bench [file join $::root benches startup.sp]

# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

# The bench on a stand-in cell of known currents, 10 us ramp at 1.8 V, in a
# folder of its own. Returns the log's error lines and the values printed
# under settle_us and final_ua, in branch order.
proc bench_run {cell} {
    set lines [split [read_whole startup $::bench] \n]
    set cell  [file join $::cases $cell]
    if {![file readable $cell]} {
        error "startup: cannot read $cell"
    }
    set deck  [join [list [lindex $lines 0] ".param vdd = 1.8 ramp = 10u" ".include $cell" {*}[lrange $lines 1 end]] \n]
    set work  [exec mktemp -d]
    set here  [pwd]
    try {
        foreach {file text} [list .spiceinit "set num_threads=1\n" deck.sp $deck] {
            set channel [open [file join $work $file] w]
            puts -nonewline $channel $text
            close $channel
        }

        # Run
        cd $work
        set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
        cd $here
        if {$status} {
            error "startup: ngspice failed on [file tail $cell]: $message"
        }

        set log    [file join $work run.log]
        set errors [lsearch -all -inline -regexp [split [read_whole startup $log] \n] {^\s*(Error|Fatal)}]
        set values [read_figures startup $log {settle_us final_ua}]
        return [list $errors [dict get $values settle_us] [dict get $values final_ua]]
    } finally {
        cd $here
        file delete -force $work
    }
}

# Values rounded to a hundredth, so that interpolation noise does not count
proc rounded {values} {
    lmap value $values {format %.2f $value}
}

# The good cell runs once for the tests that read it
proc cell_run {} {
    if {![info exists ::startup_figures]} {
        set ::startup_figures [bench_run cell.sp]
    }
    return $::startup_figures
}

# ---------------------------------------------------------------------------
# Settle time and final current
# ---------------------------------------------------------------------------

# Each expected value is worked out from the stand-in's current above its
# source in cell.sp
test startup-clean "the good cell prints no error" -body {
    lindex [cell_run] 0
} -result {}

test startup-settle "settle_us counts from the ramp's end to the last 90% crossing" -body {
    rounded [lindex [cell_run] 1]
} -result {0.00 13.00 200.00 17.00 2.00 144.00 200.00 0.00}

test startup-final "final_ua is each branch's current at the end, sinks and sources alike" -body {
    rounded [lindex [cell_run] 2]
} -result {10.00 10.00 4.99 5.01 10.00 10.00 -10.00 10.00}

# ---------------------------------------------------------------------------
# Guard
# ---------------------------------------------------------------------------

test startup-over "a branch just over 25 uA voids the run" -body {
    lassign [bench_run over.sp] errors settle final
    list [llength $errors] [string match "*source1 ends at 25.1 uA*" [lindex $errors 0]] [llength $settle] [llength $final]
} -result {1 1 0 0}

test startup-under "a branch just under 25 uA prints its figures" -body {
    lassign [bench_run under.sp] errors settle final
    list [llength $errors] [rounded $settle] [rounded $final]
} -result {0 {0.00 0.00 0.00 0.00 0.00 0.00 0.00 0.00} {10.00 10.00 10.00 10.00 24.90 10.00 10.00 10.00}}

# ---------------------------------------------------------------------------
# Failing cases
# ---------------------------------------------------------------------------

foreach {case name pattern} {
    missing  nosuch.sp   {startup: cannot read *nosuch.sp}
    unnamed  unnamed.sp  {startup: ngspice failed on unnamed.sp*}
} {
    test startup-case-$case "a $case cell stops the test" -body {
        list [catch {bench_run $name} message] [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
