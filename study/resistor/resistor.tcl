# ---------------------------------------------------------------------------
# resistor.tcl  block rows with the kit's resistor coefficients applied
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here scale.tcl]

namespace eval resistor {
    variable config   signoff/resistor.toml
    variable own      signoff/lombias.toml
    variable corners  {signoff/lombias.limits.toml signoff/crossings.corners.toml}
    variable netlists build/lombias
    variable cells    {lombias lombias_core}

    # Benches whose binding rows move with the current level, and the dc
    # bench, whose nominal row binds at TT and whose stretch rows print
    variable block    {core_dc core_line compliance line settle}
    variable starts   {core_startup startup}
    variable levels   {0 27 85}
    variable stretch  {untrimmed overhead}
    variable quick    {ff_hot ss_cold}
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Name and temperature of each [[corner]] table, in the order of the files
proc resistor::read_corners {files} {
    set corners [dict create]
    foreach path $files {
        set table  ""
        set number 0
        set entry  {}
        foreach line [concat [split [read_whole resistor $path] \n] {[end]}] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue

            # A table header closes the entry before it
            if {[string index $line 0] eq "\["} {
                if {$table eq "corner"} {
                    set corners [add_corner $corners $entry $path]
                }
                set table [expr {$line eq {[[corner]]} ? "corner" : ""}]
                set entry {}
                continue
            }
            if {$table ne "corner"} continue

            if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line - key value]} {
                error "resistor: $path line $number is not read: $line"
            }
            dict set entry $key [string trim $value \"]
        }
    }
    if {[dict size $corners] == 0} {
        error "resistor: [join $files {, }] hold no corner"
    }
    return $corners
}

