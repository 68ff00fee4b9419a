# ---------------------------------------------------------------------------
# text.tcl  file reading shared by checks and measurements
# ---------------------------------------------------------------------------

proc read_whole {script path} {
    if {![file readable $path]} {
        error "$script: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
