# ---------------------------------------------------------------------------
# all.tcl  runs every unit test inside Magic
# ---------------------------------------------------------------------------

# Tests run in this interpreter, because the library reads its rules from
# the technology that Magic has loaded.
# Magic renames Tcl's clock, which tcltest needs, to orig_clock.
if {[info commands ::clock] eq "" && [info commands ::orig_clock] ne ""} {
    interp alias {} ::clock {} ::orig_clock
}
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file normalize [file join $here .. ..]]
cd $::root
source [file join $::root lib lombias.tcl]

configure -singleproc 1 -verbose {body error}
set pattern [expr {[info exists ::env(LOMBIAS_TESTS)] ? $::env(LOMBIAS_TESTS) : "*.test"}]

# Counts over all files
set totals {Total 0 Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    foreach key {Total Passed Failed Skipped} {
        dict incr ::totals $key $::tcltest::numTests($key)
    }
}

# A file that stops before its end counts as one failure.
set files [lsort [glob -nocomplain -directory $here $pattern]]
foreach file $files {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        dict incr totals Failed
    }
}

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
puts "unit: [llength $files] files, [dict get $totals Total] tests, [dict get $totals Skipped] skipped"
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
quit -noprompt
