# ---------------------------------------------------------------------------
# build.test  list builds and the GDS written beside each cell
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs lib/build.tcl in a Magic of its own on a list of calls. Returns its
# exit status, its error lines and the files it left in the output folder.
proc build {folder calls} {
    set list [file join $folder list.tcl]
    set file [open $list w]
    puts $file [list set cells $calls]
    close $file

    set output [file join $folder layout]
    set status [catch {
        exec env LOMBIAS_CELLS=$list LOMBIAS_OUTPUT=$output \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root lib build.tcl] 2>@1
    } text]
    set errors [lsearch -all -inline -regexp [split $text \n] {^build: }]
    set written [lsort [glob -nocomplain -tails -directory $output *]]
    return [list $status $errors $written]
}

proc read_bytes {path} {
    set file [open $path rb]
    set bytes [read $file]
    close $file
    return $bytes
}

set call {pair -name pair_build_case -type nfet -w 1 -l 0.5 -fingers 2 -pattern ABBA}

# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------

test build-gds "a built cell has its GDS beside its .mag, holding the cell" -body {
    set folder [makeDirectory gds]
    lassign [build $folder [list $call]] status errors written
    set bytes [read_bytes [file join $folder layout pair_build_case.gds]]
    list $status $errors $written [string range $bytes 0 3] [string match *pair_build_case* $bytes]
} -cleanup {
    removeDirectory gds
} -result [list 0 {} {pair_build_case.gds pair_build_case.mag pair_build_case.spice} "\x00\x06\x00\x02" 1]

test build-gds-blocked "a GDS that cannot be written fails the build with the cell's name" -body {
    set folder [makeDirectory blocked]
    file mkdir [file join $folder layout pair_build_case.gds held]
    lassign [build $folder [list $call]] status errors
    list $status [llength $errors] [string match "build: pair_build_case: GDS not written: *" [lindex $errors 0]]
} -cleanup {
    removeDirectory blocked
} -result {1 1 1}

test build-refused "a refused call fails the build and the next entry is still built" -body {
    set folder [makeDirectory refused]
    set bad {pair -name pair_build_bad -type nfet -w 1 -l 0.5 -fingers 3 -pattern ABBA}
    lassign [build $folder [list $bad $call]] status errors written
    list $status [llength $errors] [string match "build: pair_build_bad: *" [lindex $errors 0]] \
        [expr {"pair_build_case.gds" in $written}] [expr {"pair_build_bad.gds" in $written}]
} -cleanup {
    removeDirectory refused
} -result {1 1 1 1 0}

cleanupTests
