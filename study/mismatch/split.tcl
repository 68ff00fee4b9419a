# ---------------------------------------------------------------------------
# split.tcl  branch mismatch split into per-output and common parts
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval split {
    variable rows {
        sink   {sink1 sink2 sink3 sink4}
        source {source1 source2 source3 source4}
    }

    # Design target of every branch's sigma, in %
    variable target 0.75

    # Lines of a log whose run is void, signoff's list with failed measures
    # kept in. The bench's error_pct figure is no such line.
    variable failures [join {
        {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {Message: .*(failed to|cannot open|mismatched)}
        {^Too (few|many) parameters for subcircuit}
    } |]
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Sample folders of a run, 1 to N with none missing
proc split::folders {run} {
    set spec [file join $run spec dc]
    set numbers {}
    foreach folder [glob -nocomplain -directory $spec -types d tt_sample_*] {
        if {![regexp {^tt_sample_([1-9][0-9]*)$} [file tail $folder] - number]} {
            error "split: $folder is no sample folder"
        }
        lappend numbers $number
    }
    if {[llength $numbers] == 0} {
        error "split: $spec holds no sample folders"
    }

    set numbers [lsort -integer $numbers]
    set count   [lindex $numbers end]
    for {set number 1} {$number <= $count} {incr number} {
        if {$number ni $numbers} {
            error "split: $spec has no tt_sample_$number, below tt_sample_$count"
        }
    }
    if {$count < 2} {
        error "split: $spec holds one sample, and a sigma needs two"
    }
    return [lmap number $numbers {file join $spec tt_sample_$number}]
}

# The eight dev figures of one sample, in branch order
proc split::figures {log} {
    variable rows
    variable failures

    # Void runs
    set number 0
    foreach line [split [read_whole split $log] \n] {
        incr number
        if {[regexp $failures $line]} {
            error "split: $log line $number reports a failed run: $line"
        }
    }

    # Figures
    set names  [lmap branch [concat {*}[dict values $rows]] {string cat $branch _dev_pct}]
    set values [read_figures split $log $names]
    dict for {name found} $values {
        if {[llength $found] != 1} {
            error "split: $log prints $name [llength $found] times, not once"
        }
    }
    return [concat {*}[dict values $values]]
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

proc split::mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Sample deviation over N - 1, as Python's statistics.stdev in signoff. It
# gives the mismatch rows of the 30-sample run to 4 digits, where N does not.
proc split::sigma {values} {
    set mean    [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

proc split::rms {values} {
    return [expr {sqrt([mean [lmap value $values {expr {$value * $value}}]])}]
}

# The first name of the largest value, so that a tie goes to the earlier
# branch
proc split::largest {names values} {
    set best  [lindex $names 0]
    set worst [lindex $values 0]
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {$value > $worst} {
            set best  $name
            set worst $value
        }
    }
    return [list $best $worst]
}

# ---------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------

# Sigma of each branch's dev, of its part common to its row (the row's mean
# in each sample) and of its per-output part (dev less that mean)
proc split::table {run} {
    variable rows
    set folders [folders $run]

    # Columns of the samples
    foreach folder $folders {
        set at 0
        set values [figures [file join $folder run.log]]
        dict for {row branches} $rows {
            set devs   [lrange $values $at [expr {$at + [llength $branches] - 1}]]
            set common [mean $devs]
            lappend column($row) $common
            foreach branch $branches dev $devs {
                lappend column($branch) $dev
                lappend column($branch,output) [expr {$dev - $common}]
            }
            incr at [llength $branches]
        }
    }

    # Sigmas
    set result [dict create run $run count [llength $folders]]
    set names  {}
    set sigmas {}
    dict for {row branches} $rows {
        set common  [sigma $column($row)]
        set outputs {}
        foreach branch $branches {
            set output [sigma $column($branch,output)]
            set value  [sigma $column($branch)]
            dict set result branches $branch [list sigma $value output $output common $common]
            lappend outputs $output
            lappend names   $branch
            lappend sigmas  $value
        }
        dict set result rows $row [list output [rms $outputs] common $common]
    }
    dict set result largest [largest $names $sigmas]
    dict set result common [rms [lmap {row parts} [dict get $result rows] {dict get $parts common}]]
    return $result
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc split::percent {value} {
    return [format %.3f $value]
}

proc split::report {result} {
    variable target
    set run   [dict get $result run]
    set count [dict get $result count]
    set lines [list \
        ".. Generated by study/mismatch/split.tcl from the run folder $run, $count samples." \
        "   This file must not be edited. Run the script again instead." \
        "" \
        ".. list-table:: Mismatch sigma of each branch in %, over $count samples" \
        "   :header-rows: 1" \
        "" \
        "   * - Branch" \
        "     - Sigma" \
        "     - Per-output part" \
        "     - Common part" \
        "     - Target" \
        "     - Met"]

    # Branches
    dict for {branch parts} [dict get $result branches] {
        set sigma [dict get $parts sigma]
        lappend lines \
            "   * - $branch" \
            "     - [percent $sigma]" \
            "     - [percent [dict get $parts output]]" \
            "     - [percent [dict get $parts common]]" \
            "     - [percent $target]" \
            "     - [expr {$sigma <= $target ? "yes" : "no"}]"
    }

    # Totals
    lassign [dict get $result largest] branch sigma
    lappend lines "" \
        "The largest sigma is [percent $sigma]% at $branch." \
        [format "The per-output parts come to %s%% rms over the sinks and %s%% over the sources." \
            [percent [dict get $result rows sink output]] [percent [dict get $result rows source output]]] \
        "The common part comes to [percent [dict get $result common]]% rms."
    return "[join $lines \n]\n"
}

# The report is written only once every sample has been read
proc split::write {run output} {
    set text [report [table $run]]
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file $text
    close $file
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "split.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh study/mismatch/split.tcl RUN_FOLDER OUTPUT"
        exit 2
    }
    if {[catch {split::write {*}$argv} text]} {
        puts stderr $text
        exit 1
    }
    puts -nonewline $text
}
