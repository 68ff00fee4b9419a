# ---------------------------------------------------------------------------
# sizing.tcl  mirror-node capacitance and corner against fan-out
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Fan-out and cell, all drawn at one device size in cells/primitives.tcl
    variable fanouts {
        2 mirror_pfet_fanout2
        4 mirror_pfet_medium
        8 mirror_pfet_fanout8
    }

    variable bias         10e-6
    variable supply       1.8
    variable temperature  27
    variable process      tt
    variable permittivity 8.8541878128e-12

    # Ratios of simulation over formula. The report's section 7 gives the
    # reasons for each band, and no ratio may leave 0.5 to 2 in any case.
    variable bands {
        capacitance {0.50 0.90}
        frequency   {1.10 2.00}
    }
    variable limits {0.5 2}

    # Fit sweep as fractions of IB: first, last and step
    variable sweep {0.9 1.1 0.01}

    # Guards on the measurement itself, each with its reason in section 4
    variable guards {
        gain      {0.90 1.10}
        pole      {0.90 1.10}
        gm        {0.98 1.02}
        hand      {0.995 1.005}
    }

    variable variants {extracted shorted schematic}
}

# ---------------------------------------------------------------------------
# Device and formulas
# ---------------------------------------------------------------------------

# Finger width and length in um and finger count of a mirror device, the
# same in every studied cell, from the calls of cells/primitives.tcl
proc sizing::device {calls} {
    variable fanouts
    set sizes {}
    foreach {fanout cell} $fanouts {
        set call [lsearch -exact -inline -index 2 $calls $cell]
        if {$call eq ""} {
            error "sizing: the cell list has no call for $cell"
        }
        set options [dict merge {-ratio 1} [lrange $call 1 end]]
        if {[lindex $call 0] ne "mirror" || [dict get $options -type] ne "pfet"} {
            error "sizing: $cell is not a pfet mirror"
        }
        if {[dict get $options -outputs] != $fanout} {
            error "sizing: $cell has [dict get $options -outputs] outputs, not $fanout"
        }
        if {[dict get $options -ratio] != 1} {
            error "sizing: $cell has outputs of ratio [dict get $options -ratio], not 1"
        }
        lappend sizes [list [dict get $options -w] [dict get $options -l] [dict get $options -fingers]]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "sizing: the studied cells differ in device size: $sizes"
    }
    lassign [lindex $sizes 0] width length fingers
    return [list $width $length $fingers]
}

proc sizing::oxide_capacitance {epsrox toxe} {
    variable permittivity
    return [expr {$epsrox * $permittivity / $toxe}]
}

# Equation 8 of the reference, in F from SI inputs
proc sizing::formula_capacitance {fanout cox width length} {
    return [expr {($fanout + 2) * 2.0 / 3.0 * $cox * $width * $length}]
}

# Equation 10 of the reference, in rad/s from SI inputs
proc sizing::formula_corner {fanout mobility bias cox width length} {
    return [expr {3.0 / ($fanout + 2) * sqrt($mobility * $bias / (2.0 * $cox * $width * $length ** 3))}]
}

proc sizing::formula_frequency {fanout mobility bias cox width length} {
    return [expr {[formula_corner $fanout $mobility $bias $cox $width $length] / (2 * acos(-1))}]
}

