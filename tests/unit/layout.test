# ---------------------------------------------------------------------------
# layout.test  guard-ring and common-centroid check on test layouts
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks layout.tcl]
set cases [file join tests cases layout]
set work  [file join $::root build unit layout_check]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc check {case} {
    return [layout_check::check_file [file join $::cases $case.mag] [file join $::work $case]]
}

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

test layout-ring-closed "a closed p+ tap ring around an ABBA pair passes" -body {
    check pair_clean
} -result {{} {pair_clean: 1 primitive instance(s), rings closed, largest centroid offset 0.00 nm (b against a in pair_clean)}}

test layout-ring-gap "a gap in the ring is reported where it lies" -body {
    lindex [check ring_gap] 0
} -result {{ring_gap: ring of p+ tap in the substrate is open on the bottom edge at x 3.000 to 3.300 um}}

test layout-ring-wrong-tap "n+ tap round nfet devices is no ring" -body {
    lindex [check ring_wrong_tap] 0
} -result {{ring_wrong_tap: ring around the nfet devices has no p+ tap in the substrate, only n+ tap}}

test layout-ring-outside-well "n+ tap outside the n-well is no ring" -body {
    lindex [check ring_outside_well] 0
} -result {{ring_outside_well: ring around the pfet devices has no n+ tap in the n-well}}

# The right tile's missing side lies on the left tile's ring, which closes
# it; the left tile's missing side faces nothing.
test layout-ring-tile "a shared tile ring counts for both tiles, and an open outer side fails" -body {
    lindex [check tile_open] 0
} -result {{tile_open/tile_open_unit_0 (tile_open_unit): ring of p+ tap in the substrate is open on the left edge at y -0.450 to 1.450 um}}

# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

# Hand calculation for AABB: the A gates are 0.5 by 1 um at x 1.4 and
# 2.8 um, centred at x 1.65 and 3.05 um, so A's centroid is (2.35, 0.5) um.
# The B gates at x 4.2 and 5.6 um put B's at (5.15, 0.5) um, which is
# 2800 nm to the right.
test layout-centroid-hand "AABB centroids equal the hand calculation" -body {
    set line [lindex [check pair_aabb] 0 0]
    regexp {dx (\S+) nm and dy (\S+) nm.* a at \((\S+), (\S+)\) um, b at \((\S+), (\S+)\) um} $line - dx dy ax ay bx by
    set expected {2800.0 0.0 2.35 0.5 5.15 0.5}
    set off {}
    foreach value [list $dx $dy $ax $ay $bx $by] hand $expected scale {1 1 1000 1000 1000 1000} {
        if {abs($value - $hand) * $scale > 0.5} {
            lappend off "$value against $hand"
        }
    }
    set off
} -result {}

test layout-centroid-aabb "A left of B fails with a positive dx" -body {
    lindex [check pair_aabb] 0
} -result {{pair_aabb: centroid of b is offset from a by dx 2800.00 nm and dy 0.00 nm, past 5 nm; a at (2.35000, 0.50000) um, b at (5.15000, 0.50000) um}}

test layout-centroid-bbaa "A right of B fails with a negative dx" -body {
    lindex [check pair_bbaa] 0
} -result {{pair_bbaa: centroid of b is offset from a by dx -2800.00 nm and dy 0.00 nm, past 5 nm; a at (5.15000, 0.50000) um, b at (2.35000, 0.50000) um}}

foreach {case axis result} {
    centroid_x_over  x {{centroid_x_over: centroid of b is offset from a by dx 5.10 nm and dy 0.00 nm, past 5 nm; a at (4.45000, 0.50000) um, b at (4.45510, 0.50000) um}}
    centroid_y_over  y {{centroid_y_over: centroid of b is offset from a by dx 0.00 nm and dy 5.10 nm, past 5 nm; a at (4.45000, 0.50000) um, b at (4.45000, 0.50510) um}}
} {
    test layout-$case "5.1 nm in $axis is past the limit" -body {
        lindex [check $case] 0
    } -result $result
}

