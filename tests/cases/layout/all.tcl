# ---------------------------------------------------------------------------
# all.tcl  draws every test layout of the layout check
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach script [lsort [glob -directory $here *.tcl]] {
    if {[file tail $script] in {all.tcl draw.tcl}} continue
    source $script
}
quit -noprompt
