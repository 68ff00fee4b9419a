# ---------------------------------------------------------------------------
# fast.test  fast line figures of the dc and core start-up benches
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks text.tcl]
set fast_cases [file join $::root tests cases fast]

# Parameters that sign-off gives each bench
set fast_parameters {
    dc.sp            {vdd = 1.8}
    core_startup.sp  {vdd = 1.8 ramp = 1u}
}

# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

# BENCH on the stand-in CELL with its fast line at FRACTION of the supply,
# in a folder of its own. Returns the log's error lines, the one fast_pct
# printed and the branch or copy currents printed after it.
proc fast_run {bench cell fraction} {
    set lines [split [read_whole fast [file join $::root benches $bench]] \n]
    set cell  [file join $::fast_cases $cell]
    if {![file readable $cell]} {
        error "fast: cannot read $cell"
    }
    set parameters "[dict get $::fast_parameters $bench] fraction = $fraction"
    set deck  [join [list [lindex $lines 0] ".param $parameters" ".include $cell" {*}[lrange $lines 1 end]] \n]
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
            error "fast: ngspice failed on [file tail $cell]: $message"
        }

        set log     [file join $work run.log]
        set errors  [lsearch -all -inline -regexp [split [read_whole fast $log] \n] {^\s*(Error|Fatal)}]
        set figures [read_figures fast $log {fast_pct branch_ua final_ua}]
        set fast    [dict get $figures fast_pct]
        if {[llength $fast] != 1} {
            error "fast: [file tail $cell] prints fast_pct [llength $fast] times, not once"
        }
        return [list $errors $fast [concat [dict get $figures branch_ua] [dict get $figures final_ua]]]
    } finally {
        cd $here
        file delete -force $work
    }
}

# Numbers match within 0.01, the rest exactly
proc fast_within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach hand $expected value $actual {
        if {[is_number $hand] && [is_number $value]} {
            if {abs($value - $hand) > 0.01} {
                return 0
            }
        } elseif {$hand ne $value} {
            return 0
        }
    }
    return 1
}
customMatch points fast_within

# ---------------------------------------------------------------------------
# dc bench
# ---------------------------------------------------------------------------

# Each result counts the error lines, then gives fast_pct and the branch
# currents
test fast-dc-over "a fast line at 10.5% of the supply reads 10.50 past the limit" -body {
    lassign [fast_run dc.sp lombias.sp 0.105] errors fast currents
    list [llength $errors] $fast {*}$currents
} -match points -result {0 10.50 10 10 10 10 10 10 10 10}

test fast-dc-within "a fast line at 9.5% of the supply reads 9.50 within the limit" -body {
    lassign [fast_run dc.sp lombias.sp 0.095] errors fast currents
    list [llength $errors] $fast {*}$currents
} -match points -result {0 9.50 10 10 10 10 10 10 10 10}

test fast-dc-voided "a branch at 4.9 uA voids the run, which still prints fast_pct" -body {
    lassign [fast_run dc.sp stray.sp 0.105] errors fast currents
    list [llength $errors] [string match "*sink2 carries 4.9 uA*" [lindex $errors 0]] $fast [llength $currents]
} -match points -result {1 1 10.50 0}

# ---------------------------------------------------------------------------
# Core start-up bench
# ---------------------------------------------------------------------------

# An error line here would be a failed measure of the falling edge or of
# the copies
test fast-core-over "a fast line falling to 10.5% of the supply reads 10.50 past the limit" -body {
    lassign [fast_run core_startup.sp core.sp 0.105] errors fast currents
    list [llength $errors] $fast {*}$currents
} -match points -result {0 10.50 10 10}

test fast-core-within "a fast line falling to 9.5% of the supply reads 9.50 within the limit" -body {
    lassign [fast_run core_startup.sp core.sp 0.095] errors fast currents
    list [llength $errors] $fast {*}$currents
} -match points -result {0 9.50 10 10}

test fast-core-falls "a fast line falling to ground reads 0.00" -body {
    lassign [fast_run core_startup.sp core.sp 0] errors fast currents
    list [llength $errors] $fast {*}$currents
} -match points -result {0 0.00 10 10}

# ---------------------------------------------------------------------------
# Failing cases
# ---------------------------------------------------------------------------

foreach {case bench name pattern} {
    missing  dc.sp            nosuch.sp   {fast: cannot read *nosuch.sp}
    garbled  core_startup.sp  garbled.sp  {fast: ngspice failed on garbled.sp*}
    renamed  dc.sp            renamed.sp  {fast: renamed.sp prints fast_pct 0 times*}
} {
    test fast-case-$case "a $case cell stops the test" -body {
        list [catch {fast_run $bench $name 0.105} message] [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
