# ---------------------------------------------------------------------------
# decks.tcl  case decks run behind the kit's TT models
# ---------------------------------------------------------------------------

# A case deck of FOLDER behind the kit's models of SECTION at TEMPERATURE,
# TT at 27 C unless given, in a folder of its own. Returns the one value
# that it prints under each name, and fails in the name of SCRIPT.
proc case_deck_figures {script folder name names {section tt} {temperature 27}} {
    set kit   [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [split [read_whole $script [file join $folder $name]] \n]
    set deck  [join [list [lindex $lines 0] ".lib [file join $kit sky130.lib.spice] $section" ".temp $temperature" {*}[lrange $lines 1 end]] \n]
    set init  [string trimright [read_whole $script [file join $kit spinit]]]
    set work  [exec mktemp -d]
    set here  [pwd]
    try {
        foreach {file text} [list .spiceinit "$init\nset num_threads=1\n" deck.sp $deck] {
            set channel [open [file join $work $file] w]
            puts -nonewline $channel $text
            close $channel
        }

        # Run
        cd $work
        set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
        cd $here

        # Errors before figures, because ngspice leaves 0 on some
        set errors [lsearch -all -inline -regexp [split [read_whole $script [file join $work run.log]] \n] {^\s*(Error|Fatal)}]
        if {$status || [llength $errors] > 0} {
            error "$script: ngspice failed on $name: [lindex [concat $errors [list $message]] 0]"
        }
        set figures {}
        dict for {key values} [read_figures $script [file join $work run.log] $names] {
            if {[llength $values] != 1} {
                error "$script: $name prints $key [llength $values] times, not once"
            }
            dict set figures $key [lindex $values 0]
        }
        return $figures
    } finally {
        cd $here
        file delete -force $work
    }
}
