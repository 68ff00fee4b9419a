# ---------------------------------------------------------------------------
# tables.test  bench result tables of the primitive guide
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root study primitives tables.tcl]
set cases  [file join $::root tests cases tables]
set limits [file join $cases limits.toml]

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

test tables-corners "corners in the specification's order" -body {
    tables::corners $limits
} -result {tt hot}

test tables-figures "the values of a figure in the order printed" -body {
    dict get [read_figures tables [file join $cases short spec pair tt run.log] offset_uv] offset_uv
} -result {1.5 1.5 1.5 1.5 1.5 1.5 1.5}

foreach {case path pattern} {
    garbled  garbled  {tables: * line 7 is not read: offset_uv = 0.97e}
    nan      nan      {tables: * line 9 is not read: offset_uv = nan}
    cut      cut      {tables: * line 11 is not read: offset_uv =}
    missing  nokit    {tables: cannot read *nokit*run.log}
} {
    test tables-log-$case "a $case log stops the tables" -body {
        list [catch {read_figures tables [file join $cases $path spec pair tt run.log] offset_uv} message] [string match $pattern $message]
    } -result {1 1}
}

foreach {case count} {short 7 long 9} {
    test tables-$case-log "a log with $count offsets of 8 stops the tables" -body {
        list [catch {tables::records [file join $cases $case] pair tt} message] \
             [string match "tables: *run.log prints $count offset_uv, not 8" $message]
    } -result {1 1}
}

