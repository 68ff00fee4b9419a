# ---------------------------------------------------------------------------
# sigma.tcl  pair offset sigma from sampled runs of the pair bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. checks text.tcl]

namespace eval sigma {
    variable positions {
        pair_nfet_small pair_nfet_medium pair_nfet_large
        pair_pfet_small pair_pfet_medium pair_pfet_large
        {pair_nfet_tiled 1} {pair_nfet_tiled 2}
    }
}

proc sigma::read_text {path} {
    return [read_whole sigma $path]
}

# Offsets of one sample, after checking that its deck ran with mismatch on
# and with the seed of its folder
proc sigma::sample {folder seed} {
    variable positions
    set deck [read_text [file join $folder run.sp]]
    if {![regexp -line {^\.option\s+seed=(\d+)\s*$} $deck - found] || $found != $seed} {
        error "sigma: $folder/run.sp does not set seed $seed"
    }
    if {![regexp -line {^\.param\s+MC_MM_SWITCH=1\s*$} $deck]} {
        error "sigma: $folder/run.sp does not switch mismatch on"
    }
    set values {}
    foreach {- value} [regexp -all -inline -line {^offset_uv\s*=\s*(\S*)\s*$} [read_text [file join $folder run.log]]] {
        if {![is_number $value]} {
            error "sigma: $folder/run.log holds '$value' as an offset"
        }
        lappend values $value
    }
    if {[llength $values] != [llength $positions]} {
        error "sigma: $folder/run.log prints [llength $values] offsets, not [llength $positions]"
    }
    return $values
}

# The bench prints abs(V(a) - V(b)), so the RMS over the samples stands for
# the sigma where the systematic offset is small beside it.
proc sigma::table {spec samples} {
    variable positions
    set folders [glob -nocomplain -directory [file join $spec pair] -types d tt_sample_*]
    if {[llength $folders] != $samples} {
        error "sigma: [llength $folders] sample folders in $spec/pair, not $samples"
    }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set k 0
        foreach value [sample [file join $spec pair tt_sample_$seed] $seed] {
            lappend column($k) $value
            incr k
        }
    }
    set rows {}
    for {set k 0} {$k < [llength $positions]} {incr k} {
        set squares 0.0
        set largest 0.0
        foreach value $column($k) {
            set squares [expr {$squares + $value * $value}]
            set largest [expr {max($largest, $value)}]
        }
        lappend rows [list [lindex $positions $k] [expr {sqrt($squares / $samples)}] $largest]
    }
    return $rows
}

if {[info exists argv0] && [file tail $argv0] eq "sigma.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh study/primitives/sigma.tcl SPEC_FOLDER SAMPLES"
        exit 2
    }
    if {[catch {sigma::table {*}$argv} rows]} {
        puts stderr $rows
        exit 1
    }
    foreach row $rows {
        lassign $row position rms largest
        puts [format "%-22s %10.1f %10.1f" $position $rms $largest]
    }
}
