# ---------------------------------------------------------------------------
# density.test  gate-area density table of the primitive guide
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root doc density.tcl]
set cases  [file join $::root tests cases density]
set report [file join $cases report.json]

# unit_pair has two devices of 2 x 0.5 um beside a dummy, so 2.0 um2 of
# gate in 8 um2 is 25%. Three tiles of it have 6.0 um2 in 20 um2, 30%.
test density-pair "a dummy is left out of the gate area" -body {
    density::density_rows $cases $report unit_pair
} -result {{unit_pair 2.0 8.0 25.0}}

test density-tiles "the tiles of a cell add up" -body {
    density::density_rows $cases $report unit_tiles
} -result {{unit_tiles 6.0 20.0 30.0}}

foreach {case folder path cell pattern} {
    missing_report   cases  nokit.json   unit_pair  {density: cannot read *nokit.json}
    missing_cell     cases  report.json  nokit      {density: * has no nokit.area_um2}
    garbled_area     cases  report.json  garbled    {density: garbled.area_um2 is 'wide' in *}
    garbled_width    cases  report.json  unsized    {density: unsized has a device without a size*}
} {
    test density-bad-$case "a $case stops the table" -body {
        list [catch {density::density_rows $cases [file join $cases $path] $cell} message] [string match $pattern $message]
    } -result {1 1}
}

test density-missing-subcircuit "a cell without its subcircuit stops the table" -body {
    list [catch {density::gate_area $cases nokit} message] [string match {density: cannot read *nokit.spice} $message]
} -result {1 1}

cleanupTests
