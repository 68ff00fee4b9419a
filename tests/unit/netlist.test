# ---------------------------------------------------------------------------
# netlist.test  xschem netlists checked against their symbols
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks netlist.tcl]
set cases      [file join $::root tests cases netlist]
set primitives [file join $::root cells xschem]
set layout     [file join $::root build layout]
set symbol     [file join $cases unit_block.sym]
set project    [list --rcfile [file join $::root xschemrc] --preinit {set top_is_subckt 1}]

# Runs xschem from an empty HOME in the work folder, with the given options
# ahead of the output ones. Returns its exit status and the netlist path.
proc run_xschem {work schematic options} {
    set home [file join $work home]
    file mkdir $home
    set name [file rootname [file tail $schematic]].spice
    if {[catch {
        exec env HOME=$home xschem -n -s -q -x {*}$options -o $work -N $name $schematic 2>@1
    } output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "xschem did not run: $output"
        }
        return [list [lindex $code 2] [file join $work $name]]
    }
    return [list 0 [file join $work $name]]
}

proc statement_lines {path pattern} {
    return [lsearch -all -inline -regexp [lmap statement [netlist::statements [netlist::read_text $path]] {
        lindex $statement 1
    }] $pattern]
}

# Message of a check that must fail, the case folder left off its paths.
# A check that passes returns its message marked as passed.
proc failure {script} {
    set failed [catch {uplevel 1 $script} message]
    set message [string map [list $::cases/ ""] $message]
    return [expr {$failed ? $message : "passed: $message"}]
}

proc copy_case {work name} {
    set path [file join $work $name]
    file copy [file join $::cases $name] $path
    return $path
}

set work_setup   {set work [exec mktemp -d]}
set work_cleanup {file delete -force $work}

# ---------------------------------------------------------------------------
# xschem
# ---------------------------------------------------------------------------

# The schematic places its pins in another order than the symbol. xschem
# takes the symbol's order for the .subckt line and writes trim[1:0] high
# bit first.
test netlist-block-subckt "the .subckt line carries the symbol's pins, the bus expanded" -setup $work_setup -body {
    lassign [run_xschem $work [file join $cases unit_block.sch] $project] status path
    list $status [statement_lines $path {^\.subckt}] [join [netlist::symbol_pins $symbol]]
} -cleanup $work_cleanup -result {0 {{.subckt unit_block bias trim[1] trim[0] out_a out_b vss}} {bias trim[1] trim[0] out_a out_b vss}}

test netlist-block-check "the block's netlist passes once its primitive is appended" -setup $work_setup -body {
    lassign [run_xschem $work [file join $cases unit_block.sch] $project] status path
    list [netlist::append_primitives $path $layout] \
        [string map [list $work/ ""] [netlist::check $path $symbol $status $primitives]]
} -cleanup $work_cleanup -result {pair_nfet_medium {netlist: unit_block.spice holds .subckt unit_block with the 6 pins of unit_block.sym}}

test netlist-pair-multiplier "the pair symbols emit no m=" -setup $work_setup -body {
    lmap schematic {unit_block unit_devices} {
        lassign [run_xschem $work [file join $cases $schematic.sch] $project] status path
        statement_lines $path {^X1 }
    }
} -cleanup $work_cleanup -result {{{X1 out_a bias tail out_b bias tail vss pair_nfet_medium}} {{X1 out_a bias vdd out_b bias vdd vdd pair_pfet_medium}}}

test netlist-kit-devices "the kit's transistor and resistor symbols resolve" -setup $work_setup -body {
    lassign [run_xschem $work [file join $cases unit_devices.sch] $project] status path
    set cells [lmap instance [netlist::instances [netlist::statements [netlist::read_text $path]]] {
        lindex $instance 3
    }]
    netlist::append_primitives $path $layout
    list $status $cells [statement_lines $path {MISSING}] \
        [string map [list $work/ ""] [netlist::check $path [file join $cases unit_devices.sym] $status $primitives]]
} -cleanup $work_cleanup -result {0 {pair_pfet_medium sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_xhigh_po} {} {netlist: unit_devices.spice holds .subckt unit_devices with the 5 pins of unit_devices.sym}}

# The failing case of review finding R8, and the reason for the project's rc
test netlist-bare-comments "without top_is_subckt the top level is comments and fails" -setup $work_setup -body {
    lassign [run_xschem $work [file join $cases unit_block.sch] [lrange $project 0 1]] status path
    list $status [string map [list $work/ ""] [failure {netlist::check $path $symbol $status $primitives}]]
} -cleanup $work_cleanup -result {0 {netlist: unit_block.spice holds 0 .subckt unit_block lines, not one}}

# xschem also reads an xschemrc in the current folder, so this run starts
# in the work folder, away from the project's.
test netlist-bare-home "without the project's rc an empty HOME finds no symbols" -setup $work_setup -body {
    set here [pwd]
    cd $work
    try {
        lindex [run_xschem $work [file join $cases unit_block.sch] {}] 0
    } finally {
        cd $here
    }
} -cleanup $work_cleanup -result 10

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

test netlist-short-passes "a short netlist of the block passes" -body {
    failure {netlist::check [file join $cases short.spice] $symbol 0 $primitives}
} -result {passed: netlist: short.spice holds .subckt unit_block with the 6 pins of unit_block.sym}

test netlist-names-scopes "an element name repeated in another subcircuit passes" -body {
    failure {netlist::check [file join $cases names_scopes.spice] $symbol 0 $primitives}
} -result {passed: netlist: names_scopes.spice holds .subckt unit_block with the 6 pins of unit_block.sym}

