# ---------------------------------------------------------------------------
# sigma.test  pair offset sigma table of the primitive guide
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root study primitives sigma.tcl]
set cases [file join $::root tests cases sigma]

# Two samples of 3 and 4 uV give an RMS of sqrt((9 + 16) / 2) = 3.536 uV.
# The larger value comes first in the first four positions and second in
# the last four, so the largest is found in either order.
test sigma-two-samples "the RMS and the largest of two samples" -body {
    lmap row [sigma::table [file join $cases good] 2] {
        lassign $row position rms largest
        list $position [format %.3f $rms] $largest
    }
} -result {{pair_nfet_small 3.536 4} {pair_nfet_medium 3.536 4} {pair_nfet_large 3.536 4} {pair_pfet_small 3.536 4} {pair_pfet_medium 3.536 4} {pair_pfet_large 3.536 4} {{pair_nfet_tiled 1} 3.536 4} {{pair_nfet_tiled 2} 3.536 4}}

foreach {case folder samples pattern} {
    sample_count     good     3   {sigma: 2 sample folders in *, not 3}
    garbled_value    garbled  1   {sigma: * holds 'nan' as an offset}
    short_log        short    1   {sigma: * prints 7 offsets, not 8}
    wrong_seed       seed     1   {sigma: * does not set seed 1}
    mismatch_off     nominal  1   {sigma: * does not switch mismatch on}
    missing_log      nolog    1   {sigma: cannot read *run.log}
    missing_run      nokit    1   {sigma: 0 sample folders in *, not 1}
} {
    test sigma-bad-$case "a $case stops the table" -body {
        list [catch {sigma::table [file join $cases $folder] $samples} message] [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