proc resistor::add_corner {corners entry path} {
    foreach key {name temp} {
        if {![dict exists $entry $key]} {
            error "resistor: $path has a corner without $key"
        }
    }
    set name        [dict get $entry name]
    set temperature [dict get $entry temp]
    if {![is_number $temperature]} {
        error "resistor: $path gives corner $name the temperature $temperature, not a number"
    }
    if {[dict exists $corners $name]} {
        error "resistor: $path names corner $name twice"
    }
    dict set corners $name $temperature
    return $corners
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# One signoff sim call. A call at a corner's own temperature is judged, and
# each row it prints is that row's verdict there. A call at another
# temperature names the stretch rows that it is for, and prints only them.
# A call without a corner runs each row's own corners of the block's
# configuration, never the crossings.
proc resistor::call {name benches corner temperature at {rows {}}} {
    variable config
    variable own
    set file [expr {$corner eq "" ? $own : $config}]
    return [dict create name $name config $file benches $benches corner $corner \
        temperature $temperature at $at rows $rows]
}

# Every corner and crossing with its benches, the nominal row at TT, and
# the dc bench's stretch rows at each level of the untrimmed row. ci holds
# the nominal row and the two corners where the coefficient moves the
# current most, with the start-up at the 1 us and 1 ms ramps.
proc resistor::plan {name corners} {
    variable block
    variable starts
    variable levels
    variable stretch
    variable quick

    foreach corner [concat tt $quick] {
        if {![dict exists $corners $corner]} {
            error "resistor: the corners hold no $corner"
        }
    }
    set calls [list [call tt.dc dc tt [dict get $corners tt] {}]]

    switch -- $name {
        full {
            dict for {corner temperature} $corners {
                lappend calls [call $corner.block $block $corner $temperature {}]
                lappend calls [call $corner.startup $starts $corner $temperature {}]
            }
            foreach level $levels {
                lappend calls [call t$level.dc dc {} $level {} $stretch]
            }
        }
        ci {
            foreach corner $quick {
                set temperature [dict get $corners $corner]
                lappend calls [call $corner.block {compliance settle} $corner $temperature {}]
                lappend calls [call $corner.startup startup $corner $temperature {ramp=1u,1m}]
            }
        }
        default {
            error "resistor: there is no plan $name; there are full and ci"
        }
    }
    return $calls
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Copies of the block's netlists at each temperature that the plan asks
proc resistor::copies {calls folder} {
    variable netlists
    variable cells
    set coefficients [scale::coefficients [scale::model]]
    foreach temperature [lsort -unique -real [lmap one $calls {dict get $one temperature}]] {
        set copy [file join $folder t$temperature]
        foreach cell $cells {
            set input [file join $netlists $cell.spice]
            scale::write $input [file join $copy $cell.spice] $temperature $coefficients
        }
    }
}

# The arguments of signoff sim for CALL on the netlists of FOLDER
proc resistor::arguments {call netlists out} {
    set arguments [list sim [dict get $call config] {*}[dict get $call benches] --schematic --samples 0 \
        --at temp=[dict get $call temperature] -D netlists=$netlists --out $out]
    if {[dict get $call corner] ne ""} {
        lappend arguments --corner [dict get $call corner]
    }
    foreach at [dict get $call at] {
        lappend arguments --at $at
    }
    return $arguments
}

# Runs CALL, keeping what signoff prints in OUT.log. Returns its status.
proc resistor::run {call netlists out} {
    file delete -force $out
    file mkdir [file dirname $out]
    set log $out.log
    set status [catch {exec signoff {*}[arguments $call $netlists $out] > $log 2>@1} message details]
    if {$status && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        error "resistor: signoff did not run for [dict get $call name]: $message"
    }
    return [expr {$status ? [lindex [dict get $details -errorcode] 2] : 0}]
}

# Every run deck of a call stands at the temperature of its copy
proc resistor::check_temperature {out temperature} {
    set decks [glob -nocomplain -directory [file join $out spec] -types f */*/run.sp]
    if {[llength $decks] == 0} {
        error "resistor: $out holds no run deck"
    }
    foreach deck $decks {
        set found [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} [read_whole resistor $deck]]
        if {[llength $found] != 2 || ![is_number [lindex $found 1]]} {
            error "resistor: $deck does not set one temperature"
        }
        if {[lindex $found 1] != $temperature} {
            error "resistor: $deck runs at [lindex $found 1] C on resistors scaled to $temperature C"
        }
    }
    return [llength $decks]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# The rows that a signoff sim log prints, each as a dict of its name,
# status, worst value, unit, limits and where
proc resistor::read_rows {log} {
    set rows {}
    set number 0
    foreach line [split [read_whole resistor $log] \n] {
        incr number
        if {![string match "row *" $line]} continue
        if {![regexp {^row (\w[\w.+-]*), ([a-z ]+?): (.*)$} $line - name status text]} {
            error "resistor: $log line $number is not read: $line"
        }
        set status [regsub { on the schematic$} $status ""]
        if {$status eq "not measured"} {
            error "resistor: $log line $number has a row that no run measured: $line"
        }
        if {$status ni {met missed measured}
            || ![regexp {^(\S+)(?: (\S+))? \(([^)]*)\) at (.+?)(?:; \d+ values from .*)?$} $text - value unit limits where]
            || ![is_number $value]} {
            error "resistor: $log line $number is not read: $line"
        }
        lappend rows [dict create name $name status $status value $value unit $unit limits $limits where $where]
    }
    if {[llength $rows] == 0} {
        error "resistor: $log prints no row"
    }
    return $rows
}

# A row's margin to its limits as signoff writes them, least of both sides
proc resistor::margin {limits value} {
    if {$limits eq "no limit"} {
        return 0
    }
    set margins {}
    foreach part [split $limits ,] {
        if {![regexp {^\s*at (least|most) (\S+)\s*$} $part - side bar] || ![is_number $bar]} {
            error "resistor: limits '$limits' are not read"
        }
        lappend margins [expr {$side eq "least" ? $value - $bar : $bar - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The entry of least margin for each row name, the first of equals
proc resistor::worst {rows} {
    set worst [dict create]
    foreach row $rows {
        set name [dict get $row name]
        set margin [margin [dict get $row limits] [dict get $row value]]
        if {![dict exists $worst $name] || $margin < [dict get $worst $name margin]} {
            dict set worst $name [dict merge $row [dict create margin $margin]]
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc resistor::figure {entry} {
    return "[format %.4g [dict get $entry value]] [dict get $entry unit] at [dict get $entry where]"
}

# A row a line, with the coefficient beside without it where that ran
proc resistor::report {with without} {
    set flat_worst [worst $without]
    set rows {}
    dict for {name entry} [worst $with] {
        set flat "not run"
        if {[dict exists $flat_worst $name]} {
            set flat [figure [dict get $flat_worst $name]]
        }
        lappend rows [list $name [dict get $entry limits] [figure $entry] $flat]
    }
    return [simple_table {Row Limit {With the coefficient} {Without it}} $rows]
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

# The rows of a call's log that count
proc resistor::kept {call log} {
    set rows [read_rows $log]
    if {[dict get $call rows] eq ""} {
        return $rows
    }
    return [lmap row $rows {
        if {[dict get $row name] ni [dict get $call rows]} continue
        set row
    }]
}

# Runs the plan on the copies, and with FLAT on the block's own netlists
# too. A judged call that fails is a binding row missed with the
# coefficient, or a run that failed. Each call's table and the table of
# the worst over all calls go to the output and to report.txt.
proc resistor::study {name folder flat} {
    variable corners
    variable netlists
    set calls [plan $name [read_corners $corners]]
    copies $calls [file join $folder copies]

    set with    {}
    set without {}
    set failed  {}
    set tables  {}
    foreach call $calls {
        set label       [dict get $call name]
        set temperature [dict get $call temperature]
        set out         [file join $folder with $label]
        set status      [run $call [file join $folder copies t$temperature] $out]
        check_temperature $out $temperature
        set rows [kept $call $out.log]
        if {$status != 0 && [dict get $call rows] eq ""} {
            lappend failed "$label ($out.log)"
        }

        set flat_rows {}
        if {$flat} {
            set out [file join $folder without $label]
            run $call $netlists $out
            check_temperature $out $temperature
            set flat_rows [kept $call $out.log]
        }
        lappend with {*}$rows
        lappend without {*}$flat_rows
        lappend tables "$label, signoff status $status with the coefficient\n\n[report $rows $flat_rows]\n"
        puts [lindex $tables end]
    }

    lappend tables "Worst of every call\n\n[report $with $without]"
    puts [lindex $tables end]
    set file [open [file join $folder report.txt] w]
    puts $file [join $tables \n]
    close $file
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "resistor.tcl"} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {full ci}} {
        puts stderr "usage: tclsh study/resistor/resistor.tcl full|ci FOLDER"
        exit 2
    }
    lassign $argv name folder
    if {[catch {resistor::study $name $folder [expr {$name eq "full"}]} failed]} {
        puts stderr $failed
        exit 1
    }
    if {[llength $failed] > 0} {
        puts "resistor study: a binding row fails with the coefficient in [join $failed {, }]"
        exit 1
    }
    puts "resistor study: every binding row holds with the coefficient"
}
