# ---------------------------------------------------------------------------
# rules.tcl  layout rule table of the primitive library
# ---------------------------------------------------------------------------

namespace eval lombias {
    variable rule
    variable bins
}

# ---------------------------------------------------------------------------
# Rules read from the kit's Magic technology
# ---------------------------------------------------------------------------

# Internal units scaled to um
proc lombias::magic_width {layer} {
    return [expr {round([tech drc width $layer] * [cif scale out] * 1000) / 1000.0}]
}

proc lombias::magic_space {first second} {
    return [expr {round([tech drc spacing $first $second] * [cif scale out] * 1000) / 1000.0}]
}

proc lombias::load_rules {} {
    variable rule
    array unset rule
    if {[tech name] ne "sky130A"} {
        error "lombias: Magic has technology '[tech name]' loaded; the library needs sky130A, from the kit's sky130A.magicrc"
    }

    # From the technology
    set rule(poly_width)        [magic_width poly]
    set rule(poly_space)        [magic_space poly poly]
    set rule(diff_width)        [magic_width ndiff]
    set rule(diff_space)        [magic_space ndiff ndiff]
    set rule(li_width)          [magic_width li]
    set rule(li_space)          [magic_space li li]
    set rule(mcon_size)         [magic_width mcon]
    set rule(m1_width)          [magic_width m1]
    set rule(m1_space)          [magic_space m1 m1]
    set rule(via1_size)         [magic_width via1]
    set rule(m2_width)          [magic_width m2]
    set rule(m2_space)          [magic_space m2 m2]
    set rule(nwell_width)       [magic_width nwell]
    set rule(tap_diff_space)    [magic_space ndiff psd]

    # Stated once with rule names
    set rule(licon_size)        0.17 ;# licon.1
    set rule(gate_licon_space)  0.055;# licon.11
    set rule(diff_licon_end)    0.06 ;# licon.5c
    set rule(poly_endcap)       0.13 ;# poly.8
    set rule(polycont_diff)     0.19 ;# licon.14
    set rule(polycont_pdiff)    0.235;# licon.9 with psdm.5a
    set rule(li_licon_end)      0.08 ;# li.5
    set rule(m1_mcon_side)      0.03 ;# ct.4
    set rule(m1_mcon_end)       0.06 ;# m1.5
    set rule(tap_licon_end)     0.12 ;# licon.7
    set rule(nwell_tap_enclose) 0.18 ;# difftap.10
    set rule(via1_overhang)     0.03 ;# via.5a, m2.5 beyond Magic's via1
    set rule(m2_wide_width)     3.0  ;# met2.3b, wide metal
    set rule(m2_wide_space)     0.28 ;# met2.3b
    set rule(tap_reach)         14.915;# LU.2, LU.3, as far as Magic grows a tap contact
    set rule(grid)              0.005

    foreach name [array names rule] {
        if {![string is double -strict $rule($name)] || $rule($name) <= 0} {
            error "lombias: rule $name has no value in technology [tech name]"
        }
    }
    return [array size rule]
}

# ---------------------------------------------------------------------------
# Model bins of the 1.8 V devices
# ---------------------------------------------------------------------------

# Bins of the continuous models
proc lombias::load_bins {} {
    variable bins
    array unset bins
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set file [open $path]
    set text [read $file]
    close $file

    foreach {type model} {nfet nshort_model pfet pshort_model} {
        set bins($type) {}
        foreach {- body} [regexp -all -inline "\n\\.model ${model}\\.\\d+ \[np\]mos\n(\[^\n\]*\n\[^\n\]*)" $text] {
            set values {}
            foreach key {lmin lmax wmin wmax} {
                if {![regexp "$key = (\\S+)" $body - value]} {
                    error "lombias: a bin of $model in $path has no $key"
                }
                lappend values [expr {$value * 1e6}]
            }
            lappend bins($type) $values
        }
        if {[llength $bins($type)] == 0} {
            error "lombias: no bins of $model found in $path"
        }
    }
}

proc lombias::bin_range {type} {
    variable bins
    set lmin Inf; set lmax 0; set wmin Inf; set wmax 0
    foreach bin $bins($type) {
        lassign $bin bin_lmin bin_lmax bin_wmin bin_wmax
        set lmin [expr {min($lmin, $bin_lmin)}]
        set lmax [expr {max($lmax, $bin_lmax)}]
        set wmin [expr {min($wmin, $bin_wmin)}]
        set wmax [expr {max($wmax, $bin_wmax)}]
    }
    return [list $lmin $lmax $wmin $wmax]
}

proc lombias::in_bins {type w l} {
    variable bins
    foreach bin $bins($type) {
        lassign $bin lmin lmax wmin wmax
        if {$l >= $lmin - 1e-9 && $l <= $lmax + 1e-9 && $w >= $wmin - 1e-9 && $w <= $wmax + 1e-9} {
            return 1
        }
    }
    return 0
}