foreach {case axis} {centroid_x_under x centroid_y_under y} {
    test layout-$case "4.9 nm in $axis is within the limit" -body {
        check $case
    } -result [list {} "$case: 1 primitive instance(s), rings closed, largest centroid offset 4.90 nm (b against a in $case)"]
}

test layout-mirror-offset "a mirror output off the input's centroid fails once" -body {
    lindex [check mirror_offset] 0
} -result {{mirror_offset: centroid of output_1 is offset from input by dx -2800.00 nm and dy 0.00 nm, past 5 nm; input at (5.15000, 0.50000) um, output_1 at (2.35000, 0.50000) um}}

foreach {case output} {mirror_worst_first output_1 mirror_worst_last output_2} {
    test layout-$case "the largest offset names $output" -body {
        lindex [check $case] 1
    } -result "$case: 1 primitive instance(s), rings closed, largest centroid offset 2.50 nm ($output against input in $case)"
}

# ---------------------------------------------------------------------------
# Layouts the check cannot read
# ---------------------------------------------------------------------------

test layout-no-side "a device on no port's diffusion fails" -body {
    lindex [check pair_no_side] 0
} -result {{pair_no_side: device at (8.400, 0.000) um (gate gate_a, diffusion a_1620_0#, a_1780_0#) belongs to no side}}

test layout-no-primitive "a layout without a primitive fails" -body {
    lindex [check no_primitive] 0
} -result {{no_primitive: holds no primitive: no cell has the ports of a pair, a mirror or a cascode mirror}}

test layout-missing "a missing file fails" -body {
    lindex [check missing_cell] 0
} -result {{missing_cell: cannot read tests/cases/layout/missing_cell.mag}}

test layout-garbled "a file cut part way fails at its first unread line" -body {
    lindex [check garbled] 0
} -result {{garbled: tests/cases/layout/garbled.mag line 39 is not read: rect 140 -15 1}}

# Copy of pair_clean with its first FROM replaced by TO, checked in the work
# folder
proc check_edited {case from to} {
    set text [layout_check::read_text [file join $::cases pair_clean.mag]]
    set at [string first $from $text]
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set folder [file join $::work edited]
    file mkdir $folder
    set path [file join $folder $case.mag]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return [lindex [layout_check::check_file $path [file join $::work $case]] 0]
}

foreach {case from to message} {
    after_end       "<< end >>"          "<< end >>\nrect 0 0 1 1"          {line 84 follows the end marker}
    no_end          "<< end >>"          ""                                 {ends before its << end >> marker}
    other_tech      "tech sky130A"       "tech nokit"                       {is drawn in technology 'nokit', not the loaded sky130A}
    word_coordinate "rect 0 0 50 100"    "rect 0 0 50 1x0"                  {line 7 has '1x0' where a coordinate belongs}
    labels_rect     "<< labels >>"       "<< labels >>\nrect 0 0 1 1"       {line 45 has a rectangle outside a layer section}
    bare_port       "port 2 nsew"        "port 2 nsew\nport 2 nsew"         {line 55 gives a port to no label}
    short_label     "rlabel ndiff -30 45 -20 55 0 source_a" "rlabel ndiff -30 45 -20 55" {line 45 is not read: rlabel ndiff -30 45 -20 55}
    lone_transform  "<< labels >>"       "transform 1 0 0 0 1 0\n<< labels >>" {line 44 is not read: transform 1 0 0 0 1 0}
    array_use       "<< labels >>"       "array 0 1 10 0 1 10\n<< labels >>" {line 44 holds 'array', which the check does not read}
    bad_section     "<< labels >>"       "<< labels"                        {line 44 is not read: << labels}
    stray_string    "<< labels >>"       "string drawn_by none\n<< labels >>" {line 44 is not read: string drawn_by none}
} {
    test layout-read-$case "a layout with $case fails where it is not read" -body {
        check_edited $case $from $to
    } -result [list "$case: [file join $::work edited $case.mag] $message"]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Failures of pair_clean's devices with its extraction changed by SCRIPT,
# which edits the list of device dicts in the variable devices
proc device_failures {script} {
    check pair_clean
    layout_check::reset
    set layout_check::folders [list $::cases]
    set devices [layout_check::read_extraction [file join $::work pair_clean pair_clean.ext]]
    eval $script
    return [lindex [layout_check::devices pair_clean $devices] 1]
}

test layout-devices-clean "pair_clean's own extraction gives no failure" -body {
    device_failures {}
} -result {}

test layout-devices-no-gate "a device off every gate fails" -body {
    device_failures {lset devices 1 [dict replace [lindex $devices 1] x -400]}
} -result {{device at (-2.000, 0.000) um has no gate on a MOS gate layer} {gate of nmos at (5.600, 0.000) um is claimed by 0 extracted devices}}

test layout-devices-twice "a gate claimed by two devices fails" -body {
    device_failures {lappend devices [lindex $devices 1]}
} -result {{gate of nmos at (5.600, 0.000) um is claimed by 2 extracted devices}}

test layout-devices-size "a gate whose area differs from the extracted size fails" -body {
    device_failures {lset devices 1 [dict replace [lindex $devices 1] width 150]}
} -result {{device at (5.600, 0.000) um has 0.5000 um2 of nmos, but extraction gives 0.750 by 0.500 um}}

test layout-devices-two-sides "a device on the diffusion of both sides fails" -body {
    device_failures {lset devices 1 [dict replace [lindex $devices 1] nets {drain_a drain_b}]}
} -result {{device at (5.600, 0.000) um (gate gate_a) joins sides a and b}}

# A net that is no port joins the two devices, so the one on drain_b takes
# side a as well
test layout-devices-inner-net "devices joined by an inner net share their sides" -body {
    device_failures {
        lset devices 1 [dict replace [lindex $devices 1] nets {source_a inner}]
        lset devices 2 [dict replace [lindex $devices 2] nets {inner drain_b}]
    }
} -result {{device at (5.600, 0.000) um (gate gate_a) joins sides a and b} {device at (4.200, 0.000) um (gate gate_b) joins sides a and b}}

# ---------------------------------------------------------------------------
# Command and drawings
# ---------------------------------------------------------------------------

proc run_check {files} {
    set status [catch {exec env LAYOUT_CHECK_FILES=$files LAYOUT_CHECK_WORK=[file join $::work command] \
                           magic -dnull -noconsole -rcfile $::magicrc checks/layout.tcl 2>@1} output]
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^(FAIL|layout check)}]]
}

test layout-command-fails "the command exits non-zero on a failing layout" -body {
    run_check [file join $cases pair_clean.mag][string cat " " [file join $cases ring_gap.mag]]
} -result {1 {{FAIL ring_gap: ring of p+ tap in the substrate is open on the bottom edge at x 3.000 to 3.300 um} {layout check: 2 cell(s), 1 failure(s)}}}

test layout-command-passes "the command exits zero when every layout passes" -body {
    run_check [file join $cases pair_clean.mag]
} -result {0 {{layout check: 1 cell(s), 0 failure(s)}}}

test layout-command-empty "the command fails when given no layout" -body {
    run_check ""
} -result {1 {{FAIL layout check: no layout files given}}}

# Every committed test layout is the one its script draws.
test layout-drawings "the test layouts match their scripts" -body {
    set folder [file join $::work drawn]
    file delete -force $folder
    exec env LAYOUT_CASES=$folder magic -dnull -noconsole -rcfile $::magicrc [file join $cases all.tcl]
    set differ {}
    foreach path [lsort [glob -directory $cases *.mag]] {
        set name [file tail $path]
        set drawn [file join $folder $name]
        set texts {}
        foreach file [list $path $drawn] {
            set text [expr {[file exists $file] ? [layout_check::read_text $file] : ""}]
            lappend texts [regsub -all -line {^timestamp .*$} $text ""]
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend differ $name
        }
    }
    list [expr {[llength [glob -directory $folder *.mag]] - [llength [glob -directory $cases *.mag]]}] $differ
} -result {0 {}}

cleanupTests
