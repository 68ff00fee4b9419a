# ---------------------------------------------------------------------------
# r9.test  one-sided source tap against the symmetric pair
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# First offset that the pair bench prints (pair_nfet_small) at TT. signoff
# sim exits non-zero when a row is missed, so the run's own log is read, which
# every sim writes afresh.
proc small_offset {config name} {
    set path [file join $::root build signoff $name.sim.pair spec pair tt run.log]
    file delete $path
    catch {exec signoff sim $config pair --corner tt}
    if {![file exists $path]} {
        error "signoff sim $config wrote no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line {^offset_uv = (\S+)$} $text - value] || ![string is double -strict $value]} {
        error "no offset_uv in $path"
    }
    return $value
}

test r9-build "the one-sided variant builds" -body {
    file delete -force [file join $::root build r9]
    exec env LOMBIAS_OUTPUT=build/r9 magic -dnull -noconsole -rcfile $magicrc tests/cases/pair_one_sided.tcl
    file exists [file join $::root build r9 pair_nfet_small.mag]
} -result 1

test r9-offset "a one-sided source tap shows a larger offset than the symmetric pair" -body {
    set symmetric [small_offset signoff/primitives.toml primitives]
    set one_sided [small_offset tests/cases/r9.toml r9]
    puts "R9: symmetric [format %.3f $symmetric] uV, one-sided [format %.3f $one_sided] uV"
    expr {$one_sided > 2 * $symmetric}
} -result 1

cleanupTests
