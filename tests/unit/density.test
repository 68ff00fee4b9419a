# ---------------------------------------------------------------------------
# density.test  gate-area density table of the primitive guide
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks density.tcl]
set cases  [file join $::root tests cases density]
set report [file join $cases report.json]

# unit_pair has two devices of 2 x 0.5 um beside a dummy, so 2.0 um2 of
# gate in 8 um2 is 25%. Three tiles of it have 6.0 um2 in 20 um2, 30%.
test density-pair "a dummy is left out of the gate area" -body {
    density::density_rows $cases $report unit_pair
} -result {{unit_pair 2.0 8.0 25.0 2 2.0}}

test density-tiles "the tiles of a cell add up" -body {
    density::density_rows $cases $report unit_tiles
} -result {{unit_tiles 6.0 20.0 30.0 6 2.0}}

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

foreach {case cell pattern} {
    no_devices   empty   {density: empty has no devices}
    unread_line  unread  {density: unread has an unread line: XA1}
} {
    test density-bad-$case "a subcircuit with $case stops the table" -body {
        list [catch {density::gate_area $cases $cell} message] [string match $pattern $message]
    } -result {1 1}
}

test density-stack "both devices of a stacked finger count and its dummies do not" -body {
    density::density_rows $cases $report unit_stack
} -result {{unit_stack 3.0 10.0 30.0 2 2.0}}

test density-bad-cut_report "a report cut part way stops the table" -body {
    list [catch {density::density_rows $cases [file join $cases cut_report.json] unit_pair} message] \
         [string match {density: *cut_report.json is not a sign-off report} $message]
} -result {1 1}

# ---------------------------------------------------------------------------
# Table of the guide
# ---------------------------------------------------------------------------

# unit_cascode has 7.5 um2 in its reference and output, 15.0 um2 in its
# bias device and its dummy left out, 22.5 um2 in 45 um2.
test density-table "dummies left out, tiles opened, each call without its name" -body {
    set tables [file join $::root tests cases tables]
    set calls {
        {pair    -name unit_pair    -w 2 -l 0.5}
        {tile    -name unit_tiles   -cell unit_pair -columns 3}
        {cascode -name unit_cascode -w 1}
    }
    set rows [density::density_rows $tables [file join $tables report.json] [lmap call $calls {lindex $call 2}]]
    density::density_table $calls $rows
} -result {================  ===================================  ==========  ===========
Cell              Call                                 Area (um2)  Density (%)
================  ===================================  ==========  ===========
``unit_pair``     ``pair -w 2 -l 0.5``                 8.0         25.0
``unit_tiles``    ``tile -cell unit_pair -columns 3``  20.0        30.0
``unit_cascode``  ``cascode -w 1``                     45.0        50.0
================  ===================================  ==========  ===========}

test density-command-table "the command prints the table of a cell list" -body {
    exec tclsh [file join $::root checks density.tcl] $cases $report [file join $cases cells.tcl]
} -result {==============  ==============================================================  ==========  ===========
Cell            Call                                                            Area (um2)  Density (%)
==============  ==============================================================  ==========  ===========
``unit_pair``   ``pair -type nfet -w 2 -l 0.5 -fingers 2``                      8.0         25.0
``unit_tiles``  ``tile -cell unit_pair -columns 3``                             20.0        30.0
``unit_stack``  ``cascode -type nfet -w 2 -l 1 -lc 0.5 -fingers 1 -outputs 1``  10.0        30.0
==============  ==============================================================  ==========  ===========}

test density-command-missing-report "the command fails on a report that is not there" -body {
    list [catch {exec tclsh [file join $::root checks density.tcl] $cases [file join $cases nokit.json] \
                     [file join $cases cells.tcl]} message] \
         [string match {density: cannot read *nokit.json*} $message]
} -result {1 1}

# ---------------------------------------------------------------------------
# Density bar
# ---------------------------------------------------------------------------

foreach {case row misses failures} {
    just_below        {held 39.99 100.0 39.99 16 4.0}  {}                       1
    at_bar            {held 40.0  100.0 40.0  16 4.0}  {}                       0
    fingers_under     {held 10.0  100.0 10.0  15 4.0}  {}                       0
    width_under       {held 10.0  100.0 10.0  16 3.995} {}                      0
    listed_below      {held 39.99 100.0 39.99 16 4.0}  {held {one row}}         0
    listed_but_met    {held 40.0  100.0 40.0  16 4.0}  {held {one row}}         1
    listed_not_held   {held 10.0  100.0 10.0  15 4.0}  {held {one row}}         1
} {
    test density-bar-$case "the bar counts $failures failure(s) for $case" -body {
        lindex [density::check [list $row] $misses] 1
    } -result $failures
}

test density-bar-both-orders "a failing cell is found before and after a passing one" -body {
    set low  {low  30.0 100.0 30.0 20 5.0}
    set high {high 50.0 100.0 50.0 20 5.0}
    list [lindex [density::check [list $low $high] {}] 1] [lindex [density::check [list $high $low] {}] 1]
} -result {1 1}

test density-bar-real-cells "the bar holds the pfet pair by its total fingers" -body {
    lindex [density::check {{pair_pfet_medium 80.0 204.0 39.2 16 5.0}} {}] 0
} -result {{density: pair_pfet_medium 39.2% is below the 40.0% bar}}

foreach {case path pattern} {
    missing  nokit.txt           {density: cannot read *nokit.txt}
    garbled  misses_garbled.txt  {density: * has an unread line: pair_nfet_large}
} {
    test density-misses-$case "a $case list of misses stops the check" -body {
        list [catch {density::read_misses [file join $cases $path]} message] [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
