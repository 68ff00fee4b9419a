# ---------------------------------------------------------------------------
# scale.test  netlist copy with the kit's resistor coefficients applied
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root tests unit decks.tcl]
set command [file join $::root study resistor scale.tcl]
set cases   [file join $::root tests cases resistor]
source $command

set work_setup   {set work [exec mktemp -d]}
set work_cleanup {file delete -force $work}

proc written_lines {path} {
    return [split [read_whole unit $path] \n]
}

set kit [scale::coefficients [scale::model]]

# ---------------------------------------------------------------------------
# Against a plain resistor
# ---------------------------------------------------------------------------

# Sheet resistance of each library section of the kit, and tc1 at it by
# -1.47e-3 - 5e-7 rs, worked apart from the script
set sections {
    tt 2000 -2.47e-3
    hh 2300 -2.62e-3
    ll 1700 -2.32e-3
}

# A deck of the flat segments, a copy of them for each entry of COPIES
# (label, temperature and coefficients) and a plain resistor with tc1 at the
# section's sheet resistance. It reads every copy at its own temperature,
# with the flat segments and the plain resistor beside it, so that the
# kit's models load once a section.
proc segment_deck {work tc1 copies} {
    set case  [file join $::cases segments.spice]
    set lines [list "* scale.test  scaled kit segments against a plain resistor" \
        ".param plain_tc1 = $tc1" ".include $case" \
        ".model plain r tc1={plain_tc1} tc2=2.7e-6 tnom=25" \
        "Rplain plain 0 1k plain" "Vplain plain 0 10m" \
        "Xflat narrow_flat wide_flat segments" "Vnarrow_flat narrow_flat 0 10m" "Vwide_flat wide_flat 0 10m"]

    # Copies, each subcircuit renamed after its label
    foreach {label temperature coefficients} $copies {
        set copy [file join $work $label.spice]
        scale::write $case $copy $temperature $coefficients
        set text [string map [list ".subckt segments " ".subckt segments_$label "] [read_whole unit $copy]]
        set file [open $copy w]
        puts -nonewline $file $text
        close $file
        lappend lines ".include $copy" "X$label narrow_$label wide_$label segments_$label" \
            "Vnarrow_$label narrow_$label 0 10m" "Vwide_$label wide_$label 0 10m"
    }

    # Each body from the nodes inside the kit's subcircuit, the heads as the
    # rest of the segment
    lappend lines .control
    foreach {label temperature coefficients} $copies {
        lappend lines "option temp=$temperature" op
        foreach segment {narrow wide} {
            foreach copy [list $label flat] {
                lappend lines "let current = -i(v${segment}_$copy)" \
                    "let body_$copy = (v(x$copy.x$segment.x0.t1) - v(x$copy.x$segment.x0.t2))/current" \
                    "let heads_$copy = 10m/current - body_$copy"
            }
            lappend lines "let ${label}_${segment}_ratio = body_$label/body_flat" \
                "let ${label}_${segment}_heads = heads_$label/heads_flat" \
                "let ${label}_${segment}_flat = body_flat" \
                "print ${label}_${segment}_ratio ${label}_${segment}_heads ${label}_${segment}_flat"
        }
        lappend lines "let ${label}_plain = 10m/(-i(vplain))/1k" "print ${label}_plain"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Figures of the deck behind the kit's models of SECTION
proc segment_figures {section tc1 copies} {
    set work [exec mktemp -d]
    try {
        set deck [segment_deck $work $tc1 $copies]
        set file [open [file join $work deck.sp] w]
        puts -nonewline $file $deck
        close $file
        set names {}
        foreach {label temperature coefficients} $copies {
            lappend names ${label}_plain
            foreach segment {narrow wide} {
                lappend names ${label}_${segment}_ratio ${label}_${segment}_heads ${label}_${segment}_flat
            }
        }
        return [case_deck_figures scale $work deck.sp $names $section]
    } finally {
        file delete -force $work
    }
}

proc relative {value reference} {
    return [expr {abs($value / $reference - 1)}]
}

# The 0.1% band would catch each of these
set mistakes {
    sign      {tc1 1.47e-3+5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
    tc2       {tc2 0}
    reference {tnom 27}
}

set figures {}
foreach {section sheet tc1} $sections {
    set copies {}
    foreach temperature {0 27 85} {
        lappend copies t$temperature $temperature $kit
    }
    if {$section eq "tt"} {
        foreach {mistake change} $mistakes {
            lappend copies $mistake 85 [dict merge $kit $change]
        }
    }
    dict set figures $section [segment_figures $section $tc1 $copies]
}

# Each segment's body against the plain resistor within 0.1%, its heads as
# the flat segment's within 1e-6
foreach {section sheet tc1} $sections {
    foreach temperature {0 27 85} {
        test scale-plain-$section-$temperature "both segments at $temperature C and $sheet ohm/sq follow the plain resistor within 0.1%" -body {
            set run   [dict get $figures $section]
            set plain [dict get $run t${temperature}_plain]
            lmap segment {narrow wide} {
                list [expr {[relative [dict get $run t${temperature}_${segment}_ratio] $plain] < 1e-3}] \
                    [expr {abs([dict get $run t${temperature}_${segment}_heads] - 1) < 1e-6}]
            }
        } -result {{1 1} {1 1}}
    }
}

# A kit or an ngspice that applies the coefficient itself fails here, where
# the study would count it twice
test scale-flat "the flat bodies read the same at 0, 27 and 85 C" -body {
    lmap {section sheet tc1} $sections {
        set run [dict get $figures $section]
        set bodies [lmap temperature {0 27 85} {dict get $run t${temperature}_wide_flat}]
        expr {[relative [lindex $bodies 0] [lindex $bodies 2]] < 1e-9 && [relative [lindex $bodies 1] [lindex $bodies 2]] < 1e-9}
    }
} -result {1 1 1}

foreach {mistake change} $mistakes {
    test scale-mistake-$mistake "a copy made with the wrong $mistake leaves the plain resistor by over 0.1% at 85 C" -body {
        set run [dict get $figures tt]
        expr {[relative [dict get $run ${mistake}_wide_ratio] [dict get $run ${mistake}_plain]] > 1e-3}
    } -result 1
}

# ---------------------------------------------------------------------------
# Copies
# ---------------------------------------------------------------------------

test scale-coefficients "the kit gives the offset and coefficients of the body" -body {
    set kit
} -result {offset 0.0592 tc1 -1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs tc2 2.7e-6 tnom 25}

test scale-factor "the factor is the kit's polynomial about tnom" -body {
    scale::factor $kit 85
} -result {(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(60)+(2.7e-6)*(60)**2)}

# The continued segment is joined onto one line, which ngspice reads alike
test scale-continued "a length on a continuation line is scaled and the line joined" -setup $work_setup -body {
    set output [file join $work copy.spice]
    set count  [scale::write [file join $cases segments.spice] $output 0 $kit]
    list $count [lrange [written_lines $output] 3 4]
} -cleanup $work_cleanup -result [list 2 [list \
    "XNarrow narrow 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={0.0592+(100-0.0592)*[scale::factor $kit 0]} mult=1 m=1" \
    "XWide wide 0 0 sky130_fd_pr__res_xhigh_po_2p85  L={0.0592+(2.2-0.0592)*[scale::factor $kit 0]} mult=1 m=1"]]

# XR2 is just past the offset, XR3 is no kit resistor, C1 has no length
test scale-extracted "an extraction's segments are scaled and its other lines kept" -setup $work_setup -body {
    set input  [file join $cases extracted.spice]
    set output [file join $work copy.spice]
    set count  [scale::write $input $output 85 $kit]
    set changed {}
    foreach before [written_lines $input] after [lrange [written_lines $output] 1 end] {
        if {$before ne $after} {
            lappend changed [lindex $after 0]
        }
    }
    list $count $changed
} -cleanup $work_cleanup -result {2 {XR1 XR2}}

# ---------------------------------------------------------------------------
# Failing cases
# ---------------------------------------------------------------------------

# Message of a write that must fail, the case folder left off, and whether
# it left an output
proc refusal {input {temperature 85}} {
    set work [exec mktemp -d]
    try {
        set output [file join $work copy.spice]
        set failed [catch {scale::write $input $output $temperature $::kit} message]
        set message [string map [list $::cases/ ""] $message]
        if {!$failed} {
            set message "passed: $message"
        }
        return [list $message [file exists $output]]
    } finally {
        file delete -force $work
    }
}

set failing {
    none       {scale: none.spice holds no sky130_fd_pr__res_xhigh_po segment}
    garbled    {scale: garbled.spice line 2 has a segment whose length is not a number: XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L=7.2x mult=1 m=1}
    scaled     {scale: scaled.spice line 2 has a segment whose length is not a number: XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L={0.0592+(7.2-0.0592)*(1.0)} mult=1 m=1}
    lengthless {scale: lengthless.spice line 2 has a segment without one length: XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 mult=1 m=1}
    twice      {scale: twice.spice line 2 has a segment without one length: XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L=7.2  l=2.2 mult=1 m=1}
    offset     {scale: offset.spice line 2 has a segment no longer than the kit's offset of 0.0592: XR0 resistor tap2 vss sky130_fd_pr__res_xhigh_po_2p85 L=0.0592 mult=1 m=1}
    absent     {scale: cannot read absent.spice}
}

foreach {case message} $failing {
    test scale-fails-$case "the case $case fails and writes nothing" -body {
        refusal [file join $cases $case.spice]
    } -result [list $message 0]
}

test scale-fails-temperature "a temperature that is no number fails and writes nothing" -body {
    refusal [file join $cases segments.spice] hot
} -result {{scale: temperature hot is not a number} 0}

test scale-fails-model "a model without the body's coefficients, or with a cut one, fails" -body {
    lmap name {model_no_tc model_garbled absent} {
        catch {scale::coefficients [file join $cases $name.spice]} message
        string map [list $cases/ ""] $message
    }
} -result {{scale: model_no_tc.spice does not give tc1 of sky130_fd_pr__res_xhigh_po once} {scale: model_garbled.spice gives tc2 of sky130_fd_pr__res_xhigh_po as 2.7e-, not a number} {scale: cannot read absent.spice}}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc run_command {arguments} {
    set status [catch {exec tclsh $::command {*}$arguments 2>@1} output details]
    if {$status != 0} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "scale.tcl did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

test scale-command-usage "the command exits 2 on a wrong number of arguments" -body {
    lmap arguments {{} in.spice {in.spice out.spice}} {
        run_command $arguments
    }
} -result [lrepeat 3 {2 {usage: tclsh study/resistor/scale.tcl NETLIST OUTPUT TEMPERATURE}}]

test scale-command-fails "the command exits 1 on a netlist it cannot scale" -setup $work_setup -body {
    run_command [list [file join $cases none.spice] [file join $work copy.spice] 85]
} -cleanup $work_cleanup -result [list 1 "scale: [file join $cases none.spice] holds no sky130_fd_pr__res_xhigh_po segment"]

cleanupTests
