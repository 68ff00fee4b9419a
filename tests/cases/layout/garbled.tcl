# ---------------------------------------------------------------------------
# garbled.tcl  a pair layout cut off part way through
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

sketch::start garbled
sketch::row nfet DABBAD
sketch::ring psubdiff 6
sketch::finish garbled

# Keeps the first two fifths of the file, as a copy stopped part way would.
set path [file join $sketch::output garbled.mag]
set file [open $path]
set text [read $file]
close $file
set file [open $path w]
puts -nonewline $file [string range $text 0 [expr {[string length $text] * 2 / 5}]]
close $file