# Least-squares line through {x y} points, as its slope and intercept
proc sizing::line {points} {
    if {[llength $points] < 3} {
        error "sizing: a line needs 3 points or more, not [llength $points]"
    }
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach point $points {
        lassign $point x y
        incr count
        set sum_x  [expr {$sum_x + $x}]
        set sum_y  [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread <= 1e-12 * $count * $sum_xx} {
        error "sizing: the points of a line share one abscissa"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    return [list $slope [expr {($sum_y - $slope * $sum_x) / $count}]]
}

# Slope and intercept of sqrt(ID) against VSG, from {current vsg} points
proc sizing::fit {points} {
    set roots {}
    foreach point $points {
        lassign $point current vsg
        if {$current <= 0} {
            error "sizing: the fit holds a current of $current A"
        }
        lappend roots [list $vsg [expr {sqrt($current)}]]
    }
    lassign [line $roots] slope intercept
    if {$slope <= 0} {
        error "sizing: the fit's slope is $slope, not positive"
    }
    return [list $slope [expr {-$intercept / $slope}]]
}

# Square law ID = uP Cox W / (2 L) (VSG - VT)^2 solved for uP
proc sizing::mobility {slope cox width length} {
    return [expr {2.0 * $length * $slope ** 2 / ($cox * $width)}]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# The kit's ngspice start-up file, with one thread for the run
proc sizing::spiceinit {folder} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    write_file [file join $folder .spiceinit] "[string trimright [read_whole sizing $kit]]\nset num_threads=1\n"
}

proc sizing::header {title} {
    variable process
    variable temperature
    variable supply
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [join [list \
        "* $title" \
        ".lib $library $process" \
        ".temp $temperature" \
        "Vdd vdd 0 $supply"] \n]
}

# Diode-connected input device, swept around IB
proc sizing::fit_deck {width length fingers} {
    variable bias
    variable sweep
    set lines [list [header "input device of the mirror, swept around IB"]]
    foreach k [count $fingers] {
        lappend lines "XP$k drain drain vdd vdd sky130_fd_pr__pfet_01v8 w=$width l=$length"
    }
    lappend lines "Ib drain 0 $bias"
    lassign [lmap fraction $sweep {format %g [expr {$fraction * $bias}]}] first last step
    set device "m.xp%d.msky130_fd_pr__pfet_01v8"
    lappend lines \
        ".control" \
        "set numdgt=10" \
        "op" \
        "let gm = [join [lmap k [count $fingers] {format "@$device\[gm\]" $k}] { + }]" \
        "let cgg = [join [lmap k [count $fingers] {format "@$device\[cgg\]" $k}] { + }]" \
        "let vth = [format "@$device\[vth\]" 1]" \
        "let vsg = v(vdd) - v(drain)" \
        "print gm cgg vth vsg" \
        "showmod [format $device 1] : toxe epsrox" \
        "dc Ib $first $last $step" \
        "let vsg = v(vdd) - v(drain)" \
        "let current = -i(vdd)" \
        "let k = 0" \
        "while k < length(vsg)" \
        "  let sweep_current = current\[k\]" \
        "  let sweep_vsg = vsg\[k\]" \
        "  print sweep_current sweep_vsg" \
        "  let k = k + 1" \
        "end" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Three copies of the mirror, each with IB and a unit AC current at its
# input and every output held at the input's drain voltage
proc sizing::ac_deck {fanout cell} {
    variable bias
    variable variants
    set lines [list [header "$cell at fan-out $fanout"]]
    foreach variant $variants {
        lappend lines ".include $variant.spice"
    }

    # Circuits
    foreach variant $variants {
        set outputs [lmap k [count $fanout] {format %s_output_%d $variant $k}]
        lappend lines \
            "X$variant ${variant}_input $outputs vdd vdd [subcircuit $cell $variant]" \
            "I$variant ${variant}_input 0 dc $bias ac 1"
        foreach output $outputs {
            lappend lines "V$output $output 0 dc 0"
        }
    }

    # Output voltages
    lappend lines ".control" "set numdgt=10" "op"
    foreach variant $variants {
        lappend lines "let drain = v(${variant}_input)"
        foreach k [count $fanout] {
            lappend lines "alter v${variant}_output_$k dc = \$&drain"
        }
    }

    # Corners from output 1
    lappend lines "ac dec 50 10k 10g"
    foreach variant $variants {
        lappend lines \
            "let response = mag(i(v${variant}_output_1))" \
            "let ${variant}_gain = response\[0\]" \
            "let target = ${variant}_gain / sqrt(2)" \
            "meas ac ${variant}_corner when response=target fall=1" \
            "print ${variant}_gain" \
            "let tenth = ${variant}_corner / 10" \
            "set ${variant}_tenth = \"\$&tenth\""
    }

    # Input admittance at a tenth of each corner
    foreach variant $variants {
        lappend lines \
            "ac lin 1 \$${variant}_tenth \$${variant}_tenth" \
            "let admittance = -1 / v(${variant}_input)" \
            "let ${variant}_capacitance = imag(admittance) / (2 * pi * real(frequency))" \
            "let ${variant}_conductance = real(admittance)" \
            "print ${variant}_capacitance ${variant}_conductance"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc sizing::count {last} {
    set numbers {}
    for {set k 1} {$k <= $last} {incr k} {
        lappend numbers $k
    }
    return $numbers
}

proc sizing::subcircuit {cell variant} {
    return [expr {$variant eq "extracted" ? $cell : "${cell}_$variant"}]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# The extraction as signoff wrote it. A missing one stops the study.
proc sizing::extraction {folder cell} {
    set text [read_whole sizing [file join $folder $cell.spice]]
    if {![regexp -line "^\\.subckt $cell\\s" $text] || ![regexp -line "^\\.ends" $text]} {
        error "sizing: [file join $folder $cell.spice] holds no subcircuit $cell"
    }
    if {![regexp -line {^Rw\S*\s} $text]} {
        error "sizing: [file join $folder $cell.spice] has no wiring resistance"
    }
    return $text
}

proc sizing::renamed {text cell name} {
    regsub -line "^\\.subckt $cell\\s" $text ".subckt $name " text
    regsub -line "^\\.ends $cell\\s*$" $text ".ends $name" text
    return $text
}

# The extraction with every wiring resistance at 1 mOhm, which keeps its
# capacitance and drops the resistance
proc sizing::shorted {text} {
    regsub -all -line {^(Rw\S*\s+\S+\s+\S+)\s+\S+} $text {\1 1m} text
    return $text
}

proc sizing::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc sizing::extract {cells} {
    variable root
    set folder [file join $root build extracted]
    foreach cell $cells {
        file delete [file join $folder $cell.spice]
    }
    if {[catch {exec signoff extract signoff/primitives.toml {*}$cells 2>@1} output]} {
        error "sizing: signoff extract failed: $output"
    }
    return $folder
}

# One ngspice run in its own folder
proc sizing::simulate {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "sizing: ngspice failed in $folder: $message"
    }
}

# ---------------------------------------------------------------------------
# Reading results
# ---------------------------------------------------------------------------

# Lines of a log that no clean run prints
proc sizing::log_errors {path text} {
    foreach pattern {error warning fail stepping {transient op} singular} {
        if {[regexp -nocase -line -- "^.*$pattern.*\$" $text line]} {
            error "sizing: $path reports: [string trim $line]"
        }
    }
}

# One number for each name, printed once as NAME = VALUE
proc sizing::values {path names} {
    log_errors $path [read_whole sizing $path]
    set values [read_figures sizing $path $names]
    dict for {name found} $values {
        if {[llength $found] != 1} {
            error "sizing: $path prints $name [llength $found] times, not once"
        }
    }
    return $values
}

# Model parameters, operating point and sweep of the fit run
proc sizing::read_fit {folder} {
    set path [file join $folder run.log]
    set values [values $path {gm cgg vth vsg}]
    set text [read_whole sizing $path]
    foreach name {toxe epsrox} {
        if {![regexp -line "^\\s+$name\\s+(\\S+)\\s*\$" $text - value] || ![is_number $value]} {
            error "sizing: $path gives no $name"
        }
        dict set values $name $value
    }
    if {![regexp -line {^\s+model\s+\S+:(\S+)\s*$} $text - model]} {
        error "sizing: $path names no model bin"
    }
    dict set values model $model

    set sweep [read_figures sizing $path {sweep_current sweep_vsg}]
    set currents [dict get $sweep sweep_current]
    set voltages [dict get $sweep sweep_vsg]
    if {[llength $currents] != [llength $voltages]} {
        error "sizing: $path prints [llength $currents] sweep currents and [llength $voltages] voltages"
    }
    dict set values points [lmap current $currents vsg $voltages {list $current $vsg}]
    return $values
}

proc sizing::read_fanout {folder} {
    variable variants
    set names {}
    foreach variant $variants {
        foreach quantity {gain corner capacitance conductance} {
            lappend names ${variant}_$quantity
        }
    }
    return [values [file join $folder run.log] $names]
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

# Device parameters from the fit run
proc sizing::parameters {fit width length fingers} {
    variable bias
    set cox [oxide_capacitance [dict get $fit epsrox] [dict get $fit toxe]]
    set total   [expr {$width * $fingers * 1e-6}]
    set channel [expr {$length * 1e-6}]
    lassign [fit [dict get $fit points]] slope threshold
    set mobility [mobility $slope $cox $total $channel]
    return [dict create \
        model     [dict get $fit model] \
        samples   [llength [dict get $fit points]] \
        toxe      [dict get $fit toxe] \
        epsrox    [dict get $fit epsrox] \
        cox       $cox \
        width     $total \
        length    $channel \
        fingers   $fingers \
        bias      $bias \
        slope     $slope \
        threshold $threshold \
        mobility  $mobility \
        gm_fit    [expr {2.0 * $slope * sqrt($bias)}] \
        gm        [dict get $fit gm] \
        cgg       [dict get $fit cgg] \
        vth       [dict get $fit vth] \
        vsg       [dict get $fit vsg]]
}

# Formula and simulation at one fan-out
proc sizing::row {fanout parameters results} {
    dict with parameters {}
    set capacitance [formula_capacitance $fanout $cox $width $length]
    set corner [formula_frequency $fanout $mobility $bias $cox $width $length]
    set pole [expr {[dict get $results schematic_conductance] / (2 * acos(-1) * [dict get $results schematic_capacitance])}]
    return [dict create \
        fanout                $fanout \
        formula_capacitance   $capacitance \
        formula_corner        $corner \
        capacitance_ratio     [expr {[dict get $results extracted_capacitance] / $capacitance}] \
        frequency_ratio       [expr {[dict get $results extracted_corner] / $corner}] \
        pole_ratio            [expr {$pole / [dict get $results schematic_corner]}] \
        {*}$results]
}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

proc sizing::four {value} {
    return [format %.4g $value]
}

# The fan-out 4 point worked in the units of the report, each step rounded
# to four figures as a hand calculation would be
proc sizing::hand {parameters} {
    set cox      [four [expr {[dict get $parameters cox] * 1e3}]]
    set mobility [four [expr {[dict get $parameters mobility] * 1e4}]]
    set width    [four [expr {[dict get $parameters width] * 1e6}]]
    set length   [four [expr {[dict get $parameters length] * 1e6}]]
    set bias     [four [expr {[dict get $parameters bias] * 1e6}]]

    set gate      [four [expr {2.0 / 3.0 * $cox * $width * $length}]]
    set node      [four [expr {6 * $gate}]]
    set numerator [four [expr {$mobility * $bias}]]
    set product   [four [expr {2 * $cox * $width * $length ** 3}]]
    set quotient  [four [expr {$numerator / $product}]]
    set root      [four [expr {sqrt($quotient * 1e17)}]]
    set omega     [four [expr {0.5 * $root}]]
    set frequency [four [expr {$omega / (2 * 3.1416) / 1e6}]]

    set lines [list \
        "Cox = $cox fF/um2, uP = $mobility cm2/Vs, W = $width um, L = $length um, IB = $bias uA" \
        "(2/3) Cox W L = (2/3) x $cox x $width x $length = $gate fF" \
        "C = (4 + 2) x $gate = $node fF" \
        "uP IB = $mobility x $bias = $numerator x 1e-10 A m2/Vs" \
        "2 Cox W L^3 = 2 x $cox x $width x ${length}^3 = $product x 1e-27 F m2" \
        "uP IB / (2 Cox W L^3) = $numerator / $product = $quotient x 1e17 s-2" \
        "sqrt($quotient x 1e17) = $root s-1" \
        "w0 = 3 / (4 + 2) x $root = $omega rad/s" \
        "f0 = w0 / (2 pi) = $frequency MHz"]
    return [dict create capacitance [expr {$node * 1e-15}] corner [expr {$frequency * 1e6}] lines $lines]
}

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

proc sizing::within {value band} {
    lassign $band low high
    return [expr {$value >= $low && $value <= $high}]
}

# Every ratio and guard outside its band, one line each
proc sizing::misses {rows parameters hand} {
    variable bands
    variable limits
    variable guards
    variable variants
    set misses {}
    foreach row $rows {
        set fanout [dict get $row fanout]
        foreach quantity {capacitance frequency} {
            set ratio [dict get $row ${quantity}_ratio]
            if {![within $ratio $limits]} {
                lappend misses "fan-out $fanout: $quantity ratio [format %.3f $ratio] is outside [band_text $limits]"
            } elseif {![within $ratio [dict get $bands $quantity]]} {
                lappend misses "fan-out $fanout: $quantity ratio [format %.3f $ratio] is outside the band [band_text [dict get $bands $quantity]]"
            }
        }
        foreach variant $variants {
            set gain [dict get $row ${variant}_gain]
            if {![within $gain [dict get $guards gain]]} {
                lappend misses "fan-out $fanout: the $variant copy's low-frequency gain is [format %.3f $gain]"
            }
        }
        set pole [dict get $row pole_ratio]
        if {![within $pole [dict get $guards pole]]} {
            lappend misses "fan-out $fanout: the schematic pole is [format %.3f $pole] of its corner"
        }
    }

    set gm [expr {[dict get $parameters gm_fit] / [dict get $parameters gm]}]
    if {![within $gm [dict get $guards gm]]} {
        lappend misses "the fit's gm is [format %.3f $gm] of the operating point's"
    }
    foreach quantity {capacitance corner} {
        set ratio [expr {[dict get $hand $quantity] / [dict get $hand formula_$quantity]}]
        if {![within $ratio [dict get $guards hand]]} {
            lappend misses "the hand calculation's $quantity is [format %.4f $ratio] of the script's"
        }
    }
    return $misses
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc sizing::number {value scale digits} {
    return [format %.${digits}f [expr {$value * $scale}]]
}

# Change from a reference value in percent, rounded to a whole number
proc sizing::percent {value reference} {
    return [expr {round(100.0 * ($value / $reference - 1))}]
}

# Least and greatest of a list of numbers
proc sizing::extremes {values} {
    if {![llength $values]} {
        error "sizing: no values to compare"
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc sizing::run_name {} {
    variable root
    variable process
    variable temperature
    variable supply
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "sizing: the run cannot be named: $commit"
    }
    set changes [exec git -C $root status --porcelain -- . :!doc/sizing.rst]
    set state [expr {$changes eq "" ? "" : " with uncommitted changes"}]
    return "``make sizing`` at commit $commit$state, on the $process models at $temperature C and $supply V"
}

proc sizing::section {number title} {
    set heading "$number $title"
    return "$heading\n[string repeat - [string length $heading]]\n"
}

# Words filled into lines of at most 78 characters
proc sizing::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc sizing::table {header rows} {
    return "[simple_table $header $rows]\n"
}

proc sizing::join_and {items} {
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc sizing::band_text {band} {
    return [join $band { to }]
}

# Sections 1 to 3
proc sizing::report_device {run parameters} {
    variable fanouts
    variable sweep
    dict with parameters {}
    set names [lmap {fanout cell} $fanouts {string cat ``$cell``}]
    set finger [expr {$width / $fingers}]
    return [list \
        [section 1 Scope] \
        [paragraph "This study compares the mirror-node capacitance and the corner frequency
            of the primitive library's PMOS mirror with the analysis of section 4.3 of
            \"Current-mode tunable ladder filters using multi-output current controlled
            conveyors\". The cells are the signed-off variants [join_and $names], which
            differ only in fan-out. Every figure below comes from $run."] \
        [section 2 Formulas] \
        [paragraph "For a mirror of fan-out n, the reference gives the mirror-node
            capacitance C (equation 8) and the corner frequency w0 (equation 10) as
            follows."] \
        "::\n" \
        "    C  = (n + 2) (2/3) Cox W L" \
        "    w0 = 3 / (n + 2) sqrt(uP IB / (2 Cox W L^3))\n" \
        [paragraph "The corner is gm / C for a square-law device at IB. The script
            evaluates both from the device parameters of section 3."] \
        [section 3 {Device parameters}] \
        [paragraph "Cox is the model's permittivity over its electrical oxide thickness,
            both read from the model bin that ngspice chose for one finger. uP comes
            from a least-squares line of sqrt(ID) against VSG for the diode-connected
            input device, swept from [lindex $sweep 0] IB to [lindex $sweep 1] IB in $samples points, as
            uP = 2 L s^2 / (Cox W) for the slope s. The parameters of the run are
            given below."] \
        [table {Parameter Value Source} [list \
            [list "Model bin"         $model                               "ngspice showmod, one finger"] \
            [list "toxe"              "[number $toxe 1e9 3] nm"            "model"] \
            [list "epsrox"            [format %g $epsrox]                  "model"] \
            [list "Cox"               "[number $cox 1e3 3] fF/um2"         "epsrox e0 / toxe"] \
            [list "W"                 "[number $width 1e6 1] um"           "$fingers fingers of [number $finger 1e6 1] um"] \
            [list "L"                 "[number $length 1e6 2] um"          "cell options"] \
            [list "IB"                "[number $bias 1e6 1] uA"            "design current"] \
            [list "VSG at IB"         "[format %.4f $vsg] V"               "operating point"] \
            [list "VT"                "[format %.4f $vth] V"               "model, operating point"] \
            [list "Slope s"           "[format %.6f $slope] A^0.5/V"       "fit"] \
            [list "Intercept"         "[format %.4f $threshold] V"         "fit"] \
            [list "uP"                "[number $mobility 1e4 2] cm2/Vs"    "fit"] \
            [list "gm, fit"           "[number $gm_fit 1e6 2] uS"          "2 s sqrt(IB)"] \
            [list "gm, model"         "[number $gm 1e6 2] uS"              "operating point"] \
            [list "cgg of one finger" "[number [expr {$cgg / $fingers}] 1e15 2] fF" "operating point"]]]]
}

# Sections 4 and 5
proc sizing::report_results {rows} {
    variable guards
    set results {}
    set above 0
    foreach row $rows {
        dict with row {}
        lappend results [list $fanout \
            [number $formula_capacitance 1e15 1] [number $extracted_capacitance 1e15 1] [format %.3f $capacitance_ratio] \
            [number $formula_corner 1e-6 2] [number $extracted_corner 1e-6 2] [format %.3f $frequency_ratio]]
        if {$frequency_ratio > 1} {
            incr above
        }
    }
    set verdict [expr {$above == [llength $rows]
        ? "at every fan-out, against the expectation that the junction and wiring
            capacitance left out of equation 8 would put it below"
        : "at $above of [llength $rows] fan-outs"}]
    return [list \
        [section 4 Method] \
        [paragraph "``signoff extract`` extracts each cell with its wiring resistance and
            capacitance. In the deck, the input takes IB and a unit AC current, and
            every output is held by a voltage source at the input's operating-point
            drain voltage. The simulated corner is the -3 dB frequency of the current
            in output 1. The mirror-node capacitance is the imaginary part of the
            input's admittance over 2 pi f at a tenth of that corner. Each fan-out is
            one ngspice run on one thread, in its own folder under build/sizing."] \
        [paragraph "The same deck runs two more copies of the mirror, which section 6
            uses. The shorted copy is the extraction with every wiring resistance at
            1 mOhm, and the schematic copy is the subcircuit that the library emits,
            without parasitics."] \
        [paragraph "Four guards stop the study when the measurement itself is unsound.
            Each copy's low-frequency gain must lie within [band_text [dict get $guards gain]],
            or the mirror is not in saturation. In the schematic copy, which has no gate
            resistance, gm / (2 pi C) from the measured admittance must lie within
            [band_text [dict get $guards pole]] of the simulated corner, which catches a
            lost 2 pi or an exchanged real and imaginary part. The fit's gm must lie
            within [band_text [dict get $guards gm]] of the model's, and the hand
            calculation of section 8 within [band_text [dict get $guards hand]] of the
            script's formulas."] \
        [section 5 Results] \
        [paragraph "Each fan-out's formula and simulation are given below, with the
            ratio of simulation over formula."] \
        [table {Fan-out {C formula (fF)} {C simulated (fF)} {C ratio} {f0 formula (MHz)} {f0 simulated (MHz)} {f0 ratio}} $results] \
        [paragraph "The simulated corner lies above the formula $verdict. Section 6
            gives the reasons."]]
}

# Section 6
proc sizing::report_reasons {parameters rows} {
    dict with parameters {}
    set parts {}
    set corners {}
    foreach row $rows {
        dict with row {}
        lappend parts [list $fanout \
            [number $formula_capacitance 1e15 1] \
            [number [expr {($fanout + 1) * 2.0 / 3.0 * $cox * $width * $length}] 1e15 1] \
            [number [expr {($fanout + 1) * $cgg}] 1e15 1] \
            [number $schematic_capacitance 1e15 1] \
            [number $shorted_capacitance 1e15 1] \
            [number $extracted_capacitance 1e15 1]]
        lappend corners [list $fanout \
            [number $formula_corner 1e-6 2] [number $schematic_corner 1e-6 2] \
            [number $shorted_corner 1e-6 2] [number $extracted_corner 1e-6 2] [format %.3f $pole_ratio]]
    }
    set gate [expr {2.0 / 3.0 * $cox * $width * $length / $fingers}]
    set finger_cgg [expr {$cgg / $fingers}]
    lassign [line [lmap row $rows {list [dict get $row fanout] [dict get $row schematic_capacitance]}]] output input
    lassign [extremes [lmap row $rows {percent [dict get $row shorted_capacitance] [dict get $row schematic_capacitance]}]] \
        wiring_low wiring_high
    lassign [extremes [lmap row $rows {percent [dict get $row extracted_capacitance] [dict get $row shorted_capacitance]}]] \
        strap_low strap_high
    lassign [extremes [lmap row $rows {percent [dict get $row extracted_corner] [dict get $row shorted_corner]}]] \
        shift_low shift_high

    return [list \
        [section 6 {Why simulation and formula differ}] \
        [paragraph "The capacitance is taken apart below in fF, from the formula on the
            left to the measured extraction on the right. The columns are the formula,
            n + 1 gates at (2/3) Cox W L, n + 1 devices at the model's cgg, and the
            three copies of the deck."] \
        [table {Fan-out Formula {n + 1 gates} {n + 1 cgg} Schematic Shorted Extracted} $parts] \
        [paragraph "Gate count. The conveyor of the reference has a -Z mirror whose
            device adds a gate to the node, and the reference notes that n + 2 becomes
            n + 1 without one. The primitive's node holds the input device and n
            outputs, so the gate count alone puts the ratio at (n + 1) / (n + 2)."] \
        [paragraph "Gate capacitance at IB. The device runs
            [format %.0f [expr {1000 * ($vsg - $vth)}]] mV above the model's threshold
            voltage, at a gm / ID of [format %.1f [expr {$gm / $bias}]] /V, in moderate
            inversion. There the model gives a finger a cgg of
            [number $finger_cgg 1e15 2] fF against [number $gate 1e15 2] fF for
            (2/3) Cox W L, or [format %.0f [expr {100 * $finger_cgg / $gate}]]%. A line
            through the schematic copy's values gives each output device
            [number $output 1e15 1] fF, close to its cgg of [number $cgg 1e15 1] fF, and
            the diode-connected input device only [number $input 1e15 1] fF. When the
            input's gate moves, the drain's share of the change in channel charge
            flows back into the same node, so that device loads the node with less
            than its cgg."] \
        [paragraph "Junction and wiring capacitance. The extraction's junctions and wires
            add $wiring_low to $wiring_high% to the schematic copy, as the shorted copy
            shows. This is the part that equation 8 leaves out, which was expected to
            dominate."] \
        [paragraph "Gate strap resistance. The gates of a row join a poly strap, and the
            input device's gate lags its drain through the strap's resistance. At the
            input port that lag subtracts gm times the strap's delay from the
            imaginary part of the admittance, so the extraction shows [expr {-$strap_high}]
            to [expr {-$strap_low}]% less capacitance than the shorted copy, the most
            at the longest row. The corner changes by $shift_low to $shift_high% only,
            as the corners below show in MHz. This is why the capacitance ratio does
            not rise with fan-out as the gate count does, while the frequency ratio
            follows it. The last column is the schematic copy's gm / (2 pi C) over its
            corner."] \
        [table {Fan-out Formula Schematic Shorted Extracted {Pole ratio}} $corners]]
}

# Section 7
proc sizing::report_bands {parameters rows} {
    variable bands
    variable limits
    dict with parameters {}
    set last [lindex $rows end]
    set fanout [dict get $last fanout]
    set model [expr {($fanout + 1.0) / ($fanout + 2) * $cgg / (2.0 / 3.0 * $cox * $width * $length)}]
    set room [expr {round(100 * ([lindex [dict get $bands capacitance] 1] / $model - 1))}]
    lassign [extremes [lmap row $rows {percent [dict get $row shorted_capacitance] [dict get $row schematic_capacitance]}]] \
        wiring_low wiring_high
    lassign [extremes [lmap row $rows {dict get $row capacitance_ratio}]] lowest
    lassign [extremes [lmap row $rows {dict get $row frequency_ratio}]] - highest
    return [list \
        [section 7 {Bands of the check}] \
        [paragraph "``make sizing`` fails when a ratio leaves its band below, and in any
            case outside [band_text $limits]."] \
        [table {Ratio Band} [list \
            [list "C simulated / formula"  [band_text [dict get $bands capacitance]]] \
            [list "f0 simulated / formula" [band_text [dict get $bands frequency]]]]] \
        [paragraph "The capacitance band's upper edge, [lindex [dict get $bands capacitance] 1],
            is the gate count's ratio at fan-out $fanout. With the model's cgg in place
            of (2/3) Cox W L, reaching it would take $room% of junction and wiring
            capacitance over the schematic copy, where the extraction adds $wiring_low
            to $wiring_high%. A ratio above it therefore means a layout that loads the
            node far more than this one. The lower edge is the study's limit of
            [lindex $limits 0]. The gate count, the moderate inversion and the strap's
            lag together bring the lowest ratio to [format %.3f $lowest]."] \
        [paragraph "The fit makes the formula's gm the model's, which leaves the
            capacitance as the difference between the corners. The frequency band's
            lower edge, [lindex [dict get $bands frequency] 0], is therefore about the
            inverse of the capacitance band's upper edge. The strap's lag moves the
            corner little, so the frequency ratio follows the capacitance without the
            lag. The upper edge is the study's limit of [lindex $limits 1], against a
            highest ratio of [format %.3f $highest]."]]
}

# Section 8
proc sizing::report_hand {hand} {
    set lines [lmap line [dict get $hand lines] {string cat "    " $line}]
    return [list \
        [section 8 {Hand calculation at fan-out 4}] \
        [paragraph "The fan-out 4 point is worked below from the parameters of section 3,
            rounded to four figures at each step."] \
        "::\n" \
        "[join $lines \n]\n" \
        [paragraph "The script's formulas give [number [dict get $hand formula_capacitance] 1e15 1] fF
            and [number [dict get $hand formula_corner] 1e-6 2] MHz for the same point."]]
}

proc sizing::report {path run parameters rows hand} {
    set title "Sizing study of the multi-output PMOS mirror"
    set parts [list \
        ".. Generated by study/sizing/sizing.tcl (make sizing). Edit the script, not this file.\n" \
        "$title\n[string repeat = [string length $title]]\n" \
        {*}[report_device $run $parameters] \
        {*}[report_results $rows] \
        {*}[report_reasons $parameters $rows] \
        {*}[report_bands $parameters $rows] \
        {*}[report_hand $hand]]
    write_file $path [join $parts \n]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc sizing::fit_run {work width length fingers} {
    set folder [file join $work fit]
    file mkdir $folder
    spiceinit $folder
    write_file [file join $folder run.sp] [fit_deck $width $length $fingers]
    simulate $folder
    return [parameters [read_fit $folder] $width $length $fingers]
}

# The extraction and its shorted copy beside the emitted subcircuit
proc sizing::fanout_run {work extracted fanout cell parameters} {
    variable root
    set text [extraction $extracted $cell]
    set schematic [read_whole sizing [file join $root build layout $cell.spice]]
    set folder [file join $work fanout_$fanout]
    file mkdir $folder
    spiceinit $folder
    write_file [file join $folder extracted.spice] $text
    write_file [file join $folder shorted.spice]   [renamed [shorted $text] $cell ${cell}_shorted]
    write_file [file join $folder schematic.spice] [renamed $schematic $cell ${cell}_schematic]
    write_file [file join $folder run.sp] [ac_deck $fanout $cell]
    simulate $folder
    return [row $fanout $parameters [read_fanout $folder]]
}

# The hand calculation beside the script's formulas at fan-out 4
proc sizing::worked {parameters} {
    set hand [hand $parameters]
    dict with parameters {}
    dict set hand formula_capacitance [formula_capacitance 4 $cox $width $length]
    dict set hand formula_corner      [formula_frequency 4 $mobility $bias $cox $width $length]
    return $hand
}

proc sizing::main {report} {
    variable root
    variable fanouts
    cd $root
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    source [file join $root cells primitives.tcl]
    lassign [device $cells] width length fingers
    set work [file join $root build sizing]
    file delete -force $work

    set parameters [fit_run $work $width $length $fingers]
    puts [format "sizing: Cox %.3f fF/um2, uP %.2f cm2/Vs from the fit at %.1f uA" \
        [expr {[dict get $parameters cox] * 1e3}] [expr {[dict get $parameters mobility] * 1e4}] \
        [expr {[dict get $parameters bias] * 1e6}]]
    set extracted [extract [dict values $fanouts]]
    set rows [lmap {fanout cell} $fanouts {fanout_run $work $extracted $fanout $cell $parameters}]
    set hand [worked $parameters]

    report $report [run_name] $parameters $rows $hand
    return [misses $rows $parameters $hand]
}

if {[info exists argv0] && [file tail $argv0] eq "sizing.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/sizing/sizing.tcl REPORT"
        exit 2
    }
    if {[catch {sizing::main [file normalize [lindex $argv 0]]} misses]} {
        puts stderr $misses
        exit 1
    }
    puts "sizing: wrote [lindex $argv 0]"
    foreach miss $misses {
        puts stderr "sizing: $miss"
    }
    if {[llength $misses]} {
        exit 1
    }
}