foreach {case path pattern} {
    unnamed  unnamed.toml  {tables: the corner of *unnamed.toml at line 9 has no name}
    missing  nokit.toml    {tables: cannot read *nokit.toml}
} {
    test tables-limits-$case "a $case specification stops the tables" -body {
        list [catch {tables::corners [file join $cases $path]} message] [string match $pattern $message]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------

# The larger value comes first in corner order in one case and last in the
# other, so that the worst is found in either order.
test tables-worst-first "the worst value when it comes first" -body {
    tables::worst {{ratio cell 1 {} tt 0.30} {ratio cell 1 {} hot 0.20}}
} -result {ratio cell 1 {} tt 0.30}

test tables-worst-last "the worst value when it comes last" -body {
    tables::worst {{ratio cell 1 {} tt 0.20} {ratio cell 1 {} hot 0.30}}
} -result {ratio cell 1 {} hot 0.30}

test tables-worst-equal "the first of equal values" -body {
    tables::worst {{ratio cell 1 {} tt 0.30} {ratio cell 2 {} hot 0.30}}
} -result {ratio cell 1 {} tt 0.30}

test tables-span "least and greatest of signed values" -body {
    tables::span {{vds cell 1 0.4 tt -2.4861} {vds cell 2 0.4 tt 5.47982} {vds cell 1 1.4 hot -73.85}}
} -result {-73.8 to 5.48}

test tables-select-none "a selection that finds nothing stops the tables" -body {
    list [catch {tables::select {{ratio cell 1 {} tt 0.3}} figure ratio corner hot} message] $message
} -result {1 {tables: no value of figure ratio corner hot}}

# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

test tables-number "three significant digits, at most three decimals" -body {
    lmap value {47.7923 13.3225 1.07124 0.252009 0.0046122 173.422 -40.64 0} {tables::number $value}
} -result {47.8 13.3 1.07 0.252 0.005 173 -40.6 0}

# ---------------------------------------------------------------------------
# Subcircuit tables
# ---------------------------------------------------------------------------

# Reference cascode 4 x 1 / 0.5 = 8, bias device 2 x 1 / (7 + 0.5) = 0.267,
# a ratio of 30
test tables-bias "bias gate and W/L ratio from the subcircuit" -body {
    lassign [tables::bias $cases unit_cascode] length ratio
    list $length [format %.3f $ratio]
} -result {7.000 30.000}

test tables-bias-half "a bias finger without its cascode gate stops the tables" -body {
    list [catch {tables::bias $cases half_bias} message] $message
} -result {1 {tables: half_bias has a bias finger without its two gates}}

test tables-bias-none "a cell without a bias device stops the tables" -body {
    list [catch {tables::bias $cases unit_pair} message] $message
} -result {1 {tables: unit_pair has no reference cascode and bias device}}

test tables-bias-missing "a cell without its subcircuit stops the tables" -body {
    list [catch {tables::bias $cases nokit} message] [string match {tables: cannot read *nokit.spice} $message]
} -result {1 1}

# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

# A run of the three benches at the two corners, every value 1 but those
# given as {bench corner figure index value}
proc write_run {folder changes} {
    set change {}
    foreach {bench corner figure index value} $changes {
        dict set change $bench,$corner,$figure,$index $value
    }
    foreach corner {tt hot} {
        dict for {bench figures} [tables::positions] {
            set lines {}
            dict for {figure places} $figures {
                for {set i 0} {$i < [llength $places]} {incr i} {
                    set key $bench,$corner,$figure,$i
                    lappend lines "$figure = [expr {[dict exists $change $key] ? [dict get $change $key] : 1}]"
                }
            }
            file mkdir [file join $folder spec $bench $corner]
            set file [open [file join $folder spec $bench $corner run.log] w]
            puts $file [join $lines \n]
            close $file
        }
    }
}

set run [makeDirectory tables_run]

# Offset 1 is pair_nfet_medium's, worst at the last corner, and offset 7 the
# second tile's of pair_nfet_tiled, worst at the first.
test tables-run-pair "each pair's worst offset and its corner, a tile's over both tiles" -body {
    write_run $run {
        pair hot offset_uv 1 5.0
        pair tt  offset_uv 7 3.0
    }
    set table [tables::worst_table [tables::records $run pair [tables::corners $limits]] offset_uv uV \
                   {pair_nfet_small pair_nfet_medium pair_nfet_tiled}]
    lrange [split $table \n] 3 5
} -result {{``pair_nfet_small``   1.00     1.00        ``tt``} {``pair_nfet_medium``  1.00     5.00        ``hot``} {``pair_nfet_tiled``   3.00     3.00        ``tt``}}

# Ratio 22 is the first output of mirror_pfet_fanout8.
test tables-run-mirror "the first output of the fan-out 8 mirror sets its worst" -body {
    write_run $run {mirror hot ratio_error_pct 22 1.5}
    set table [tables::worst_table [tables::records $run mirror [tables::corners $limits]] ratio_error_pct % \
                   {mirror_pfet_fanout2 mirror_pfet_fanout8}]
    lrange [split $table \n] 3 4
} -result {{``mirror_pfet_fanout2``  1.00    1.00       ``tt``} {``mirror_pfet_fanout8``  1.00    1.50       ``hot``}}

# Compliance 6 is output 3 of cascode_nfet_medium, and drain offset 12 output
# 1 of cascode_pfet_medium at 0.4 V.
test tables-run-cascode "a cascode's compliance and drain offsets at the hot corner" -body {
    write_run $run {
        cascode hot compliance_pct 6  2.0
        cascode hot vds_offset_mv  12 -9.0
    }
    set records [tables::records $run cascode [tables::corners $limits]]
    list [lindex [split [tables::cascode_table $records cascode_nfet_medium] \n] 3] \
         [lindex [split [tables::drain_table $records cascode_pfet_medium] \n] 3]
} -result {{``cascode_nfet_medium``  1.00           1.00              ``tt``  2.00                   ``hot``} {``cascode_pfet_medium``  1.00 to 1.00       1.00 to 1.00       -9.00 to 1.00}}

test tables-run-missing-corner "a corner of the specification without its log stops the tables" -body {
    write_run $run {}
    file delete [file join $run spec pair hot run.log]
    list [catch {tables::records $run pair [tables::corners $limits]} message] \
         [string match {tables: cannot read *hot*run.log} $message]
} -result {1 1}

test tables-run-no-typical "a specification without a TT corner stops the tables" -body {
    list [catch {tables::tables $cases $run {} [file join $cases hot_only.toml]} message] \
         [string match {tables: *hot_only.toml has no corner tt} $message]
} -result {1 1}

test tables-command-missing-run "the command fails on a run that is not there" -body {
    list [catch {exec tclsh [file join $::root study primitives tables.tcl] $cases [file join $cases nokit] \
                     [file join $::root cells primitives.tcl] $limits} message] \
         [string match {tables: cannot read *nokit*run.log*} $message]
} -result {1 1}

removeDirectory tables_run
cleanupTests
