# ---------------------------------------------------------------------------
# shorted.test  block netlist with its sink cascode line shorted
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set command [file join $::root study tree shorted.tcl]
set cases   [file join $::root tests cases shorted]
set good    [file join $cases good.spice]
source $command

set work_setup   {set work [exec mktemp -d]}
set work_cleanup {file delete -force $work}

proc written_lines {path} {
    return [split [read_whole unit $path] \n]
}

# Lines that a write changed, each as its input and its output
proc changed_lines {input output} {
    set changed {}
    foreach before [written_lines $input] after [written_lines $output] {
        if {$before ne $after} {
            lappend changed [list $before $after]
        }
    }
    return $changed
}

# ---------------------------------------------------------------------------
# Good block
# ---------------------------------------------------------------------------

# Output in a folder that the write must make. XFilterN2 keeps its uneven
# spacing, and line_n_spare is a name of its own.
test shorted-merged "the block is renamed and its mirror line becomes the cascode line" -setup $work_setup -body {
    set output  [file join $work study block.spice]
    set renamed [shorted::write $good $output]
    list $renamed [lmap pair [changed_lines $good $output] {lindex $pair 1}]
} -cleanup $work_cleanup -result {4 {{.subckt lombias_shorted vdd vss settle sink1 sink2 source1} {XFilterN2   cascode_n   filter_n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1} {XCapacitorN vss cascode_n vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=10 nf=1 mult=8 m=8} {XSwitchN reference_n settle cascode_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1} {XSinks cascode_n cascode_n sink1 vss cascode_n cascode_n sink2 vss}}}

test shorted-length "the copy keeps every line and the final newline" -setup $work_setup -body {
    set output [file join $work block.spice]
    shorted::write $good $output
    list [llength [written_lines $good]] [llength [written_lines $output]]
} -cleanup $work_cleanup -result {19 19}

test shorted-kept "comments and other subcircuits keep their line_n" -setup $work_setup -body {
    set input  [file join $cases kept.spice]
    set output [file join $work block.spice]
    set renamed [shorted::write $input $output]
    list $renamed [lmap pair [changed_lines $input $output] {lindex $pair 1}]
} -cleanup $work_cleanup -result {2 {{.subckt lombias_shorted vdd vss sink1} {XFilterN1 cascode_n reference_n vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1} {XSinks cascode_n cascode_n sink1 vss vss cascode_nfet_row}}}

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
        set output [file join $work block.spice]
        set failed [catch {shorted::write $input $output} message]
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
    subckt_none     {shorted: subckt_none.spice holds 0 .subckt lombias lines, not one}
    subckt_twice    {shorted: subckt_twice.spice holds 2 .subckt lombias lines, not one}
    subckt_open     {shorted: subckt_open.spice does not end .subckt lombias}
    line_missing    {shorted: line_missing.spice has no line_n in .subckt lombias}
    line_comment    {shorted: line_comment.spice has no line_n in .subckt lombias}
    line_pin        {shorted: line_pin.spice has line_n as a pin of lombias}
    cascode_missing {shorted: cascode_missing.spice has no cascode_n in .subckt lombias}
    absent          {shorted: cannot read absent.spice}
}

foreach {case message} $failing {
    set expected [list $message 0]
    if {[dict exists $misses $case]} {
        set expected "listed miss: [dict get $misses $case]"
    }
    test shorted-fails-$case "the case $case fails and writes nothing" -body {
        verdict $case [refusal [file join $cases $case.spice]] [list $message 0]
    } -result $expected
}

test shorted-misses-listed "every listed miss names a failing case" -body {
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
            error "shorted.tcl did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

test shorted-command-usage "the command exits 2 on a wrong number of arguments" -body {
    lmap arguments {{} block.spice {block.spice out.spice extra.spice}} {
        run_command $arguments
    }
} -result [lrepeat 3 {2 {usage: tclsh study/tree/shorted.tcl BLOCK_NETLIST OUTPUT}}]

test shorted-command-fails "the command exits 1 with the writer's message" -setup $work_setup -body {
    run_command [list [file join $cases line_missing.spice] [file join $work block.spice]]
} -cleanup $work_cleanup -result [list 1 "shorted: [file join $cases line_missing.spice] has no line_n in .subckt lombias"]

cleanupTests
