# ---------------------------------------------------------------------------
# text.tcl  file reading shared by checks and measurements
# ---------------------------------------------------------------------------

# Reads a whole file, or stops with the script's name and the path.
proc read_whole {script path} {
    if {![file readable $path]} {
        error "$script: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
