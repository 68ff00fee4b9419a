# ---------------------------------------------------------------------------
# pair_one_sided.tcl  small nfet pair with one-sided source taps (R9)
# ---------------------------------------------------------------------------

# Builds the variant under the symmetric cell's name, so that the pair bench
# runs it unchanged. Each source column of device A keeps only its top metal
# contact, nearest the bus, and the source current of every A finger runs
# along the local interconnect of its column before it reaches metal.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib lombias.tcl]
set lombias::output [file normalize $::env(LOMBIAS_OUTPUT)]
file mkdir $lombias::output
addpath $lombias::output
source [file join $root cells primitives.tcl]

foreach call $cells {
    lombias::[lindex $call 0] {*}[lrange $call 1 end]
    if {[lindex $call 2] ne "pair_nfet_small"} continue

    # Source taps of A at the top only
    load pair_nfet_small
    set lc $lombias::rule(licon_size)
    set inset $lombias::rule(diff_licon_end)
    foreach row $lombias::rows_drawn(pair_nfet_small) {
        set y0 [dict get $row y0]
        set y1 [dict get $row y1]
        foreach column [dict get $row columns] {
            lassign $column net side x
            if {$net ne "source_a"} continue
            set side_overhang $lombias::rule(m1_mcon_side)
            set top [expr {$y1 - $inset - $lc - $lombias::rule(m1_space)}]
            lombias::paint li $x [expr {$y0 + $inset}] [expr {$x + $lc}] $top
            box values [lombias::snap [expr {$x - $side_overhang}]]um [lombias::snap $y0]um \
                [lombias::snap [expr {$x + $lc + $side_overhang}]]um [lombias::snap $top]um
            erase m1
            erase mcon
            lombias::paint li $x [expr {$y0 + $inset}] [expr {$x + $lc}] $top
        }
    }
    save
}
quit -noprompt