foreach {case pattern} {
    pins_missing  {netlist: pins_missing.spice: .subckt unit_block lacks pin out_b of unit_block.sym}
    pins_extra    {netlist: pins_extra.spice: .subckt unit_block has pin vdd, which unit_block.sym does not declare}
    pins_order    {netlist: pins_order.spice: .subckt unit_block has pins 'bias trim[0] trim[1] out_a out_b vss', not in the order 'bias trim[1] trim[0] out_a out_b vss' of unit_block.sym}
    subckt_twice  {netlist: subckt_twice.spice holds 2 .subckt unit_block lines, not one}
    subckt_none   {netlist: subckt_none.spice holds 0 .subckt unit_block lines, not one}
    ends_missing  {netlist: ends_missing.spice has no .ends for .subckt unit_block}
    ends_other    {netlist: ends_other.spice ends .subckt unit_block with '.ends unit_other'}
    multiplier    {netlist: multiplier.spice line 3: X1 of pair_nfet_medium carries m=}
    prefix        {netlist: prefix.spice line 3 instantiates pair_nfet_medium without an X: M1 out_a bias tail out_b bias tail vss pair_nfet_medium}
    nodes         {netlist: nodes.spice line 3: X1 has 6 nodes, and pair_nfet_medium 7 pins}
    undefined     {netlist: undefined.spice instantiates unit_missing, which neither the netlist nor the kit defines}
    unappended    {netlist: unappended.spice: primitive pair_nfet_medium has no subcircuit appended}
    names_case    {netlist: names_case.spice line 4: XCp repeats the element name of line 3 in .subckt unit_block}
} {
    test netlist-fails-$case "the netlist case $case fails" -body {
        failure {netlist::check [file join $cases $case.spice] $symbol 0 $primitives}
    } -result $pattern
}

foreach {case status pattern} {
    exited     10  {netlist: short.spice: xschem exited 10}
    no_number  {}  {netlist: short.spice: xschem exit status '' is not a number}
} {
    test netlist-status-$case "an xschem status of '$status' fails a good netlist" -body {
        failure {netlist::check [file join $cases short.spice] $symbol $status $primitives}
    } -result $pattern
}

test netlist-missing-file "a netlist that is not there fails" -body {
    failure {netlist::check [file join $cases nothing.spice] $symbol 0 $primitives}
} -result {netlist: cannot read nothing.spice}

# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

foreach {case pattern} {
    no_pins     {netlist: no_pins.sym declares no pins}
    unread_pin  {netlist: unread_pin.sym has an unread pin: B 5 77.5 -22.5 82.5 -17.5 {dir=out}}
    bus_range   {netlist: bus_range.sym has a pin trim[1..0] that the check cannot expand}
    pin_number  {netlist: pin_number.sym orders pin bias by sim_pinnumber, which the check does not read}
    header      {netlist: header.sym is not an xschem symbol}
    unclosed    {netlist: unclosed.sym has a record on line 29 that never closes}
} {
    test netlist-symbol-$case "the garbled symbol $case fails" -body {
        failure {netlist::check [file join $cases short.spice] [file join $cases $case.sym] 0 $primitives}
    } -result $pattern
}

test netlist-symbol-lines "a pin whose properties span two lines is read" -body {
    join [netlist::symbol_pins [file join $cases multiline_pin.sym]]
} -result {bias trim[1] trim[0] out_a out_b vss}

# ---------------------------------------------------------------------------
# Appending primitives
# ---------------------------------------------------------------------------

test netlist-append-tile "a tile brings the pair that it holds" -setup $work_setup -body {
    set path [copy_case $work tiled.spice]
    list [netlist::append_primitives $path $layout] \
        [string map [list $work/ ""] [failure {netlist::check $path $symbol 0 $primitives}]]
} -cleanup $work_cleanup -result {{pair_nfet_tiled pair_nfet_small} {passed: netlist: tiled.spice holds .subckt unit_block with the 6 pins of unit_block.sym}}

test netlist-append-once "a layout file that defines another cell is appended once" -setup $work_setup -body {
    set path [copy_case $work unappended.spice]
    list [netlist::append_primitives $path [file join $cases wrong_layout]] \
        [string map [list $work/ ""] [failure {netlist::check $path $symbol 0 $primitives}]]
} -cleanup $work_cleanup -result {pair_nfet_medium {netlist: unappended.spice: primitive pair_nfet_medium has no subcircuit appended}}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc run_command {arguments} {
    set status [catch {exec tclsh [file join $::root checks netlist.tcl] {*}$arguments 2>@1} output details]
    if {$status != 0} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "netlist.tcl did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status [string map [list $::cases/ ""] [lindex [split $output \n] 0]]]
}

test netlist-command-append "the command appends the primitive and passes" -setup $work_setup -body {
    set path [copy_case $work unappended.spice]
    set result [run_command [list --status 0 --append $layout $path $symbol]]
    list {*}[string map [list $work/ ""] $result] [llength [statement_lines $path {^\.subckt pair_nfet_medium }]]
} -cleanup $work_cleanup -result {0 {netlist: unappended.spice holds .subckt unit_block with the 6 pins of unit_block.sym} 1}

test netlist-command-status "the command fails on a non-zero xschem status" -body {
    run_command [list --status 10 --append $layout [file join $cases short.spice] $symbol]
} -result {1 {netlist: short.spice: xschem exited 10}}

test netlist-command-usage "the command fails without an xschem status" -body {
    lindex [run_command [list [file join $cases short.spice] $symbol]] 0
} -result 2

cleanupTests
